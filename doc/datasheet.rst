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
bit-line current with the target current on ITGT.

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
     - Tuning target, 3 nA to 1 uA, sunk by the source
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
   * - COMP
     - 1.8 V logic out
     - Latched decision, high when the cell exceeds ITGT; valid while STROBE is high, low while STROBE is low

Weights
-------

A weight is the small-signal gain from an input to IOUT, W = S(I(i+,P)) - S(I(i+,N)), where S is the slope
map: the gain of one cell against its input device at 500 nA, as a function of the cell's read current. S
falls below the current ratio as the cell leaves weak inversion (about 12% at 1 uA), and it is measured at
each corner by the ``slope_map`` bench. A read current is the bit-line current of one cell with its own row
at 500 nA and every other row off.

Results
-------

The table is written by ``scripts/results.py`` from the whole sign-off run that its first line names, the same run as
the README's. Every figure comes from the transistor schematic. None is from an extracted layout or from
the model, which are not built yet. Rows that are not met, or that printed no figure, are listed with
their reasons in ``signoff/pending``.

.. results: written by scripts/results.py

.. end of results
