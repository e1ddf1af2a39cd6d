#!/usr/bin/env python3
"""Reset bench: the controller's outputs after reset with every other input unknown, in Icarus"""

import os
import sys
import time
from pathlib import Path

from oketune import logic

folder = Path(os.environ.get("SIGNOFF_DIR", "build/reset")).resolve() / "reset"
print(f"reset bench in {folder}", flush=True)
began = time.process_time()
try:
    unknown, levels, output = logic.reset_test(folder, log=lambda line: print(line, flush=True))
except (RuntimeError, ValueError, OSError) as error:
    print(f"reset bench failed: {error}", file=sys.stderr)
    sys.exit(1)
for line in output.splitlines():
    if " = " not in line:
        print(line)
spent = time.process_time() - began + sum(os.times()[2:4])
print(f"{spent:.2f} CPU seconds")
print(f"reset_level_errors = {levels}")
print(f"unknown_outputs = {unknown}")
