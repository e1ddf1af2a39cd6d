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
  | 5 V switches, park     |    | VDD-good, source switch (VS)     |    PRECHARGE ROW[7:0] COL ERASEI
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
     |         ^                              |
     |   ITGT buffer (pin held) <-- ITGT      |
     +-------------------------------------> IOUT = I_P - I_N
```

## Results

The table is written by `scripts/results.py` from the whole sign-off run that its first line names. Every
figure of the column comes from transistor netlists in which the array is the drawn and extracted layout
(capacitance only) and every other block is its schematic. The last row comes from the array's own
configuration, `signoff/vmm_array.toml`, on the extracted layout. The weight rows come from the column
model under the controller, with every parameter taken from block simulations of that netlist at the same
corner, and the controller's rows from Icarus and the kit's stock OpenROAD flow. The status column is
signoff's own wording, which says "on the schematic" while any block of the column is still a schematic.
Rows that are not met, rows that printed no figure, and parts not yet built are in `signoff/pending` with
their reasons, and `signoff` prints them as open.

<!-- results: written by scripts/results.py -->

From the whole sign-off run of `.ci/run` in a fresh clone of commit 31d4753, on 8 cores of this machine, which ended SIGNOFF OPEN for the column and SIGNOFF PASS for the drawn array. The column's figures are from transistor netlists in which the array is the extracted layout and every other block its schematic. The weight rows are from the column model, whose parameters come from block simulations of those netlists at the same corner, and the controller's rows from Icarus and the stock OpenROAD flow. The last row is from the array's own configuration, on the extracted layout. Worst is the worst value over the corners and samples that the row names.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transfer derivative deviation over +-400 nA, each input in turn, four weight sets, tuned, with mismatch (extracted array) | at most 3 |  | % |  |  |  | not measured |
| Tune/read cycles to take one cell from erased to 100 nA | at most 100 | 96 |  | ff_hot | 75 | 96 | met on the schematic |
| Final read error of the tuned cell against 100 nA | at most 2 | 0.87449 | % | sf_cold | 0.10041 | 0.87449 | met on the schematic |
| Largest read-current change of any other cell during that tuning sequence | at most 0.5 | 0.11433 | % | ff_hot | 0.079232 | 0.11433 | met on the schematic |
| Worst error of all 16 weights trimmed to 10 nA (model under the controller) | at most 5 | 0.42626 | % | sf_cold | 0.32851 | 0.42626 | met on the schematic |
| Worst error of all 16 weights trimmed to 1 uA (model under the controller) | at most 2 | 0.99426 | % | sf_cold | 0.30449 | 0.99426 | met on the schematic |
| Stretch: all 16 weights within 1% at 1 uA (model) | at most 1 | 0.99426 | % | sf_cold | 0.30449 | 0.99426 | met on the schematic (stretch) |
| Stretch: all 16 weights within 5% at 3 nA and 85 C (model) | at most 5 | 0.69181 | % | ff_hot temp=85 | 0.50034 | 0.69181 | met on the schematic (stretch) |
| Full-scale sine at maximum weights over output noise from 10 Hz to 100 kHz (.noise) | at least 50 | 58.85 | dB | ff_hot temp=-40 | 58.85 | 60 | met on the schematic |
| Small-signal -3 dB bandwidth with every input at 500 nA, worst weight set (extracted array) | at least 300000 | 6.7758e+06 | Hz | ff_hot | 6.7758e+06 | 9.4705e+06 | met on the schematic |
| Read power from every supply at 1.8 V and 27 C with every cell at 1 uA | at most 90 | 57.522 | uW | tt | 57.522 | 57.522 | met on the schematic |
| Output error against the weighted sum of the programmed weights, tuned column, % of 3.2 uA (typical) | at most 2 | 0.95837 | % | tt | 0.95837 | 0.95837 | met on the schematic |
| Output error against the weighted sum of the programmed weights, tuned column, % of 3.2 uA | at most 2 | 1.5427 | % | sf_cold | 0.65167 | 1.5427 | met on the schematic |
| Bit-line clamp loop phase margin, worst over the bit-line current range of read and tune modes | at least 60 | 65.327 | deg | ss_cold | 65.327 | 77.712 | met on the schematic |
| Time from zero bit-line current to the output within 1% of its final value | at most 20 | 3.0454 | us | ff_hot | 2.4442 | 3.0454 | met on the schematic |
| Model output current against the transistor column, same weights and inputs | at most 3 | 0.64323 | % | sf_cold | 0.32773 | 0.64323 | met on the schematic |
| Failed checks of the self-checking controller bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller outputs still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Detailed-routing violations of the controller in the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack over the slow and fast corners with a 5% derate | at least 0 | 11.766 | ns | tt | 11.766 | 11.766 | met |
| Worst hold slack over the slow and fast corners with a 5% derate | at least 0 | 0.0989 | ns | tt | 0.0989 | 0.0989 | met |
| Largest channel current of an inhibited same-column cell at 1 uA during a program pulse (R1) | at most 0.1 | 3.1863e-10 | nA | ff_hot | 2.0153e-19 | 3.1863e-10 | met on the schematic |
| Worst error of the injection channel estimate against the kit pFET, 1 nA to 100 uA (R2) | at most 10 | 9.0459 | % | ff_hot | 7.4518 | 9.0459 | met on the schematic |
| Read-current change of a 100 nA cell after one code-0 program pulse (R3) | at most 0.5 | 0.25759 | % | sf_cold | 0.097225 | 0.25759 | met on the schematic |
| Smallest erase step over smallest program step on a 100 nA cell (R3) | at least 0.5, at most 2 | 5.9375 |  | ss_cold | 3.7004 | 5.9375 | missed on the schematic |
| Largest excursion of a control gate, bit line, tunnel line, input drain or VS outside VSS - 0.3 V to VPROG + 0.3 V over the tune sequence (V1) | at most 0 | 0 | mV | tt | 0 | 0 | met on the schematic |
| Level shifter driven from a real 1.8 V inverter switches (R4) | at least 1 | 1 |  | fs_cold | 1 | 1 | met on the schematic |
| Smallest margin of every input pin to 0.4 V and VDD - 0.25 V over the tune sequence (R5) | at least 0 | 2.2924 | mV | ss_cold | 2.2924 | 282.87 | met on the schematic |
| Highest voltage on the 1.8 V side of the read path over the tune sequence (R5) | at most 1.98 | 2.0436 | V | ff_hot | 1.7659 | 2.0436 | missed on the schematic |
| Comparator offset at ITGT 3 nA, 3 sigma, against 0.5% plus 0.1 nA (R7) | at least -3.8, at most 3.8 | 0.61081 | % | ff_hot, 3sigma of 5 samples | 0.080955 | 0.61081 | met on the schematic |
| Comparator offset at ITGT 10 nA, 3 sigma, against 0.15 nA (R7) | at least -1.5, at most 1.5 | 0.22674 | % | ff_hot, 3sigma of 5 samples | -0.10102 | 0.22674 | met on the schematic |
| Comparator offset at ITGT 100 nA, 3 sigma, against 0.5% plus 0.1 nA (R7) | at least -0.6, at most 0.6 | -0.19591 | % | ss_cold, 3sigma of 5 samples | -0.19591 | 0.10967 | met on the schematic |
| Comparator offset at ITGT 1 uA, 3 sigma, against 0.5% plus 0.1 nA (R7) | at least -0.51, at most 0.51 | 0.07007 | % | fs_cold, 3sigma of 5 samples | -0.061822 | 0.07007 | met on the schematic |
| Highest VDD seen while the supplies come up in either order (R8) | at most 1.98 | 1.9798 | V | ff_hot | 1.6199 | 1.9798 | met on the schematic |
| Largest current through both source switches at once during power-up (R8) | at most 1e-08 | 1.5366e-09 | A | ff_hot | 3.5813e-15 | 1.5366e-09 | met on the schematic |
| Largest read-current change of any cell after every pulse with no row selected | at most 0.05 | 0.0011783 | % | tt | 0.0003252 | 0.0011783 | met on the schematic |
| Read-current change of an unselected cell after ten 5 V control-gate pulses | at most 0.05 | 0.0018575 | % | tt | 0.0018575 | 0.0018575 | met |
| Operating points of the whole column that needed gmin or source stepping (V3) | at most 0 | 7 |  | tt | 5 | 7 | missed on the schematic |
| Verify windows of the tune sequence in which COMP changed while STROBE was high (D3) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Decisions that COMP does not keep for 10 us of STROBE when the cell current steps across the target just after the strobe (D3) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong decisions of the column's comparator against the bench sink's ITGT with its pad, after a pulse: an erased cell against 3 nA and 10 nA, cells 5% either side of 10 nA and 2% either side of 100 nA and 1 uA (E1) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Smallest margin of the control-gate lines and input pins in read to 0.4 V and VDD - 0.25 V, input halves 300 nA to 700 nA | at least 0 | 0.2472 | V | sf_cold | 0.2472 | 0.444 | met on the schematic |
| CPU seconds of one operating point of the whole column (R10) | no limit | 2.914 | s | tt | 2.914 | 2.914 | measured on the schematic (stretch) |
| CPU seconds of a 40 us transient of the whole column (R10) | no limit | 45.27 | s | tt | 45.27 | 45.27 | measured on the schematic (stretch) |
| Largest error of a line's level in an input-erase pulse: control gate on VSS, tunnel lines on VINH, bit lines and input drain on VS, VS on VDD, TUNI on VTUN_SEL (C1) | at most 0.05 | 0.003103 | V | tt | 0.002685 | 0.003103 | met on the schematic |
| Spread of the input devices' stored charge before the input erase, as the bench sets it | at least 99, at most 101 | 100 | mV | tt | 100 | 100 | met on the schematic |
| Spread of the input devices' stored charge after the input erase, under a tenth of the 0.25 V headroom margin at each end of the control-gate range (C1) | at most 20 | 20.826 | mV | ff_hot | 10.847 | 20.826 | missed on the schematic |
| Smallest margin of the control-gate lines to 0.4 V and VDD - 0.25 V after the input erase, input halves 300 nA to 700 nA | at least 0 | 0.14454 | V | ff_hot | 0.14454 | 0.43745 | met on the schematic |
| Largest change of any cell's stored charge over the input erase, against the 0.19 mV disturb budget (D1) | at most 190 | 2.9219 | uV | tt | 0.43769 | 2.9219 | met on the schematic |
| Smallest control-gate coupling of any floating gate at read bias, which the program inhibit margin assumes | at least 0.8 | 0.82886 |  | ff_hot | 0.82886 | 0.88847 | met |

<!-- end of results -->

The two function rows are taken without mismatch. Mismatch of the two bit-line biases and of the output
mirror adds a fixed output offset, which tuning does not remove.

The bandwidth is taken from the current that enters each input pin, so it holds for a source with no
capacitance. Capacitance on an input pin lowers it.

The column's benches simulate the drawn array as Magic extracts it (capacitance only, edge dummies left
out), and the array passes DRC and LVS in its own configuration. In that run the tune rows come from the
whole tune sequence of cell P2, from erased to 100 nA under the controller in d_cosim, at each corner: 75 to 96
cycles, a final read error of 0.10% to 0.87% and a disturb of 0.08% to 0.11%, with COMP held through
every strobe. The comparator takes ITGT through a regulated common-gate buffer onto an internal summing
node, and the decision bench, eight verify windows of the whole column against the bench sink with its
pad, decides every window right at every corner. The model under the controller, with its comparator held
inside the bounds that those decisions set, trims all sixteen cells to 10 nA within 0.33% to 0.43%, to
1 uA within 0.30% to 0.99%, with a five-clock unit pulse above 100 nA, and to 3 nA at 85 C within 0.50% to
0.69%. It agrees with the transistor column within 0.33% to 0.64% of full scale. The erase-to-program step
ratio, the 1.8 V side of the read path at ff_hot, three linearity samples at tt
whose operating point does not converge, the operating points that need gmin stepping, and the input-erase
spread at ff_hot are open in `signoff/pending` with their figures and the design notes' findings.

## Using the IP

The column is the subcircuit `column` in `circuits/column.spice`, whose ports are listed in the datasheet
(`doc/datasheet.rst`). Every floating gate carries one `fgdev` instance, the Verilog-A device of
`va/fgdev.va` compiled by OpenVAF, and the stored state of each cell is the instance parameter `vq`
(`doc/fg_model.rst`). The controller `rtl/tune_controller.sv` tunes one cell at a time, and
`oketune/model.py` models the whole column for the array's trim, its records and a quick look at a weight
set (`doc/model.rst`).

## Tools

The project needs ngspice 45 with OSDI and d_cosim, OpenVAF, Icarus Verilog, Magic, OpenROAD and Yosys
with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with the packages of `requirements.txt`
(KLayout's module and cocotb among them), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command that is installed on these machines. `signoff` judges every row of the specification; only its last line SIGNOFF PASS means
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make all` | Compiles `fgdev` to `build/fgdev.osdi`, the controller image for d_cosim, and draws the array to `build/layout/vmm_array.gds` |
| `make test` | Runs the unit tests of the measurement code and the controller's Icarus self-test, installing the packages of `requirements.txt` first where the Python in use lacks them |
| `make sim BENCH=function CORNER=tt` | Runs one bench at one corner through `signoff sim` |
| `make signoff` | Runs the whole sign-off, as CI does, after the same package step |
| `make results` | Writes the results tables of this README and the datasheet from the last sign-off run |
| `make plots` | Draws the datasheet plots from the last sign-off run |
| `make layout-png` | Draws `doc/plots/vmm_array_layout.png` from the built GDS of the array |
| `make flow` | Takes the controller through the kit's stock OpenROAD flow on sky130hd into `build/flow` and prints its routing violations and slow and fast slack |
| `make model-records` | Writes `doc/model_records.rst` from the models that the last sign-off run saved: the transfer derivative of many weight sets, tuning across 3 nA to 1 uA, noise over wider bands; CI does not run it |
| `make review` | Runs by hand, at tt, the extra benches that feed no row (slope map, channel fit, read path, drivers' levels, d_cosim demonstration); CI does not run them |
| `make crossed` | Runs by hand each block's shortest bench at the crossed corners of `tests/cases/crossed.toml` (slow and hot, fast at low supply, passives against transistors); CI does not run it |

The test command is `make test`. CI runs `.ci/run`, which installs the packages, builds everything, runs
`make test`, runs `signoff run` on `signoff/column.toml` and on `signoff/vmm_array.toml` (DRC, LVS and
extraction of the drawn array) and prints `signoff/pending`. The column's benches simulate the array as
extracted from its layout.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | Ports, operating conditions and results |
| `doc/fg_model.rst` | The floating-gate model and its stated assumptions |
| `doc/model.rst` | The column model, its equations and where each parameter comes from |
| `doc/model_records.rst` | Records of the model too long for CI, written by `make model-records` |
| `doc/design_review.rst` | Faults found in the plan and the test that covers each |
| `doc/design_notes.rst` | Design failures met while building, with cause and fix |

## CPU time

<!-- cpu: written by scripts/cpu.py -->

Seconds from the first to the last file of each run, one ngspice thread a run, in the last sign-off
run on this machine (8 cores). A run that stopped early counts only the time until it stopped, and the
reruns of the planted faults are not counted.

| Bench | Runs | Mean s | Longest s | Corners and samples |
|---|---|---|---|---|
| ac | 5 | 202 | 234 | ff_hot, fs_cold, sf_cold, ss_cold, tt |
| agreement | 5 | 31 | 33 | ff_hot, fs_cold, sf_cold, ss_cold, tt |
| anchor | 1 | 3 | 3 | tt |
| clamp_loop | 5 | 4 | 6 | ff_hot, fs_cold, sf_cold, ss_cold, tt |
| column_speed | 5 | 39 | 78 | ff_hot, fs_cold, sf_cold, ss_cold, tt |
| comparator | 30 | 33 | 55 | ff_hot, ff_hot_sample_1, ff_hot_sample_2, ff_hot_sample_3, ff_hot_sample_4, ff_hot_sample_5, fs_cold, fs_cold_sample_1, fs_cold_sample_2, fs_cold_sample_3, fs_cold_sample_4, fs_cold_sample_5, sf_cold, sf_cold_sample_1, sf_cold_sample_2, sf_cold_sample_3, sf_cold_sample_4, sf_cold_sample_5, ss_cold, ss_cold_sample_1, ss_cold_sample_2, ss_cold_sample_3, ss_cold_sample_4, ss_cold_sample_5, tt, tt_sample_1, tt_sample_2, tt_sample_3, tt_sample_4, tt_sample_5 |
| decisions | 5 | 535 | 608 | ff_hot, fs_cold, sf_cold, ss_cold, tt |
| drivers_levels | 2 | 35 | 45 | fs_cold, tt |
| flow | 1 | 270 | 270 | tt |
| function | 5 | 383 | 439 | ff_hot, fs_cold, sf_cold, ss_cold, tt |
| inhibit | 3 | 11 | 13 | ff_hot, fs_cold, sf_cold |
| input_erase | 5 | 140 | 147 | ff_hot, fs_cold, sf_cold, ss_cold, tt |
| linearity | 25 | 325 | 397 | ff_hot_sample_1, ff_hot_sample_2, ff_hot_sample_3, ff_hot_sample_4, ff_hot_sample_5, fs_cold_sample_1, fs_cold_sample_2, fs_cold_sample_3, fs_cold_sample_4, fs_cold_sample_5, sf_cold_sample_1, sf_cold_sample_2, sf_cold_sample_3, sf_cold_sample_4, sf_cold_sample_5, ss_cold_sample_1, ss_cold_sample_2, ss_cold_sample_3, ss_cold_sample_4, ss_cold_sample_5, tt_sample_1, tt_sample_2, tt_sample_3, tt_sample_4, tt_sample_5 |
| logic | 1 | 14 | 14 | tt |
| model | 10 | 928 | 1088 | ff_hot, ff_hot_temp_85, fs_cold, fs_cold_temp_85, sf_cold, sf_cold_temp_85, ss_cold, ss_cold_temp_85, tt, tt_temp_85 |
| noise | 10 | 94 | 135 | ff_hot_temp_-40, ff_hot_temp_85, fs_cold_temp_-40, fs_cold_temp_85, sf_cold_temp_-40, sf_cold_temp_85, ss_cold_temp_-40, ss_cold_temp_85, tt_temp_-40, tt_temp_85 |
| null | 5 | 332 | 363 | ff_hot, fs_cold, sf_cold, ss_cold, tt |
| power | 1 | 104 | 104 | tt |
| powerup | 2 | 8 | 8 | ff_hot, fs_cold |
| reset | 1 | 1 | 1 | tt |
| shifter_contention | 1 | 1 | 1 | fs_cold |
| startup | 5 | 101 | 117 | ff_hot, fs_cold, sf_cold, ss_cold, tt |
| steps | 5 | 155 | 160 | ff_hot, fs_cold, sf_cold, ss_cold, tt |
| tune | 5 | 2574 | 3004 | ff_hot, fs_cold, sf_cold, ss_cold, tt |

Added up, the runs took 706 minutes. That sum counts time spent waiting for a core as well, so it
is an upper bound on their CPU time, which the whole sign-off must keep within 200 minutes.

<!-- end of cpu -->

The same run of `.ci/run`, build and tests included, took 125.3 minutes of wall time and 754.5 minutes
of user CPU time on 8 cores, as its own `time` reported. That is over the plan's 200 minutes and over the
120 minutes at which CI stops. The run of 700fa43, with the same transistor benches, took 67.3 and 372.5
minutes. Nearly every bench ran 1.3 to 2.9 times longer in the later run, the stock flow too (270 s against
193 s), and the step bench alone at tt on the idle machine afterwards took 140 s against a mean of 96 s
with eight runs sharing the cores before, so most of the difference is the machine's. The tune bench, the
model bench and the linearity bench take most of the time, and the budget is open in `signoff/pending`.
