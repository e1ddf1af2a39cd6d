Design review
=============

The plan of the column was reviewed before any design work by reviewers who had no part in it and who
worked concrete cases by hand and by small scripts. The table keeps each fault that they showed, the fix
that the plan now carries, and the test or run of this project that covers it. A second reading of the
plan added the cases C1 to C3, and the review of the first whole column added V1 to V4 and D1 to D4.
The review of the corners and the drawn array added E1 to E6, and a reading of its changes F1 to F5.
Where a test is a bench of the sign-off configuration, its name is the ``[[bench]]`` name in
``signoff/column.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the source rail at the programming level and the other rows' control gates at the same level,
       a same-column neighbour at 1 uA is raised only about 0.2 V and conducts nanoamperes during every
       program pulse.
     - Blocks disturb
     - The sources go to a separate level VSP (4.0 V) in a program pulse while unselected control gates
       go to VPROG, at least 0.75 V higher.
     - ``inhibit`` bench (program-pulse operating point with every same-column cell at 1 uA, each
       inhibited cell's channel current printed) at ff_hot, sf_cold and fs_cold; the ``tune`` bench with
       1 uA neighbours
   * - R2
     - A channel estimate fitted once at the typical corner makes injection 30 times low at ff_hot and up
       to 1800 times high at sf_cold.
     - Blocks tune rows
     - Every bench that injects fits the estimate at its own corner and temperature, and fails above 10%.
     - ``tune`` bench prints ``fit_err_pct`` at every corner; ``channel_fit`` bench
   * - R3
     - An erase level taken from VPROG moves the smallest erase step 10 to 14 times over the rail's
       tolerance.
     - Blocks tune_error or tune_cycles
     - Every array level comes from a fixed bench pin. The program step is sized for 0.5% at -40 C and the
       erase step is kept within 0.5 to 2 times it.
     - ``steps`` bench (one code-0 step of each polarity on a 100 nA cell, and their ratio) at every corner,
       on the channel fitted at that corner. The ratio is missed (row ``step_ratio``, listed in
       ``signoff/pending``, with its attempts in the design notes); the planted fault
       ``erase_level_from_rail`` takes the selected tunnel line's erase level from VPROG, and the model
       bench at ff_hot moves weights_10n from 0.26% to 6.1% with it
   * - R4
     - Level-shifter contention with a slow nFET pull-down from 1.62 V against a fast pFET at 5.25 V, cold,
       is the kit's fs corner, which no corner ran.
     - Coverage hole
     - Five corners, with headroom budgeted at sf_cold and fs_cold.
     - ``shifter_contention`` bench at fs_cold with a real 1.8 V driver; every row at five corners
   * - R5
     - Input drains tied to the source rail put every input pin and its 1.8 V sink at 5.25 V in program.
     - Damages a device
     - A 5 V series switch per input, closed only in read and in its own row's verify, with a 1.8 V park
       load on the pin. The bit-line bias enters on the clamp side of the isolation switch.
     - ``tune`` bench with transistor sinks prints the highest and lowest pin voltage and the highest
       voltage on the 1.8 V side of the column over the sequence
   * - R6
     - A stop rule that restarts the code at 0 after each reversal loops for ever when the overshoot lies
       between one and two smallest steps.
     - Blocks tune_cycles
     - Approach with a growing code, back off by erase with a growing code, finish at code 0, stop at the
       crossing, fail after 100 cycles.
     - Controller self-test ``tests/controller/run.sh``: residual 1.5 steps each way, step ratios 0.3 and
       3.3, start from 1 pA; ``logic`` bench, the same cases and all sixteen cells at random targets with a
       fixed seed, the controller in Icarus over the column model, every pulse checked against the sequence
   * - R7
     - An absolute comparator offset of 0.5 nA is the whole 5% weight error at 10 nA.
     - Blocks weights_10n
     - The offset scales with ITGT, within 0.5% of ITGT plus 0.1 nA at 3 sigma.
     - ``comparator`` bench with mismatch samples at ITGT of 3 nA, 10 nA, 100 nA and 1 uA
   * - R8
     - VPROG before VDD leaves every level shifter undecided, which can erase a weight within a
       millisecond and turn both source switches on.
     - Destroys weights
     - A VDD-good inverter in the VPROG domain holds every shifter in the read state, the controller's
       reset gates MODE, PULSE and PRECHARGE, and the source switch breaks before it makes. The program
       switch's well and off-level gate follow the higher of VPROG and VDD, so VS cannot leak into a
       lower VSP while VPROG is still below VDD.
     - ``powerup`` bench at ff_hot and fs_cold, both supply orders, shifters started in both states; it
       holds the drivers and their line loads, and the array's floating gates are not in it yet (listed in
       ``signoff/pending``)
   * - R9
     - A cell's gain against its input device equals the read-current ratio only in deep weak inversion,
       so weights taken as read-current ratios miss the function row by 10% to 24% of full scale.
     - Blocks function rows
     - Weights are small-signal gains, converted to read-current targets by a slope map measured at each
       corner.
     - ``function`` bench prints each input's slope against its weight; ``slope_map`` bench prints the
       slope against the current ratio over the read range
   * - R10
     - A 1 MHz controller clock with real edges over 4 ms makes about 16,000 breakpoints.
     - Margin
     - The controller's clock lives inside the d_cosim image; trims are a formula and a correction.
     - ``column_speed`` bench (CPU seconds of one operating point and of a 40 us transient of the whole
       column); CPU time of the sign-off run in the README
   * - C1
     - Nothing can erase an input device, so a chip whose input gate holds stray charge has a row that can
       be neither used nor repaired.
     - Blocks a row on a real chip
     - An erase pulse with ERASEI high puts TUNI at VTUN_SEL, every control gate at VSS and both cell
       tunnel lines at VINH.
     - ``drivers_levels`` bench (row input_erase_levels); ``input_erase`` bench (rows input_erase_spread and
       input_erase_lines)
   * - C2
     - Linearity from DC sweeps follows the fixed coupling ratios of the charge anchor, so extracted
       coupling and capacitor mismatch cannot move the main figure.
     - Hides a linearity fault
     - The linearity bench sweeps each input as a transient staircase, in which floating-gate charge is
       conserved and the gates follow the netlist's capacitors. The array is drawn, and every bench of the
       column simulates its extracted netlist, so the drawn coupling between a floating gate and another
       row's line reaches the figure.
     - ``linearity`` and ``ac`` benches on the extracted array; ``coupling`` bench of
       ``signoff/vmm_array.toml`` (row ``coupling``, control-gate coupling of every floating gate)
   * - C3
     - The tune transient runs without mismatch, so a large random comparator offset would pass every row.
     - Hides a tuning fault
     - The comparator bench measures the offset with fixed-seed mismatch at four ITGT levels. The model
       takes the mean and sigma of five such samples at its own corner and trims the whole array with the
       offset at plus and minus three sigma. The transistor tune bench still runs without mismatch.
     - ``comparator`` bench; ``model`` bench (rows weights_10n and weights_1u); the tune bench's part
       listed in ``signoff/pending``
   * - V1
     - The source switch moved VS from VDD to VSP in about 0.4 ns, kicked the other rows' control gates
       0.59 V above VPROG and stopped every transient of the whole column at its first program pulse.
     - Blocks tune, disturb, steps, null and the R5 rows
     - Each source-switch gate moves through a current limit against a MIM Miller capacitor from VS, so VS
       ramps at about 20 V/us both ways whatever its load.
     - ``drivers_levels`` bench (VS slope, lowest 5 V node); ``steps`` and ``null`` benches at every corner,
       where a pulse with no row selected showed that the switch letting go kicked VS to 5.4 V until a
       3.6 pF reservoir on VS took the kick; row ``line_excursion`` from the tune bench at every corner
   * - V2
     - At the read-power operating point the comparator's SR latch sits at its metastable point and draws
       36.6 uA of the 66.6 uA from VDD, and the transient never leaves it.
     - Read power missed (119.9 uW)
     - The SR latch is reset (COMP low) while STROBE is low, so the comparator has one DC solution in
       every mode. Every trim, function, sweep, small-signal, noise and power run fails when COMP lies
       between 10% and 90% of VDD at its operating point.
     - ``power`` bench at tt (54.1 uW); the COMP level printed by every bench of the whole column
   * - V3
     - The noise bench's input source had no AC value, so .noise aborted. The column's operating point
       needed gmin stepping everywhere and fell back to a transient point at ss_cold, so no row there had
       a figure.
     - Blocks dynamic_range and every row at ss_cold
     - The noise input gets an AC value and the bench reads the plots that its own .noise wrote. The
       floating-gate anchor is 0.1 uS at time zero, and the idle precharge buffer has a defined state, so
       the stepping completes at every corner. Direct convergence without stepping is not reached yet.
     - ``noise`` bench at -40 C and 85 C at every corner; ``column_speed`` bench prints the operating
       points that needed stepping (row ``op_direct``, listed in ``signoff/pending`` while it fails)
   * - V4
     - The linearity bench cost 700 to 900 CPU-seconds a sample, 25 samples, because each point of a DC
       sweep of the whole column costs an operating point.
     - CI refuses landings
     - Linearity trims take one correction round, and the four transfer sweeps of a weight set are one
       transient staircase from one operating point. Every bench runs at ngspice's default charge
       tolerance of 1e-14 C, whose floor had set sub-picosecond steps at every logic edge, and the tune
       transient at trtol 50, so the whole tune sequence runs at every corner.
     - CPU seconds of every bench and corner in the README, from the landing's sign-off run
   * - D1
     - An input-erase bench that judged cell disturb by read current would hide real disturb behind the
       intended shift of every read.
     - Disturb in input erase unmeasured
     - Cell disturb in input erase is the change of each cell's stored charge, against 0.19 mV.
     - ``input_erase`` bench (row input_erase_disturb)
   * - D2
     - A ceiling of 240 CPU-minutes equals CI's 120 minutes on two cores and leaves nothing for the build.
     - CI refuses landings
     - 200 CPU-minutes for the whole sign-off.
     - CPU table in the README from the landing's sign-off run; the run of 26bfddc took 263.6 minutes,
       and the run of d7f11e6, with the model and the flow, 603.0 minutes on a machine about twice as
       slow, both over the ceiling (design notes, "Sign-off over its CPU budget"). The run of 700fa43
       took 372.5 minutes on 8 cores, and the run of 31d4753 754.5 minutes on the same machine running
       slower, still over it (``cpu-budget`` in ``signoff/pending``)
   * - D3
     - A controller that samples COMP after STROBE falls reads the reset latch low after every verify, and
       a model that holds COMP would let the logic bench pass it.
     - Blocks tune_cycles
     - STROBE stays high through the synchroniser wait and falls on the edge on which DECIDE changes MODE.
       The self-test's behavioural cell clears COMP when STROBE falls. The StrongARM holds its low side
       through a weak pull-down while STROBE is high, so COMP keeps its decision if the input reverses.
     - ``make test-controller`` (the earlier controller fails eight of its ten cases); ``cosim_demo``;
       row ``comparator_hold`` from the comparator bench, which reverses the cell current under a 10 us
       strobe; row ``comp_hold`` from the tune bench, which counts verify windows in which COMP changed
       while STROBE was high (met at every corner since the buffered summing node); ``logic`` bench, whose
       harness clears COMP as MODE leaves verify, with the planted fault ``late_comp_sample`` that it
       catches
   * - D4
     - A VS ramp of about 110 ns outlasts a level phase that leads it by 46 ns at ff_hot, so unselected
       cells would conduct with 2.6 V across them while VS is still high.
     - Disturb
     - The source switch senses VS back on VDD (its read gate leaves the Miller plateau) and the level
       phase of the mode driver ends only after that.
     - ``drivers_levels`` bench prints the lead and the lag of the levels against VS at every corner;
       ``null`` bench at every corner
   * - E1
     - Summing node on the ITGT pin limit-cycled with the pad at ff_hot; the drain-select switch drew 1 nA
       from the bit line.
     - Blocks tune_error
     - Regulated common-gate buffer to an internal node; drain-select stack off outside the pulse.
     - ``decisions`` bench, every corner. The loop margins and pin loads of the review's comparator
       bench are not built (``comparator-loop-rows`` in ``signoff/pending``)
   * - E2
     - The column's DC solution is ill-conditioned: the staircase's operating point fails at three tt
       samples, and most column speed points need gmin stepping.
     - Linearity has no worst figure
     - One DC solution by Newton from the default start, in every mode. Not built yet.
     - Rows ``op_direct`` and ``linearity``, both open in ``signoff/pending``. The second-state bench and
       the random weight sets are not built (``one-dc-solution``)
   * - E3
     - The half-selected cell's charge moves a few microvolts with every program cycle, not with the time
       at the program level.
     - Blocks disturb
     - Find the transition by a per-cycle record and reorder or slow it. Not traced yet.
     - Row ``disturb`` of the ``tune`` bench, met at every corner. The per-cycle record is not taken
       (``disturb-cycle-record``)
   * - E4
     - BLCP reaches 2.04 V at ff_hot at the end of the first program pulse, above the 1.98 V of a 1.8 V
       device.
     - A 1.8 V device over its limit
     - Repair by design of the isolation switch and the clamp's hold of its side. Not found yet.
     - Row ``low_voltage_side`` of the ``tune`` bench, open in ``signoff/pending``
   * - E5
     - With the code growing linearly, 1 uA cannot be reached from erased within 100 cycles, and the tune
       cycles dominate the run's CPU time.
     - Blocks weights_1u and the CPU budget
     - A five-clock unit pulse above 100 nA, built. A geometric code-to-width table was tried on the model
       and left out, since its longer last pulse gave back the cycles it saved. The erase step stays far
       above the program step.
     - Row ``weights_1u`` of the ``model`` bench. ``step_ratio``, the random tune targets and the CPU
       budget stay open in ``signoff/pending`` as ``step_ratio``, ``tune-range-rows`` and ``cpu-budget``
   * - E6
     - ``make test`` stopped with "No module named pytest" on a fresh machine.
     - Set-up takes more than two commands
     - ``make test``, ``make sim`` and ``make signoff`` install ``requirements.txt`` first when the Python
       in use lacks it.
     - ``make test`` in a fresh virtual environment first on PATH (design notes)
   * - F1
     - A plain common-gate buffer reflects a 20 pF pin onto the summing node and leaves the follower loop
       with 13 degrees.
     - The E1 repair would fail
     - A regulated common gate, whose amplifier holds the pin.
     - Built in ``circuits/preamp.spice``. Its loop margin from 3 nA to 1 uA at 1 pF and 20 pF is not
       measured (``comparator-loop-rows``)
   * - F2
     - Each verify starts with the inverter output 0.4 V from its decision level, so a short settle flips
       COMP a few percent above the target.
     - Tune error
     - Settles taken from decisions that start from the pulse state, 18 us at 100 nA.
     - ``decisions`` bench, whose windows each follow a pulse, at 5% and 2% of ITGT. Decisions at 0.3%
       and 1% are not built (``comparator-loop-rows``)
   * - F3
     - In verify the summing node sits between two high-impedance sources, so one solution cannot be
       reached without a defined comparator state.
     - op_direct
     - Operating points with the comparator in a defined reset, checks with gmin and source stepping off.
       Not built yet.
     - Row ``op_direct``, open in ``signoff/pending``, and ``one-dc-solution``
   * - F4
     - The ITGT pin had no voltage range and would fall to about 0.3 V at 1 uA at sf_cold, below the bench
       sink's 0.4 V.
     - ITGT is not the target at 1 uA
     - The buffer holds the pin. It sits at 0.36 V to 0.50 V by corner, not near the plan's 0.3 V, and
       the datasheet gives that level.
     - ``decisions`` bench, which prints the pin at every strobe and judges COMP against the sink's own
       drain current. The comparator bench at 1 uA with the sink's error is not built
       (``comparator-loop-rows``)
   * - F5
     - With the comparator disabled nothing fed the buffer, and the pin emptied between verifies.
     - Tune error after a read
     - The source follower carries ITGT into the buffer in every mode.
     - ``decisions`` bench, whose first window follows 5 us of read and a pulse. The comparator bench started
       in read is not built (``comparator-loop-rows``)
