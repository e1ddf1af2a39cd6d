"""Testbench harness around the whole column."""

from .ngspice import SimulationError
from .weights import INPUT_BIAS

PINS = ["INP1", "INN1", "INP2", "INN2", "INP3", "INN3", "INP4", "INN4"]
CELLS = [(column, row) for column in "pn" for row in range(8)]
INCLUDES = ["circuits/fgcell.spice", "benches/sink.spice", "benches/driver.spice", "circuits/mode_decoder.spice", "circuits/mode_driver.spice", "circuits/row_driver.spice",
            "circuits/column_driver.spice", "circuits/program_driver.spice", "circuits/column.spice"]

# Array levels of the bench pins, volts
LEVELS = {"VSP": 4.0, "VCGP_SEL": 2.35, "VDP_SEL": 0.0, "VTUN_SEL": 4.6, "VINH": 2.3}
# The input erase runs apart from tuning, before it, with VTUN_SEL at the oxide's operating limit
INPUT_ERASE_LEVELS = LEVELS | {"VTUN_SEL": 4.6}

# Stored state of every input device, volts
# -0.32 V lifts every control-gate line and input pin by about 0.35 V from a zero charge, which
# centres the read range of 300 nA to 700 nA a half between 0.4 V at sf_cold and VDD - 0.25 V at
# ff_hot (about 0.25 V of margin at each end). At zero charge the pins sat at 0.29 V to 0.38 V cold.
INPUT_CHARGE = -0.32

# Headroom budget of the control-gate lines and input pins in read, volts
PIN_FLOOR = 0.4
PIN_CEILING_BELOW_VDD = 0.25
HALF_RANGE = (300e-9, 700e-9)


def headroom(levels, vdd):
    """Lowest and highest level and the smaller margin to the headroom budget, in volts.

    levels holds every control-gate line and input pin at both ends of the half range. A
    negative margin means a level lies outside 0.4 V to VDD - 0.25 V.
    """
    if not levels:
        raise SimulationError("no control-gate or pin level to judge")
    low, high = min(levels), max(levels)
    return low, high, min(low - PIN_FLOOR, vdd - PIN_CEILING_BELOW_VDD - high)

MODES = {"read": (0, 0), "verify": (0, 1), "program": (1, 0), "erase": (1, 1)}

# KLU for every analysis but .noise, which it breaks
SOLVER = ".options klu"


def charges_text(charges):
    """Subcircuit parameters for the column instance."""
    words = [f"vq_{column}{row}={charges[(column, row)]:.9f}" for column, row in CELLS]
    words += [f"vq_i{row}={INPUT_CHARGE:.6f}" for row in range(8)]
    return " ".join(words)


SOURCE_RESISTANCE = "80meg"


LOGIC_PINS = [f"ROW{r}" for r in range(8)] + ["COL", "MODE0", "MODE1", "PULSE", "PRECHARGE", "STROBE", "ERASEI"]


RAMP = 2e-6


def harness(charges, logic=None, controls=None, target=100e-9, ideal_sources=False, waveforms=None, digital=None, ramp=False,
            norton=False, levels=None):
    """Sources, sinks and the column, with static logic levels and input sink controls in uA per volt.

    logic maps pin names (ROW0..7, COL, MODE0, MODE1, PULSE, PRECHARGE, STROBE, ERASEI) to 0 or 1.
    controls maps PINS to the sink's control voltage (1 V per uA) or to a node name.
    ideal_sources puts noiseless current sources with a noiseless source resistance on the inputs and
    IBIAS, for .noise, so that the output noise is the column's own.
    waveforms maps logic pins to PWL text, and digital maps them to nodes that a d_cosim bridge drives;
    both reach the pin through a bench driver.
    ramp brings every supply and level up from zero over RAMP, for a transient that starts from rest.
    norton drives the level pins as current sources across their 100 ohm source resistance and joins each
    input sink to its pin without a current meter. Equal at the pins, but it leaves the solver no near-zero
    branch current to converge to abstol at every logic edge, which stops long transients.
    levels replaces LEVELS, the array levels of tuning.
    """
    logic = dict(logic or {})
    waveforms = dict(waveforms or {})
    digital = dict(digital or {})
    controls = dict(controls or {})
    def supply(value):
        return f"PWL(0 0 {RAMP:g} {value})" if ramp else value

    lines = [f"VDD VDD 0 {supply('{vdd}')}", "VSS VSS 0 0", f"VPROG VPROG 0 {supply('{vprog}')}", "VIOUT IOUT 0 0.8"]
    for name, volts in (levels or LEVELS).items():
        if norton:
            lines += [f"I{name} 0 {name} {supply(f'{volts / 100:g}')}", f"R{name} {name} 0 100"]
        else:
            lines += [f"V{name} {name}_SOURCE 0 {supply(volts)}", f"R{name} {name}_SOURCE {name} 100"]
    for name in LOGIC_PINS:
        if name in digital:
            lines.append(f"XD_{name} {digital[name]} {name} VDD VSS bench_driver")
        elif name in waveforms:
            lines += [f"VL_{name} {name}_SOURCE 0 PWL({waveforms[name]})", f"XD_{name} {name}_SOURCE {name}_B VDD VSS bench_driver",
                      f"XE_{name} {name}_B {name} VDD VSS bench_driver"]
        else:
            level = "{vdd}" if logic.get(name, 0) else "0"
            lines += [f"VL_{name} {name}_SOURCE 0 {level}", f"RL_{name} {name}_SOURCE {name} 1k"]
    for pin in PINS:
        control = controls.get(pin, INPUT_BIAS * 1e6)
        node = control if isinstance(control, str) else f"CTRL_{pin}"
        if not isinstance(control, str):
            lines.append(f"VC_{pin} {node} 0 {control:.9g}")
        if norton:
            lines.append(f"XS_{pin} {pin} {node} VSS bench_sink")
            continue
        lines.append(f"VM_{pin} {pin} SINK_{pin} 0")
        if ideal_sources:
            lines.append(f"G_{pin} SINK_{pin} VSS {node} 0 1e-6")
            lines.append(f"RS_{pin} SINK_{pin} VSS {SOURCE_RESISTANCE} noisy=0")
        else:
            lines.append(f"XS_{pin} SINK_{pin} {node} VSS bench_sink")
    lines.append("VC_IBIAS CTRL_IBIAS 0 1.0")
    if ideal_sources:
        lines += ["G_IBIAS IBIAS VSS CTRL_IBIAS 0 1e-6", f"RS_IBIAS IBIAS VSS {SOURCE_RESISTANCE} noisy=0"]
    else:
        lines.append("XS_IBIAS IBIAS CTRL_IBIAS VSS bench_sink")
    lines += [f"VC_ITGT CTRL_ITGT 0 {target * 1e6:.9g}", "XS_ITGT ITGT CTRL_ITGT VSS bench_sink"]
    lines.append("XCOL VDD VSS VPROG INP1 INP2 INP3 INP4 INN1 INN2 INN3 INN4 IOUT IBIAS ITGT")
    lines.append("+ VSP VCGP_SEL VDP_SEL VTUN_SEL VINH ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7")
    lines.append("+ COL MODE0 MODE1 PULSE PRECHARGE STROBE ERASEI COMP column")
    lines.append("+ " + charges_text(charges))
    return "\n".join(lines)


def mode_logic(mode, row=None, column="p"):
    """Static logic levels for a mode and a selected cell."""
    mode1, mode0 = MODES[mode]
    logic = {"MODE0": mode0, "MODE1": mode1, "COL": int(column == "n")}
    if row is not None:
        logic[f"ROW{row}"] = 1
    return logic


# COMP must sit outside this fraction of VDD at an operating point
COMP_BAND = (0.1, 0.9)


def comp_lines(name):
    """Control lines that print COMP at the operating point just solved."""
    return [f"let comp_{name} = v(COMP)", f"print comp_{name}"]


def check_comp(found, vdd, label, log=print):
    """Fail when any printed COMP level lies between 10% and 90% of VDD.

    found is the {name: [values]} of a run, in which every comp_* entry is a COMP level in volts.
    A latch held at its metastable point draws tens of microamps and reads near mid-supply.
    """
    levels = [(name, value) for name, values in sorted(found.items()) if name.startswith("comp_") for value in values]
    if not levels:
        raise SimulationError(f"{label}: the run printed no COMP level")
    low, high = (fraction * vdd for fraction in COMP_BAND)
    log(f"  {label}: COMP {min(value for _, value in levels):.4g} V to {max(value for _, value in levels):.4g} V "
        f"at {len(levels)} points")
    for name, value in levels:
        if low < value < high:
            raise SimulationError(f"{label}: {name} is {value:.4g} V, between {low:.3g} V and {high:.3g} V, "
                                  "so the comparator latch is not at a rail")


def cell_devices(netlist_text):
    """Instance name, inside vmm_array, of each cell's 5 V pFET, found by its drain and gate.

    The schematic names them XMP0 and so on, while an extraction numbers its devices, so a bench that
    reads a device's current looks the name up in the netlist that it simulates.
    """
    body = netlist_text.split(".subckt vmm_array", 1)
    if len(body) < 2:
        raise ValueError("the netlist holds no vmm_array")
    lines = body[1].split(".ends", 1)[0].splitlines()
    found = {}
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][:1] in "xX" and "sky130_fd_pr__pfet_g5v0d10v5" in words:
            drain, gate = words[1].upper(), words[2].upper()
            for name, row in CELLS:
                if drain == f"BL{name.upper()}" and gate == f"FG{name.upper()}{row}":
                    found[(name, row)] = words[0].lower()
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise ValueError(f"no cell device found for {missing[0][0]}{missing[0][1]}")
    return found
