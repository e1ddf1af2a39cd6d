#!/usr/bin/env python3
"""Logic bench: the tuning controller under cocotb over the nominal column model, self-checking"""

import os
import sys
import time
from pathlib import Path

from oketune import logic
from oketune.model import ColumnModel

folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve() / "logic"
print(f"logic bench in {folder}", flush=True)
began = time.process_time()


def nominal(ratio):
    return ColumnModel.nominal(program_step_pct=0.5, ratio=ratio)


try:
    checks = logic.run(nominal, folder, log=lambda line: print(line, flush=True))
except (RuntimeError, ValueError, OSError) as error:
    print(f"logic bench failed: {error}", file=sys.stderr)
    sys.exit(1)

failures = 0
for name, passed, detail in checks:
    print(f"{'PASS' if passed else 'FAIL'} {name}: {detail}")
    failures += not passed
unreached = [name for name, passed, detail in checks if passed and "out of reach" in detail]
if unreached:
    print(f"{len(unreached)} targets out of reach in 100 cycles, each a FAIL at exactly 100 after a valid sequence: "
          + ", ".join(unreached))
spent = time.process_time() - began + sum(os.times()[2:4])
print(f"{len(checks)} checks, {failures} failed, {spent:.1f} CPU seconds")
print(f"failures = {failures}")
