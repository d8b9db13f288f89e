Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it by arithmetic and found the faults below. A second reading of the plan and the specification added the source-wiring case (row 8). Each case is covered by a bench of ``signoff/legrms.toml`` or by a recorded run, as the last column says. Figures that a bench prints but no limit gates are marked "printed".

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With a 0.60 V VSG cap at 61 uA (ss_cold) the loop devices sit at an inversion level of 2 to 4, where VSG1 + VSG2 = 2 VSG3 reads +19 to +49% on the DC transfer and +14% on the RMS output.
     - high
     - The loop runs at three times the divisor (7.5 to 67.5 uA at 30 uA input) on W/L = 8 devices, and M1/M2 are gate-driven from their drains so that VSG no longer stacks with the sinks. The residual gain of the transfer is +1.4% at Id = 10 uA (``sd_dc``, tt) and about +4% on the square at Id = 7 uA (a scratch sweep at tt). Every row is met without a correction ratio, so the copies carry none.
     - ``sd_dc`` at every corner (``err_max_pct``, printed ``gain_pct``); ``wake`` at every corner (``rms_err_pct``)
   * - 2
     - At 30 uA the filter diode carries 3.2 times its nominal current, and a diode at Vov 0.3 V would leave OUT at 0.07 to 0.13 V at ss_cold, so the cascoded output copies fall into triode.
     - high
     - The copies reach the filter diode through an NMOS common-gate stage whose source is OUT, so OUT stays near 0.45 V. The filter diode runs near Vov 0.2 V.
     - ``sd_dc`` at ss_cold (printed ``copy_vds_min_mv`` and ``casc_vds_min_mv``)
   * - 3
     - The averaging node (R/2 near 0.5 MOhm with 50 to 70 fF) puts a 4 to 9 MHz pole in the common-mode loop. A 20 MHz crossover has 17 to 26 deg of margin.
     - high
     - The resistors sit between driven gates, so they are 200 kOhm, each bypassed by a matched 0.3 pF cap_cmim. The common-mode loop crosses over at 1.7 to 6 MHz and is compensated on D3 with a zero.
     - ``stab`` at every corner, Iin = 0 and +/-20 uA (``pm_min_deg``, printed ``pm_cm_*``)
   * - 4
     - The error allowances of the DC transfer at 10 uA added up to -9.5% against 5%, a follower offset term was missing (about 26% of output per mV), and the sweep had no zero-input point.
     - high
     - Followers A and B are scaled copies with equal bias density, M3's drain is held at the M1/M2 drain voltage by an identical sense device, and a 1 uA pedestal keeps the common-mode loop live at zero input. The sweep includes Iin = 0. The follower offset at 10 uA is -29 to -92 uV over the corners, above the 40 uV of the budget, while the row holds at 3.3% or better.
     - ``sd_dc`` at every corner (printed ``follower_offset_uv``, ``input_loss_10u_pct``, ``offset_na``)
   * - 5
     - With EN tied high the one-shot fires during a 10 us supply ramp before the core can work, and settling from the ramp takes 22 to 35 us.
     - medium
     - The one-shot starts on the later of EN and a latched supply-good flag (0.82 V at tt, 0.70 to 0.95 V over the corners with IREF from 8 to 12 uA), and is held in reset while VDD still rises. The start-up figure is measured from VDD at 90%: 4.5 to 7.8 us.
     - ``start`` at every corner (``settle_us``); ``good`` at every corner and IREF (``threshold_v``)
   * - 6
     - The first three corners all gave tau near 6 us, while ff at -20 C gives 4.6 us (ripple 3.5%) and ss at 85 C gives 7.8 us. No CI corner saw either extreme.
     - medium
     - tau is 7 us at tt, and the locked corners include ff_cold and ss_hot.
     - ``lpf`` and ``wake`` at ff_cold and ss_hot
   * - 7
     - Holding the input impedance under 1 kOhm up to 6 MHz on the starved side needs a 170 MHz crossover with 29 to 34 deg of margin.
     - medium
     - The input impedance is bounded only at DC (300 Ohm differential) and at 1 MHz (1 kOhm). Both targets are missed so far: at Iin = 0 the input reads 374 to 823 Ohm at DC and 547 to 1190 Ohm at 1 MHz, and at +/-20 uA up to 2.2 kOhm and 2.5 kOhm (ff_hot). The input loss at 10 uA DC is 0.3 to 0.7%, inside the DC error row.
     - ``stab`` at every corner, Iin = 0 and +/-20 uA (printed ``zin_*_dc_ohm``, ``zin_*_1m_ohm``)
   * - 8
     - A few ohms of source wiring between a follower's sense point and the loop devices use up the DC error limit: 5 Ohm carrying 2 Icm against I3 moved the 10 uA error by -3.5% at tt.
     - medium
     - Each follower senses at the common source of its loop devices, the legs to each device are equal, and the shunt feed lies outside the sense point. In the drawn core each column's leg is 4.4 Ohm on both the SA and the SB side, computed from the geometry, since extraction gives capacitance only. Those legs moved the 10 uA error by about -0.09 points in a scratch run at tt.
     - ``sd_dc`` at every corner on the extracted core; the leg resistance and its effect are estimates in the design notes, section Layout
