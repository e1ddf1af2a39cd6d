oketune-vmm-column datasheet
============================

The column multiplies four differential input currents by four signed weights and sums the products into
one output current. Each input half drives one row of the floating-gate array through a diode-connected
floating-gate pFET, so every cell on that row mirrors the row current with a gain set by its stored
charge. The w+ and w- columns are collected by two regulated-cascode clamps, and a cascoded NMOS mirror
subtracts w- from w+. The two rows of an input are programmed crosswise, so the output is zero with every
input at its 500 nA bias and even-order errors of a cell cancel.

A cell is tuned in place against its own row's input device. The controller alternates one program or
erase pulse with one verify, in which the preamplifier and the StrongARM latch compare the cell's clamped
bit-line current with the target current on ITGT. ITGT reaches the preamplifier's internal summing node
through a regulated common-gate buffer, which carries the target current in every mode, so the summing
node is not the pin.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Read supply VDD
     - 1.62 V to 1.98 V
   * - Programming rail VPROG
     - 4.75 V to 5.25 V, present in every mode
   * - Temperature
     - -40 C to 85 C
   * - Input half current
     - 300 nA to 700 nA (500 nA bias, differential input within +-400 nA)
   * - Cell read current
     - 3 nA to 1 uA
   * - Output node
     - held at 0.8 V by the next stage

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - Read supply and ground
   * - VPROG
     - supply
     - Programming rail for the level shifters and the control-gate inhibit level
   * - INP1..4, INN1..4
     - current in
     - Input halves, sunk by the source; the pin sits between 0.4 V and VDD - 0.25 V
   * - IOUT
     - current out
     - Signed output, positive when current leaves the pin
   * - IBIAS
     - current in
     - 1 uA bias reference, sunk by the source
   * - ITGT
     - current in
     - Tuning target, 3 nA to 1 uA, sunk by the source. At the strobes of the decision bench in the run
       named in the results table (transistors, extracted array) the pin sat at 0.358 V to 0.370 V at
       ff_hot and 0.486 V to 0.497 V at fs_cold over the target range, so the source must hold its
       current down to 0.35 V. The tune and decision rows are taken with 1 pF on this pin behind 1 kohm.
       No bench of the column has run the pin with more capacitance, so keep the source's capacitance
       near 1 pF or check the decisions with your own
   * - VSP, VCGP_SEL, VDP_SEL, VTUN_SEL, VINH
     - voltage
     - Program and erase levels: 4.0 V, 2.35 V, 0 V, 4.6 V and 2.3 V in the testbenches
   * - ROW[7:0], COL
     - 1.8 V logic in
     - Selected cell: row 2k carries INP(k+1), row 2k+1 carries INN(k+1); COL low selects w+
   * - MODE[1:0]
     - 1.8 V logic in
     - 00 read, 01 verify, 10 program, 11 erase
   * - PULSE, PRECHARGE, STROBE
     - 1.8 V logic in
     - Tune pulse, bit-line precharge after a pulse, latch clock
   * - ERASEI
     - 1.8 V logic in
     - Turns an erase pulse into the input erase; low in every other mode
   * - COMP
     - 1.8 V logic out
     - Latched decision, high when the cell exceeds ITGT; valid while STROBE is high, low while STROBE is low

Modes
-----

MODE[1:0] and ERASEI set the levels of the array lines. The levels of a pulse are applied from one phase
delay after PULSE rises until VS is back on VDD after PULSE falls. Between pulses every line rests in read
or verify.

.. list-table::
   :header-rows: 1

   * - Line
     - Read (00)
     - Verify (01)
     - Program pulse (10)
     - Erase pulse (11)
     - Input erase pulse (11, ERASEI high)
   * - VS, sources and wells
     - VDD
     - VDD
     - VSP
     - VDD
     - VDD
   * - Control gate, selected row
     - input device diode
     - input device diode
     - VCGP_SEL
     - VSS
     - VSS on every row
   * - Control gate, other rows
     - input device diode
     - VINH
     - VPROG
     - VINH
     - VSS on every row
   * - Bit line, selected column
     - clamp
     - clamp, to the comparator
     - VDP_SEL
     - VS
     - VS
   * - Bit line, other column
     - clamp
     - clamp, to the mirror
     - VS
     - VS
     - VS
   * - Tunnel line, selected column
     - VSS
     - VSS
     - VSP
     - VTUN_SEL
     - VINH
   * - Tunnel line, other column
     - VSS
     - VSS
     - VSP
     - VINH
     - VINH
   * - Input device drains
     - inputs
     - own row input, others VS
     - VS
     - VS
     - VS
   * - Input tunnel line TUNI
     - VSS
     - VSS
     - VSP
     - VSS
     - VTUN_SEL

The input erase sets the eight input devices alike. It erases them together through TUNI, while every
cell is inhibited by its tunnel line at VINH, about 2.4 V across a cell's oxide against 4.7 V to 5.1 V across
an input device's. Fowler-Nordheim erasure slows as a gate rises, so the device that holds the most
electrons erases fastest and the spread of the input charges shrinks with every pulse. Use it once, before
the cells are tuned, because every read is taken against its row's input device and moves with it. Keep
ERASEI low in every other mode. It acts only inside the level phase of an erase pulse, so ERASEI high in
read, verify or program changes no line.

In the input-erase bench the input devices start 0.1 V apart in stored charge, from -0.80 V to -0.70 V,
with the cells at weight set S3. Four input-erase pulses of 150 us at VTUN_SEL = 4.6 V then give the
figures below, from the whole sign-off run named in the results table, on the extracted array. The bench
applies at most four pulses, and stops early after a pulse that shrinks the spread by less than 5%. The
control-gate lines stay inside 0.4 V to VDD - 0.25 V at every corner, and no cell's stored charge moves by
more than 2.9 uV against the 0.19 mV disturb budget. The spread at ff_hot, 20.8 mV, misses the
project's 20 mV row and is listed as open.

.. list-table::
   :header-rows: 1

   * - Corner
     - Spread after
     - Mean charge after
     - Control-gate lines, 300 nA to 700 nA
     - Largest cell charge change
   * - tt
     - 14.7 mV
     - -0.354 V
     - 1.091 V to 1.159 V
     - 2.92 uV
   * - ss_cold
     - 11.4 mV
     - -0.301 V
     - 0.677 V to 0.732 V
     - 0.44 uV
   * - ff_hot
     - 20.8 mV
     - -0.416 V
     - 1.502 V to 1.585 V
     - 2.71 uV
   * - sf_cold
     - 10.8 mV
     - -0.314 V
     - 0.626 V to 0.682 V
     - 1.14 uV
   * - fs_cold
     - 12.4 mV
     - -0.326 V
     - 0.837 V to 0.894 V
     - 1.65 uV

Tuning
------

A cell is tuned in place by the controller ``rtl/tune_controller.sv``, which alternates one program or erase
pulse with one verify of the selected cell against ITGT. The pulse width is (code + 1) unit times, and the
sequence has three phases:

1. Approach. Program pulses with the code growing by one each pulse, until COMP shows the cell above ITGT.
2. Back-off. Erase pulses with the code restarting at 0 and growing by one each pulse, until COMP shows the
   cell below ITGT.
3. Finish. Program pulses at code 0, until COMP shows the cell above ITGT. The controller then raises DONE.

The final read is therefore at most one smallest program step above the target, and the erase step never
sets the final error. After 100 cycles without DONE the controller stops with FAIL. Start from an erased
cell, one that reads between 0.3 nA and 1 nA, and run the input erase once before the first cell.

Set the unit pulse by ITGT. Up to 100 nA, use unit_cycles 1. Above 100 nA, use 5. A unit's program step
shrinks as the read current rises, to 0.07% to 0.19% of the read current at 1 uA at the five corners, so
with a one-clock unit a cell needs more than 100 cycles from erased to 1 uA. The five-clock unit keeps
that tune within 85 cycles at every corner and its smallest step below 1%. These figures come from the
model bench of the sign-off run named in the results table. The tune rows at 100 nA are taken with one
clock and the weight rows at 1 uA with five. Outside the rows, at 85 C on the tt, ss and fs processes, the
model still leaves up to three of the sixteen cells at FAIL at 1 uA. With the one-clock unit it leaves
cells at FAIL at 30 nA and 100 nA at ff_hot and at 85 C (Model records, Tuning across the weight range).

The controller runs from a 2 us clock in the column's benches, and every interval below is a whole number
of clocks. The inputs unit_cycles, precharge_cycles and settle_cycles can be set at run time. SETUP_CYCLES
and STROBE_CYCLES are parameters, fixed when the controller is built. The OpenROAD flow builds it with
their defaults of 2, and the tune bench's d_cosim wrapper sets both to 1.

.. list-table::
   :header-rows: 1

   * - Interval
     - Clocks
     - Time
   * - Levels before PULSE rises (MODE set to program or erase)
     - SETUP_CYCLES, a parameter, 2 by default and 1 in the tune bench
     - 4 us by default, 2 us in the tune bench
   * - PULSE width, unit_cycles per code step
     - (code + 1) unit_cycles, with unit_cycles 1 up to 100 nA and 5 above
     - 2 us at code 0 up to 100 nA, 10 us above
   * - Levels held after PULSE falls
     - SETUP_CYCLES, a parameter, 2 by default and 1 in the tune bench
     - 4 us by default, 2 us in the tune bench
   * - PRECHARGE in verify, precharge_cycles
     - 1
     - 2 us
   * - Settle before STROBE rises, settle_cycles
     - By ITGT, from the table below
     - 10 us to 600 us
   * - STROBE high until the synchroniser takes COMP
     - STROBE_CYCLES + 1, 3 by default and 2 in the tune bench
     - 6 us by default, 4 us in the tune bench
   * - STROBE high in all
     - STROBE_CYCLES + 3, 5 by default and 4 in the tune bench
     - 10 us by default, 8 us in the tune bench

The comparator settles more slowly at a small target, so settle_cycles must follow ITGT. The table gives
the settle at four targets. The decision bench and the comparator bench take their decisions with these
settles, and the model's comparator is held inside the bounds of those decisions, so the weight rows hold
only with them. For a target between two of these levels, use the settle of the lower level, which is
the longer one. No bench takes decisions between the four levels. The tune rows, at 100 nA, use 9 clocks.

.. list-table::
   :header-rows: 1

   * - ITGT
     - settle_cycles
     - Settle before STROBE
   * - 3 nA
     - 300
     - 600 us
   * - 10 nA
     - 90
     - 180 us
   * - 100 nA
     - 9
     - 18 us
   * - 1 uA
     - 5
     - 10 us

COMP is valid from the strobe's resolution until MODE leaves verify, and it is low whenever the comparator
is disabled. The synchroniser's first stage takes COMP STROBE_CYCLES + 1 clocks after STROBE rises, and
the controller acts on it two clocks later, on the edge on which it lowers STROBE and changes MODE.

The decision bench (``decisions``) checks the comparator in the whole column with this timing, against the
bench sink with its pad: eight verify windows, each after a pulse, with an erased cell against 3 nA and
10 nA and cells 5% either side of 10 nA and 2% either side of 100 nA and 1 uA. Its settles are those of
the table above, and its strobe lasts 10 us, as in the delivered controller. COMP must read right 1 us
and 6 us after STROBE rises, the second being where the delivered controller's synchroniser takes it.

.. list-table::
   :header-rows: 1

   * - Controller port
     - Direction
     - Function
   * - clk, rst_n
     - in
     - Clock and asynchronous active-low reset; reset leaves MODE in read and PULSE, PRECHARGE and STROBE low
   * - start
     - in
     - Starts a tune of the addressed cell
   * - row_address[2:0], column
     - in
     - Cell to tune; column high selects w- (N)
   * - unit_cycles, precharge_cycles, settle_cycles
     - in
     - Unit pulse width, precharge and settle, in clocks
   * - comp
     - in
     - COMP of the column, synchronised inside
   * - row[7:0], col, mode[1:0], pulse, precharge, strobe
     - out
     - The column's logic inputs of the same names
   * - done, fail, cycles[7:0]
     - out
     - Outcome and the count of tune/read cycles

.. list-table::
   :header-rows: 1

   * - Controller parameter
     - Default
     - Function
   * - MAX_CYCLES
     - 100
     - Tune/read cycles before the controller stops with FAIL
   * - SETUP_CYCLES
     - 2
     - Clocks of levels before PULSE rises and after it falls
   * - STROBE_CYCLES
     - 2
     - Sets how long STROBE stays high, STROBE_CYCLES + 3 clocks in all
   * - TIMER_WIDTH
     - 16
     - Width of unit_cycles, precharge_cycles and settle_cycles

The controller has a self-checking bench around the column model (``logic``), a reset test in Icarus
(``reset``), and goes through the kit's stock OpenROAD flow on sky130hd (``flow``). Their figures are in
the results table.

Weights
-------

A weight is the small-signal gain from an input to IOUT, W = S(I(i+,P)) - S(I(i+,N)), where S is the slope
map: the gain of one cell against its input device at 500 nA, as a function of the cell's read current. At
tt, in the function bench of the whole sign-off run named in the results table (extracted array), S lies 10% above
the current ratio at 10 nA, because the input device at 500 nA is itself in moderate inversion, and 11%
below it at 1 uA, where the cell leaves weak inversion. S is measured at each corner by
the benches that need it. A read current is the bit-line current of one cell in verify (MODE 01), with
its own row selected at 500 nA and every other row on VINH, which is the state in which the controller
compares it with ITGT. In Read mode the bit-line bias lifts the clamped bit line, so the same cell carries
slightly less current. The slope map itself is taken with the bit lines at the level that the clamp holds
in Read mode.

A weight holds the value it was tuned to at the temperature at which it was tuned. Because a cell's gain
against its input device depends on its stored charge over n U_T, a weight tuned at one temperature moves
at another.

.. figure:: plots/slope_map.png

   Slope map at the five corners, on the extracted array, from the function bench of the whole sign-off
   run named in the results table.

.. figure:: plots/transfer.png

   Output current and local slope against the differential input of each input in turn, weight sets S1
   and S3, tt mismatch sample 2, on the extracted array, from the linearity bench of the same run, whose
   samples 1, 4 and 5 at tt gave no figure (see the results). The
   input range is shifted by the mismatch of the bench's own current sinks.

.. figure:: plots/vmm_array_layout.png

   The drawn array, 86.8 um by 189.1 um, as ``layout/vmm_array.tcl`` draws it, pictured by
   ``scripts/layout_png.py`` (``make layout-png``). Input devices sit between the P and N cells of their
   row, with dummy tiles around the edge.

Model
-----

The column model (``oketune/model.py``, described in ``doc/model.rst``) gives each cell's read current and
gain from its stored charge by an EKV read law, each pulse's charge change from the injection and
Fowler-Nordheim currents over the pulse width, and the comparator's offset with its spread, held inside
the bounds that the whole column's own decisions in verify windows put on its threshold. Its parameters
come from block simulations of the column at the corner in use, and it runs under the controller in
Icarus. Use it to trim the whole array, to look at a weight set's transfer and noise, and for records too
long for a transistor simulation (``make model-records``). The agreement bench compares its output
current with the transistor column's.

.. figure:: plots/tune_sequence.png

   Read current of cell P2 after each pulse, from erased to 100 nA, the column model under the controller
   at tt, from the model bench of the whole sign-off run named in the results table.

.. figure:: plots/noise.png

   Output noise density at weight set S1 at tt and ff_hot, from the ``.noise`` analysis of the model bench
   (transistor netlist with the extracted array) and the model's white-plus-flicker fit to it, from the
   same run. The two corners lie within a few percent of each other, so their curves nearly coincide.

.. figure:: plots/ac.png

   Small-signal response of each input at weight set S1 at tt, from the ``.ac`` analysis of the model
   bench (transistor netlist with the extracted array), from the same run.

Results
-------

The table is written by ``scripts/results.py`` from the whole sign-off run that its first line names, the
same run as the README's. Every figure of the column comes from transistor netlists in which the array is
the drawn and extracted layout and every other block is its schematic. The weight rows come from the column
model under the controller, with its parameters from block simulations of that netlist at the same corner.
The controller's rows come from Icarus and from the kit's stock OpenROAD flow. The last row comes from the
array's own configuration on the extracted layout. The status column is signoff's own wording, which says
"on the schematic" while any block of the column is still a schematic. Rows that are not met, or that
printed no figure, are listed with their reasons in ``signoff/pending``.

.. results: written by scripts/results.py

From the whole sign-off run of `.ci/run` in a fresh clone of commit 31d4753, on 8 cores of this machine, which ended SIGNOFF OPEN for the column and SIGNOFF PASS for the drawn array. The column's figures are from transistor netlists in which the array is the extracted layout and every other block its schematic. The weight rows are from the column model, whose parameters come from block simulations of those netlists at the same corner, and the controller's rows from Icarus and the stock OpenROAD flow. The last row is from the array's own configuration, on the extracted layout. Worst is the worst value over the corners and samples that the row names.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Transfer derivative deviation over +-400 nA, each input in turn, four weight sets, tuned, with mismatch (extracted array)
     - at most 3
     -  
     - %
     -  
     -  
     -  
     - not measured
   * - Tune/read cycles to take one cell from erased to 100 nA
     - at most 100
     - 96
     -  
     - ff_hot
     - 75
     - 96
     - met on the schematic
   * - Final read error of the tuned cell against 100 nA
     - at most 2
     - 0.87449
     - %
     - sf_cold
     - 0.10041
     - 0.87449
     - met on the schematic
   * - Largest read-current change of any other cell during that tuning sequence
     - at most 0.5
     - 0.11433
     - %
     - ff_hot
     - 0.079232
     - 0.11433
     - met on the schematic
   * - Worst error of all 16 weights trimmed to 10 nA (model under the controller)
     - at most 5
     - 0.42626
     - %
     - sf_cold
     - 0.32851
     - 0.42626
     - met on the schematic
   * - Worst error of all 16 weights trimmed to 1 uA (model under the controller)
     - at most 2
     - 0.99426
     - %
     - sf_cold
     - 0.30449
     - 0.99426
     - met on the schematic
   * - Stretch: all 16 weights within 1% at 1 uA (model)
     - at most 1
     - 0.99426
     - %
     - sf_cold
     - 0.30449
     - 0.99426
     - met on the schematic (stretch)
   * - Stretch: all 16 weights within 5% at 3 nA and 85 C (model)
     - at most 5
     - 0.69181
     - %
     - ff_hot temp=85
     - 0.50034
     - 0.69181
     - met on the schematic (stretch)
   * - Full-scale sine at maximum weights over output noise from 10 Hz to 100 kHz (.noise)
     - at least 50
     - 58.85
     - dB
     - ff_hot temp=-40
     - 58.85
     - 60
     - met on the schematic
   * - Small-signal -3 dB bandwidth with every input at 500 nA, worst weight set (extracted array)
     - at least 300000
     - 6.7758e+06
     - Hz
     - ff_hot
     - 6.7758e+06
     - 9.4705e+06
     - met on the schematic
   * - Read power from every supply at 1.8 V and 27 C with every cell at 1 uA
     - at most 90
     - 57.522
     - uW
     - tt
     - 57.522
     - 57.522
     - met on the schematic
   * - Output error against the weighted sum of the programmed weights, tuned column, % of 3.2 uA (typical)
     - at most 2
     - 0.95837
     - %
     - tt
     - 0.95837
     - 0.95837
     - met on the schematic
   * - Output error against the weighted sum of the programmed weights, tuned column, % of 3.2 uA
     - at most 2
     - 1.5427
     - %
     - sf_cold
     - 0.65167
     - 1.5427
     - met on the schematic
   * - Bit-line clamp loop phase margin, worst over the bit-line current range of read and tune modes
     - at least 60
     - 65.327
     - deg
     - ss_cold
     - 65.327
     - 77.712
     - met on the schematic
   * - Time from zero bit-line current to the output within 1% of its final value
     - at most 20
     - 3.0454
     - us
     - ff_hot
     - 2.4442
     - 3.0454
     - met on the schematic
   * - Model output current against the transistor column, same weights and inputs
     - at most 3
     - 0.64323
     - %
     - sf_cold
     - 0.32773
     - 0.64323
     - met on the schematic
   * - Failed checks of the self-checking controller bench around the model
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met
   * - Controller outputs still unknown after reset
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met
   * - Detailed-routing violations of the controller in the stock OpenROAD flow
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met
   * - Worst setup slack over the slow and fast corners with a 5% derate
     - at least 0
     - 11.766
     - ns
     - tt
     - 11.766
     - 11.766
     - met
   * - Worst hold slack over the slow and fast corners with a 5% derate
     - at least 0
     - 0.0989
     - ns
     - tt
     - 0.0989
     - 0.0989
     - met
   * - Largest channel current of an inhibited same-column cell at 1 uA during a program pulse (R1)
     - at most 0.1
     - 3.1863e-10
     - nA
     - ff_hot
     - 2.0153e-19
     - 3.1863e-10
     - met on the schematic
   * - Worst error of the injection channel estimate against the kit pFET, 1 nA to 100 uA (R2)
     - at most 10
     - 9.0459
     - %
     - ff_hot
     - 7.4518
     - 9.0459
     - met on the schematic
   * - Read-current change of a 100 nA cell after one code-0 program pulse (R3)
     - at most 0.5
     - 0.25759
     - %
     - sf_cold
     - 0.097225
     - 0.25759
     - met on the schematic
   * - Smallest erase step over smallest program step on a 100 nA cell (R3)
     - at least 0.5, at most 2
     - 5.9375
     -  
     - ss_cold
     - 3.7004
     - 5.9375
     - missed on the schematic
   * - Largest excursion of a control gate, bit line, tunnel line, input drain or VS outside VSS - 0.3 V to VPROG + 0.3 V over the tune sequence (V1)
     - at most 0
     - 0
     - mV
     - tt
     - 0
     - 0
     - met on the schematic
   * - Level shifter driven from a real 1.8 V inverter switches (R4)
     - at least 1
     - 1
     -  
     - fs_cold
     - 1
     - 1
     - met on the schematic
   * - Smallest margin of every input pin to 0.4 V and VDD - 0.25 V over the tune sequence (R5)
     - at least 0
     - 2.2924
     - mV
     - ss_cold
     - 2.2924
     - 282.87
     - met on the schematic
   * - Highest voltage on the 1.8 V side of the read path over the tune sequence (R5)
     - at most 1.98
     - 2.0436
     - V
     - ff_hot
     - 1.7659
     - 2.0436
     - missed on the schematic
   * - Comparator offset at ITGT 3 nA, 3 sigma, against 0.5% plus 0.1 nA (R7)
     - at least -3.8, at most 3.8
     - 0.61081
     - %
     - ff_hot, 3sigma of 5 samples
     - 0.080955
     - 0.61081
     - met on the schematic
   * - Comparator offset at ITGT 10 nA, 3 sigma, against 0.15 nA (R7)
     - at least -1.5, at most 1.5
     - 0.22674
     - %
     - ff_hot, 3sigma of 5 samples
     - -0.10102
     - 0.22674
     - met on the schematic
   * - Comparator offset at ITGT 100 nA, 3 sigma, against 0.5% plus 0.1 nA (R7)
     - at least -0.6, at most 0.6
     - -0.19591
     - %
     - ss_cold, 3sigma of 5 samples
     - -0.19591
     - 0.10967
     - met on the schematic
   * - Comparator offset at ITGT 1 uA, 3 sigma, against 0.5% plus 0.1 nA (R7)
     - at least -0.51, at most 0.51
     - 0.07007
     - %
     - fs_cold, 3sigma of 5 samples
     - -0.061822
     - 0.07007
     - met on the schematic
   * - Highest VDD seen while the supplies come up in either order (R8)
     - at most 1.98
     - 1.9798
     - V
     - ff_hot
     - 1.6199
     - 1.9798
     - met on the schematic
   * - Largest current through both source switches at once during power-up (R8)
     - at most 1e-08
     - 1.5366e-09
     - A
     - ff_hot
     - 3.5813e-15
     - 1.5366e-09
     - met on the schematic
   * - Largest read-current change of any cell after every pulse with no row selected
     - at most 0.05
     - 0.0011783
     - %
     - tt
     - 0.0003252
     - 0.0011783
     - met on the schematic
   * - Read-current change of an unselected cell after ten 5 V control-gate pulses
     - at most 0.05
     - 0.0018575
     - %
     - tt
     - 0.0018575
     - 0.0018575
     - met
   * - Operating points of the whole column that needed gmin or source stepping (V3)
     - at most 0
     - 7
     -  
     - tt
     - 5
     - 7
     - missed on the schematic
   * - Verify windows of the tune sequence in which COMP changed while STROBE was high (D3)
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met on the schematic
   * - Decisions that COMP does not keep for 10 us of STROBE when the cell current steps across the target just after the strobe (D3)
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met on the schematic
   * - Wrong decisions of the column's comparator against the bench sink's ITGT with its pad, after a pulse: an erased cell against 3 nA and 10 nA, cells 5% either side of 10 nA and 2% either side of 100 nA and 1 uA (E1)
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met on the schematic
   * - Smallest margin of the control-gate lines and input pins in read to 0.4 V and VDD - 0.25 V, input halves 300 nA to 700 nA
     - at least 0
     - 0.2472
     - V
     - sf_cold
     - 0.2472
     - 0.444
     - met on the schematic
   * - CPU seconds of one operating point of the whole column (R10)
     - no limit
     - 2.914
     - s
     - tt
     - 2.914
     - 2.914
     - measured on the schematic (stretch)
   * - CPU seconds of a 40 us transient of the whole column (R10)
     - no limit
     - 45.27
     - s
     - tt
     - 45.27
     - 45.27
     - measured on the schematic (stretch)
   * - Largest error of a line's level in an input-erase pulse: control gate on VSS, tunnel lines on VINH, bit lines and input drain on VS, VS on VDD, TUNI on VTUN_SEL (C1)
     - at most 0.05
     - 0.003103
     - V
     - tt
     - 0.002685
     - 0.003103
     - met on the schematic
   * - Spread of the input devices' stored charge before the input erase, as the bench sets it
     - at least 99, at most 101
     - 100
     - mV
     - tt
     - 100
     - 100
     - met on the schematic
   * - Spread of the input devices' stored charge after the input erase, under a tenth of the 0.25 V headroom margin at each end of the control-gate range (C1)
     - at most 20
     - 20.826
     - mV
     - ff_hot
     - 10.847
     - 20.826
     - missed on the schematic
   * - Smallest margin of the control-gate lines to 0.4 V and VDD - 0.25 V after the input erase, input halves 300 nA to 700 nA
     - at least 0
     - 0.14454
     - V
     - ff_hot
     - 0.14454
     - 0.43745
     - met on the schematic
   * - Largest change of any cell's stored charge over the input erase, against the 0.19 mV disturb budget (D1)
     - at most 190
     - 2.9219
     - uV
     - tt
     - 0.43769
     - 2.9219
     - met on the schematic
   * - Smallest control-gate coupling of any floating gate at read bias, which the program inhibit margin assumes
     - at least 0.8
     - 0.82886
     -  
     - ff_hot
     - 0.82886
     - 0.88847
     - met

.. end of results

The two function rows are taken without mismatch. Mismatch of the two bit-line biases and of the output
mirror adds a fixed output offset, which tuning does not remove.

The bandwidth is taken from the current that enters each input pin, so it holds for a source with no
capacitance. Capacitance on an input pin lowers it.
