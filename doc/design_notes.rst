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

Unequal loading of the SR latch gave more than 5 mV of offset, and the symmetric SR latch settled at a
metastable operating point that drew 31 uA at tt and 100 uA at ff_hot. Buffers equalise the load, and one
NOR pull-down is twice as wide, so the operating point has one stable state.

Time reversal between Icarus and ngspice
----------------------------------------

d_cosim reported time reversal when ngspice rejected analog steps of up to 70 ns after Icarus had moved to
a clock edge. The controller and its wrapper now use a 100 ns time unit, so such rejections fall within one
tick. This hides the messages rather than removing the rejections, and it is safe only because every
output changes on a clock edge.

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

Tune transient stops at a strobe edge (open)
--------------------------------------------

With the source ramp in place the tune transient at tt runs through three program pulses and stops with
"timestep too small" at a STROBE edge of the comparator, at 126.6 us (falling edge of the third verify) or
at 89.5 us (rising edge of the second verify) as the saved nodes or the integration method change. COMP
stays low there and no line of the array moves. The solver names VINH's branch, VSS's branch with the
level pins as current sources, and the output meter in gear integration, so the stiff event is the latch
itself. A latch that is reset only while STROBE is low, with STROBE held high until MODE changes, changes
these edges, and the tune transient must be run again with it.

Tune transient far above its CPU budget (open)
----------------------------------------------

The first three cycles of the tune transient took 609 CPU seconds at tt, about 62,000 accepted time points
at 7 Newton iterations each. Almost all of them fall in the few hundred nanoseconds around each logic edge,
when the 5 V shifters and line drivers switch, and the quiet verify time costs little. At about 200 CPU
seconds a cycle, the sequence of about 65 cycles that the plan expects would take some 3.5 CPU-hours
against its 8 CPU-minutes, so the tune rows cannot run in CI until the cost of an edge falls by more than
twenty times.

Input pin lifted on row selection
---------------------------------

When a row returned to its diode state, its control gate, left at VINH, emptied into the input drain and
the pin together and lifted the pin to 1.79 V. The pin and drain switches now close on a slower enable, and
a wide drain-to-VS pFET lets the control gate discharge into VS first. The pin now peaks at 1.49 V at tt.

Tunnel line of the input devices drifted in erase
-------------------------------------------------

TUNI moved 6 mV during erase pulses because its only pull-down was gated by the isolation window. An extra
pull-down on the erase level phase holds it at VSS.

Long nFETs fail the operating point at ss_cold
----------------------------------------------

A starved nFET at L 20 um with no drain voltage gave NaN in the kit model at ss_cold. L 16 um works, and the
delay of the mode driver was reset with longer starved pFETs, which also raised the phase lead at ff_hot
from 6.7 ns to 46 ns.

Operating points that do not converge (open)
--------------------------------------------

At ss_cold, and in some mismatch samples, the operating point of the whole column fails gmin and source
stepping and ngspice falls back to a transient operating point. The benches refuse such a point, because it
can leave latches undecided, so the rows at those corners give no figure. The cause is not traced yet.

Read supply above its budget (open)
-----------------------------------

With every cell at 1 uA the column draws about 66 uA from VDD in read at tt, against the 31 uA of the plan,
so the read power is 120 uW against 90 uW. The excess is not traced to a block yet.
