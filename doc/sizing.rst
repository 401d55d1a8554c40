Unit-cell sizing
================

The unit cell is sized by ``python -m pocketarray.sizing`` (``make sizing``), which writes its figures into the generated ``[unit]`` section of ``designs/dac8.toml``. It reads A_VT, A_beta, dW and dL of sg13_hv_pmos from the kit's mismatch library and takes the relative sigma that 8-bit INL needs from the INL yield formula of Van den Bosch et al. (1/96 at three sigma). The gate area of Mcs is then solved from the Pelgrom model at an overdrive of 0.7 V::

    sigma_u^2 = (A_beta^2 + (2 A_VT / Vov)^2) / (W L) + (dW / W)^2 + (dL / L)^2

The overdrive is taken as 2 I / gm from an ngspice DC sweep of the kit model, and W/L is scaled until the device carries 4 uA there. Mcas has the same W and the least L of the model, which gives it an overdrive of 0.31 V. The DC run holds the drain at 1.58 V (``vd_sw``), the switch node that the channel bench gives at tt. Until commit e2b1db3 it held the drain at 1.3 V and chose L = 1.83 um for 3.998 uA. At 1.58 V the length closest to 4 uA is 1.82 um, with 4.017 uA, so the array became 0.18 um narrower and the channel pitch 3.74 um.

.. list-table:: Unit-cell sizing, ``python -m pocketarray.sizing`` at commit e830a2c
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
   * - nominal VB, VCAS at tt
     - 1.96626 V, 1.17635 V

Nominal bias
------------

The generated section also holds the nominal bias at tt (``vb_v`` and ``vcas_v``), which the mismatch bench of the sign-off run reads. It comes from a stand-in bias that puts the unit at its design point. One unit in diode connection at 4 uA sets VB, and an sg13_hv_pmos diode of W = 0.5 um and L = 4 um at 4 uA sets VCAS. Both run on section ``mos_tt`` of ``cornerMOShv.lib``, without mismatch, at VDDA = 3.3 V. The testbenches take their bias from the bias cell instead, which runs the units about 1.6 % higher at tt (note Bias).

The unit tests compare the bias with the DC sweep of the bare devices. VDDA - VB must lie within 5 mV of the Vsg at which Mcs carries 4 uA with its drain at 1.58 V, and VDDA - VCAS within 1 mV of the Vsg at which the diode device carries 4 uA with its drain at VCAS.

Monte Carlo check
-----------------

The unit Monte Carlo check runs in the sign-off run, in the bench unit_mc on the extracted unit_cell with 200 samples at tt. Its row unit_sigma holds the measured relative sigma of the unit current between 0.85 and 1.15 times ``sigma_pred``. The bench (``benches/unit_mc.sp``) holds VB and VCAS on ideal sources at ``vb_v`` and ``vcas_v``, each written as its drop from VDDA, and the drain at the switch-node voltage ``vd_sw`` of 1.58 V, and prints the unit current. ``make decks`` writes it from ``templates/unit_mc.sp.j2`` and the design file, the build writes the same deck to ``build/bench``, and the sign-off run holds the two equal. ``tests/test_decks.py`` holds the row's limits at 0.85 and 1.15 times ``sigma_pred`` to six digits, so a new sizing cannot leave them stale.

The bias comes from no mismatched reference. A unit of its own drawing in diode connection would add its own sigma to the device under test, about the square root of 2 times the prediction, and a forced current would hide a wrong W: a doubled W at the same current only lowers the overdrive, which leaves the A_VT term almost as it is.

.. list-table:: ``signoff sim signoff/dac8.toml unit_mc --corner tt --samples 200`` at commit 5bb9095
   :header-rows: 1

   * - copy
     - sigma / mean
     - against sigma_pred = 1.0388 %
   * - design
     - 1.017 %
     - 0.979
   * - fault doubled_w (every unit at W = 2.06 um)
     - 0.722 %
     - 0.695

The planted fault ``tests/faults/doubled_w.patch`` doubles ``w_um`` in the design file, which the schematic and the layout both read, so LVS still matches. At the fixed bias the unit then carries 7.7 uA in place of 4.0 uA at the same overdrive, its relative sigma falls to 0.695 of the prediction, and unit_sigma fails. The unit cell grows from 3.96 to 4.99 um in y to hold the wider devices, and the array from 72.80 to 91.34 um, so the copy needs no other change.

Until commit 05846a6 the sizing code ran a check of its own on the schematic unit cell (``make sizing-mc``, since removed). At commit e2b1db3 that run gave 0.979 % against the predicted 1.039 %, a ratio of 0.942 with seed 1 and 200 samples. At commit fcb8250, with L = 1.83 um and the drain at 1.3 V, the same runner gave ratios from 0.91 to 1.12 with a mean of 0.99 for seeds 1 to 10. The standard error of a sigma estimated from 200 samples is about 5 %, so the band of the sign-off row is about three standard errors wide.

Terms of the prediction
-----------------------

The A_VT term carries 82 % of the predicted variance, so the total alone hides errors in the others. A factor of 2 in A_beta or dW raises the total by only 11 %, and one in dL by 4 %, which would all pass the sign-off row. The design deck ``benches/unit_terms.sp`` (``make design-unit_terms``) therefore runs 200 schematic unit cells with the kit drawing one term at a time.

- The sg13_hv_pmos subcircuit draws w, l, delvto and factuo with ``agauss``, gated by its parameter ``mm_ok``. That parameter defaults to 1, and neither the corner library nor our netlist sets it. ngspice evaluates the draws anew for every instance of the subcircuit, so the 200 cells, and the Mcs and Mcas inside each, are independent samples of one operating point.
- The deck loads section ``mos_tt_mismatch``. The four constants are set to 0, or back to the kit's value, by ``alterparam`` and ``reset`` before each operating point, and every operating point starts from ``setseed 1``.
- VB and VCAS come from a nominal reference inside the deck, the same stand-in as the sizing code's, on a run with all four constants at 0. The 200 cells take them from ideal sources, with every drain at 1.58 V (``vd_sw``).
- A run with all four constants at 0 must give 200 equal currents, or the override did not take. The relative sigma is the sample standard deviation (n - 1) of the 200 currents over their mean.

The predicted terms come from ``python -m pocketarray.sizing`` and the measured ones from ``make design-unit_terms``, both at commit e830a2c.

.. list-table:: Each term alone, seed 1, 200 cells
   :header-rows: 1

   * - term
     - predicted sigma
     - share of the predicted variance
     - measured sigma
     - ratio
   * - A_VT, 2 A_VT / (Vov sqrt(W L)), kit delvto
     - 0.939 %
     - 81.7 %
     - 0.965 %
     - 1.027
   * - A_beta, A_beta / sqrt(W L), kit factuo
     - 0.292 %
     - 7.9 %
     - 0.286 %
     - 0.979
   * - dW, dW / W, kit dw
     - 0.291 %
     - 7.9 %
     - 0.272 %
     - 0.935
   * - dL, dL / L, kit dl
     - 0.165 %
     - 2.5 %
     - 0.183 %
     - 1.113

The same run gives VB = 1.966261 V and VCAS = 1.176355 V from its reference, which the unit tests hold within 10 uV of ``vb_v`` and ``vcas_v``. With all four constants at 0 the 200 currents are 4.000328 uA and spread by 1.4e-14 of their mean. Every term lies within 12 % of its prediction, so none is off by a factor of 2, and the unit tests hold each within 15 %. dL reads 11 % high. Once, outside the runner and at commit fcb8250, ngspice's ``show`` printed the drawn parameters of all 200 Mcs instances of a seed 1 run, and the currents were fitted to them by least squares. The spreads of the draws matched the kit's constants within sampling error (delvto 3.24 mV against 3.28 mV, factuo 0.283 % against 0.291 %, w and l 2.9 nm and 2.8 nm against 3 nm). The relative current moved by 2.89 per volt of delvto against the 2 / Vov = 2.86 of the model, by 0.97 times the change of factuo, by 0.93 times dW / W and by 1.10 times dL / L. With these sensitivities the model gave 1.040 %, within 0.4 % of the prediction, and the high dL of the table is in line with the fitted 1.10.
