"""Comparator reference of the trim reads."""

from oketune import trim, weights

# Read currents that the benches trim cells to, besides the weight sets
BENCH_TARGETS = {100e-9, 1e-6}


def test_reference_stays_away_from_every_target():
    targets = BENCH_TARGETS | {current for name in weights.WEIGHT_SETS for current in weights.targets(name).values()}
    print(f"checking the reference against {len(targets)} targets")
    for target in sorted(targets):
        assert max(trim.READ_REFERENCE / target, target / trim.READ_REFERENCE) >= 1.5, target


def test_read_deck_sets_the_reference():
    charges = {cell: -0.2 for cell in weights.targets("S1")}
    body = trim.read_body(charges, 1.8, cells=[("p", 0)])
    assert "VC_ITGT CTRL_ITGT 0 0.2\n" in body
    body = trim.read_body(charges, 1.8, cells=[("p", 0)], target=100e-9)
    assert "VC_ITGT CTRL_ITGT 0 0.1\n" in body
