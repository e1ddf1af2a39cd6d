"""Coupling deck of the drawn array, on stand-in arrays of capacitors."""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[2] / "layout" / "coupling.sp"
PORTS = ("VS VSS TUNP TUNN TUNI BLP BLN " + " ".join(f"CG{r}" for r in range(8)) + " "
         + " ".join(f"IND{r}" for r in range(8)) + " "
         + " ".join(f"FG{c}{r}" for c in "PNI" for r in range(8)))

def stand_in(coupling, extra=""):
    """An array whose gates couple to their own control gate by coupling[gate] of 100 fF."""
    lines = [f".subckt vmm_array {PORTS}"]
    for column in "PNI":
        for row in range(8):
            gate = f"FG{column}{row}"
            share = coupling.get(gate, 0.8)
            lines.append(f"CC{gate} {gate} CG{row} {100 * share:.3f}f")
            lines.append(f"CS{gate} {gate} VSS {100 * (1 - share):.3f}f")
    lines.append(extra)
    lines.append(".ends vmm_array")
    return "\n".join(lines)


def run(tmp_path, array, rename=None):
    title, rest = DECK.read_text().split("\n", 1)
    if rename:
        rest = rest.replace(*rename)
    deck = tmp_path / "coupling.sp"
    deck.write_text(f"{title}\n.param vdd=1.8\n{array}\n{rest}")
    print(f"running ngspice on {deck.name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", done.stdout, re.M):
        found[name] = float(value)
    return found, done.stdout


@pytest.mark.parametrize("weak", ["FGP0", "FGI7"])
def test_known_coupling_and_worst_in_both_orders(tmp_path, weak):
    strong = "FGN3" if weak == "FGP0" else "FGP5"
    found, log = run(tmp_path, stand_in({weak: 0.6, strong: 0.9}))
    assert found["kcg_min"] == pytest.approx(0.6, rel=1e-3), log
    assert found["kcg_max"] == pytest.approx(0.9, rel=1e-3), log
    assert found["kcg_spread_pct"] == pytest.approx(40.0, rel=1e-3), log
    assert found["cross_max"] < 1e-6, log


def test_cross_coupling_to_another_row(tmp_path):
    found, log = run(tmp_path, stand_in({}, "CXP2 FGP2 CG3 1f"))
    assert found["cross_max"] == pytest.approx(1 / 101, rel=1e-3), log
    assert found["kcg_min"] == pytest.approx(80 / 101, rel=1e-3), log


def test_gate_cut_from_its_line_reads_zero(tmp_path):
    array = stand_in({}).replace("CCFGN5 FGN5 CG5", "CCFGN5 FGN5 OPEN")
    found, log = run(tmp_path, array)
    assert found["kcg_min"] < 1e-6, log
    assert found["kcg_max"] == pytest.approx(0.8, rel=1e-3), log


def test_unknown_gate_prints_no_coupling(tmp_path):
    found, log = run(tmp_path, stand_in({}), rename=("FGI7", "FGQ7"))
    assert "kcg_min" not in found, log
    assert "23 of 24 floating gates read" in log, log
