"""Fit of fgdev's channel estimate to the kit pFET at the bench's corner."""

import math

import numpy as np
from scipy.optimize import least_squares, minimize

from . import ngspice

DRAIN_VOLTAGES = (0.25, 4.0)
LOWEST, HIGHEST = 1e-9, 100e-6
LIMIT_PCT = 10.0
BOLTZMANN_OVER_Q = 8.617333262e-5


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def softplus_squared(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > 40, x * x, np.log1p(np.exp(np.minimum(x, 40))) ** 2)


NAMES = ("fg_ispec", "fg_vt0", "fg_n", "fg_dibl", "fg_theta", "fg_clm", "fg_nbend", "fg_theta2")
START = [math.log(1e-6), 1.0, 1.5, 0.01, 1.0, 0.1, 0.0, 0.0]
LOWER = [-30, 0.2, 1.0, 0.0, 0.0, 0.0, -0.9, -1.0]
UPPER = [0, 2.5, 2.5, 0.2, 10.0, 0.5, 2.0, 10.0]


def channel(parameters, vsg, vsd, ut):
    """The EKV expression that fgdev evaluates, in amperes."""
    ispec, vt0, slope_factor, dibl, theta, clm, bend, theta2 = parameters
    vt = vt0 - dibl * vsd
    slope_factor = slope_factor * (1 + bend * np.tanh(vsg - vt))
    vp = (vsg - vt) / slope_factor
    ideal = ispec * (softplus_squared(vp / (2 * ut)) - softplus_squared((vp - vsd) / (2 * ut)))
    drive = np.maximum(vp, 0)
    return ideal * (1 + clm * vsd) / np.maximum(1 + theta * drive + theta2 * drive * drive, 0.1)


def sweep_body():
    lines = ["VSRC S 0 4.0", "VSG S G 0", "VD D 0 3.75"]
    lines.append("XM D G S S sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58")
    lines.append(".control")
    for k, vsd in enumerate(DRAIN_VOLTAGES):
        lines.append(f"alter VD dc={4.0 - vsd}")
        lines.append("dc VSG 0 3.0 0.01")
        lines.append(f"let id{k} = i(VD)")
        lines.append(f"wrdata sweep{k}.txt id{k}")
    lines.append("echo sweeps_done = 1")
    lines.append(".endc")
    return "\n".join(lines)


def read_sweep(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        raise ngspice.SimulationError(f"{path} holds no sweep")
    return data[:, 0], data[:, 1]


def fit(vsg_by_drain, current_by_drain, temp_c):
    """Parameters in the order of NAMES, and the worst relative error in percent over 1 nA to 100 uA."""
    ut = thermal_voltage(temp_c)
    vsg, vsd, current = [], [], []
    for drain, (gates, currents) in zip(DRAIN_VOLTAGES, zip(vsg_by_drain, current_by_drain)):
        for gate, value in zip(gates, currents):
            if LOWEST <= value <= HIGHEST:
                vsg.append(gate)
                vsd.append(drain)
                current.append(value)
    if len(current) < 20:
        raise ValueError("the sweep has too few points between 1 nA and 100 uA")
    vsg, vsd, current = map(np.asarray, (vsg, vsd, current))

    def residual(p):
        model = channel((math.exp(p[0]), *p[1:]), vsg, vsd, ut)
        return np.log(np.maximum(model, 1e-30) / current)

    # least squares first, then the largest error is pressed down
    start = least_squares(residual, x0=START, bounds=(LOWER, UPPER)).x
    refined = minimize(lambda p: float(np.max(np.abs(residual(p)))), start, method="Nelder-Mead",
                       options={"maxiter": 40000, "xatol": 1e-9, "fatol": 1e-12}).x
    parameters = (math.exp(refined[0]), *refined[1:])
    errors = channel(parameters, vsg, vsd, ut) / current - 1
    return parameters, float(np.max(np.abs(errors)) * 100)


def measure(corner):
    found = ngspice.run(corner, "channel_fit", ngspice.deck(corner, "channel fit sweep", sweep_body()))
    ngspice.single(found, "sweeps_done")
    sweeps = [read_sweep(corner.folder / f"sweep{k}.txt") for k in range(len(DRAIN_VOLTAGES))]
    return fit([gates for gates, _ in sweeps], [currents for _, currents in sweeps], corner.temp)


def parameter_lines(parameters):
    return ".param " + " ".join(f"{name}={value:.6g}" for name, value in zip(NAMES, parameters))


def prepare(corner, log=print):
    """Fit the channel estimate at this corner and write it beside the decks; fails above LIMIT_PCT."""
    parameters, error = measure(corner)
    log(f"channel fit: {parameter_lines(parameters)}, worst error {error:.2f}%", flush=True)
    log(f"fit_err_pct = {error:.6g}", flush=True)
    if error > LIMIT_PCT:
        raise ngspice.SimulationError(f"the channel fit is {error:.1f}% off, above the {LIMIT_PCT:g}% that injection may rest on")
    fitted = corner.folder / "fitted.spice"
    fitted.write_text(parameter_lines(parameters) + "\n")
    return fitted


def with_fit(corner, text, fitted):
    """A deck that reads the fitted channel parameters right after the cell model's defaults."""
    model = f'.include "{corner.root / "circuits/fgcell.spice"}"'
    if model not in text:
        raise ValueError("the deck does not include the floating-gate cell model")
    return text.replace(model, f'{model}\n.include "{fitted}"')
