"""Read-mode operating points of the trimmed column at chosen input vectors."""

from . import column, ngspice, slope
from .weights import INPUT_BIAS, pin_currents


def vector_body(charges, vdd, vectors):
    """One operating point for each input vector, printing IOUT and every pin current."""
    lines = [column.harness(charges, column.mode_logic("read")), column.SOLVER, ".control"]
    for k, vector in enumerate(vectors):
        plus, minus = pin_currents(vector)
        for index in range(4):
            lines.append(f"alter VC_INP{index + 1} dc={plus[index] * 1e6:.9g}")
            lines.append(f"alter VC_INN{index + 1} dc={minus[index] * 1e6:.9g}")
        lines.append("op")
        lines.append(f"let iout_{k} = i(VIOUT)")
        lines.append(f"print iout_{k}")
        lines += column.comp_lines(str(k))
        for pin in column.PINS:
            lines.append(f"let {pin.lower()}_{k} = i(VM_{pin})")
            lines.append(f"print {pin.lower()}_{k}")
    lines.append(".endc")
    return "\n".join(lines)


def run_vectors(corner, charges, vectors, label):
    """[(IOUT, measured differential inputs)] for each vector."""
    body = vector_body(charges, corner.vdd, vectors)
    found = ngspice.run(corner, label, ngspice.deck(corner, f"read vectors {label}", body, column.INCLUDES))
    column.check_comp(found, corner.vdd, label)
    results = []
    for k in range(len(vectors)):
        pins = {pin: ngspice.single(found, f"{pin.lower()}_{k}") for pin in column.PINS}
        inputs = [pins[f"INP{i}"] - pins[f"INN{i}"] for i in range(1, 5)]
        results.append((ngspice.single(found, f"iout_{k}"), inputs))
    return results


def weights_from_reads(points, reads):
    """Signed weight of each input from the slope map and the four cells of its rows."""
    weights = []
    for index in range(4):
        plus, minus = 2 * index, 2 * index + 1
        gains = {cell: slope.slope_at(points, reads[cell]) for cell in [("p", plus), ("n", plus), ("p", minus), ("n", minus)]}
        weights.append(0.5 * (gains[("p", plus)] - gains[("n", plus)] - gains[("p", minus)] + gains[("n", minus)]))
    return weights


def single_input_vectors(step=100e-9):
    """Each input in turn at +-step with the others at zero."""
    vectors = []
    for index in range(4):
        for sign in (1, -1):
            vector = [0.0] * 4
            vector[index] = sign * step
            vectors.append(tuple(vector))
    return vectors


__all__ = ["run_vectors", "weights_from_reads", "single_input_vectors", "INPUT_BIAS"]
