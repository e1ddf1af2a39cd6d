Floating-gate model
===================

Every floating gate of the column carries one instance of ``fgdev`` (``va/fgdev.va``), compiled by
OpenVAF into ``build/fgdev.osdi``. It has the terminals ``fg``, ``cg``, ``tun``, ``s`` and ``d`` of its
cell and adds three currents to the transistor netlist: a charge anchor that holds only at time zero,
Fowler-Nordheim tunnelling from the tunnel line, and hot-electron injection from the drain end of the
channel. The capacitors of the cell are the kit's own devices in ``vmm_array``, so in a transient the
floating-gate voltage follows its capacitive divider and its charge changes only through tunnelling and
injection.

Charge anchor
-------------

A floating gate has no DC path, so an operating point needs one. At time zero (the operating point, and
every ``.dc``, ``.ac`` and ``.noise`` analysis) ``fgdev`` pulls ``fg`` through a noiseless 0.1 uS
conductance toward

.. math::

   V_{target} = k_{cg} V_{cg} + k_s V_s + k_{tun} V_{tun} + k_d V_d + v_q

where the ratios are the capacitive division of the drawn cell and ``vq`` (an instance parameter, in
volts) is the stored charge over the total capacitance. Tunnelling and injection are off at time zero, so
the operating point is the stored state alone. After time zero the conductance is removed and the charge is
conserved exactly. Note that a DC sweep therefore follows the fixed ratios, not the capacitors of the
netlist.

The conductance is far above ngspice's gmin of 1 pS, so gmin stepping cannot leave the floating gates
behind. Against a gate capacitance near 150 fF it gives way to the capacitors above about 100 kHz in
``.ac`` and ``.noise``, and below that the anchor imposes the same ratios.

The ratios were taken from an ac probe of one cell at read bias at the typical corner
(``benches/fgcell_probe.sp``).

.. list-table::
   :header-rows: 1

   * - Ratio
     - Value
     - Coupling from
   * - kcg
     - 0.886
     - control-gate line, 8 um by 8 um cap_mim_m3_1
   * - ks
     - 0.076
     - source and n-well, gate overlap and channel
   * - ktun
     - 0.026
     - tunnel line, 0.7 um by 0.7 um pfet_01v8
   * - kd
     - 0.012
     - drain overlap

Fowler-Nordheim tunnelling
--------------------------

Electrons tunnel off the floating gate when the tunnel line is above it, which raises the gate and lowers
the read current (erase). The current follows the classic form of Hasler, Minch and Diorio, "Adaptive
Circuits Using pFET Floating-Gate Devices", Section 1.1, Eq. (3), written with its field prefactor:

.. math::

   I_{tun} = A_{tun}\, a\, E^2 \exp(-b / E), \qquad E = |V_{tun} - V_{fg}| / t_{ox}

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - b
     - 25.6 V/nm
     - Hasler, Minch and Diorio, Section 1.1
   * - a
     - 1.25e-6 A/V^2
     - stated assumption, of the order given for thermal oxide by Lenzlinger and Snow, "Fowler-Nordheim
       Tunneling into Thermally Grown SiO2", cited there
   * - t_ox
     - 4.23 nm
     - thin gate oxide of the kit's pfet_01v8
   * - A_tun
     - 0.49 um^2
     - drawn tunnelling capacitor

The highest level that the tunnelling oxide sees in operation is VTUN_SEL, 4.6 V, or 10.9 MV/cm. The
stated assumption is that the oxide also survives the 5.25 V rail, 12.4 MV/cm, for the pulse counts of
production tuning (a few hundred short pulses on each cell). No wear or trapping is modelled.

Hot-electron injection
----------------------

Injection puts electrons on the floating gate, which lowers it and raises the read current (program). The
injection current is an efficiency times the channel current, as in Hasler, Minch and Diorio, Section
1.2 and Fig. 4, where the efficiency is exponential in the drain-to-channel potential and e-folds for a
250 mV increase:

.. math::

   I_{inj} = \eta_0 \exp\left(\frac{\Phi_{dc} - \Phi_0}{V_{inj}}\right) I_{ch}, \qquad
   \Phi_{dc} = \min(V_{sd},\; V_{sd} - V_{sg} + V_T)

The channel potential is taken at the pinch-off point in strong inversion and at the source in weak
inversion. The efficiency is capped at 1e-3.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - V_inj
     - 0.25 V
     - Hasler, Minch and Diorio, Section 1.2, Fig. 4
   * - eta_0 at Phi_0
     - 2.5e-8 at 3.0 V
     - stated assumption, chosen so that one 2 us program pulse at VCGP_SEL of 2.35 V moves a 100 nA
       cell by about 0.3% at 27 C

Channel estimate
----------------

``fgdev`` estimates the channel current from V(s, fg) and V(s, d) with an EKV expression:

.. math::

   I_{ch} = I_{spec} \left[F\left(\frac{v_p}{2U_T}\right) - F\left(\frac{v_p - V_{sd}}{2U_T}\right)\right]
   \frac{1 + \lambda V_{sd}}{1 + \theta v_p + \theta_2 v_p^2}, \qquad F(x) = \ln^2(1 + e^x)

with :math:`v_p = (V_{sg} - V_T)/n`, :math:`V_T = V_{T0} - \sigma V_{sd}` and
:math:`n = n_0 (1 + \beta \tanh(V_{sg} - V_T))`. The eight parameters are fitted at the corner and
temperature of every bench that injects, to a DC sweep of the kit's pfet_g5v0d10v5 at the cell's size
(W 8 um, L 1 um) at source-to-drain voltages of 0.25 V and 4.0 V, over channel currents from 1 nA to
100 uA (``oketune/fit.py``). The bench fails if any point of the fit is more than 10% off.
