Design notes
============

Each design failure met while building the column is kept here with its cause and its fix.

Bench sink set the weights 3% low at ff_hot
-------------------------------------------

The first testbench sink was a plain long-channel mirror. At ff_hot its current rose to 509 nA at the
pin voltage of an input, so every cell was trimmed against a 509 nA input and read 3% low at 500 nA. The
function bench showed slopes 4% below their weights. The sink is now a low-voltage cascode mirror whose
current stays within 0.3% of its setting from 0.4 V to 1.6 V at every corner.

Slope map interpolated in the wrong quantity
--------------------------------------------

The slope map was interpolated linearly in the logarithm of read current. The slope nearly follows the
read current, so between grid points 1.4 times apart the interpolation read about 1% high. The ratio of
slope to read current was interpolated instead, which is smooth.

With mismatch samples every point of the map is a different cell, so the charge table scattered by a few
millivolts, the trim's corrections took wrong local slopes, and the linearity bench's trims did not
converge. The map is now a least-squares polynomial of degree 7, of the slope ratio against the logarithm
of current and of the logarithm of current against charge. On the nominal map at tt it stays within 0.11%
of the slope and 0.05 mV of the charge at every point.

Cells left the saturation region at 85 C
----------------------------------------

The clamp settles 30 to 60 mV above its reference, so with the reference at VDD - 0.25 V the cells keep
only about 0.2 V of source-drain voltage. At ff_hot a cell at 1 uA is then near the edge of saturation, and
the gain in read (line at 6 uA) falls 1.5% below the gain in verify (line at 1 uA). Moving the reference to
0.35 V below VDD halved the function error at ff_hot (1.7% to 1.0%), but the whole sign-off run then showed
no phase margin at all in the clamp loop at sf_cold, where the amplifier ran out of range. The reference is
back at VDD - 0.25 V, and the function error at ff_hot stays near 1.7%, inside its 2% limit. A clamp with
more DC gain would remove the cause.

Charge drifted with the default tolerance
-----------------------------------------

Ten 5 V control-gate pulses on an unselected cell moved its read current by 0.077% with reltol at 1e-4,
although nothing but capacitors touched its gate. With reltol at 1e-6 the shift is 2e-4%. Every transient
that must conserve floating-gate charge sets reltol to 1e-6 in its own deck.

A 5 V control gate wrote a cell through its tunnel oxide
--------------------------------------------------------

The first anchor bench raised the control gate to 5 V with the tunnel line at 0 V. The floating gate then
sat 4.6 V above the tunnel line, and Fowler-Nordheim current pulled electrons onto it, moving it by 17 mV
in ten pulses. Tunnelling runs both ways, so the tunnel lines must follow the array up in a program pulse,
as the line table has them. The bench now raises the tunnel line to 4 V with the control gate.

Clamp amplifier gain halved by its own load
-------------------------------------------

The first clamp amplifier loaded its output with one resistor to the mirror diode node. That resistor's
current was mirrored back, which halved the gain to about 1.5, and the bit line moved 190 mV between 1 nA
and 10 uA. The load is now a lag-lead network, with the large resistor behind the small one, for a gain of
about 9 at DC and 4 above 1 MHz.

The xhigh poly resistor made no noise
-------------------------------------

res_xhigh_po showed a hundred times less noise in .noise than its resistance implies, because its body is
an expression resistor in the kit. Every poly resistor in a noise path is now res_high_po.

Mirror ratios set by model bins
-------------------------------

A 4 um pFET mirrored from an 8 um diode gave 0.615 uA instead of 0.5 uA, because the two widths fall in
different model bins. Every bias mirror is now built from identical unit devices.

Clamp reference pulled low by DIBL
----------------------------------

VREF first sat 0.34 V below VDD instead of 0.25 V. Its sink copied the weak-inversion VBN diode at 1.4 V
of drain and ran 36% high from drain-induced barrier lowering. It now copies the long VCN diode.

Precharge buffer stuck at a rail
--------------------------------

With standard-threshold mirror devices, the precharge buffer's diode node sat below its tail and the input
pair fell into triode, so VPRE stuck at 1.43 V and then at VDD. The mirror and output devices are now
low-threshold, and the output sink carries 4 uA so that a cell cannot push VPRE into slow relaxation.

Cascode drain too high at cold corners
--------------------------------------

Standard-threshold transmission gates barely conduct near 0.8 V from a 1.62 V supply, so the cascode drain
reached 1.18 V at ss_cold and sf_cold. Wider gates with low-threshold pFET halves bring it to 0.9 V. The
cascode itself is a low-threshold device at L 0.6 um, which balances sf_cold at 10 uA against the leakage
of ff_hot at 1 nA.

Comparator sink could not reach at -40 C
----------------------------------------

A pfet_01v8 sink on the preamplifier node could not sink current at -40 C, and a low-threshold one leaked
33 nA at ff_hot. The sink is now a regular pFET with its n-well on its gate, which sinks 13 to 30 nA cold
and leaks about 1 pA at 85 C.

Preamplifier offset from coupling capacitance
---------------------------------------------

A 20 um sink gave an offset of 0.3% to 0.5%, because its source-well capacitance was multiplied by the
inverter gain. A 5 um sink with the decision point 0.1 V higher cut the offset by 4.5 times.

StrongARM latch started metastable
----------------------------------

Unequal loading of the SR latch gave more than 5 mV of offset, and buffers now equalise the load. The
symmetric SR latch also settled at its metastable operating point, which drew 31 uA at tt and 100 uA at
ff_hot. A pull-down of twice the width on one side was tried first and did not help, because a bistable
latch always keeps a metastable DC solution. At the read-power bench's operating point XNOR4N and XNOR4P
carried 20.8 uA, XNOR2N and XNOR2P 15.8 uA, and every latch gate sat near 0.87 V. The transient never left
that point, because devices make no noise in transient.

The OUT side of the SR latch is now a three-input NOR whose third input is the inverse of CLK, so the latch
is reset (COMP low, COMPB high) while STROBE is low, and the comparator has one DC solution in every mode.
Both NOR pull-downs are equal again. COMP is valid only while STROBE is high, so the controller keeps
STROBE high until it has sampled COMP (see below). Every trim, function, sweep, small-signal, noise and
power run prints v(COMP) at its operating point and fails when it lies between 10% and 90% of VDD.

Time reversal between Icarus and ngspice
----------------------------------------

d_cosim reported time reversal when ngspice rejected analog steps of up to 70 ns after Icarus had moved to
a clock edge. The Icarus shim ignores a reversal within one tick of its time unit, so the controller and its
wrapper now use a 1 us unit, with a 2 us clock, and the tune transient limits its steps to one tick. This
hides the rejections rather than removing them, and it is safe only because every output changes on a
clock edge and COMP is sampled through two flip-flops. With a 100 ns unit the step limit had to stay at
100 ns, since 1 us steps gave ten reversals in 360 us at tt and 250 ns steps three.

Pulse net shorted to its port
-----------------------------

An internal net named pulse in a driver was the same net as the port PULSE, because ngspice ignores the
case of node names, and no pulse reached the array. Internal nets now have names of their own.

Park node above the 1.8 V limit
-------------------------------

The first park load put its switch on the VDD side, so the diode's source floated and was kicked to
2.18 V when the pin jumped. The diode now sits on VDD and a transmission gate joins it to the pin.

Bit line kicked above VDD by the isolation switch
-------------------------------------------------

A fast gate edge on the isolation switch coupled into the small clamp-side node before the channel formed
and lifted it 0.48 V above VDD. The switch gate now rises through a current limit in about 10 ns.

Power-good detector stalled at -40 C
------------------------------------

With the pull-up chain in one shared VPROG well, body effect stopped the chain at -40 C, and the detector
nFET was too weak to trip at 1.62 V at fs_cold. Each chain device now sits in its own well, the detector
is W/L 1, and a MIM capacitor lifts the sense node when VPROG comes up first.

Drivers too costly to simulate
------------------------------

The first drivers gave every switch its own level shifter and delay cell, about 1,450 transistors with 73
shifters and 45 MIM delay cells. An operating point of the column needed gmin stepping and took 30 s, and a
40 us transient took over ten minutes, so no bench of the whole column could run in CI. The mode is now
decoded once, in a mode driver with a few shifters and one set of ordering delays, and each row and column
driver combines the shared 5 V nets with its own select in plain gates.

Column transient stopped when the sources rose
----------------------------------------------

Every transient of the whole column that applied a program pulse stopped with "timestep too small" about
0.2 us after PULSE rose, naming an input pin's current meter. The cause was the source switch. The gate
of the 100 um program switch was pulled down in a few nanoseconds, so VS went from VDD to VSP in about
0.4 ns, limited only by the bench's 100 ohm source. VS first dipped to 1.71 V and then rose 1.3 V in
0.4 ns, which kicked the other rows' control gates through the cells to 5.59 V, 0.59 V above VPROG, and
forward-biased the wells of the drivers' pFETs.

Each switch gate now moves through a long-channel current limit, and a MIM capacitor from VS to the gate
holds the gate on its Miller plateau while VS moves. VS then ramps at the limit current over the
capacitance, whatever the array load and the bench's source impedance. The drivers' bench measures 18 to
31 V/us over the five corners, about 100 ns for each ramp. The read switch still turns on only once the
program switch gate is above about 3.5 V, and the program switch only once the read switch gate is below
about 1.2 V, so the switches still break before they make.

The pFET that holds VS on VDD before VPROG rises used to share the read gate's enable, so it pulled VS
down in about a nanosecond at the end of every program pulse. It now comes on only once the read switch
is fully on, and goes off only once the read switch gate is below 1.2 V, which is also when the program
gate starts to fall.

In the whole column at tt, over the first three cycles of the tune sequence, VS rose at up to 23 V/us and
fell at up to 25 V/us, and every control gate, bit line, tunnel line and input drain stayed between
-0.05 V and 5.05 V. VS then dipped from VDD to 0.88 V for about 100 ns at the start of each program pulse,
because it floated from the moment the read switch opened until the program switch took over, while both
gate edges coupled into it through their Miller capacitors and the array's currents discharged it. The
keeper above now holds VS until the read switch is off, which in a stand-in with 8 pF and 50 uA on VS
raised the lowest point from 0.91 V to 1.21 V at tt and to 1.04 V or more at the other corners. In the
whole column it only raised the dip from 0.88 V to 0.91 V, so most of it comes in the gap while the
program gate falls to its plateau. Driving that gate quickly to the edge of its
plateau, and only then through the current limit, would shorten it, but the program switch turns on only
0.2 to 0.4 V below the 3.5 V at which its detector trips, so a fast pre-drive risks a step on VS at ff_hot.

Level phase shorter than the source ramp
----------------------------------------

The level phase of the mode driver ended a fixed delay after PULSE fell, 46 ns at ff_hot, while VS now
takes about 100 ns to come back. The lines would have left their pulse levels with VS still high, and
every unselected cell would have conducted with about 2.6 V across it. The source switch now reports VS
back on VDD (SOURCE_READ) when the read switch gate leaves its Miller plateau, which it can do only once
VS has stopped falling at VDD. The level phase ends one delay after that report, so the order holds for
any ramp time. The drivers' bench shows the levels leaving 71 to 128 ns after VS is back within 0.2 V of
VDD, and VS leaving VDD 278 to 391 ns after the levels arrive, over the five corners.

The program level also needs MODE to stay in program until VS is back, about 0.5 us after PULSE falls.
The controller holds MODE for two clock cycles after every pulse, and the drivers' bench now does the same.

Logic edges stop a transient at reltol 1e-6
-------------------------------------------

Once the source ramp was fixed, the step bench stopped with "timestep too small" at the change from
program to verify, again naming an input pin's meter. Nothing in the array moved there. MODE0, MODE1 and
PRECHARGE switched together with sub-nanosecond edges from the bench drivers, and at reltol 1e-6 the
solver could not converge on the pin current. At 1e-5 the same deck runs through. The step and null
benches now use reltol 1e-5, as the tune bench does, which moved a cell by 0.005% over ten 5 V gate pulses
in the anchor bench.

Each of these stops named the branch of an ideal voltage source whose current sits near zero (a pin's
meter, a level pin's source). ngspice converges such a branch current to abstol, 1e-15 A here, and a logic
edge anywhere in the column can keep it from doing so. The tune transient stopped the same way at a
strobe edge, naming VINH. Its harness now drives the level pins as current sources across their 100 ohm
resistance and joins the input sinks to the pins without meters, which is the same circuit at the pins.
The step deck in that form ran through the edge at reltol 1e-6.

Tune transient stopped at a strobe edge
---------------------------------------

With the source ramp in place the tune transient at tt runs through three program pulses and stops with
"timestep too small" at a STROBE edge of the comparator, at 126.6 us (falling edge of the third verify) or
at 89.5 us (rising edge of the second verify) as the saved nodes or the integration method change. COMP
stays low there and no line of the array moves. The solver names VINH's branch, VSS's branch with the
level pins as current sources, and the output meter in gear integration, so the stiff event is the latch
itself. With the latch now reset while STROBE is low, STROBE held high until MODE changes, the new
precharge-buffer enables and the input charge of -0.32 V, the whole tune transient at tt stopped
earlier, at 56.6 us, where the controller's timing puts its first strobe, and the solver names VPROG's
branch.

A deck of the strobe edge alone stands in for the first 56 us. The column starts at its operating point in
verify with ROW2 and column P selected, fixed levels replace the controller, and STROBE's input rises at 1 us
in 1 ns as from the controller's bridge. Aligned on STROBE, its latch nodes, PREP, PREN and COMP follow the
full run within 11 mV up to the instant of the stop, and Q, which falls fastest there, within 66 mV. It runs
through, whether the edge comes from a plain source or from a dac_bridge.
The edge holds no discontinuity, so the stop depends on the steps that lead to it. In the full run the
solver took 452 time points in the 0.7 ns before the stop, with steps between 1 fs and 1 ps while STROBE
rose through 1 V and the reset inverter's output fell, and then cut the step after each failed Newton
solution down to 1.25e-19 s. At such steps a node error within vntol moves the current of any ideal
source joined to that node through capacitance by C/h times the error, far beyond reltol and abstol, so
the branch that ngspice tests first would fail. That would explain why the named node changes from run to
run, but it was not shown directly.

ngspice lowers trtol from 7 to 1 in any circuit with XSPICE devices, here only the controller and its
bridges. The table gives the short deck's time points in the 20 ns around the edge. In about 800 of them
the fastest node was in the latch (S, Q, SI, the reset inverter's output, TAIL and the NOR stack node O3),
in about 370 the bench's STROBE driver or its input.

=============================================  ===========  ==============  ============
Short deck of the strobe edge                  Edge points  Accepted total  CPU seconds
=============================================  ===========  ==============  ============
trtol 1, 1 ns input edge (as the tune bench)   1209         1355            12.5
trtol 1, 10 ns input edge                      1119         1305            9.7
trtol 1, gear integration                      1655         1849            16.8
trtol 7                                        627          715             8.8
=============================================  ===========  ==============  ============

The tune bench now sets trtol back to 7 through ngspice's xtrtol. The full deck at tt then ran through four
program pulses, three strobes and three changes of MODE to 140 us without a stop. At 56 us, in verify after
the first 2 us pulse, the stored charge of the tuned cell differed between trtol 7 and trtol 1 by 32 uV, that
of cell N2 on the same row by 50 uV, and that of every other cell by 5 uV. Between the first and second
verify at trtol 7 the second pulse moved the tuned cell by -222 uV and N2 by less than 1 uV. Neither run
is known to be the closer one, so a pulse's charge in this transient is uncertain by tens of microvolts at
either setting. A run at trtol 1 and reltol 1e-6 to the first verify would settle which.

The whole tune transient at tt with trtol 7 was still running without a stop after 65 CPU minutes
of its transient, about twenty times the CPU that the stop at 56.6 us had taken, and it was then ended
unfinished, so how far it got is not known.

Supplies driven as current sources across 1 ohm, with and without 1 nF, stopped during the supply ramp at
0.6 us and at 1 ns and were not pursued. The latch needs no change for this stop. Its reset inverter's
output and Q are kicked 0.06 V and 0.11 V above VDD by the STROBE edge, which is harmless.

Tune transient far above its CPU budget
---------------------------------------

The first three cycles of the tune transient took 609 CPU seconds at tt, about 62,000 accepted time points
at 7 Newton iterations each, almost all of them in the few hundred nanoseconds around each logic edge. At
about 200 CPU seconds a cycle, a sequence of some 65 cycles would have taken 3.5 CPU-hours against the 8
CPU-minutes of the plan. With trtol at 7 a cycle still took about 9,000 points and 75 CPU seconds, most
of them at the two edges of each program pulse, where about twelve shifters and drivers of the mode driver
and the source switch switch one after another.

The cause was the charge tolerance. ngspice's truncation test compares each charge's local error with
reltol times the larger of the charge and chgtol. At the 1e-18 C that every bench had used, that floor lies
below the charge of every 1.8 V gate, so a gate charge that passes through zero asked for steps of a
fraction of a picosecond (0.28 ps after the PULSE driver's input edge). The floating gates do not rest on
this test. Their charge is held by Kirchhoff's law at the node, to Newton's tolerance, and their own
charges lie at or above 1e-14 C. The sign-off now uses ngspice's default of 1e-14 C in every bench, and
the tune transient runs with trtol at 50 as the linearity staircase does.

The table compares two controller cycles at tt, from the start to a read 18 us after a reset of the
controller at 92 us, in one deck with the stored charge of every cell taken as in the bench. The tuned cell
P2 takes its first two program pulses, N2 shares its row, and P0 stands for every other cell.

==========================================  ========  =====  =========  =========  =========
Setting                                     Accepted  CPU s  P2 uV      N2 uV      P0 uV
==========================================  ========  =====  =========  =========  =========
chgtol 1e-18, trtol 7, 100 ns step limit    23,772    177    -322.0     -0.3       +2.1
chgtol 1e-14, trtol 7, 100 ns step limit    5,928     66     -326.5     +3.8       +0.9
chgtol 1e-14, trtol 50, 100 ns step limit   3,528     46     -338.1     -2.8       +0.9
chgtol 1e-14, reltol 1e-4, 1 us step limit  2,423     23     -200.7     +154.6     +14.8
chgtol 1e-14, trtol 7, bypass, 1 us limit   5,222     31     -325.2     +9.8       -117.6
==========================================  ========  =====  =========  =========  =========

The last two rows show why reltol stays at 1e-5 and device bypass stays off. In each of the first three
runs every cell off row 2 moved alike, within 0.2 uV of the P0 figure, which is mostly the read's own
settling rather than charge. In the benches without
the controller the change moved the null figure at tt by less than one part in a thousand (0.00168%), the
smallest program step from 0.1225% to 0.1221%, the erase step not at all, the nominal linearity figure at tt
from 0.768% to 0.794%, and the clamp's start-up from 2.945 us to 2.954 us. The same runs took about half to
a third of the CPU (null 174 s, steps 83 s, the nominal comparator run 29 s against 87 s).

The null and steps benches had kept a 20 ns step limit, which set most of their points in the quiet time
between pulses. At 100 ns the null bench at tt took 134 CPU seconds against 174 with the same figure, and
the steps bench 72 against 83, with the smallest program step at 0.12206% against 0.12213%.

In the tune transient the quiet time between edges, about 5 ms at ss_cold, had cost ten points a
microsecond at the 100 ns step limit. With the controller's 1 us tick (see the note on time reversal) the
limit is 1 us. The same 360 us at tt then took 51,300 Newton iterations against 62,700, with no reversal,
and the tuned cell's charge at each of the eight strobes agreed within 10 uV.

In the first whole sign-off with the tune sequence at every corner, the five tune runs took 86.5 minutes
between their first and last files (23.0 at ff_hot with 93 cycles, 18.3 at tt, 17.9 at sf_cold, 13.8 at
ss_cold, 13.4 at fs_cold), about 13 CPU seconds a cycle, against the plan's 8 minutes a corner. The whole
of ``.ci/run`` took 198.3 CPU minutes with the build while six other bench runs shared the machine for part
of the time, then 147.6 and 178.6 CPU minutes in two more runs with nothing else of this project running
(the tune runs 8.8 to 16.3 and 11.2 to 20.4 minutes each), with the same figures in all three. A step limit of one level time in the linearity staircase, instead of a fifth of it, would have
saved about 5 minutes but moved the nominal figure at tt from 0.794% to 0.829%, so it was not taken.

Tune read error from the supply ramp
------------------------------------

The first whole tune runs read the tuned cell 7% to 12% below 100 nA at the cold corners, although the
comparator had decided it was above. The reads before and after the sequence are operating points with each
cell's stored charge as vq, but the transient began at zero supply, where the anchor sets each floating
gate to vq alone, and the supplies then rose through the netlist's nonlinear capacitances rather than the
anchor's fixed ratios. The transient's floating gates therefore sat a few millivolts off the frame of the
reads. The read path was cleared first. A DC read of the finished cell at ss_cold gave 90.271 nA at IOUT
and 90.273 nA in the cell's own channel. The tune transient now starts from the read operating point at
full supply, so the transient and the reads share one frame. At ss_cold the read error went from 9.73% to
0.24%, and the disturb figure from 2.14% to 1.40%.

Half-selected cell disturbed in tuning (open)
---------------------------------------------

In the tune runs with the controller's earlier 100 ns tick and 100 ns step limit, the other cell on the tuned
row, N2, gained 0.69 mV of programmed charge over the sequence at ss_cold and 1.43 mV at ff_hot, 1.4% and
2.1% of its 1 uA read against the 0.5% disturb limit, while every cell off that row moved by less than
0.24 mV. With the 1 us tick and step limit of the sign-off, N2 moved by +0.09 mV at ss_cold and -0.13 mV at
ff_hot, and the disturb figure is 0.05% to 0.25% at the five corners. The sequence, its timing and the
pulse levels are the same in both, so the difference is the simulation's. The two-cycle comparison in the
note on the tune transient's CPU already showed N2's charge moving by -3 uV to +18 uV between solver
settings, where cells off the row agreed within 0.2 uV. N2 shares the selected control gate at VCGP_SEL
in every program pulse and is inhibited only by its bit line at VS, so its charge follows the few tens of
nanoseconds in which that bit line lags VS, which the solver resolves differently at each setting. Which
figure is closer has not been settled. A run of the whole sequence at trtol 7 and a 100 ns step limit at
ss_cold and ff_hot, about an hour of CPU each, would bound it.

COMP did not hold through the strobe at ff_hot
----------------------------------------------

The tune bench's sequence report reads COMP on the step grid through every verify. At ff_hot, in 9 of the 93
verify windows of the sequence, COMP resolved high when STROBE rose and fell back low 2 to 4 us later while
STROBE was still high, in each case with the tuned cell near its target. The controller samples COMP
through two flip-flops and decides two clocks after STROBE rises, so at ff_hot its decision depended on
when COMP fell. The DONE that ended that sequence came from a sample taken just before COMP fell.

The comparator bench reproduces it. Near its target the preamplifier is still settling when STROBE rises,
so its outputs can cross after the latch has decided. With the cell current 15% above its flip point until
10 ns after STROBE rose and 1% below it afterwards, COMP resolved high at ff_hot and fell 1.1 us later. A
high decision leaves the StrongARM's node sb low through the input device that OUTP drives. Once OUTP
fell, that device turned off and sb floated, and the off-state leakage of the pFETs on it lifted sb by
0.7 V within 100 ns at 85 C, until the regenerative pair turned over and the SR latch followed. A low
decision does not turn over in the same way, because the preamplifier's high level of OUTN, 0.6 V to
0.75 V at ff_hot, keeps the other input device on.

Each side of the StrongARM now has a weak pull-down (W/L 0.42/1) driven from its own buffer, through a
tail transistor that opens while STROBE is low. Once a side has fallen past its buffer's threshold, the
pull-down holds it at VSS until STROBE falls, whatever the input does. The holds act only after a buffer
has switched, so they do not enter the decision, and the offset rows did not move beyond the last digit.
The first version had no tail. In one mismatch sample at ss_cold its hold then stayed on through the reset
and kept one side at 0.70 V against its reset pFET, so COMP never flipped over the whole search. That is a
second state of the latch in reset, which design review V2 rules out, and the tail removes it.

The comparator bench now repeats the reversal at 100 nA with STROBE held for 10 us, once from above to below
and once from below to above, and prints ``hold_changes``, the number of decisions that COMP did not keep.
The project row comparator_hold holds it at zero at every corner. The latch without the holds gives 1 at
ff_hot, and a pair of cases that does not decide one high and one low prints no figure.

The table gives the comparator bench with the holds, the offset as 3 sigma of five mismatch samples in
percent of ITGT, and the CPU seconds of the nominal run and the five samples together. The worst offset of
each target over the corners is the same as before the change to four digits.

=========  ========  ========  ========  ========  ============  ===========
Corner     3 nA      10 nA     100 nA    1 uA      hold_changes  CPU seconds
=========  ========  ========  ========  ========  ============  ===========
tt         0.2271    0.1259    0.0811    -0.0219   0             148
ss_cold    0.2141    -0.0898   -0.1385   -0.0517   0             173
ff_hot     0.3245    0.1116    0.0558    -0.0419   0             168
sf_cold    0.1982    -0.0686   -0.1244   -0.0381   0             159
fs_cold    0.1986    0.0787    -0.1241   -0.0304   0             165
=========  ========  ========  ========  ========  ============  ===========

The read power at tt is 54.53 uW with the holds and the new source switch, against 54.14 uW before.

The tune bench with the holds gave the following figures. The CPU seconds are those of the whole bench.

=========  ======  ============  ===============  ===========
Corner     Cycles  comp_changes  Read error       CPU seconds
=========  ======  ============  ===============  ===========
tt         85      0             0.092%           1211
ss_cold    59      0             0.075%           897
ff_hot     82      1             6.09% (missed)   1153
sf_cold    81      0             1.42%            1079
fs_cold    58      0             0.036%           784
=========  ======  ============  ===============  ===========

At ff_hot one window in 82 still changed, against 9 in 93 before. In that window, the last of the sequence,
COMP read high when STROBE rose, low 2.5 us later and high again within the next 0.5 us, on the bench's 0.25
us grid. The input reversal of the comparator bench gives no such dip, and its cause is not traced. The read
error at ff_hot rose from within 2% to 6.09% (93.9 nA), because the controller now acts on the decision made
when STROBE rose, where it used to sample a COMP that had often fallen by then. In the run before the holds,
the cell near its target read above ITGT when STROBE rose and below it 2 to 4 us later. A copy of the
comparator bench's deck at ff_hot, with STROBE 0.5 us to 2 us after the cell current and that current within
10% of the flip point, decided every case as the preamplifier's output stood at the strobe and kept it, so the
holds add no bias of their own. That points to a current into the comparator that is still settling at the
strobe at ff_hot, such as the bit line after its precharge, and not to the latch. A later strobe in the
controller or a faster-settling verify path would address it, and neither lies in the comparator.

Start-up figure from trapezoidal ringing
----------------------------------------

With the charge tolerance at 1e-14 C the start-up bench gave 59 us at ss_cold against 2.4 us before. IOUT,
the current of the bench's 0.8 V output source, had settled within 4 us but then alternated by 1.7% from
one time point to the next until the end of the record, the point-to-point ringing of trapezoidal
integration, and the settling band of 1% never held. The bench now integrates with Gear's method, which
gave 2.39 us at ss_cold, against 2.40 us with the old charge tolerance and trapezoidal integration.

Input pin lifted on row selection
---------------------------------

When a row returned to its diode state, its control gate, left at VINH, emptied into the input drain and
the pin together and lifted the pin to 1.79 V. The pin and drain switches now close on a slower enable, and
a wide drain-to-VS pFET lets the control gate discharge into VS first. The pin now peaks at 1.49 V at tt.

Tunnel line of the input devices drifted in erase
-------------------------------------------------

TUNI moved 6 mV during erase pulses because its only pull-down was gated by the isolation window. An extra
pull-down on the erase level phase holds it at VSS in a cell erase. In the input erase INPUT_ERASEB opens
that pull-down, whose two devices in series keep the strength of the single one before.

Long nFETs fail the operating point at ss_cold
----------------------------------------------

A starved nFET at L 20 um with no drain voltage gave NaN in the kit model at ss_cold. L 16 um works, and the
delay of the mode driver was reset with longer starved pFETs, which also raised the phase lead at ff_hot
from 6.7 ns to 46 ns.

Floating gates were the weakest nodes of the operating point
-------------------------------------------------------------

The charge anchor of every floating gate was 0.1 pS, ten times below ngspice's gmin. Gmin stepping first
pulls every node towards ground and then releases it, so the 24 floating gates moved by volts only in the
last steps, where the rest of the column could no longer follow. Dynamic gmin stepping failed at tt in
verify, and at ss_cold gmin and source stepping both failed and ngspice fell back to a transient operating
point. On a copy of a verify deck at ss_cold, an anchor of 1 nS still fell back, 10 nS and more converged.
The anchor is now 0.1 uS. It acts at time zero only, so charge in a transient is unchanged (the anchor
bench still reads 0.0002%). Above about 100 kHz the floating gates still follow their capacitors in .ac and
.noise, and below it they follow the fixed coupling ratios, as the DC sweeps always did. The ac bench at tt
read 8.08 MHz with the old anchor and 8.14 MHz with the new one, and its gain at 1 kHz rose by 0.5%, which
is the gap between the ratios and the netlist's capacitors.

With the new anchor the benches at ss_cold get their operating points. The function bench there reads
0.62%, the start-up bench 2.4 us, and two mismatch samples of the linearity bench 1.3% and 1.7%, where none
of them gave a figure before.

Idle precharge buffer floated in read
-------------------------------------

In read the precharge buffer is off, and VPRE, its Miller node and the mirror diode sat between off
devices. With 1 pS added from every node to ground (``.options rshunt``) VPRE moved by 0.13 V at ss_cold.
A minimum pFET first joined VPRE to VREF in read and another held the mirror diode at VDD. At ff_hot the
off output device of the buffer then leaked about 30 nA through VPRE into VREF, which rose 15 mV, and the
bit lines with it. The cells lost that much of their 0.2 V of source-drain voltage, and the function bench
at ff_hot read 2.90%. VPRE now rests on VDD in read. With that and the input charge of -0.32 V (both were
changed before the next run) the function bench at ff_hot reads 2.00%, so the two effects were not
measured apart. The precharge switches
of both bit lines then see about 0.2 V and leak alike, so their currents cancel in IOUT. The readpath bench
loads VPRE in verify only, as the column does.

Bias gate kept Newton from converging
-------------------------------------

Run alone at ss_cold in read, the bias block needed 180 to 270 Newton iterations and then gmin stepping.
The pFET half of the bit-line bias gate had no voltage across it and sat nearly off, with IBIAS only
0.43 V above VSS, and without it the block converges in 28 to 37 iterations over a spread of bias
currents. The nFET alone passes IBIAS with about 1 V of gate drive at every corner, and the readpath
figures did not move.

Input pins below their range at zero input charge
--------------------------------------------------

With no charge stored on the input devices, every control-gate line and input pin sat at 0.34 V to
0.38 V at ss_cold and 0.29 V to 0.34 V at sf_cold for input halves of 300 nA to 700 nA, below the 0.4 V
floor of the headroom budget, where the bench sink leaves saturation and the row driver alone did not
converge. A lower stored charge lifts every line by 1.1 times its change. The input devices now store
-0.32 V (INPUT_CHARGE), which centres the range between the floor at sf_cold and VDD - 0.25 V at ff_hot.
The slope map is measured at the same charge, so the cells' charge offsets are unchanged. The column
speed bench reads every line and pin at both ends of the half range in read, and the pin_headroom row
checks the smaller margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lines and pins, 300 nA to 700 nA
     - Budget
     - Margin
   * - tt
     - 1.068 V to 1.119 V
     - 0.4 V to 1.55 V
     - 0.43 V
   * - ss_cold
     - 0.696 V to 0.738 V
     - 0.4 V to 1.37 V
     - 0.30 V
   * - ff_hot
     - 1.422 V to 1.481 V
     - 0.4 V to 1.73 V
     - 0.25 V
   * - sf_cold
     - 0.647 V to 0.689 V
     - 0.4 V to 1.37 V
     - 0.25 V
   * - fs_cold
     - 0.844 V to 0.886 V
     - 0.4 V to 1.37 V
     - 0.44 V

The function bench at tt read 1.19% with the new charge against 1.14% before.

Switched sources of the precharge buffer
----------------------------------------

The precharge buffer was enabled by two nFET switches under the sources of its tail and its output
sink. Run alone in verify with the iteration limit raised, the bias block took 471 Newton iterations at
tt, 81 at ff_hot and 159 at fs_cold, and did not converge at ss_cold and sf_cold. Pinning the two switch
nodes to their solution brought ss_cold to 17 iterations. The tail and sink now sit on VSS, and their
gates are switched between VBN and VSS instead, which also gives them back the switches' drop. The block
alone then takes 105, 27, 108, 1634 and 33 iterations at tt, ss_cold, ff_hot, sf_cold and fs_cold, so
it still does not converge within ngspice's limit of 100 everywhere. Pinning VPRE, DRIVE or DIODE
alone brings every case under 40, so the remaining cause is the loop of the two weak-inversion stages.
A 2 Mohm resistor across the first stage's mirror brought the unloaded buffer under 100 at every corner,
but it doubled the drop of VPRE under the readpath bench's 3 uA load (15.7 mV to 30.9 mV below the clamp
level at tt) and did not help once loaded, so it was not kept. The readpath, clamp loop, start-up and
power figures did not move.

The preamplifier's switched supply node now goes to VSS through a minimum nFET while the comparator
is disabled, rather than resting on leakage. With its input on the two off transmission gates of the
clamps, the disabled preamplifier alone converges in 18 to 55 iterations at every corner. The 281
iterations of an earlier run were not reproduced here, since with its input left open the preamplifier
as it was took 25 to 39 iterations alone.

Comparator at balance in the trim reads
---------------------------------------

A trim reads each cell in verify through the mirror, with the other column steered to the comparator, so
the comparator compares the other column's cell on the selected row with ITGT. With ITGT at 100 nA, every
trim that sets cells to 100 nA (weight set S4, and the step bench, which sets every cell to 100 nA) put
the comparator at balance once the trim had converged. At fs_cold, in the second trim round of S4, cell
(p, 0) read 99.996 nA, and the verify of cell (n, 0) failed dynamic gmin stepping, true gmin stepping,
source stepping and the transient fallback, with NaN first on MIRROR_IN and the source nodes of the
mirror's two cascodes. The function bench stopped there, and the step bench stopped the same way in its
trim.

At balance neither follower of the preamplifier carries current, so the summing node rests only on their
weak-inversion tails and on the output conductances of the cell and the ITGT sink. Run alone, the same
point converged through gmin stepping with the reference at 90 nA (and at 200 nA or 3 nA with the
iteration limit raised to 5000), and through true gmin stepping with the default sparse solver instead of
KLU. The NaN is taken to come from the solve near a singular matrix rather than from a device model,
because two other checks did not find it.

* Sweeps of every MOS geometry of the column at fs_cold over -2 V to 2 V of gate and drain, and of the
  cascoded mirror input over -6 V to 6 V, gave no NaN.
* With 100 Mohm from each stack node of the column drivers to its outer level, the point still failed in
  the same way.

A trim read uses only the mirror side, so its comparator reference is now 200 nA, at least 1.5 times away
from every target that a bench trims to. The function bench at fs_cold then reads 0.966% and the step
bench 0.236% for the program step and 5.77 for the step ratio, where neither gave a figure before.

The comparator still has no well-defined DC point at balance. In the tune sequence it reaches balance
only in transient, which starts from rest with its supplies ramped. The summing node also slows Newton
away from balance. As a diagnosis only, 100 Mohm from the summing node to the first inverter's output let
the verify of (p, 0) in S1 at fs_cold, where the comparator sees a 10 nA cell, converge by Newton alone
in 1640 iterations, where it had failed after 5000. Such a resistor would also carry about 1 nA at the
decision point (0.1 V across it), far above the offset budget at 3 nA, so it is not a fix. The dead zone
that gives the comparator its resolution is what leaves the node without a defined level there.

Operating points still need gmin stepping (open)
------------------------------------------------

Most operating points of the whole column still converge only through dynamic gmin stepping, so the
op_direct row fails. The stepping completes in every bench at every corner. The table gives the column
speed bench on the present circuit, next to the counts of the last recorded run before it (trim reference
at 200 nA, read and verify). The counts move from run to run of nearly the same circuit, as the next
paragraph explains.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read points stepped
     - Verify points stepped
     - Before, read and verify
     - CPU seconds a point
   * - tt
     - 3 of 3
     - 4 of 4
     - 1 and 3
     - 1.34
   * - ss_cold
     - 1 of 3
     - 4 of 4
     - 3 and 4
     - 1.22
   * - ff_hot
     - 3 of 3
     - 4 of 4
     - 2 and 4
     - 1.45
   * - sf_cold
     - 0 of 3
     - 4 of 4
     - 1 and 4
     - 0.94
   * - fs_cold
     - 3 of 3
     - 4 of 4
     - 3 and 4
     - 1.56

With the iteration limit raised to 3000, as a diagnosis only, Newton alone converges in read after 50
to 2000 iterations and in verify mostly fails, or takes 1800 to 4500 iterations. The count is chaotic.
Holding the preamplifier's switched supply at VSS, which touches no active loop in read, moved it from
299, 249, 88, 344 and 1947 at the five corners to 219, 667, 987, 76 and 87. A change is therefore judged
on each leaf block alone and by the stepping count at every corner, never by one run of the column.

Pinning groups of nodes to the solution shows where Newton wanders. In read at fs_cold (1947 iterations
unpinned) pinning the clamp on the mirror side gives 36, the clamp amplifiers 47, the bit lines 61, the
mirror 68 and the preamplifier 189, while the control-gate lines and the floating gates change little.
In verify at tt (2134 unpinned) pinning the preamplifier gives 194, the bit lines 337 and the precharge
buffer 452. Each of these blocks converged alone at every corner in that earlier check (clamp 10 to 29,
mirror 4 to 19, preamplifier enabled 21 to 61 for cell currents of 50 nA to 1 uA against 100 nA), except
the preamplifier with its cell 1 nA below the target (no convergence at tt, 148 iterations at ff_hot) and
the precharge buffer at sf_cold. The mirror converges alone with a fixed cascode bias, but with the bias
block's VCN it needs gmin stepping in about half the cases (see the mirror's own section below). In those runs the comparator saw a cell near
its 100 nA reference, where both followers of the preamplifier are off and the summing node rests only on
their weak-inversion currents. With the trim reference at 200 nA it no longer does, and the verify points
still step, so that dead zone is not the only cause.

A scan that pinned one node at a time, over every node of the column, separates the two modes. For the
verify of cell (p, 0) at tt (299 iterations unpinned) the median over 243 single pins is 1035 iterations
and 73 pins end in gmin stepping, so a verify point is far from converging directly. Only one pin brings
it under 50, the comparator's summing node ITGT (48 iterations), which supports the dead zone as the
main cause in verify. For the read point at sf_cold (144 iterations unpinned) the median is 166, and
the best pins are the column driver's drain stack, MIRROR_IN, VREF and the mirror-side cascode drain
(42 to 47 iterations), so a read point is near the limit of 100 and the mirror-side chain is where a
read fix should start.

These nodes were found weakly defined by comparing the column's operating point with and without 1 pS
on every node, at ss_cold in read before the changes above.

.. list-table::
   :header-rows: 1

   * - Node
     - Block
     - Shift with 1 pS on every node, ss_cold read
   * - tunnel_stack of the unselected column, between two off 5 V pFETs
     - column driver
     - 2.85 V
   * - source_stack of the selected column, between two off 5 V pFETs
     - column driver
     - 0.97 V
   * - SENSE_IN and the preamplifier's switched supply node
     - preamplifier
     - 0.35 V and 0.29 V (the supply node is now held at VSS)
   * - chain1 to chain3 of the pull-up chain, carrying leakage only
     - power-good detector
     - 0.07 V to 0.13 V

Each column driver always leaves two of its four stack nodes between two off devices: the source and
inhibit stacks in the column whose SELECT is high, the drain and tunnel stacks in the other. On the read
point of weight set S1, with the iteration limit raised to 5000 as a diagnosis only, 100 Mohm from the
source stack to VS took fs_cold from no convergence to 98 iterations, but tt from 73 to 308 and sf_cold
from 92 to 75. Weak keepers in their place, a pFET to VS gated by PROGRAM_LEVEL on the source stack and
an nFET to VINH gated by ERASE_LEVELB on the inhibit stack, left fs_cold without convergence and took
sf_cold from 92 to 1816 iterations. Neither was kept, since the counts are as chaotic as above. A keeper
on the drain stack would also add the full leakage of the 40 um drain switch to the bit line, which
matters at ff_hot.

The solver's tolerances are not what holds the read points back. On the read deck at tt, with the
iteration limit at 3000 as a diagnosis only, abstol at 1 pA or reltol at 1e-3 left the three points at
216, 131 and 258 Newton iterations, within two iterations of the project's settings. Newton wanders and
then converges quickly, rather than creeping towards a tolerance.

Pinning whole blocks to the stepped solution separates the read points into two cases. The table gives
the Newton iterations of the read point at 500 nA per input half, with the limit at 3000. The read path
is the bias block, both clamps, the mirror and the four bit-line nodes (33 nodes). The control outputs
are the 30 lines that the power-good detector, the mode decoder, the mode driver and the source switch
drive into the column, VS included.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unpinned
     - Read path pinned
     - Control outputs pinned
   * - tt
     - 216
     - 38
     - 239
   * - ss_cold
     - 136
     - 40
     - 179
   * - ff_hot
     - no convergence
     - no convergence
     - 957
   * - sf_cold
     - 67
     - 41
     - 92
   * - fs_cold
     - 223
     - 56
     - 2052

At tt, ss_cold, sf_cold and fs_cold the read path is what Newton wanders in. Within it, pinning
MIRROR_IN alone gives 45, 73 and 46 iterations at tt, ss_cold and fs_cold, and the mirror-side cascode
drain 53, 63 and 70, while the bias block alone pinned gives 178 at tt and 344 at fs_cold. The read path
on its own (bias, both clamps and the mirror, with ideal bit-line currents of 0.1 uA to 8 uA in a
diagnosis deck) takes 28 to 693 iterations. The bias block alone takes 14 to 26, and each clamp with the
bias 14 to 94, but the mirror with the bias, fed an ideal current into MIRROR_IN, needs gmin stepping
in 13 of 25 cases (see the next section). With VCN held at its solution by an ideal source, the read
path alone still takes 33 to 1188 iterations, so the cascode bias is not the only cause.

In that read-path deck, pinning any single node of the mirror-side chain (BLN, BLCN, the clamp's GATE, its
cascode drain or MIRROR_IN) gives 25 to 50 iterations in the three slowest cases (539 at tt, 693 at
fs_cold and 679 at ff_hot), while pinning all seven nodes of the other clamp leaves 339 and 535. The clamp
whose cascode drives the mirror diode is therefore the loop that Newton wanders in, and the clamp into the
fixed IOUT level converges. A thick-oxide diode from MIRROR_IN to the mirror's internal node, and a stack
of two thick-oxide diodes from MIRROR_IN to VSS, each moved the 25 cases of that deck to 26 to 1053
iterations without a trend, so neither was kept.

At ff_hot the read points do not converge by Newton even with the read path pinned, nor with the floating
gates pinned unless all 24 of them are (79 iterations). A scan of 236 single pins found eight that let
Newton converge there, and every one is in the VPROG domain. The best are read_high_inv of the source
switch (49 iterations), level_stack of the mode driver (97) and sense of the power-good detector (154),
followed by holdb, senseb, level, WINDOWB and HOLD (192 to 293). The control blocks alone, with the logic
inputs at their read levels and 24 uA drawn from VS, converge in 44 iterations at ff_hot, and the power-
good detector alone in 9, so it is their coupling to the rest of the column that fails. These blocks are
outside the read path and were not changed here.

The verify points share the read path as the place where Newton wanders. For the verify of cell (p, 0) at
tt and at fs_cold (861 and 536 iterations unpinned, limit 3000), pinning the read path gives 47 and 54
iterations, the two clamps' cascode drains alone 64 and 103, and the bit lines 119 and 93. Pinning the
preamplifier with its summing node gives 417 and 63, and the bias block alone 1856 and 913. In verify the
selected clamp's cascode drain meets the preamplifier's summing node, so the cascode's output and the
comparator's dead zone form one high-impedance node there.

Two changes were tried on the read points and not kept, because the counts over the five corners got
worse. A thick-oxide diode from MIRROR_IN to the mirror's internal node, which conducts only while the
cascode is starved, gave 75, 101 and 222 iterations at tt, but no convergence at 700 nA at sf_cold and 674
at 500 nA at fs_cold. A minimum pFET holding the idle precharge buffer's tail at VDD in read gave 202, 232 and 289 at
tt and no convergence at 700 nA at sf_cold.

Mirror diode fails Newton with its own cascode bias (open)
-----------------------------------------------------------

The output mirror's input side (XM1 and its cascode XC1), with its cascode gate VCN taken from the bias
block's long diode XN2 fed with 0.5 uA, does not converge by Newton in 3000 iterations at several corners
and currents. Three devices reproduce it, with an ideal current into MIRROR_IN and an ideal 0.5 uA into
XN2. The table gives the Newton iterations for 2.1 uA, 3 uA and 12 uA into MIRROR_IN (and 6 uA with the
ideal VCN), where "none" means that gmin stepping was needed.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCN from XN2
     - VCN ideal at 0.9 V
   * - tt
     - none, 30, 30
     - 5 to 7
   * - ss_cold
     - none, 33, 16
     - 4 to 6
   * - ff_hot
     - none, none, 7
     - 7
   * - sf_cold
     - none, none, 38
     - 5 to 6
   * - fs_cold
     - 10, none, 45
     - 5 to 6

With VCN held at 0.9 V the pair converges in at most 7 iterations at every corner and current, and also
through 1 Mohm from that source. Held at 1.6 V it fails again, at ff_hot for all four currents and at tt
for two. Whether it fails there changes with the junction areas of XC1 alone (with none it converges in 14
to 19 iterations), and with the width and length of either device, without a trend. The mirror diode
therefore has a region of bias from which Newton cycles. The likely way in is VCN, which starts from zero
behind a current source and can pass through high values in the first iterations, but the iterates were
not traced. A thick-oxide bypass diode across XC1, or an ideal 10 Mohm in its place in the diagnosis deck,
did not remove the failures. A fix must keep VCN's level, which sets the drain voltage of XM1 and XM2
alike, and MIRROR_IN below 1.0 V at fs_cold. It was not attempted here against the function bench's margin
of 0.01 points at ff_hot.

Read supply above its budget
----------------------------

With every cell at 1 uA the column drew about 66 uA from VDD in read at tt, against the 31 uA of the plan,
so the read power was 120 uW against 90 uW. 36.6 uA of it was the comparator's SR latch at its metastable
point (see above). With the latch reset the power bench at tt reads 54.1 uW, 30.1 uA from VDD and 0.01 uW
from VPROG.

Controller sampled COMP after the strobe
----------------------------------------

The controller dropped STROBE two clocks before it sampled COMP through its synchroniser. With the latch
reset while STROBE is low, that sample always read low, and every tuning run would program until FAIL.
STROBE now stays high through the synchroniser wait and falls on the clock edge on which DECIDE changes
MODE, which is also where every other exit from verify happens. The behavioural cell of the Icarus
self-test clears COMP when STROBE falls, so the old controller fails eight of its ten cases.

Noise analysis aborted without an AC input
------------------------------------------

The noise bench ran .noise with the input source VX1 at no AC value, so ngspice stopped the analysis.
After the bench's earlier operating points the message read "Too many iterations without convergence"
rather than "ac input not found". VX1 now gets an AC value of 1 before .noise. The bench no longer names
the noise plots, because their numbers shift with the analyses run before (noise2 and noise3 after two
operating points). It takes the plot that .noise leaves current (the integrated noise) and the one before
it (the spectral density), and checks both titles in the log. The noise deck sets no KLU, which breaks
.noise.

Negative noise of the 5 V nFET switches
---------------------------------------

The kit's nfet_g5v0d10v5 gives a negative channel noise power when it is fully on, so ngspice reports its
integrated contribution as nan. At tt and 85 C, 69 such devices are in the noise deck, among them the
bit-line isolation switch XM1 of each column driver and the pin and drain switches XM8 to XM11 of every
row driver. Together they hold a net power of -4.6e-23 A^2 against a total of 4.0e-18 A^2, so ngspice's
2.0105 nA reads low by 0.0006%. At 85 C at the other four corners their net power stays below 0.002% of
the total. The noise bench lists these devices, counts the magnitude of their net
power as noise, and fails if it exceeds 1% of the total power. The mirror nFETs (1.1 nA each), the clamp
amplifiers (0.61 nA each), the input devices and the bias generator dominate the 2.01 nA.

Second operating point of the verify path (open)
------------------------------------------------

With the floating-gate anchor of 0.1 pS, every noise run at -40 C stopped in the trim's verify reads, at
every corner. At tt the verify read of cell
(p, 0) fails gmin and source stepping and then its transient fallback ("singular matrix" at
xcol.program_levelb). The same deck reaches a point through true gmin stepping in about 3 s when the
preamplifier is replaced by a 500 kohm load on SENSE_IN, or when ITGT is 1 uA instead of 100 nA or 10 nA.
The preamplifier alone, fed by ideal currents from 1 nA to 1 uA against 100 nA, converges at -40 C.

A temperature sweep of that verify deck from 27 C down shows why. From 6 C down, some points land
on a second solution in which VDD delivers 121 uA instead of 16.7 uA, 92 uA leaves through IOUT, SENSE_IN
sits at 1.73 V, both bit lines at 1.73 V to 1.79 V, and the ITGT node at 0.87 V with the preamplifier's
output low. The level shifters are in their verify state in both solutions. The comparator latch reads
COMP low in both, so it is not the cause.

With the anchor at 0.1 uS the verify reads converge at -40 C, and the noise bench gives figures at both
temperatures at every corner (58.9 dB to 60.1 dB). Whether the second solution still exists was not
checked, so the read path may still have two DC solutions.

Linearity sweeps cost an operating point each
---------------------------------------------

A DC sweep of the whole column took about 0.75 CPU-seconds a point, 700 to 900 seconds for one
mismatch sample of the linearity bench. ngspice restarts each point of a DC sweep almost from scratch
(a sweep of a source that is connected to nothing took as many iterations a point as the first operating
point), so the column's need for gmin stepping was paid 656 times a sample. The transfer sweeps are now
one transient staircase that steps each input in turn through its 41 levels, with 0.2 us edges and 4 us
levels, sampled at the end of each level. Each time point starts from the last one, so only the first
needs an operating point. Floating-gate charge is conserved in the transient, so the gates follow the
netlist's capacitors rather than the anchor's fixed ratios. The level time was chosen from S1 at tt, where
levels of 0.5, 1, 2, 4 and 8 us gave 0.70%, 0.74%, 0.757%, 0.760% and 0.760%, so shorter levels had not
settled. The step count is set by the truncation error, not by the level time, so 4 us levels cost little
more than 1 us levels. The staircase runs with trtol at 50, which takes a third of the time points out
of each level (4 us levels at tt: 18.5 CPU-seconds a weight set against 32.9) and moved the four inputs'
figures by at most 0.005%, while each point still converges to reltol 1e-6. The trims take one correction
round without a confirming read.

Comparator search range narrowed too far
----------------------------------------

To save CPU time the comparator bench's search was narrowed from 0.7 to 1.6 times ITGT with fourteen
halvings to 0.9 to 1.1 with eleven. At tt two of five mismatch samples then found no flip of COMP at some
ITGT levels and printed no offset, because the search is over the reference ratio of the bench's cell
stand-in, whose own mirror mismatch moves the flip by more than 10%. The offset itself is taken from the
measured currents and was never that large. The wider range is back.

Erase step grew with the input charge
-------------------------------------

With the input devices' stored charge at 0 V the step bench gave an erase-to-program step ratio of 0.93 at
tt, 0.72 at sf_cold and 0.39 at ff_hot. Moving that charge to -0.32 V, for the headroom of the lines and
pins, lifts the control-gate lines in read by about 0.35 V, so every trimmed cell stores about 0.31 V less
charge to keep its read current. In an erase pulse the selected row's control gate is at VSS, so the
cell's gate sits about 0.31 V lower and its tunnel oxide sees 0.31 V more. Fowler-Nordheim current near
4.4 V across 4.23 nm grows about e^6 per volt, so the erase step grew about sixfold. The whole sign-off run
then gave ratios of 7.3 at tt, 12.0 at ss_cold, 5.9 at sf_cold and 2.5 at ff_hot, against 0.5 to 2. Lowering
VTUN_SEL by about 0.3 V would bring tt back near 1, but the spread over the corners, 2.5 to 12, is wider
than the fourfold window, so one fixed erase level cannot serve every corner. The erase level, or the erase
unit time, needs a temperature dependence, or the program step must follow the erase step more closely.

Attempts on the step ratio
^^^^^^^^^^^^^^^^^^^^^^^^^^

The ratio spreads over the corners because the two steps move apart. In charge, the program step is
50 uV at ss_cold and 133 uV at ff_hot, since VCGP_SEL is a fixed level and the selected cell's overdrive
follows its threshold. The erase step is 580 uV at ss_cold and 300 uV at ff_hot, since the cell's gate sits
0.16 V higher in an erase pulse at ff_hot. About a fifth of that comes from VDD through the source and
drain coupling, and most of the rest from the strongly inverted channel, which couples the gate to VS
more than the read-bias ratios say. The two spreads multiply, so the ratio moves fivefold from ss_cold to
ff_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Step ratio
     - Outcome
   * - VTUN_SEL at 4.6 V, as built
     - 11.9 at ss_cold, 7.3 at tt, 5.9 and 5.8 at sf_cold and fs_cold, 2.5 at ff_hot
     - Missed at every corner, tune_cycles met (56 to 93)
   * - VTUN_SEL at 4.3 V, which cuts the erase step about sixfold
     - 2.07 at ss_cold and 0.36 at ff_hot, with the fitted channel in the step bench
     - Rejected. The tune bench at ff_hot stopped with FAIL after 100 cycles, 80 of approach, 14 of
       back-off and 6 of finish, because the smaller erase step needs more back-off cycles after the
       approach's largest program pulse
   * - A 3.6 pF reservoir on VS, and the step bench on the fitted channel
     - 2.07 to 0.36 with VTUN_SEL at 4.3 V, program step within 10% of the unfitted one
     - No change to the spread, which is set by the levels and not by the VS edges

With the schematic array no fixed erase level served every corner, and any centring that met ss_cold
cost ff_hot its tune cycles.

Two later changes moved both steps. The drawn array couples each floating gate to its control gate by
0.83 to 0.89 where the schematic had 0.886, and the step bench now takes every charge mark in the verify
state (see the note on the step bench below). With VTUN_SEL at 4.6 V the ratio was then 5.94 at ss_cold,
4.83 at tt, 4.55 at sf_cold, 4.82 at fs_cold and 3.68 at ff_hot, a spread of 1.6 instead of 4.8, which
one level can centre, but not with the tune cycles that ff_hot leaves. VTUN_SEL stays at 4.6 V, and
the row stays open until the approach at ff_hot is shorter.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Step ratio
     - Outcome
   * - VTUN_SEL at 4.35 V on the drawn array, marks in verify
     - 1.43 at ss_cold, 1.11 at tt, 1.09 at sf_cold, 1.14 at fs_cold, 0.79 at ff_hot
     - Rejected. The step ratio is met at every corner, but the tune bench at ff_hot stopped with FAIL
       after 100 cycles. Its approach alone took 84 cycles on the drawn array, whose program step at
       ff_hot is 58 uV against 133 uV on the schematic, and the back-off then needed 14 erase cycles

The first table's figures are from the schematic array and the read-mode mark, kept for the record.

Null pulses moved the largest cells at ss_cold
----------------------------------------------

The null bench applies one program and one erase pulse to each column with no row selected. At ss_cold
the cells at 1 uA lost 51 uV of stored charge, the cells at 300 nA 18 uV, at 30 nA 1.4 uV and at 10 nA
0.35 uV, so the read current moved by up to 0.104% against 0.05%. Integrating the injection law over the
saved waveforms put 60 uV of it into the 0.3 us after each program pulse and nothing anywhere else.

With no row selected no cell conducts in a program pulse, and VS then carries little more than junctions.
When PULSE fell, the program switch's gate rose past its plateau with VS floating, and its Miller capacitor
kicked VS from VSP up to 5.43 V, where the switch's drain-to-well diode on VPROG stopped it. The cells of
the selected column, with their bit line still on VDP_SEL and their gates at 4.3 V, conducted with 5 V
across them for about 100 ns. The read switch's gate did the same at the start of each pulse and pulled
VS down to 0.63 V. In the tune sequence the selected cell conducts and loads VS, so the tune bench never
showed the kick.

A 3.6 pF MIM capacitor from VS to VSS in the source switch now takes the kick. It does not change the
ramp, which the Miller capacitors set whatever the load, and the switches carry its 80 uA of ramp current
easily. The drivers' bench at ff_hot gives VS slopes of 24.0 V/us rising and 22.3 V/us falling, against
24.2 and 22.5 without it, and the same lead and lag of the levels within 1 ns. At ss_cold VS now peaks at
4.56 V after a program pulse and dips to 1.19 V before one, every cell moves by 0.1 to 0.2 uV, and the
null bench reads 0.0026%. The program step at ss_cold and ff_hot is unchanged to within 1%.

With the kick gone the null bench at ss_cold printed a shift of exactly 0, because the decks carried each
cell's charge to 1 uV and every change was below 0.2 uV. The decks now carry the charge to 1 nV, so a
change that small still moves the read it is judged by.

In the same run the selected bit line still went to -0.39 V for about 100 ns when the control-gate lines
fell at the end of the pulse, beyond the VSS - 0.3 V that the plan allows during any edge. The bit line is
released from VDP_SEL while the lines that couple into it still move. The tune bench, whose selected
cell holds the bit line, stays above -0.06 V.

Bench sinks carry mismatch
--------------------------

The mismatch samples apply to every device of a deck, the bench's current sinks included, so in a sample
the two halves of an input are not exactly 500 nA plus and minus x/2. In the linearity staircase at tt,
sample 1, the measured differential input of one input ran from -456 nA to +338 nA instead of -400 nA to
+400 nA. The derivative is taken against the measured input, so the figure stays true for the range it
covers, but that range is shifted by up to about 60 nA. Sinks built from a noiseless source behind a real
source impedance, outside the IP, would hold the range.

Inhibit figure taken for a missing unit prefix
----------------------------------------------

The program-inhibit bench prints the largest channel current of an inhibited cell in nA. In the whole
sign-off run with the changes above that current was 3.1e-10 nA at ff_hot, against 1.1e-6 nA in the run
before them (the cause of the drop was not traced), and the sign-off failed the row, because a figure so
far below its limit looks like one printed in the wrong unit. An inhibited channel does carry attoamperes,
so the inhibit bench now lists the figure as printed as it is.

Step and null benches injected through the unfitted channel
-----------------------------------------------------------

The plan has every bench that injects fit the cell's channel estimate at its own corner before it
injects. Only the tune bench did. The step and null benches injected through the model's default channel
(vt0 1.0 V, n 1.5, ispec 1 uA), so their program steps rested on no fit. Both now fit first, through one
helper that the tune bench uses too, and stop if the fit is worse than 10%. With VTUN_SEL at 4.3 V the
program step moved from 48.5 to 50.4 uV of charge at ss_cold (fit 7.5%) and from 121 to 133 uV at ff_hot
(fit 9.0%).

Drawn array
-----------

The array is drawn by ``layout/vmm_array.tcl``, which places the kit's own Magic generators (the same
sizes as the schematic) and paints straight wires between them. Each cell is one tile of 16 um by 18 um.
The read pFET stands upright at its left, the 8 um by 8 um coupling capacitor at its right, and the
tunnelling pFET in its own n-well above, between the two. Five columns of tiles (dummy, P, I, N, dummy)
cross ten rows (dummy, rows 0 to 7, dummy), so each row's input device sits between its row's two cells,
and a p-tap ring labelled VSS surrounds the whole. The block is 86.8 um by 189.1 um (16,419 um2).

==========================  ============  =============================================================
Net                         Layer         Route
==========================  ============  =============================================================
CG0 to CG7                  metal 3       along each row through the capacitors' bottom plates
BLP, BLN                    metal 2       along columns P and N over the read pFETs' drains
TUNP, TUNN, TUNI            metal 2       along each column, to a tap on each tunnelling pFET
VS                          metal 2       along every column over the sources, joined above and below
IND0 to IND7                metal 2       one stub on each input device's drain
FGP, FGN, FGI               metal 1, 4    gate contact to tunnelling gate, then a via stack to the top
                                          plate, labelled on metal 4
==========================  ============  =============================================================

Every floating-gate pFET has the same orientation, and the tiles repeat without mirroring, so every cell
and input device sees the same neighbours. The outer ring of 26 tiles holds dummy devices with every
terminal on VS, which LVS drops as shorted dummies. The capacitor's top plate is the floating gate and its
bottom plate the control gate, so the bottom plate shields the gate from the substrate.

Extraction (capacitance only) adds the following to each floating gate: 6.6 fF to its own control gate
beside the 128 fF capacitor, 1.9 fF to the substrate, 1.5 fF to VS, 0.8 fF to its bit line and 0.8 fF to
its tunnel line. Between rows it adds 25 aF from a floating gate to the one above or below it and 9 aF to
the next row's control gate. Each control-gate line carries 35 fF, each bit line 34 fF, each tunnel line
37 fF and VS 572 fF, of which 459 fF is the n-wells to the substrate. The schematic had estimated 25 fF,
40 fF, 30 fF and 200 fF.

The coupling bench (``layout/coupling.sp``) drives each control-gate line in turn at read bias and reads
every floating gate. On the extracted array the smallest coupling ratio is 0.858 at tt, 0.888 at ss_cold
and 0.829 at ff_hot, against 0.881 at tt on the schematic. The columns differ by 0.33% (0.858 in P, 0.859
in N, 0.861 in I, where the drain stub is shorter than a bit line). A floating gate follows another row's
control-gate line by at most 1.9e-4, mostly through that row's floating gate beside it, so a 1 V step on
one line moves the neighbouring rows' gates by about 0.19 mV.

The column's benches simulate the extracted array through its layout key. Each floating-gate port of
the extracted netlist keeps its ``fgdev`` instance from the column top. The table compares runs at tt made
here on the schematic array (with its wire estimates) and on the extracted array, with the user CPU
seconds that ``time`` gave for each ``signoff sim`` run, two runs at a time on a shared machine.

==============================  ===============  ===============  =============  =============
Bench at tt                     Schematic array  Extracted array  CPU s, schem.  CPU s, extr.
==============================  ===============  ===============  =============  =============
ac, bandwidth                   9.41 MHz         7.93 MHz         75             129, 111
linearity, nominal sample       0.783%           0.847%           150            154
function                        1.1905%          1.1905%          141            233, 217
==============================  ===============  ===============  =============  =============

At the other corners the extracted array gave a bandwidth of 9.53 MHz at ss_cold, 6.80 MHz at ff_hot,
9.43 MHz at sf_cold and 9.51 MHz at fs_cold (the last sign-off run on the schematic gave 7.09 MHz to
9.93 MHz over the corners), and a nominal linearity of 1.004% at ss_cold, 0.767% at ff_hot, 1.064% at
sf_cold and 0.998% at fs_cold. The mismatch samples of the linearity bench and the function bench away
from tt were not run on the extracted array.

The function figure does not move, because its reads are operating points, where the charge anchor holds
each gate at its fixed ratios. The bandwidth falls by 16%. In the ac deck of weight set S1 at ff_hot the
wiring takes the bandwidth from 9.58 MHz with no wiring capacitance to 7.63 MHz, where the schematic's
estimates gave 8.03 MHz. No one group of nets dominates: leaving out the capacitance of the floating
gates, of the control-gate lines or of VS alone gives back 0.86, 0.77 and 0.49 MHz.

The 78 dummy devices are simulated too, since only LVS drops them. In that ac deck they took 0.7 of 5.4
CPU seconds, and in a read deck of the function bench (nine operating points) no difference showed. The
function bench took 217 and 233 CPU seconds in two runs on the extracted array against 141 on the
schematic. Its read deck, run side by side in pairs, took 13.0 to 17.2 s on the extracted array, 10.2 to
12.6 s on the extracted array without its capacitors and 11.4 to 14.1 s on the schematic. The machine's
load average was 10 to 13 on 8 cores throughout, which inflates and scatters user CPU time, so how much
CPU the extracted array adds to the whole sign-off is not settled. A run on a quiet machine would settle
it, because the sign-off's budget of 200 CPU-minutes had only 17 minutes to spare.

First tile of the array left out
--------------------------------

The first drawing had 147 device instances instead of 150. After the generators had drawn the last
device cell, Magic's box still belonged to that cell, so the first three placements in the array cell
were refused ("The box is in cell vmm_array_tunnel"). A count of the instances in the written GDS showed
it. The script now sets the box in the array cell before it places anything, and LVS counts every
device.

Coupling bench read zero from every gate
----------------------------------------

The coupling bench first stepped the control-gate sources with ``alter @vcg$row[acmag]``. ngspice reads
``$row[acmag]`` as an index into the variable, so no source changed and every gate read zero. The bench
now writes ``alter vcg$row acmag``, counts the gates that it read, and prints nothing unless all 24 were
read.

Line resistors of the coupling bench faked coupling between rows
----------------------------------------------------------------

With 100 ohm on VS, the bit lines and the input drains, the read currents that the signal modulates moved
those lines, and every floating gate on another row of the extracted array followed at 3.4e-4 to 5.5e-4.
These lines are now held through 1 ohm, which leaves 4e-6 on the schematic and 1.9e-4 on the extracted
array, where it comes from the drawn wiring.

Input erase
-----------

An erase pulse with ERASEI high is the input erase. A ratioed shifter in the mode driver pulls
INPUT_ERASEB low when ERASEI, MODE0 and the level phase are high together, under the same power-good hold
as the other commands, so the input erase acts only inside the level phase of an erase. Its buffered
output INPUT_ERASE enables every row driver, and an enabled row takes CG_SELECTED while the pulse window
is open, which is VSS in any erase, so every control gate goes to VSS through the path that a selected
row already used. A second shifter gives INPUT_SELECT, which follows ERASEI alone and acts only together
with the erase level. In each column driver it opens the VTUN_SEL stack and joins VINH to the inhibit
stack, so both cell tunnel lines sit at VINH in the erase level whatever COL selects. In the program
driver INPUT_ERASEB opens the erase pull-down of TUNI and turns on a pFET from VTUN_SEL. The bit lines
follow VS through their erase switches and the input drains through their park switches, as in a cell
erase.

With ERASEI low no added device conducts. The VTUN_SEL stack of a column driver has a third pFET in
series, and its three devices are 3 um wide instead of two of 2 um, so the selected tunnel line keeps its
resistance in a cell erase. The drivers' levels bench applies one input-erase pulse to its row while the
row's select is low, and checks every line against the mode table. Its largest level error in that pulse,
the highest tunnel line included, is 3.3 mV at tt and 2.7 mV at fs_cold. After the change the null bench
read 0.0020% at tt against 0.0017% from the same bench on the unchanged drivers, with every cell's charge
change within 0.3 uV in both runs, so the difference lies in the reads. The function bench read 1.19% at
tt, as before, and the step bench a program step of 0.1222% and a ratio of 7.293 against 0.1221% and
7.291 on the unchanged drivers.

The input-erase bench starts the input devices 0.1 V apart, from -0.80 V to -0.70 V, with the cells
at weight set S3, and applies four pulses of 150 us. It reads the input devices' charges in read mode
before and after the erase, where each diode loop holds its floating gate at the level of 500 nA and only
the control gate moves, so the charge follows from the linear coupling capacitor. Between pulses the
column rests in erase mode with PULSE low, where every line is driven, and the spread taken there only
feeds the stop rule. It reads about 2 mV lower than in read (11.5 mV against 13.4 mV after the fourth
pulse at tt), because the input gates then lie in the depletion range of their pFETs, whose capacitance
the fixed coupling ratios do not follow. The cells' charges are read in verify with no row selected, a
few microseconds after a precharge of the bit lines, so every terminal of a cell sits at the same level
at both readings. The table gives one run of the bench at each corner (schematic).

===========  ============  ============  ====================  ===========  =====
Corner       Spread after  Mean after    Control-gate lines    Cell change  CPU s
===========  ============  ============  ====================  ===========  =====
tt           13.4 mV       -0.298 V      1.048 V to 1.112 V    1.77 uV      70
ss_cold      10.8 mV       -0.247 V      0.642 V to 0.693 V    1.43 uV      78
ff_hot       18.2 mV       -0.360 V      1.454 V to 1.530 V    1.75 uV      88
sf_cold      10.0 mV       -0.256 V      0.590 V to 0.642 V    0.81 uV      70
fs_cold      11.4 mV       -0.268 V      0.798 V to 0.851 V    0.36 uV      86
===========  ============  ============  ====================  ===========  =====

Fowler-Nordheim erasure converges slowly. The spread fell from 100 mV to 36, 21, 15 and 11 mV over the
four pulses at tt (in erase mode), and a 5 mV spread would take several times the erase time. The erase
also ends at a level that depends on the corner, because VDD on the sources and drains and the capacitor
corner set the input gates' level during the pulse. The input charge of the other benches, -0.32 V, lies
within the range that the table shows. The lowest input device starts with about 5.1 V across its tunnel
oxide (VTUN_SEL minus a floating gate at -0.5 V), above the 4.6 V of operation and near the 5.25 V that
the oxide is assumed to survive. A chip whose input devices hold more stray charge needs a lower VTUN_SEL
for its first pulses.

Cell charge read from a floating bit line
-----------------------------------------

The first input-erase bench read the cells' charges in verify with no row selected and without a
precharge. Every cell is then off, so nothing holds the comparator-side bit line, which sat at 1.01 V
after the operating point and at 1.48 V after the pulses. The drain coupling of 0.012 in the charge
formula turned that step into an apparent change of -0.33 mV to -0.50 mV on the P cells, above the
0.19 mV budget, while the N cells on the clamped mirror side read under 0.12 mV. The bench now
precharges the bit lines before both readings, and the largest change over the five corners is 1.8 uV.

Input erase spread missed at ff_hot
-----------------------------------

With four pulses of 120 us the spread after the erase was 21.5 mV at ff_hot, against the bench's limit of
20 mV, while tt gave 16.0 mV and ss_cold 13.0 mV. At ff_hot VDD is 1.98 V and the capacitors are at their
low corner, so the input gates sit higher during the pulse and erase more slowly. The erase then ended at
-0.398 V instead of -0.288 V at ss_cold, with less of the spread taken out. Pulses of 150 us give 18.2 mV
at ff_hot. The longer erase moves every corner's final charge about 40 mV up, which lowers the
control-gate lines by as much, and the lines keep at least 0.19 V of margin at every corner.

Tunnel line lifted at the end of the input erase
------------------------------------------------

The column drivers first took the level-timed INPUT_ERASE to keep VTUN_SEL off the tunnel lines. At the
end of the level phase INPUT_ERASE fell while ERASE_LEVELB was still rising through the same kind of weak
pull-up, so for a few nanoseconds the whole VTUN_SEL stack of the selected column conducted, and the
drivers' levels bench saw that tunnel line at 2.53 V, 0.23 V above VINH. The control gates were back at
VINH by then, so no charge moved, but the same race at the start of a pulse with the gates already at VSS
would erase a column. The tunnel switches now take INPUT_SELECT, which follows ERASEI alone and is steady
around the whole pulse, and the bench checks the highest tunnel line over the input erase. The peak is
now 2.303 V at tt and 2.302 V at fs_cold.

Input erase bench too slow
--------------------------

Six pulses of 80 us with a 1 us step limit took 216 CPU seconds in the transient at tt. Four pulses of
120 us, a 2 us step limit and saving only the measured nets gave the same spread and mean after the
erase in 88 seconds for the whole bench, and pulses of 150 us took 135 to 179 CPU seconds a corner, each
pulse framed by a change to read and back. The time points of that transient at tt, 8,363 in all, lay
300 to 500 at each change of MODE or PULSE and about 75 in each 150 us pulse. The bench now rests in
erase mode between pulses, which removes two of the four changes around each pulse, and takes 70 to 88
CPU seconds a corner with the same figures for the input devices after the erase.

Slope map taken at the wrong bit-line level
-------------------------------------------

The function bench at ff_hot read 1.998% against its 2% limit, and every input of weight set S1 showed a
slope 2.5% below its weight. The slope map held its bit lines at VDD - 0.25 V, the clamp's design level,
while the column's clamp holds them about 0.2 V below VDD at ff_hot: its reference VREF sits 22 mV high and
the loop settles 33 mV above it at full load. A cell at 1 uA and 85 C is near the edge of saturation at
those drain voltages, so its gain against its input device follows the drain level, and the map gave every
weight 0.6% too high.

Each bench that takes a slope map now first solves the column in read, with every cell at its input
device's charge, and takes the map at the bit-line level found there (0.200 V below VDD at ff_hot). One
operating point of the column costs about a second. The function bench then reads 1.484% at ff_hot and
1.542% at sf_cold. The remaining slope error of about 2%, which is the same for every input, is not traced
yet.

Edge dummies cost simulation time
---------------------------------

Magic's extraction of the drawn array keeps the 78 edge dummies (26 tiles of a 5 V pFET, a tunnelling
pFET and a MIM capacitor), every terminal of which lies on VS. The first 1.5 ms of the tune transient at
tt took 352 CPU seconds on the extracted array, 322 on the schematic array and 326 on the extraction
without those dummies, run side by side. A device whose terminals all lie on one net carries no current,
and its capacitances join VS to itself, so the column's benches now simulate Magic's extraction with those
devices left out. `scripts/lean_extraction.py` writes it at build time from `signoff extract`, and the
array's own configuration still checks the full extraction against its schematic.

Program switch conducted while VPROG was below VDD
--------------------------------------------------

In the power-up bench at ff_hot with VDD first, VPROG waits at 30% of its level (1.575 V) and VSP at 1.2 V
while VS sits on VDD at 1.98 V. The program switch had its n-well and its off-level gate on VPROG, so VS was
0.4 V above both. The well was forward-biased and the gate sat 0.4 V below the source, and the switch
carried 438 nA from VS into VSP while the read side held VS up. With the shifters started in the program
state, the program switch was on from the start and pulled VS down to VSP. The VS keeper, whose well was
VS, then conducted 1.02 uA of channel current and 21 uA through its forward-biased junction from VDD, and
that 1.02 uA was the bench's figure.

The source switch now has two well nodes. ``top`` follows the higher of VPROG and VDD and carries the
program switch's well and the gate drivers of the program switch and of the keeper, so their off level is
never below VS or VSP. ``keeper_well`` follows the higher of VS and VDD and carries the keeper's well.
A cross-coupled pair serves ``keeper_well``, because only wells hang on it. ``top`` also supplies gate
current, and a cross-coupled pair leaves it floating while the two rails are within a threshold of each
other. At fs_cold, with VPROG at 1.575 V, VDD at 1.62 V and the shifters started in the program state,
such a ``top`` sagged to 0.84 V, the program gate could not be pulled up, and the program switch stayed on
for 50 us until VPROG rose. A comparator now hands ``top`` from VDD to VPROG where the two rails cross.
Its pFET copies the current of a diode from VDD when VPROG equals VDD, so at ff_hot it trips near 2.0 V
of VPROG against 1.98 V of VDD. The pFET that feeds ``top`` from VPROG has its gate on VDD and conducts
only a threshold later, so the two feeds are never on together.

Three intermediate versions failed in ways worth knowing.

- A detector whose pFET had its gate on VDD tripped about a threshold late, and both feeds then conducted
  26 uA from VPROG into VDD. That lifted the bench's VDD to 1.98005 V and missed powerup_vdd.
- With the VPROG feed blocked until that detector tripped, ``top`` lagged VPROG by more than a volt. The
  3.5 V detector on the program gate then took the program switch for on, the read switch opened, and the
  program switch carried 340 nA from VSP.
- A keeper gate driven from ``keeper_well`` rather than ``top`` let the keeper conduct from VS into VDD at
  the start of every program ramp, 6.5 uA at tt and 200 uA at ss_cold in the drivers' bench, because
  ``keeper_well`` lags VS by up to a threshold there.

The table gives the powerup bench's overlap figure, the largest current through both source switches at
once over both supply orders and both shifter states.

=========  ===========  ===========  =====================
Corner     Before       After        CPU seconds (after)
=========  ===========  ===========  =====================
tt         5.72e-09 A   2.20e-11 A   7.3
ss_cold    4.11e-14 A   4.17e-13 A   6.2
ff_hot     1.02e-06 A   1.59e-09 A   7.1
sf_cold    5.08e-13 A   5.09e-13 A   7.7
fs_cold    4.58e-14 A   3.84e-15 A   7.3
=========  ===========  ===========  =====================

The largest figure left, 1.59 nA at ff_hot, comes from VPROG first with the shifters started in the
program state, 31 ns after the start, and is the same as before the change. In the drivers' bench the VS
slopes, the lead and lag of the levels against VS, and the overlap of the two switches in normal
operation are unchanged at every corner. The comparator draws a static current, which raised the VPROG
current in read from 2.1 nA to 62 nA at tt and from 41 nA to 566 nA at ff_hot. The steps bench at tt gave a
smallest program step of 0.1225% (0.1221% before), and the null bench at tt 0.00168%, as before.

Step bench compared charge across two modes
-------------------------------------------

The step bench took its first charge mark in read and the others in verify. Its charge measure subtracts
each terminal's move times the model's coupling ratio, and between read and verify the bit line moved by
29 mV at ff_hot. With the schematic array the drain ratio of the model matched the netlist, so the term
cancelled. The drawn array couples its floating gates with other ratios (kcg 0.829 at ff_hot and 0.858 at
tt against the model's 0.886), and the first run on the extracted array printed a program step of the
wrong sign at ff_hot, +55 uV. Every mark is now taken in the verify state of the cell, after a precharge,
so no terminal moves between marks and the measure no longer rests on the ratios. The program step at
ff_hot is then -58 uV.

The model's ratios, which the charge anchor uses at time zero, still come from the schematic cell. A
transient follows the drawn ratios from the anchored point, which is consistent as long as a measure
compares equal bias states, as every charge measure of the project now does.

Comparator decided before its input had settled
-----------------------------------------------

Once the StrongARM held its decision, the tune sequence at ff_hot ended with DONE on a cell that read
93.9 nA, 6.1% below the target (schematic array). The earlier latch had turned over again 2 to 4 us after
the strobe, and the controller's later sample had caught the turned decision, so the settling of the
comparator's input had been hidden behind the latch.

The first repair tied the preamplifier's inverter output to its summing node while PRECHARGE was high, so
that each comparison would start at the decision level. On the extracted array it made ss_cold and
sf_cold worse, 2.07% and 1.87% below the target, so it was taken out again. The summing node left the
reset by 25 mV within a microsecond, which is a net current of tens of nanoamperes and not the cell's
small difference, so the slow part lies ahead of the preamplifier and was not traced.

A settle of 12 clock cycles (24 us) instead of 9 did not help either. At ff_hot the sequence ended 2.42%
low after 95 cycles, with COMP changing under STROBE in 6 windows, and at sf_cold the transient stopped
with "timestep too small" at node COMP after 45 cycles, so the settle stays at 9 cycles. The earlier
latch on the same drawn array ended 2.03% low at ff_hot after 93 cycles, so the bias is not the holds'
own. The cause and its repair are in the note on the comparator's summing node below.

One candidate, not yet simulated, is leakage between the two legs of the clamp's output steering. A read
takes the cell's current through the IOUT leg while the comparator takes it through the sense leg, and
each leg's off transmission gate, with a low-threshold pFET of 4 um and an nFET of 0.15 um length, sits
across about 0.2 V. At ff_hot a nanoampere or two through it would be the 2% that the comparator and the
read disagree by.

Sign-off over its CPU budget (open)
-----------------------------------

The whole run of `.ci/run` at commit 4c68154 took 285.8 minutes of user CPU time and 39.2 minutes of wall
time on 8 cores, against the plan's 200 minutes. The tune bench took 121 minutes over its five corners,
where the run of ecf19bd had taken 74, and linearity 73 minutes where it had taken 51. Every bench grew by
about the same factor. The null bench at tt, run alone with nothing else on the machine, took 143 CPU
seconds with the present source switch, 136 with the source switch as it was before its well switching and
151 without the VS reservoir, and 143 in the run of ecf19bd, against 221 seconds a run inside this
sign-off. So the design changes account for a few percent at most, and most of the growth comes from eight
simulations sharing the machine at once, which the earlier run met less. The drawn array itself costs
about 9% in the tune transient, and 8 of those points came back by leaving the edge dummies out of the
simulated netlist. The run of commit 26bfddc took 263.6 minutes of user CPU time and 36.0 minutes of
wall time. The budget is not met, and the CPU table of the README gives that run bench by bench.

Crossed corners
---------------

The locked corners pair slow devices with cold and fast with hot. ``tests/cases/crossed.toml`` adds six
crossings that the specification's ranges allow, and ``make crossed`` runs each block's shortest bench
once at each, one run at a time and outside CI: ss at 85 C and 1.62 V with slow passives (ss_hot), ff at
1.62 V hot and cold with fast passives (ff_hot_low, ff_cold_low), ff with slow passives hot at 1.98 V and
cold at 1.62 V (ff_hot_slow_passives, ff_cold_slow_passives), and ss cold with fast passives
(ss_cold_fast_passives). The benches are clamp_loop, readpath_startup, shifter_contention, drivers_levels,
powerup, comparator (nominal), steps, null, startup and ac.

The first pass found the clamp loop at 57.6 degrees at ff_cold_slow_passives, at 10 uA: fast devices with
high-sheet poly raise the amplifier's gain above 1 MHz. The lag resistor went from 0.56 to 0.48 Mohm and
the resistor behind it from 2.4 to 2.5 Mohm, so the DC gain stays. That crossing now gives 63.3 degrees and
the locked corners 65.3 to 77.7.

The last pass ran on the design of commit 26bfddc. Every bench ran at every crossing, and every row it
prints was met except the step ratio, which misses at every crossing as at the locked corners: 9.75 at
ss_hot, 5.85 at ff_hot_low, 3.66 at ff_cold_low, 6.35 at ff_hot_slow_passives, 4.22 at
ss_cold_fast_passives and 5.21 at ff_cold_slow_passives. ss_hot is the widest, since its program step is
the smallest of all, 0.065%. The clamp keeps 63.3 degrees or more, power-up overlap stays at or below 1.6
nA, the null bench moves no read by more than 0.0006%, start-up settles within 3.3 us and the bandwidth is
6.7 MHz or more. Two step runs were cut short by a pause of the machine and run again alone.

Inhibit bench read a schematic device name
------------------------------------------

The program-inhibit bench read each cell's drain current by the schematic's instance name (XMP0 and so
on). On the extracted array Magic numbers its devices, so the first sign-off run on the drawn array found
no such device and the row gave no figure at any of its corners. The bench now looks each cell's 5 V pFET
up by its drain and gate in the netlist that it simulates, and reads 3.2e-10 nA at ff_hot.

Linearity lost its operating point at three tt samples (open)
-------------------------------------------------------------

On the drawn array, in the run of 26bfddc, the staircase of weight set S1 at tt mismatch samples 1, 4 and 5
found no operating point by gmin or source stepping, and ngspice fell back to a transient point, which the
bench refuses. The same samples on the schematic array had converged in the run of ecf19bd. The read point
of the whole column converges only through stepping at every corner (see the operating-point notes), so a
few millivolts of extracted coupling or a changed trim can tip it. Not traced; the other 22 runs give
0.88% to 1.96%.

Half-selected disturb at sf_cold on the drawn array
---------------------------------------------------

In the run of 26bfddc the tune sequence at sf_cold took 77 cycles, 18 of them program pulses at code 0 in
the finish, and N2, the other cell of the tuned row, gained 0.27 mV of charge, 0.534% of its read against
0.5%. The run of ecf19bd on the schematic array gave 0.25% there. Each program pulse puts N2's gate at
VCGP_SEL with its bit line following VS, so the edges of every pulse can leave a brief source-to-drain
voltage across a conducting cell, as the note on the half-selected cell above describes. Not traced on the
drawn array. In the run of 37a808e the figure at sf_cold is 0.079%, after the changes of the note on the
comparator's summing node, which gives one candidate cause.


Read law with one specific current missed the slope map
-------------------------------------------------------

The model's first read law gave the cell and its input device one specific current. At tt it missed the
slope map by up to 20% at 4.5 uA and by 10% within 0.2 nA to 2 uA, because the diode-connected input
device saturates fully while the cell sits only about 0.22 V below its source, so the two devices do not
follow one EKV curve. With a specific current of its own for each, fitted to the map with the charge
scale and offset, the worst error over 0.2 nA to 2 uA is 4.5% at tt, and the agreement bench gives 0.46%
of full scale there.

Model step transient at the step bench's settings
-------------------------------------------------

The model's step transient (eight pulses on two cells) first ran at the step bench's settings, a 100 ns
step limit and the default truncation tolerance, and took over four CPU-minutes at tt before it was
stopped. The model is meant to predict the tune transient, so its step transient now runs at the tune
bench's settings (a 1 us step limit, trtol 50 and Norton-driven level pins) and takes about two and a
half. Its code-0 program step at 100 nA, 0.144% at tt, lies within 4% of the step bench's 0.139%.

Model bench stopped on an empty array
-------------------------------------

The first model bench at tt printed the model's dynamic range before any cell held a charge, and stopped
with a KeyError after its block simulations had run. It now sets weight set S1 first, and a KeyError is
reported as a failed bench like the other errors.

Cells short of 1 uA with a one-clock unit
-----------------------------------------

In the sign-off run of 37a808e the model under the controller left cells short of 1 uA at the 100-cycle
limit, 3.35% at tt, 3.51% at ss_cold and 78.0% at ff_hot. Before the repair of the comparator's summing
node the model bench had met the row at ss_cold, with the offset at 3 sigma either side. The model records
of the run of c795d66, from those earlier circuits, already left 10 cells at FAIL and 3.23% at ss_cold with
the offset at its mean. The sequence at ss_cold was at the limit, so a small change in the program step
could move the model bench's cells over it. The comparator repair changed the drain select of the program
pulse, and the shift that it brought in the step was not measured here.

The cause is the one-clock unit at 1 uA. A unit's program step falls as the read current rises, to 0.07%
to 0.19% at 1 uA, and the code grows by one unit a pulse. At ss_cold the approach of cell P0 from erased
took 78 pulses and its last pulse, 78 units long, ended 5.8% above the target. The erase steps at 1 uA are
9 to 12 times the program step, so the back-off's three pulses left the cell 4.2% below, which the
finish's 0.15% code-0 pulses could not make up before the limit. On the saved models of a scratch run of the model
bench, whose tunes repeat that bench's figures exactly, the one-clock unit left 10 of the 16 cells at
FAIL at ss_cold with the comparator's offset at its mean and at 3 sigma either side, the worst 3.51%
short. Two repairs were tried on the same models.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Outcome
   * - Code-to-width tables that grow geometrically (1.05 to 1.3 a step, alone, after 4 to 16 linear
       steps, or times the linear code), tried in a Python copy of the controller's sequence over the
       models
     - Rejected. No table met 1 uA at every corner, and most cost cycles at 3 nA and 10 nA. A faster
       growth shortens the approach, but its last pulse is longer, so the overshoot, the back-off and the
       finish take back what the approach saved. The table 1.12^k still left 6 cells at FAIL at ss_cold
       and 12 at ff_hot over the three offsets
   * - A five-clock unit above 100 nA, under the controller in Icarus
     - Built. The approach to 1 uA takes 29 to 53 pulses, and every tune ends with DONE within 85 cycles
       at the five corners, with a worst read error of 0.30% at ff_hot to 0.99% at sf_cold. The one-clock
       unit stays up to 100 nA, so the tune rows and the rows at 3 nA and 10 nA keep their conditions

The unit is an input of the controller (unit_cycles), so the RTL, the flow and the layout did not change.
The erase-to-program step ratio stays open, and at 85 C on the tt, ss and fs processes, outside the rows,
up to three cells still stop with FAIL at 1 uA.

Program pulses lose a microsecond on N5 at ss and 85 C
------------------------------------------------------

The stretch row at 3 nA and 85 C runs the model bench at every corner's process and supply with the
temperature at 85 C. At ss with VDD at 1.62 V and 85 C the step transient gave cell N5 (1 uA) -11.2 uV for
a code-0 program pulse and -136.6 uV for code 3, twelve times more for four times the width, while P2
(10 nA) in the same run gave a ratio of 4.9. One edge time then cannot describe both cells (the fit
needs -1.09 us, against -0.2 us to -0.43 us on both cells at the locked corners and at the other corners
at 85 C), the step law misses a measured step by 49.7%, and the model bench refuses it, so that
combination has no figure for the stretch row. Where the N column's program pulse loses its first
microsecond at that crossing is not traced. It is a crossed corner (slow process and hot at low supply),
outside the locked corners. In the run of 37a808e, after the changes of the note on the comparator's
summing node, the step law fits there within 7.55% and the stretch row has its figure. Which change did it
is not traced.

Tune figures moved between two runs of the same netlists (open)
---------------------------------------------------------------

No circuit, bench or controller file that the tune bench reads changed between the sign-off runs of
26bfddc and d7f11e6, yet the tune sequences differ. At ff_hot the read error went from 7.62% to 5.15%
(86 cycles) and the verify windows in which COMP changed under STROBE from 5 to 1, at tt the count of
cycles went to 91, at ss_cold to 65, and at sf_cold the disturb went from 0.534% to 0.548%. The two runs
were made on different machines of this workplace. A decision that lands within picoamperes of its
threshold can go either way on rounding differences, and each decision changes every later pulse, so a
sequence that passes close to a threshold diverges. The comparator rows at ff_hot are where that matters.
The summing node has since been repaired (note below), and whether the sequences now repeat from machine to
machine has not been checked.

Flow figures passed a constraint that matched no port
-----------------------------------------------------

A trial SDC that named a missing port made the stock flow warn and carry on, and the first reader of the
flow's reports printed its slack as if the constraint held. The reader now fails on any warning or error of
the timing tool in the step logs, as well as on a missing corner or a derate that costs no slack.

Flow run took over eight minutes on one core
--------------------------------------------

The first run of the controller through the stock flow took 8 min 22 s, about two minutes of it in the
router's pin access, which the global-route step had already computed. The router now reuses that result
(-no_pin_access) and still checks every route it draws. One run gave the same violation counts in each
routing pass both ways. A run now takes about 4.5 to 6.5 minutes.

Icarus reads a concatenation as unknown
---------------------------------------

Icarus 13 returns 1 for ``$isunknown`` of a concatenation of known signals, so a reset check written over
``{row, col, mode, ...}`` would fail on a clean controller. The harness and the reset test gather the outputs
into one vector first and test that, as the controller's self-test already did.

Test command stopped without its packages
-----------------------------------------

In a fresh virtual environment ``make test`` stopped with "No module named pytest", because nothing but
``.ci/run`` installed ``requirements.txt``. ``make test``, ``make sim`` and ``make signoff`` now install the
packages first when the Python in use cannot import them. In a Python 3.13 virtual environment with none
of them, ``make test`` then passed its 217 tests and the controller's self-test.

Comparator's summing node on the ITGT pin
-----------------------------------------

The decision bench runs eight verify windows of the whole column at each corner, each after a pulse with
no row selected, with ITGT from the bench sink (1 kohm lead, 1 pF pad) and the settle of the comparator
bench's table. On the column of commit 0f7f502 it decided three windows wrong at ff_hot and none at the
other four corners. The currents are the cells' read currents and the sink's own drain current.

==========  ==========  ========  =========  ===============
Cell read   Sink        Settle    COMP       SENSE_IN swing
==========  ==========  ========  =========  ===============
0.372 nA    3.054 nA    600 us    high       17.1 mV
0.372 nA    10.067 nA   180 us    low        0.0 mV
9.500 nA    10.067 nA   180 us    high       16.6 mV
10.500 nA   10.067 nA   180 us    high       1.4 mV
98.00 nA    100.06 nA   18 us     high       17.0 mV
102.00 nA   100.06 nA   18 us     high       0.0 mV
980.0 nA    1000.6 nA   10 us     low        0.2 mV
1020.0 nA   1000.6 nA   10 us     high       0.0 mV
==========  ==========  ========  =========  ===============

Two causes were found, one in the comparator and one in the bit line.

* The summing node was the ITGT pin, so the pad capacitance sat on the node of the follower loop, which
  limit-cycled at 85 C whenever the source follower carried a few nanoamperes.
* At ff_hot the drain-select stack of the selected column (XM3 and XM4 of the column driver) took 0.99 nA
  from the bit line in verify. XM4 was on with SELECT outside the pulse, so XM3 alone stood off 1.72 V. A
  trim read selects the other column, where XM4 is off and the stack took 0.23 nA, so the comparator saw
  about 0.8 nA less than the read. An operating point at ff_hot with the cell at 10.29 nA in its channel
  put 9.29 nA through the preamplifier's pass device.

The preamplifier now takes ITGT through a regulated common-gate buffer onto an internal node, SUM. XCG
carries the current from SUM to the pin, and XAMP, with a 0.6 Mohm load, holds the pin at its own
gate-source voltage. XM4 of the column driver is driven by a NOR of SELECTB and WINDOWB, so it conducts
only for the selected column inside the pulse window, and XM16 holds the node between XM3 and XM4 on VS
otherwise. XM3 then has both terminals 1.7 V above its gate, and in the same operating point the
cell's channel, the isolation switch and the pass device carry the same current within 4 pA.

The first version gated XM4 with the program level instead of the window. At the end of the level XM4
then turned off before XM3, whose gate carries more load, and the charge of both channels landed on the
bit line, which had just left VDP_SEL and floated. In the sign-off run of commit 83fc536 the tune bench
found BLP at -0.40 V (tt) to -0.58 V (ss_cold), against 0 mV of line excursion before, and one program
pulse on the column at ss_cold reproduced -0.55 V. With the window, XM4 turns off one phase delay after
XM3, and the same pulse takes BLP no lower than -0.05 V at the five corners.

Two first versions of the buffer failed.

* A minimum-length pFET (0.42/0.15) from VDD to SUM, which was to feed the buffer while the comparator
  is disabled, leaked 1.6 nA into SUM at ff_hot. The bench then took a cell 3.8% below 10 nA and one 1.5%
  below 100 nA as above. A 1 um length leaks 7 fA.
* With SUM held near VDD while disabled, XSINK's source-well junction would be forward biased, because
  its well is OUTN and the disabled state held OUTN at VSS. The disabled state now holds OUTN at VDD and
  opens the input inverter's foot, so the source follower carries ITGT into the buffer in every mode and
  SUM rests 0.56 V to 0.84 V below VDD.

After the repair, in the sign-off run of commit 37a808e, the decision bench decides every window right at
the five corners, with SENSE_IN within 0.4 mV peak to peak before every strobe. The tune bench at ff_hot
ends with DONE after 96 cycles, 0.25% from the target, where it had ended 5.15% low, and COMP keeps every
decision under STROBE at every corner. The approach alone takes 85 of those cycles at ff_hot, which leaves
tune_cycles little room there. The model bench at ff_hot, with its comparator
held inside the decision bench's bounds, gives weights_10n 0.34% and weights_3n_hot 0.69%. On the column
before the repair the same model bench gave 5.63% and 87.8%, since its decisions put the comparator's
threshold more than 5.63% below 10 nA and 87.8% below 3 nA.

Two open rows moved in the same run, and neither was traced to one change. The disturb at sf_cold, 0.548%
on N2 in the run of d7f11e6, is 0.079%, and 0.08% to 0.11% at every corner. One candidate is the drain
stack of the other column, which floated between XM3 and an open XM4 and met the bit line at every program
level, and which XM16 now holds on VS. The model's step law at ss with 85 C, which had missed by 49.7%
because N5 lost about 1.1 us of each program pulse, now fits within 7.55%, so weights_3n_hot has a figure
at every corner.

In the decision bench of the run of 8a82b7b the pin sits at 0.358 V (ff_hot) to 0.497 V (fs_cold) and moves
by 9.8 mV to 12.8 mV from 3 nA to 1 uA at each corner, above the plan's 0.3 V. In a deck of the preamplifier alone, run outside the project, a 2% step of the sink's
current overshot by 11% to 35% at 1 uA with 1 pF and not at all at 3 nA or with 20 pF, and moved the pin by
0.06 mV. A twice as wide XAMP, with and without a longer load, lowered the pin by 30 mV to 60 mV and raised
that overshoot to 40% to 58%, so the first sizes stay. The buffer's amplifier draws 1.1 uA to 2.6 uA in
every mode, which took the read power at tt from 54.53 uW to 57.52 uW.
