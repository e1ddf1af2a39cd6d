# oketune-vmm-column

oketune-vmm-column is a four-quadrant, current-mode vector-by-matrix column in SKY130. Four differential
input currents (500 nA plus or minus up to 400 nA per half) are multiplied by four signed weights and summed
into one signed output current. The weights are held on sixteen floating-gate pFETs, which are tuned one cell
at a time by hot-electron injection and Fowler-Nordheim erasure under a SystemVerilog controller. It reads
from a 1.62 V to 1.98 V supply and tunes from a 5 V rail, over -40 C to 85 C.

```
  INP1 INN1 ... INP4 INN4        VPROG, VSP, VCGP_SEL, VDP_SEL, VTUN_SEL, VINH
     |    |        |    |              |
  +--v----v--------v----v--+    +------v---------------------------+
  | row drivers (8)        |<---| mode driver, level shifters,     |<-- MODE[1:0] PULSE
  | 5 V switches, park     |    | VDD-good, source switch (VS)     |    PRECHARGE ROW[7:0] COL
  +--+---------------------+    +------+---------------------------+
     | CG lines, input drains          | VS, tunnel lines, bit lines
  +--v---------------------------------v---+
  | vmm_array: 8 diode-connected input FG  |
  | pFETs, 8 rows x 2 columns of FG cells  |
  | (w+ column P, w- column N)             |
  +--+-----------------------+-------------+
     | BLP                   | BLN            (column drivers: isolation, precharge, levels)
  +--v-------+          +----v-----+
  | clamp P  |          | clamp N  |<-- bias (IBIAS), 2 uA line bias in read
  +--+----+--+          +--+----+--+
     |    |                |    |
     |    +----+-----------+    +--> mirror --+
     |         |                              |
     |   preamp + StrongARM --> COMP          |
     +-------------------------------------> IOUT = I_P - I_N
```

## Results

The table is written by `scripts/results.py` from the whole sign-off run that its first line names. Every
figure comes from the transistor schematic, since no block is drawn yet and the model is not written. Rows that are not met, rows that printed no figure, and parts
not yet built are in `signoff/pending` with their reasons, and `signoff` prints them as open.

<!-- results: written by scripts/results.py -->

| Row | Limit | Result | Run | Status |
|---|---|---|---|---|
| function_tt: output error against the weighted sum, % of 3.2 uA | at most 2% | 1.14% at tt | `signoff sim` function, tt, present tree | met, schematic |
| function: the same at every corner | at most 2% | 0.68% tt, 1.14% ff_hot; no figure at ss_cold and sf_cold | whole run, clamp reference 0.1 V lower | pending |
| linearity: transfer derivative deviation, 5 mismatch samples | at most 3% | 0.9% to 1.4% tt, 1.1% ff_hot; no figure at ss_cold | whole run, clamp reference 0.1 V lower | pending, schematic array |
| bandwidth: worst weight set | at least 300 kHz | 8.1 MHz tt, 7.0 MHz ff_hot; no figure at ss_cold and sf_cold | whole run, clamp reference 0.1 V lower | pending, schematic array |
| clamp_stability: phase margin, 1 nA to 10 uA | at least 60 deg | 67.7 to 80.3 deg at the five corners with the present reference (70.1 deg at sf_cold) | read-path runs and `signoff sim` at sf_cold | met, schematic |
| clamp_startup: settling from zero bit-line current | at most 20 us | 3.0 us tt and ff_hot, 2.5 us sf_cold; no figure at ss_cold | whole run, clamp reference 0.1 V lower | pending |
| read_power: every cell at 1 uA, 1.8 V, 27 C | at most 90 uW | 54.1 uW (VDD 54.12 uW, VPROG 0.01 uW) | `signoff sim` power, tt, present tree | met, schematic |
| dynamic_range: full-scale sine at S1 over output noise, 10 Hz to 100 kHz | at least 50 dB | at 85 C: 59.85 dB tt, 59.52 dB ff_hot, 60.02 dB ss_cold, 60.04 dB sf_cold, 59.77 dB fs_cold; no figure at -40 C, where the trim's operating points fail | `signoff sim` noise, each corner, present tree | pending, schematic |
| tune_cycles, tune_error, disturb | 100, 2%, 0.5% | no figure, the transient stops at the first program pulse | whole run | pending |
| weights_10n, weights_1u, model_agreement | 5%, 2%, 3% | no bench, the model is not written | | pending |
| logic_bench, logic_reset, flow rows | | no bench yet | | pending |
| comparator offset, 3 sigma of 5 samples, 3 nA to 1 uA (project rows) | 0.5% of ITGT plus 0.1 nA | largest sample 0.31% at 3 nA (ff_hot), 0.10% at 100 nA | whole run | met, schematic |
| program_inhibit (project row) | at most 0.1 nA | 1.1 fA at ff_hot | whole run | met, schematic |
| anchor_release (project row) | at most 0.05% | 0.0002% | whole run | met, schematic |
| powerup_vdd, powerup_overlap (project rows) | 1.98 V, 10 nA | 1.980 V; 1.0 uA at ff_hot | whole run | met; overlap missed, pending |
| shifter_contention (project row) | switches | switches at fs_cold | whole run | met, schematic |

<!-- end of results -->

## Using the IP

The column is the subcircuit `column` in `circuits/column.spice`, whose ports are listed in the datasheet
(`doc/datasheet.rst`). Every floating gate carries one `fgdev` instance, the Verilog-A device of
`va/fgdev.va` compiled by OpenVAF, and the stored state of each cell is the instance parameter `vq`
(`doc/fg_model.rst`).

## Tools

The project needs ngspice 45 with OSDI and d_cosim, OpenVAF, Icarus Verilog, Python 3 with the packages of
`requirements.txt`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that is installed
on these machines. `signoff` judges every row of the specification; only its last line SIGNOFF PASS means
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make all` | Compiles `fgdev` to `build/fgdev.osdi` and the controller image for d_cosim |
| `make test` | Runs the unit tests of the measurement code and the controller's Icarus self-test |
| `make sim BENCH=function CORNER=tt` | Runs one bench at one corner through `signoff sim` |
| `make signoff` | Runs the whole sign-off, as CI does |
| `make tune-transient CORNER=tt` | Runs the whole tune sequence of one cell under the controller, which takes hours of CPU and is not part of the sign-off |
| `make results` | Writes the results tables of this README and the datasheet from the last sign-off run |
| `make plots` | Draws the datasheet plots from the last sign-off run |
| `make review` | Runs by hand, at tt, the extra benches that feed no row (slope map, channel fit, read path, drivers' levels, d_cosim demonstration); CI does not run them |

The test command is `make test`. CI runs `.ci/run`, which installs the packages, builds everything, runs
`make test`, runs `signoff run` on `signoff/column.toml` and prints `signoff/pending`.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | Ports, operating conditions and results |
| `doc/fg_model.rst` | The floating-gate model and its stated assumptions |
| `doc/design_review.rst` | Faults found in the plan and the test that covers each |
| `doc/design_notes.rst` | Design failures met while building, with cause and fix |

## CPU time

<!-- cpu: written by scripts/cpu.py -->

The last whole sign-off run had run for more than an hour on 8 cores, with the null bench still running at the cold corners, when this table was written. Seconds of one run of a bench, from its own logs:

| Bench | Seconds a run |
|---|---|
| column_speed: one operating point of the whole column | 3.0 CPU s |
| column_speed: 40 us transient of the whole column | 69 CPU s |
| function, one corner | about 210 |
| linearity, one sample | about 700 to 900 |
| comparator, one sample | about 60 |
| clamp_loop, one corner | under 10 |
| power, tt | 39 to 55 |
| noise, one corner at both temperatures, -40 C failing on its operating points | 165 (sf_cold), 176 (ff_hot), 561 (fs_cold), 615 (tt), 872 (ss_cold) |

<!-- end of cpu -->
