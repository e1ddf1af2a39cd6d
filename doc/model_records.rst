Model records
=============

This file is written by scripts/model_records.py (`make model-records`) from the column model that each
model bench of the whole sign-off run of .ci/run on commit 31d4753 (transistor netlists with the extracted array) saved. Every figure here comes from the model, not from a
transistor simulation.

Transfer derivative
-------------------

Each input in turn is swept over +-400 nA in 20 nA steps with the others at zero. Sets R1 to R8 are
drawn log-uniform over 10 nA to 1 uA with seed 20261221. The figure is the worst deviation over the four inputs in
percent.

.. list-table::
   :header-rows: 1

   * - Set
     - ff_hot
     - ff_hot_temp_85
     - fs_cold
     - fs_cold_temp_85
     - sf_cold
     - sf_cold_temp_85
     - ss_cold
     - ss_cold_temp_85
     - tt
     - tt_temp_85
   * - S1
     - 0.640
     - 0.640
     - 0.813
     - 0.635
     - 0.883
     - 0.625
     - 0.820
     - 0.623
     - 0.695
     - 0.626
   * - S2
     - 0.640
     - 0.640
     - 0.813
     - 0.635
     - 0.883
     - 0.625
     - 0.820
     - 0.623
     - 0.695
     - 0.626
   * - S3
     - 0.640
     - 0.640
     - 0.813
     - 0.635
     - 0.883
     - 0.625
     - 0.820
     - 0.623
     - 0.695
     - 0.626
   * - S4
     - 0.076
     - 0.076
     - 0.243
     - 0.082
     - 0.248
     - 0.095
     - 0.264
     - 0.100
     - 0.151
     - 0.089
   * - R1
     - 0.485
     - 0.485
     - 0.576
     - 0.480
     - 0.630
     - 0.469
     - 0.575
     - 0.465
     - 0.509
     - 0.471
   * - R2
     - 0.304
     - 0.304
     - 0.292
     - 0.298
     - 0.328
     - 0.285
     - 0.281
     - 0.280
     - 0.288
     - 0.289
   * - R3
     - 0.115
     - 0.115
     - 0.287
     - 0.120
     - 0.295
     - 0.133
     - 0.308
     - 0.138
     - 0.192
     - 0.127
   * - R4
     - 0.625
     - 0.625
     - 0.790
     - 0.619
     - 0.859
     - 0.610
     - 0.795
     - 0.607
     - 0.677
     - 0.611
   * - R5
     - 0.541
     - 0.541
     - 0.664
     - 0.535
     - 0.728
     - 0.524
     - 0.665
     - 0.520
     - 0.575
     - 0.526
   * - R6
     - 0.486
     - 0.486
     - 0.576
     - 0.480
     - 0.634
     - 0.468
     - 0.575
     - 0.465
     - 0.508
     - 0.471
   * - R7
     - 0.566
     - 0.566
     - 0.703
     - 0.561
     - 0.770
     - 0.549
     - 0.706
     - 0.546
     - 0.606
     - 0.551
   * - R8
     - 0.420
     - 0.420
     - 0.472
     - 0.414
     - 0.522
     - 0.402
     - 0.467
     - 0.398
     - 0.428
     - 0.405

Tuning across the weight range
------------------------------

All sixteen cells are tuned by the controller over the model from erased starts of 0.3 nA to 1 nA, with
the comparator at its mean offset and the unit pulse of the datasheet's tuning procedure (one clock up to
100 nA, five above). Each entry gives the worst read error in percent, the longest tune in cycles, and the
count of cells that ended in FAIL.

.. list-table::
   :header-rows: 1

   * - Target
     - ff_hot
     - ff_hot_temp_85
     - fs_cold
     - fs_cold_temp_85
     - sf_cold
     - sf_cold_temp_85
     - ss_cold
     - ss_cold_temp_85
     - tt
     - tt_temp_85
   * - 3 nA
     - 0.67, 70, 0
     - 0.67, 70, 0
     - 0.49, 50, 0
     - 0.49, 79, 0
     - 0.52, 45, 0
     - 0.46, 78, 0
     - 0.46, 59, 0
     - 0.46, 84, 0
     - 0.45, 58, 0
     - 0.53, 77, 0
   * - 10 nA
     - 0.32, 83, 0
     - 0.32, 83, 0
     - 0.30, 66, 0
     - 0.24, 97, 0
     - 0.37, 63, 0
     - 0.23, 90, 0
     - 0.30, 68, 0
     - 0.23, 100, 1
     - 0.31, 80, 0
     - 0.27, 96, 0
   * - 30 nA
     - 0.26, 100, 1
     - 0.26, 100, 1
     - 0.19, 71, 0
     - 1.21, 100, 7
     - 0.24, 74, 0
     - 0.47, 100, 2
     - 0.15, 80, 0
     - 1.90, 100, 10
     - 0.22, 90, 0
     - 0.23, 100, 2
   * - 100 nA
     - 1.98, 100, 10
     - 1.98, 100, 10
     - 0.13, 82, 0
     - 21.70, 100, 16
     - 0.12, 76, 0
     - 3.14, 100, 11
     - 0.16, 87, 0
     - 24.77, 100, 16
     - 0.64, 100, 1
     - 1.94, 100, 11
   * - 300 nA
     - 0.46, 68, 0
     - 0.46, 68, 0
     - 0.97, 46, 0
     - 0.33, 92, 0
     - 1.07, 45, 0
     - 0.46, 74, 0
     - 0.97, 52, 0
     - 0.33, 90, 0
     - 0.67, 52, 0
     - 0.45, 64, 0
   * - 1000 nA
     - 0.30, 85, 0
     - 0.30, 85, 0
     - 0.86, 56, 0
     - 0.74, 100, 3
     - 0.99, 51, 0
     - 0.25, 98, 0
     - 0.84, 65, 0
     - 1.17, 100, 2
     - 0.52, 71, 0
     - 0.30, 100, 1

Trims to 1 uA with the comparator's offset
------------------------------------------

The same trims to 1 uA with the comparator's offset at its mean and at 3 sigma either side, from the
model's offset samples, in the same format.

.. list-table::
   :header-rows: 1

   * - Offset
     - ff_hot
     - ff_hot_temp_85
     - fs_cold
     - fs_cold_temp_85
     - sf_cold
     - sf_cold_temp_85
     - ss_cold
     - ss_cold_temp_85
     - tt
     - tt_temp_85
   * - mean -3 sigma
     - 0.30, 85, 0
     - 0.30, 85, 0
     - 0.86, 56, 0
     - 0.74, 100, 3
     - 0.99, 51, 0
     - 0.25, 98, 0
     - 0.84, 65, 0
     - 1.17, 100, 2
     - 0.52, 71, 0
     - 0.27, 100, 1
   * - mean
     - 0.30, 85, 0
     - 0.30, 85, 0
     - 0.86, 56, 0
     - 0.74, 100, 3
     - 0.99, 51, 0
     - 0.25, 98, 0
     - 0.84, 65, 0
     - 1.17, 100, 2
     - 0.52, 71, 0
     - 0.30, 100, 1
   * - mean +3 sigma
     - 0.30, 85, 0
     - 0.30, 85, 0
     - 0.86, 56, 0
     - 0.74, 100, 3
     - 0.99, 51, 0
     - 0.25, 98, 0
     - 0.88, 65, 0
     - 1.17, 100, 2
     - 0.52, 71, 0
     - 0.30, 100, 1

Output noise
------------

The model's output noise density is white plus flicker, fitted to the .noise of weight set S1. The table
integrates it over wider bands than the dynamic range takes, all below the slowest pole.

.. list-table::
   :header-rows: 1

   * - Band
     - ff_hot
     - ff_hot_temp_85
     - fs_cold
     - fs_cold_temp_85
     - sf_cold
     - sf_cold_temp_85
     - ss_cold
     - ss_cold_temp_85
     - tt
     - tt_temp_85
   * - 1 Hz to 1000 Hz
     - 1.304 nA
     - 1.304 nA
     - 1.445 nA
     - 1.278 nA
     - 1.365 nA
     - 1.215 nA
     - 1.416 nA
     - 1.242 nA
     - 1.325 nA
     - 1.262 nA
   * - 10 Hz to 100000 Hz
     - 2.057 nA
     - 2.057 nA
     - 2.160 nA
     - 2.032 nA
     - 2.070 nA
     - 1.964 nA
     - 2.128 nA
     - 1.995 nA
     - 2.061 nA
     - 2.015 nA
   * - 1 Hz to 1e+06 Hz
     - 4.822 nA
     - 4.822 nA
     - 4.820 nA
     - 4.793 nA
     - 4.681 nA
     - 4.695 nA
     - 4.773 nA
     - 4.747 nA
     - 4.775 nA
     - 4.772 nA
