"""Behavioural model of the column"""

import json
import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .weights import FULL_SCALE, INPUT_BIAS, row_of

CELLS = [(column, row) for column in "pn" for row in range(8)]
BOLTZMANN_OVER_Q = 8.617333262e-5
UNIT_WIDTH = 2e-6


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# EKV interpolation
def ekv(u):
    """Normalised drain current F(u) = ln^2(1 + e^(u/2)) of a saturated device at normalised overdrive u."""
    half = u / 2
    soft = half + math.log1p(math.exp(-half)) if half > 0 else math.log1p(math.exp(half))
    return soft * soft


def ekv_inverse(current):
    """Normalised overdrive u at which F(u) equals a positive normalised current."""
    if current <= 0:
        raise ValueError("the EKV inverse needs a positive current")
    root = math.sqrt(current)
    # u = 2 ln(e^root - 1), written to stay finite for small and large roots
    return 2 * (root + math.log(-math.expm1(-root))) if root > 1e-3 else 2 * math.log(math.expm1(root))


def ekv_derivative(u):
    """dF/du."""
    half = u / 2
    soft = half + math.log1p(math.exp(-half)) if half > 0 else math.log1p(math.exp(half))
    return soft / (1 + math.exp(-half))


@dataclass
class ReadLaw:
    """Read current of a cell against the charge it stores, read against its row's input device.

    A cell and its input device share the control-gate line. A charge q above the input device's lowers
    the cell's normalised overdrive by q / scale, with offset standing for the drain coupling that the two
    devices do not share. The two specific currents differ because the diode-connected input device
    saturates fully while the cell sits only 0.25 V below its source.
    """

    specific_current: float
    input_specific_current: float
    scale: float
    offset: float
    input_bias: float = INPUT_BIAS

    def overdrive(self, charge, input_current):
        return ekv_inverse(input_current / self.input_specific_current) - (charge - self.offset) / self.scale

    def current(self, charge, input_current=None):
        input_current = self.input_bias if input_current is None else input_current
        return self.specific_current * ekv(self.overdrive(charge, input_current))

    def slope(self, charge, input_current=None):
        """Small-signal gain of the cell against its input device, the slope map S."""
        input_current = self.input_bias if input_current is None else input_current
        reference = ekv_inverse(input_current / self.input_specific_current)
        return (self.specific_current * ekv_derivative(self.overdrive(charge, input_current))
                / (self.input_specific_current * ekv_derivative(reference)))

    def charge(self, read_current):
        """Stored charge at which the cell reads read_current."""
        reference = ekv_inverse(self.input_bias / self.input_specific_current)
        return self.offset + self.scale * (reference - ekv_inverse(read_current / self.specific_current))

    @classmethod
    def fit(cls, points, lowest=0.2e-9, highest=2e-6):
        """Fit to the slope map, [(read current, slope, charge offset)], on log current and log slope.

        Returns the law and its worst error in percent over the points from lowest to highest.
        """
        import numpy as np
        from scipy.optimize import least_squares

        used = [point for point in points if lowest <= point[0] <= highest]
        if len(used) < 6:
            raise ValueError("the slope map has too few points for the read law")
        reads, slopes, charges = (np.array(values) for values in zip(*used))
        if np.any(slopes <= 0):
            raise ValueError("the slope map holds a slope that is not positive")

        def residual(p):
            law = cls(math.exp(p[0]), math.exp(p[1]), p[2], p[3])
            model_reads = np.array([law.current(q) for q in charges])
            model_slopes = np.array([law.slope(q) for q in charges])
            return np.concatenate([np.log(model_reads / reads), np.log(model_slopes / slopes)])

        start = [math.log(2e-6), math.log(2e-6), 0.05, 0.0]
        bounds = ([math.log(1e-8), math.log(1e-8), 0.005, -0.3], [math.log(1e-3), math.log(1e-3), 0.5, 0.3])
        solution = least_squares(residual, start, bounds=bounds)
        law = cls(math.exp(solution.x[0]), math.exp(solution.x[1]), float(solution.x[2]), float(solution.x[3]))
        return law, float(np.max(np.abs(np.expm1(residual(solution.x)))) * 100)


def device_constants(path):
    """Tunnelling and injection constants of the cell's charge model, read from its model card."""
    lines = Path(path).read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(r"\.model\s+fgcell\s+fgdev\b", line, re.I)]
    if not starts:
        raise ValueError(f"{path} holds no fgcell model card")
    card = [lines[starts[0]][len(".model"):]]
    for line in lines[starts[0] + 1:]:
        if not line.startswith("+"):
            break
        card.append(line[1:])
    words = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", " ".join(card)))
    needed = ("tox", "atun", "afn", "bfn", "effref", "vdcref", "vinj", "effmax")
    missing = [name for name in needed if name not in words]
    if missing:
        raise ValueError(f"the fgcell model card lacks {', '.join(missing)}")
    return {name: float(words[name]) for name in needed}


@dataclass
class StepLaw:
    """Charge moved by one tune pulse of the selected cell.

    Program injects hot electrons, so the stored charge falls by the efficiency times the channel
    current over the total gate capacitance. Erase tunnels electrons off the gate by the Fowler-Nordheim
    current. Both bias points are taken at a reference charge and move one for one with the charge.
    Each pulse acts for its width plus an edge time, which stands for the VS ramps around it.
    """

    capacitance: float
    reference_charge: float
    program_gate: float
    program_drain: float
    program_edge: float
    erase_oxide: float
    erase_edge: float
    channel: tuple
    constants: dict
    temp: float

    def injection(self, charge):
        """Injection current of the selected cell in a program pulse, amperes."""
        ispec, vt0, slope_factor, dibl, theta, clm, bend, theta2 = self.channel
        source_gate = self.program_gate - (charge - self.reference_charge)
        drain = self.program_drain
        ut = thermal_voltage(self.temp)
        threshold = vt0 - dibl * drain
        slope_factor = slope_factor * (1 + bend * math.tanh(source_gate - threshold))
        pinch = (source_gate - threshold) / slope_factor
        ideal = ispec * (ekv(pinch / ut) - ekv((pinch - drain) / ut))
        drive = max(pinch, 0.0)
        channel = max(ideal * (1 + clm * drain) / max(1 + theta * drive + theta2 * drive * drive, 0.1), 0.0)
        collector = min(drain, drain - source_gate + threshold)
        if collector <= 0:
            return 0.0
        c = self.constants
        efficiency = min(c["effref"] * math.exp((collector - c["vdcref"]) / c["vinj"]), c["effmax"])
        return efficiency * channel

    def tunnelling(self, charge):
        """Fowler-Nordheim current off the selected gate in an erase pulse, amperes."""
        c = self.constants
        field_strength = (self.erase_oxide - (charge - self.reference_charge)) / c["tox"]
        if field_strength <= 1e8:
            return 0.0
        return c["atun"] * c["afn"] * field_strength ** 2 * math.exp(-c["bfn"] / field_strength)

    def change(self, charge, polarity, width, substeps=8):
        """Change of stored charge over one pulse, volts, integrated in substeps."""
        if polarity == "program":
            rate, edge, sign = self.injection, self.program_edge, -1.0
        elif polarity == "erase":
            rate, edge, sign = self.tunnelling, self.erase_edge, 1.0
        else:
            raise ValueError(f"unknown pulse polarity {polarity!r}")
        duration = max(width + edge, 0.0)
        moved = 0.0
        for _ in range(substeps):
            moved += sign * rate(charge + moved) * duration / substeps / self.capacitance
        return moved


@dataclass
class Comparator:
    """Input-referred offset of the comparator, mean and sigma by target current.

    offsets maps ITGT to (mean, sigma) in amperes, from mismatch samples of the comparator alone. bounds maps
    some of those ITGT levels to the (low, high) fractions of ITGT between which the whole column's own
    decisions put the threshold, and the offset at such a level is held inside them. Between the measured
    targets the offset is interpolated on the logarithm of ITGT as a fraction of it.
    """

    offsets: dict
    bounds: dict = field(default_factory=dict)

    def __post_init__(self):
        unknown = [level for level in self.bounds if level not in self.offsets]
        if unknown:
            raise ValueError(f"the comparator has decision bounds at {unknown[0]:g} A but no offset samples there")

    def fraction(self, level, sigmas=0.0):
        """Offset at a measured level as a fraction of it, held inside the column's decision bounds.

        Decisions that contradict each other (low above high) admit no threshold, and the end farther
        from zero is taken, since the column makes at least that error one way or the other.
        """
        mean, sigma = self.offsets[level]
        value = (mean + sigmas * sigma) / level
        if level not in self.bounds:
            return value
        low, high = self.bounds[level]
        if low > high:
            return low if abs(low) > abs(high) else high
        return min(max(value, low), high)

    def offset(self, target, sigmas=0.0):
        levels = sorted(self.offsets)
        if not levels:
            raise ValueError("the comparator has no offset samples")
        fractions = [(level, self.fraction(level, sigmas)) for level in levels]
        if target <= levels[0]:
            return fractions[0][1] * target
        if target >= levels[-1]:
            return fractions[-1][1] * target
        for (low, low_fraction), (high, high_fraction) in zip(fractions, fractions[1:]):
            if low <= target <= high:
                weight = math.log(target / low) / math.log(high / low)
                return (low_fraction + weight * (high_fraction - low_fraction)) * target
        raise ValueError(f"no offset for ITGT {target:g} A")


@dataclass
class NoiseLaw:
    """Output noise density as white plus flicker, A^2/Hz: white + flicker / f."""

    white: float
    flicker: float

    def density(self, frequency):
        return self.white + self.flicker / frequency

    def integrated(self, low=10.0, high=100e3):
        """Output noise in amperes rms between two frequencies."""
        return math.sqrt(self.white * (high - low) + self.flicker * math.log(high / low))


@dataclass
class ColumnModel:
    """Sixteen cells read and tuned as the column does, with one comparator and one output."""

    read: ReadLaw
    steps: StepLaw
    comparator: Comparator
    noise: NoiseLaw = None
    pole: float = None
    sigmas: float = 0.0
    unit_width: float = UNIT_WIDTH
    charges: dict = field(default_factory=dict)

    def set_read(self, cell, current):
        self.charges[cell] = self.read.charge(current)

    def read_current(self, cell):
        return self.read.current(self.charges[cell])

    def pulse(self, cell, polarity, width):
        self.charges[cell] += self.steps.change(self.charges[cell], polarity, width)

    def above(self, cell, target):
        return self.read_current(cell) > target + self.comparator.offset(target, self.sigmas)

    def step_pct(self, read_current, polarity, code=0):
        """Read-current change of one pulse of a code on a cell at read_current, percent."""
        charge = self.read.charge(read_current)
        moved = self.steps.change(charge, polarity, (code + 1) * self.unit_width)
        return (self.read.current(charge + moved) / read_current - 1) * 100

    def output(self, vector):
        """IOUT for a differential input vector, positive out of the pin."""
        total = 0.0
        for index, x in enumerate(vector, start=1):
            for half, sign in (("+", 1), ("-", -1)):
                row = row_of(index, half)
                current = self.read.input_bias + sign * x / 2
                total += self.read.current(self.charges[("p", row)], current) - self.read.current(self.charges[("n", row)], current)
        return total

    def weights(self):
        """Signed small-signal weight of each input."""
        found = []
        for index in range(1, 5):
            plus, minus = row_of(index, "+"), row_of(index, "-")
            gains = {cell: self.read.slope(self.charges[cell]) for cell in [("p", plus), ("n", plus), ("p", minus), ("n", minus)]}
            found.append(0.5 * (gains[("p", plus)] - gains[("n", plus)] - gains[("p", minus)] + gains[("n", minus)]))
        return found

    def transfer(self, frequency):
        """Magnitude of the output's response relative to DC, one pole."""
        return 1 / math.sqrt(1 + (frequency / self.pole) ** 2)

    def dynamic_range_db(self, low=10.0, high=100e3):
        """Full-scale sine over integrated output noise, dB."""
        peak = abs(self.output([400e-9] * 4) - self.output([-400e-9] * 4)) / 2
        return 20 * math.log10(peak / math.sqrt(2) / self.noise.integrated(low, high))

    @classmethod
    def nominal(cls, program_step_pct=0.5, ratio=1.0, temp=27.0):
        """A column whose every cell moves by program_step_pct at 100 nA for a code-0 program pulse, and by
        ratio times that downwards for a code-0 erase pulse, with a comparator of no offset.

        The read law and channel are round figures of the typical corner, for benches of the logic.
        """
        read = ReadLaw(specific_current=3.8e-6, input_specific_current=7.2e-6, scale=0.046, offset=0.02)
        channel = (1.4e-6, 1.0, 1.5, 0.0, 1.0, 0.05, 0.0, 0.0)
        constants = {"tox": 4.23e-9, "atun": 0.49e-12, "afn": 1.25e-6, "bfn": 25.6e9, "effref": 2.5e-8, "vdcref": 3.0,
                     "vinj": 0.25, "effmax": 1e-3}
        reference = read.charge(100e-9)
        steps = StepLaw(1.0, reference, 2.0, 4.0, 0.0, 3.6, 0.0, channel, constants, temp)
        model = cls(read, steps, Comparator({100e-9: (0.0, 0.0)}))
        model.steps = _scaled(model, program_step_pct, ratio)
        return model


def worst_error_pct(reads, target):
    """Largest |read / target - 1| over the cells, percent."""
    reads = [float(read) for read in reads]
    if not reads or target <= 0:
        raise ValueError("a worst error needs at least one read and a positive target")
    if not all(math.isfinite(read) and read > 0 for read in reads):
        raise ValueError("a read current is not a positive finite number")
    return max(abs(read / target - 1) for read in reads) * 100


def output_error_pct(predicted, measured, full_scale):
    """Largest |predicted - measured| over paired output currents, percent of full scale."""
    predicted, measured = [float(value) for value in predicted], [float(value) for value in measured]
    if not predicted or len(predicted) != len(measured) or full_scale <= 0:
        raise ValueError("an output error needs equal, non-empty lists and a positive full scale")
    if not all(math.isfinite(value) for value in predicted + measured):
        raise ValueError("an output current is not finite")
    return max(abs(a - b) for a, b in zip(predicted, measured)) / full_scale * 100


def save(model, path):
    """Write the model's parameters as JSON, so records outside the sign-off can use them."""
    data = asdict(model)
    data["charges"] = {f"{cell[0]}{cell[1]}": charge for cell, charge in model.charges.items()}
    data["comparator"]["offsets"] = [[target, *values] for target, values in model.comparator.offsets.items()]
    # An open end of a bound is written as null, since JSON has no infinity
    data["comparator"]["bounds"] = [[target, *(value if math.isfinite(value) else None for value in values)]
                                    for target, values in model.comparator.bounds.items()]
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load(path):
    """The model written by save."""
    data = json.loads(Path(path).read_text())
    try:
        read = ReadLaw(**data["read"])
        steps = data["steps"] | {"channel": tuple(data["steps"]["channel"])}
        bounds = {entry[0]: (-math.inf if entry[1] is None else entry[1], math.inf if entry[2] is None else entry[2])
                  for entry in data["comparator"].get("bounds", [])}
        comparator = Comparator({entry[0]: (entry[1], entry[2]) for entry in data["comparator"]["offsets"]}, bounds)
        noise = NoiseLaw(**data["noise"]) if data["noise"] else None
        charges = {(name[0], int(name[1:])): value for name, value in data["charges"].items()}
        return ColumnModel(read, StepLaw(**steps), comparator, noise, data["pole"], data["sigmas"], data["unit_width"], charges)
    except (KeyError, TypeError, IndexError) as error:
        raise ValueError(f"{path} is not a saved column model: {error}") from error


def _scaled(model, program_step_pct, ratio):
    """The model's step law with its capacitance and erase oxide set for the wanted code-0 steps at 100 nA."""
    steps = model.steps
    wanted = math.log1p(program_step_pct / 100)
    charge = model.read.charge(100e-9)
    program = steps.injection(charge) * model.unit_width / (wanted * _local_scale(model.read, charge))
    steps = StepLaw(program, steps.reference_charge, steps.program_gate, steps.program_drain, 0.0, steps.erase_oxide, 0.0,
                    steps.channel, steps.constants, steps.temp)
    erase_target = wanted * ratio * _local_scale(model.read, charge)
    low, high = 1.0, 8.0
    for _ in range(80):
        middle = (low + high) / 2
        trial = StepLaw(program, steps.reference_charge, steps.program_gate, steps.program_drain, 0.0, middle, 0.0,
                        steps.channel, steps.constants, steps.temp)
        if trial.tunnelling(charge) * model.unit_width / program < erase_target:
            low = middle
        else:
            high = middle
    return StepLaw(program, steps.reference_charge, steps.program_gate, steps.program_drain, 0.0, (low + high) / 2, 0.0,
                   steps.channel, steps.constants, steps.temp)


def _local_scale(read, charge, delta=1e-5):
    """Charge that moves the read current by one e-fold near charge, volts."""
    up, down = read.current(charge + delta), read.current(charge - delta)
    return 2 * delta / math.log(down / up)


__all__ = ["ColumnModel", "ReadLaw", "StepLaw", "Comparator", "NoiseLaw", "CELLS", "FULL_SCALE", "ekv", "ekv_inverse",
           "device_constants"]
