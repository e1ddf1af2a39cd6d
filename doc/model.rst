Column model
============

The column model (``oketune/model.py``) describes the sixteen cells, their tuning and the output in a
few equations whose parameters come from block simulations of the column at the corner in use. It trims
the whole array under the real controller, which a transistor simulation cannot do within the sign-off's
time, and it carries the records that are too long for CI. The model bench (``benches/model.py``) builds
it at every corner of the sign-off, and the agreement bench compares its output current with the
transistor column.

Read law
--------

A cell and its row's input device share the control-gate line. With the EKV interpolation
:math:`F(u) = \ln^2(1 + e^{u/2})`, the input device at current :math:`I_{in}` sits at the normalised
overdrive :math:`u_{in} = F^{-1}(I_{in} / I_{S,in})`, and a cell whose stored charge lies :math:`q` above
the input device's sits at

.. math::

   u = u_{in} - \frac{q - q_0}{v_q}, \qquad I_{cell} = I_{S,cell} \, F(u)

The read current is :math:`I_{cell}` at :math:`I_{in}` = 500 nA, and the slope map is its derivative
against the input current, :math:`S = I_{S,cell} F'(u) / (I_{S,in} F'(u_{in}))`. The two specific
currents differ because the diode-connected input device saturates fully while the cell sits only about
0.25 V below its source. :math:`v_q` is the charge that moves the overdrive by one, and :math:`q_0` holds
the drain coupling that the two devices do not share. The four parameters are fitted to the slope map of
the corner (read current, slope and stored charge of 36 cells from 0.2 nA to 5 uA), on the logarithms of
read current and slope from 0.2 nA to 2 uA. The model bench fails when the fit misses a point by more than
10%.

The output is the sum over the eight rows of the P cell's current less the N cell's, each at its row's
input current, so it carries the curvature of every cell as the transistors do.

Step law
--------

A program pulse injects hot electrons into the selected gate, and an erase pulse tunnels electrons off
it. With the total gate capacitance :math:`C_T`, a pulse of width :math:`t_w` moves the stored charge by

.. math::

   \Delta q_{program} = -\frac{t_w + t_p}{C_T} \, \eta(V_{dc}) \, I_{ch}(V_{sg}, V_{sd}), \qquad
   \Delta q_{erase} = \frac{t_w + t_e}{C_T} \, A_{tun} A_{FN} E^2 e^{-B_{FN} / E}

The channel current :math:`I_{ch}` is the EKV estimate that ``fgdev`` uses, fitted to the kit pFET at the
corner. The efficiency :math:`\eta = \eta_{ref} e^{(V_{dc} - V_{dc,ref}) / V_{inj}}` and the tunnelling
constants are read from the cell's model card in ``circuits/fgcell.spice``, the stated assumptions of the
floating-gate model. In a program pulse the source-to-gate voltage is :math:`V_{sg} = V_P - (q - q_{ref})`
with :math:`V_{sd}` = VSP - VDP_SEL, and in an erase pulse the oxide sees :math:`E = (V_E - (q -
q_{ref})) / t_{ox}`, where :math:`q_{ref}` is the charge of a 100 nA cell. The edge times :math:`t_p` and
:math:`t_e` stand for the VS ramps and the level phases around each pulse. A pulse is integrated in eight
substeps, because its own charge change moves the rate.

The five parameters :math:`C_T`, :math:`V_P`, :math:`t_p`, :math:`V_E` and :math:`t_e` are fitted to one
transient of the whole column at the corner, with the solver settings of the tune bench. It applies
program and erase pulses of codes 0 and 3 to a cell at 10 nA (P2) and to a cell at 1 uA (N5), and takes
every charge change between two instants in the verify state, as the step bench does. The bench fails when
the law misses a measured step by more than 10%.

Comparator
----------

The comparator decides "above" when the read current exceeds ITGT plus its offset. The offset's mean and
sigma come from five fixed-seed mismatch samples of the comparator's circuit at ITGT of 3 nA, 10 nA,
100 nA and 1 uA (``oketune/comparator.py``), at the settle times of the comparator bench, and are
interpolated on the logarithm of ITGT. One comparator serves every cell, so a chip has one offset at each
ITGT. The model bench therefore trims the whole array twice, with the offset at its mean plus and minus
three sigma, and reports the worse.

The samples feed the comparator from an ideal stand-in of the cell, as the comparator bench does, so they
hold nothing of what the column's own bit line, clamp and pin load do to a decision. The model bench
therefore also runs the decision bench's verify windows on the whole column at its own corner and
temperature (``oketune/decisions.py``). Each window's decision puts the threshold below the cell's
difference from the sink's ITGT, when it reads above, or above it, when it reads below, and at each ITGT
the offset of the samples is held inside the interval that the windows leave: 5% either side at 10 nA, 2%
either side at 100 nA and 1 uA, and above the erased cell at 3 nA. A column that takes a cell 5% below
10 nA as above gives the model a threshold at least 5% low, and the 10 nA weight row then fails by that
much. Where two decisions at one ITGT contradict each other, the end farther from zero is taken.

Noise and bandwidth
-------------------

The output noise density is :math:`S_i(f) = S_w + S_f / f`, fitted to the ``.noise`` analysis of the
column at weight set S1, and the small-signal response is one pole at the slowest input's -3 dB
frequency from an ``.ac`` analysis of the same column. The model prints the dynamic range at S1 from these
and its own full-scale output, and ``make model-records`` integrates the density over wider bands.

Tuning
------

The model runs under ``rtl/tune_controller.sv`` in Icarus through cocotb (``oketune/cosim.py``), with the
controller's timing of the tune bench. At each fall of PULSE the harness applies the pulse to the model
with its width in simulated time. At each rise of STROBE it asks the model for the decision and drives
COMP high 100 ns later if the cell is above ITGT. COMP falls when STROBE falls or MODE leaves verify, as the
column's latch does, so a controller that samples late reads low.

Agreement
---------

The agreement bench sets the stored charges of weight sets S1 and S3 through the read law, solves the
transistor column at the eight input vectors of the function bench, and compares each output current
with the model's at the same measured input currents, in percent of the 3.2 uA full scale.

Records
-------

``make model-records`` reads the model that each model bench of the last sign-off run saved
(``model.json`` in its run folder) and writes ``doc/model_records.rst``: the transfer derivative of the
four weight sets and eight random ones, the worst read error and the longest tune of all sixteen cells at
targets from 3 nA to 1 uA, and the output noise over wider bands.
