Unit-cell sizing
================

The unit cell is sized by ``python -m pocketarray.sizing`` (``make sizing``), which writes its figures into the generated ``[unit]`` section of ``designs/dac8.toml``. It reads A_VT, A_beta, dW and dL of sg13_hv_pmos from the kit's mismatch library and takes the relative sigma that 8-bit INL needs from the INL yield formula of Van den Bosch et al. (1/96 at three sigma). The gate area of Mcs is then solved from the Pelgrom model at an overdrive of 0.7 V::

    sigma_u^2 = (A_beta^2 + (2 A_VT / Vov)^2) / (W L) + (dW / W)^2 + (dL / L)^2

The overdrive is taken as 2 I / gm from an ngspice DC sweep of the kit model, and W/L is scaled until the device carries 4 uA there. Mcas has the same W and the least L of the model, which gives it an overdrive of 0.31 V. The DC run holds the drain at 1.58 V (``vd_sw``), the switch node that the channel bench gives at tt. Until commit e2b1db3 it held the drain at 1.3 V and chose L = 1.83 um for 3.998 uA. At 1.58 V the length closest to 4 uA is 1.82 um, with 4.017 uA, so the array became 0.18 um narrower and the channel pitch 3.74 um.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - A_VT, A_beta (read from the kit)
     - 4.5 mV um, 0.4 % um
   * - dW, dL (read from the kit)
     - 3 nm, 3 nm
   * - sigma target
     - 1.042 %
   * - W, L of Mcs
     - 1.03 um, 1.82 um
   * - predicted sigma of one unit
     - 1.039 %
   * - current at 0.7 V overdrive
     - 4.017 uA
   * - W, L of Mcas
     - 1.03 um, 0.40 um

Monte Carlo check
-----------------

``python -m pocketarray.sizing --monte-carlo`` (``make sizing-mc``) compares the prediction with a Monte Carlo run of the schematic unit cell at tt and 27 C.

- The unit cell is rendered from ``templates/unit_cell.spice.j2`` with the sizes of ``designs/dac8.toml``, as ``make build`` renders it.
- VB and VCAS come from a mismatch-free operating point (section ``mos_tt``) of a stand-in bias that puts the unit at its design point. One unit in diode connection at 4 uA sets VB, and an sg13_hv_pmos diode of W = 0.5 um and L = 4 um at 4 uA sets VCAS. This gives VB = 1.966 V and VCAS = 1.176 V at VDDA = 3.3 V. The testbenches take their bias from the bias cell instead, which runs the units about 1.6 % higher at tt (bias note).
- The Monte Carlo deck loads section ``mos_tt_mismatch`` of ``cornerMOShv.lib`` and ``.option seed=1``, as the sign-off tool does for its mismatch samples. It holds 200 unit cells with VB and VCAS on ideal sources and each drain on a source of its own at 1.58 V (``vd_sw``, the switch node of a unary channel at tt). One operating point gives all 200 currents.
- The measured sigma is the sample standard deviation (n - 1) of the 200 currents over their mean. The check passes when it lies within 15 % of the prediction, which is computed again from the kit's constants and the W and L of ``designs/dac8.toml``.

We took the single operating point of 200 instances rather than 200 runs because the kit draws per instance. The sg13_hv_pmos subcircuit draws w, l, delvto and factuo with ``agauss``, gated by its parameter ``mm_ok``. That parameter defaults to 1, and neither the corner library nor our netlist sets it. ngspice evaluates the draws anew for every instance of the subcircuit, so the 200 cells, and the Mcs and Mcas inside each, are independent samples. The tests confirm that the 200 currents all differ, that seed 1 gives the same currents twice and that seed 2 gives others. The run takes about 2.5 s.

.. list-table:: Monte Carlo of the unit cell, ``make sizing-mc`` at commit e2b1db3
   :header-rows: 1

   * - quantity
     - value
   * - predicted sigma
     - 1.039 %
   * - measured sigma
     - 0.979 %
   * - ratio
     - 0.942
   * - mean current
     - 4.003 uA
   * - samples
     - 200
   * - seed
     - 1

The standard error of a sigma estimated from 200 samples is about 5 %, so the 15 % band is about three standard errors wide and most of the 6 % shortfall is sampling. At commit fcb8250, with L = 1.83 um and the drain at 1.3 V, seeds 1 to 10 gave ratios from 0.91 to 1.12 with a mean of 0.99. The mean current lies 0.07 % above that of the cells without mismatch.

Terms of the prediction
-----------------------

The A_VT term carries 82 % of the predicted variance, so the total alone hides errors in the others. A factor of 2 in A_beta or dW raises the total by only 11 %, and one in dL by 4 %, which all pass the 15 % check. ``python -m pocketarray.sizing --monte-carlo --terms`` therefore also runs the same 200 cells with the kit drawing one term at a time. The other three constants are set to 0 after the kit's library is loaded, and a run with all four at 0 must give 200 equal currents.

.. list-table:: Each term alone, ``python -m pocketarray.sizing --monte-carlo --terms`` at commit e2b1db3, seed 1
   :header-rows: 1

   * - term
     - predicted sigma
     - share of the predicted variance
     - measured sigma
     - ratio
   * - A_VT, 2 A_VT / (Vov sqrt(W L))
     - 0.939 %
     - 81.7 %
     - 0.946 %
     - 1.008
   * - A_beta, A_beta / sqrt(W L)
     - 0.292 %
     - 7.9 %
     - 0.280 %
     - 0.960
   * - dW, dW / W
     - 0.291 %
     - 7.9 %
     - 0.267 %
     - 0.917
   * - dL, dL / L
     - 0.165 %
     - 2.5 %
     - 0.180 %
     - 1.092

Every term lies within 10 % of its prediction, so none is off by a factor of 2. Once, outside the command and at commit fcb8250, ngspice's ``show`` printed the drawn parameters of all 200 Mcs instances of the seed 1 run, and the currents were fitted to them by least squares. The spreads of the draws match the kit's constants within sampling error (delvto 3.24 mV against 3.28 mV, factuo 0.283 % against 0.291 %, w and l 2.9 nm and 2.8 nm against 3 nm). The fitted sensitivities explain the small offsets of the table. The relative current moves by 2.89 per volt of delvto against the 2 / Vov = 2.86 of the model, by 0.97 times the change of factuo, by 0.93 times dW / W and by 1.10 times dL / L. With these sensitivities the model gives 1.040 %, within 0.4 % of the prediction.
