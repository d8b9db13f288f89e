Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it by arithmetic and found the faults below. A second reading of the plan and the specification added the source-wiring case (row 8), and a review of the first whole converter added rows 9 to 16. Rows 17 to 21 were found while the model, the noise estimate and the records were built. Rows 22 to 25 are the review of the converter with its core drawn (held on commit c40894c), and rows 22 and 23 were answered by the resizing recorded in the design notes, section Matching and the supply range. Rows 26 to 29 were found when the crest-factor set, the unipolar square and the 3 MHz sine were run on transistors, rows 30 to 33 when the 100 kHz band was built, and row 34 when other signal sources were run. Each case is covered by a bench of ``signoff/legrms.toml`` or by a recorded run, as the last column says. Figures that a bench prints but no limit gates are marked "printed". Unless a row names a scratch run, the figures of rows 9 to 16 come from ``make signoff`` on the circuit of commit ae1b441, with the blocks as schematics and ``tl_core`` extracted.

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
     - The resistors sit between driven gates, so they are about 230 kOhm (233 kOhm at tt in the kit's model), each bypassed by a matched cap_cmim (0.6 pF since the loop devices grew to 84 um2). The common-mode loop crosses over at 0.5 to 2.3 MHz and is compensated on D3 with a zero.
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
   * - 9
     - The converter has a stable dead state. With the preset held off, the 20 uA sine gave 34 nA of output for good, and the overloaded pin rose above the supply. A sine that arrives after a quiet spell was never read, and a 5 uA sine from enable fell through its true value and kept falling.
     - high
     - A spill path from each pin into the excess master opens about 0.15 V above the pin level, so an overloaded cell gives an output that grows with the overload and the divisor climbs out of the floor. The 20 uA sine after 35 us of quiet settles in 11.3 to 15.3 us at the five corners. With the preset held off it settles in 11.3 to 23.3 us (scratch run). Small sines at the fast corners are row 11.
     - ``quiet`` at every corner (``quiet_settle``, ``quiet_rms``); the planted fault ``spill_to_ground``; the preset-cut case as a scratch run in the design notes
   * - 10
     - Dead zone at small input: at a 2 uA divisor the squarer gave nothing up to 1.5 uA, because its zero-input offset was negative and the output copy clips it.
     - high
     - The drain hold of M3 follows the gate drives of M1 and M2 through a follower copy of XB1 and a copy of M3 at 5 Id/21 of its current, so the three sense loads work at one drain voltage, and the sense current is 3 uA from 8 um long loads. The zero-input output is now positive at divisors of 5 and 2 uA at every corner (11 to 490 nA full scale).
     - ``sd_dc`` at every corner (printed ``offset_id5_na``, ``err_id5_pct``, ``offset_id2_na``, ``err_id2_pct``)
   * - 11
     - The benches used only the amplitude the preset aims at, so the settling figure measured the preset. A 10 uA sine took 24.6 us at tt.
     - medium
     - Own rows for 5, 10 and 30 uA. The filter capacitor went from 25 to 20 pF. At the fast corners a loop device that nearly turns off drove its gate-drive node to the rail, where the sense load lost current; the gate followers now run at a quarter of their former density, which lowers that node by about 0.1 V. The 10 and 30 uA rows are met at every corner (-2.0 to +4.5%, settling 9.8 to 21.1 us). The 5 uA sine reads -0.2 to +4.9% but -25.2% at ff_hot, an open row after six recorded attempts.
     - ``wake`` at ``ipk`` 10 and 30 uA and ``wake5`` at every corner (``range_rms``, ``range_rms_5u``, ``range_settle``)
   * - 12
     - Mismatch: 16 samples of the wake bench spread the RMS error from -7.9 to +23.3% (sigma 9.8%), and the follower offset explains most of the sd_dc spread.
     - high
     - A table of contributions by device group is in the design notes: followers and their sinks give 74% of the sd_dc variance. Five sizing attempts are recorded. The one that met both targets needs the first-cut common-mode amplifier, which misses the quiet row at ff_hot, and the others miss sd_dc at ff_hot, so the cells keep their sizes. The sigma of the RMS error is 9.9% over 16 samples at tt (3 of 16 within 5%), an open own row.
     - ``wake`` with 16 samples at tt (``rms_mismatch``); ``sd_dc`` with 30 samples (``sd_mismatch``, stretch)
   * - 13
     - The supply-good threshold scaled with IREF times R (1.02 V at ss_hot, 1.23 V at ss with IREF +20%), so the preset could never fire.
     - medium
     - The flag sets where a PMOS diode in strong inversion carries half of a half-unit sink. The threshold is 0.70 to 0.95 V over the corners and IREF of 8 to 12 uA, and a fallback delay from EN fires the preset if the flag never sets.
     - ``good`` at every corner with IREF 8, 10 and 12 uA (``supply_good``); the 100 us ramp and IREF crossings in the crossing runs
   * - 14
     - wake and wake3m reached their power-down operating point only through the transient fallback.
     - medium
     - Every node held only by leakage in power-down is clamped to the rail it rests at, and the floor stack is one device. No bench needs the fallback in the CI run. A later leak, the spill replica's well junction forward biased in power-down (up to 91 uA), was found in the crossing runs and mended.
     - the fallback note absent from the whole run; ``pd`` at every corner (``pd_every_corner``)
   * - 15
     - Margins: the RMS error was +3.6% at tt and +4.3% at ss_hot, and the supply current 143.4 of 150 uA.
     - medium
     - The output mirror is 2.25% narrower than the divisor copy, the bias reference leg runs at 2 uA, the gate followers at 3 uA and the lpf common-gate bias at 0.5 uA, after three recorded attempts that missed a locked row. The RMS error of the 20 uA sine is +0.90 to +1.53% over the corners and the supply current 134.7 uA at tt. The locked rows hold.
     - ``wake`` at every corner
   * - 16
     - ``stab`` broke its loops by instance names inside the core, which an extracted netlist renumbers.
     - medium
     - The matched devices form the drawn ``tl_core``, and every loop is broken in ``tl_drive`` or ``cm_ctrl``, which stay schematic. ``stab`` runs on the extracted core with 57.8 to 60.6 deg of least margin.
     - ``stab`` at every corner on the extracted core
   * - 17
     - The model uses the squarer's DC transfer, while under the 1 MHz sine the squarer's mean output is 2.6% above it (scratch deck at tt), so the model reads 1.3 to 1.7% below the transistors.
     - medium
     - No circuit change. The model has a lag term for the squarer, fitted at each corner from the bench's own sine runs of the block at 500 kHz and 1 MHz. On the resized cell, whose squarer lags more, the agreement went from 2.9 to 3.5% to 0.07 to 0.36%.
     - ``model`` at every corner (``agree_pct``, printed ``model_iout_ua``, ``transistor_iout_ua`` and the lag fit ``fit_lag_*``); ``tests/test_model.py`` for the term and its fit
   * - 18
     - At the ends of the divisor range the cell leaves its law: at ff_hot it reads 0.33 of the square law at Id = 1 uA, and at ss_hot 0.77 at 14.14 uA.
     - medium
     - No circuit change in this round. The fit keeps the measured transfer instead of rejecting it, and the record sweeps follow it and flag the points outside the fitted range. The 5 uA sine at ff_hot, which sits at this end, stays an open row.
     - ``model`` at every corner (printed ``fit_scale_1u`` to ``fit_scale_14u``); ``records/rms_amplitude_C.csv`` from ``make records``
   * - 19
     - At the start of the preset the replica's gate slews from VDD while its 15 uA sink already pulls the filter node, so FILT undershoots by 0.24 V and IOUT reaches 20.4 uA at ff_cold for about 0.5 us.
     - medium
     - The replica now starts with PULSE, and the switch waits on a delay node discharged by an NMOS unit, so it closes about 0.54 us later (tt) on a replica node that has settled. RD carries 3 pF, which stops the replica ringing while the switch is open, and the replica follower runs at twice its bias, so RG comes down from VDD in about 0.2 us. The largest 1 us mean of IOUT after EN is 0.0 to 4.0% over its final value at the five corners, against 0.0 to 50.1% before. With the lpf of the 100 kHz band (a larger common-gate stage and the output pole) it is 2.2 to 7.3% (the clean-clone run of ``.ci/run`` on commit acb156e).
     - own row ``wake_overshoot`` (``wake.overshoot_pct``) at every corner
   * - 20
     - The output noise of the reading was not known, and ngspice's devices are silent in transient.
     - low
     - An estimate from ``.noise`` of the squarer, the lpf and the bias at their operating points across the sine, averaged over phase and closed through the loop's transfer, checked against ``.noise`` of the loop closed in the netlist at a DC input. The kit's rhigh and rppd resistors were checked to give 4kT/R.
     - ``model`` at every corner (printed ``noise_iout_na``, ``noise_jitter_pct``, ``closed_check_pct``, ``rhigh_thermal_ratio``)
   * - 21
     - A model whose parameters did not follow the circuit would still pass its rows, so a slip in a circuit must move a figure of the model.
     - medium
     - The planted fault ``output_mirror_fingers`` (12 fingers of the filter unit in place of 16) moves IOUT a quarter low against the divisor copy, and the model's fit must carry that into the square-wave row (-24.4 to -25.0% in a scratch run at tt).
     - the fault in the whole ``signoff run signoff/legrms.toml`` (``square_duty``)
   * - 22
     - Mismatch: in 16 fixed-seed samples of ``wake`` at tt the RMS error spread from -11.7 to +24.7% (σ 9.92%), so 3 of 16 parts met the 5% row untrimmed, and the DC error at 15 uA had σ 23.1%. The squared term is 1/k² of the loop current, so ratio errors between the common-mode and Id_core paths are multiplied by 9.
     - high
     - The contribution table was measured again (followers and their sinks 77% of the DC variance). Followers of 400 and 200 um2 in weak inversion over sinks of four bias units in series, loop devices of 84 um2, 3·Id sinks of 756 um2, and the master and its copies of 0.3/7 um units. The units are smaller than the 8 um2 of decision 14, because the master's node must stay fast for the common-mode loop. The pedestal is returned into VX, the escape current enters VX through mirrors, and the loops are compensated again. In the whole ``make signoff`` on commit a4e19da (extracted core) the 16 samples read -3.32 to +1.72% with σ 1.46%, all 16 within 5%. In the clean-clone run on commit acb156e they read -2.77 to +2.34% with σ 1.38%. The DC error at 15 uA has σ 5.92% (stretch target 2%, missed).
     - own rows ``rms_mismatch`` and ``rms_yield`` (16 samples of ``wake`` at tt); ``sd_mismatch`` (stretch, printed)
   * - 23
     - DC error across the supply and temperature range: 4.67% at ff_hot and 5.82% at ff, 85 C, 1.08 V, almost all zero-input offset, and 5.17% and 5.09% with IREF at 12 uA.
     - high
     - The offset came from the excess master at 85 mV at ff_hot, where the replica's take-back sink was in triode and held D3 84 mV above D1 (table in the design notes). The master's units now run at W/L 1/23, which keeps VX near 0.15 V there. ``sd_dc`` reads 2.01 to 3.92% at the five corners and 1.78 to 4.73% at both supply ends (same run). With IREF at 12 uA ss_hot still reads 5.60%, listed as open (``doc/crossings.md``).
     - own row ``sd_dc_supply`` (``sd_dc`` at 1.08 and 1.32 V at every corner); the IREF crossing in ``doc/crossings.md``
   * - 24
     - Preset glitch: IOUT reaches 20.4 uA at ff_cold at the start of the preset, and an EN glitch of 200 ns re-fires the preset with a dip to 1.0 uA.
     - medium
     - Decision 15, with the fix of row 19. After a 200 ns EN glitch at 40 us, IOUT runs 5.0 to 12.3% above its final value (1 us means) at the five corners, against 13.9 to 38.1% before, and is back within 2% 5.1 to 6.2 us after EN returns. The delay node is discharged from VNB, which is back within 0.1 us of the glitch, because a delay charged from VPB kept the switch open for about 1 us at ss_cold while the squarer pulled the filter node down (+38.7%).
     - the EN glitch crossing (``benches/glitch.sp``, ``doc/crossings.md``), outside CI
   * - 25
     - Ripple below 1 MHz: a 0.5 MHz sine gives 6.87% peak to peak at ff_cold against 4%, and no bench runs below 1 MHz (finding 19 of the review of the drawn converter).
     - medium
     - Decision 16. The output mirror takes its gate through 150 kOhm against its own gate capacitance, a second pole on the output alone, while the divisor copy stays on the filter node. The 0.5 MHz sine's ripple is 1.20 to 2.75% at the five corners (``signoff sim`` of ``wake`` at 500 kHz, schematic blocks with the extracted core). Below 0.5 MHz the 100 kHz band serves (rows 30 to 33).
     - own row ``ripple_500k`` (``wake`` at 500 kHz, every corner); the band's rows
   * - 26
     - The bipolar square of the crest set (20 ns edges, at the RMS of the 20 uA sine) reads -0.36% (ff_cold) to -14.98% (ss_hot) on transistors. The gate drives D1 and D2 are class A and rise at about 1.8 V/us on their 3 uA sense loads into 1.7 pF, so after each edge the pin of the side that takes over is up to 0.5 V above its level for about half of the half period, the escape path opens and the excess master turns off.
     - high
     - Not fixed in this cell. Three attempts on the sense current are recorded: 6 uA read -7.1% at ss_hot, 6 uA with 6 uA follower sinks -8.5%, and 9 uA met the row at tt and ss_hot (-4.2 and -4.9%) but drew 162.9 uA with IREF at 12 uA. A drive that adds pull-up current only while its pin is high would change the gate drive's architecture.
     - own row ``square_rms`` (``square`` at every corner), out of reach and on the pending list
   * - 27
     - On transistors the pulse trains read +3.6 to +27.4% at tt, up to +120% at the fast corners and -40 to -48% at the slow ones, and the three tones -2.8 to -35.4%, while the model differs from them by up to 59 points. After a pulse the opposite drive is pulled far below its working range and ramps back for about 250 ns, so the cell gives output with no input (scratch run of pulse4 at tt with the inner nodes saved). We have not found what sets the sign of the pulse error at each corner. The model has no slew term, and its lag term, fitted on sines, holds its output up at a bounded fall rate after a pulse.
     - medium
     - No change in this round. The records keep both sides, and the model is stated to be no prediction for waveforms with edges or a crest factor above that of the triangle. The fix of row 26 would serve this row too, and the model would then need a fitted slew term.
     - ``records/crest_check_C.csv`` (``python3 -m records.run --only crest``) at every corner
   * - 28
     - The specification's unipolar 15 uA square reads -1.7 to -5.5% on transistors, and -5.46% at ss_hot and 90% duty, while the row ``square_duty`` judges the model alone (within 2.7% at every corner).
     - medium
     - Open, with the slew of row 26 as the probable cause (the unipolar runs were not probed).
     - ``records/crest_check_C.csv`` at every corner
   * - 29
     - The 3 MHz sine reads -2.4 to -42.8%, and the squarer alone gives no periodic output at 3 MHz. D1 must rise at 2.77 V/us there against the 1.76 V/us that its sense load gives, so the pins rise to 0.68 V, the escape path opens and the common-mode amplifier turns the excess master off.
     - medium
     - A sense current of 5 uA reads -1.92% at 3 MHz at tt with 149.0 uA of supply at IREF 12 uA and 54.5 deg of margin (scratch copy, design notes, section The 3 MHz stretch row). It is not made in this cell, because its margin on the supply row is 1 uA and it does not bring the square within its row.
     - ``wake3m`` at every corner (``rms_3mhz``, stretch); scratch block runs at 1, 2 and 3 MHz
   * - 30
     - The 100 kHz band needs a time constant of at least 40 us from the same 20 pF. A first cut that sent nine of the ten common-gate units to VDD in that band took 7% of the current from the tenth, because the kit's NMOS gains about 1% for 0.1 V more drain voltage, and the band read 5.4% low in the lpf bench.
     - high
     - The nine units drain into FD, which the 1 MHz band's filter devices hold at the filter node's voltage through a follower of their own. The slow filter device is 2.5% wider than a tenth by length. The lpf bench reads tau 43.4 to 66.3 us in the 100 kHz band and 4.40 to 6.92 us in the 1 MHz band.
     - own row ``band_tau`` (``lpf`` with BAND high, every corner); the planted fault ``band_slow_fingers``
   * - 31
     - The squarer reads about 3 points lower at 100 to 300 kHz than at 1 MHz, and the output trim is centred at 1 MHz, so the 100 kHz band read -3.2 to -4.1% at 20 uA peak.
     - medium
     - A switched copy adds 3% to the output in the 100 kHz band. The band reads -3.46 to +2.68% at 10, 20 and 30 uA peak and the 50 kHz ripple is at most 3.21%, while a 1 MHz signal reads 3% higher in that band.
     - own rows ``band_rms``, ``band_range_rms``, ``band_ripple``, ``band_ripple_50k``, ``band_settle``, ``band_range_settle``, ``band_supply`` and ``band_pd`` at every corner
   * - 32
     - A change of band moved IOUT by 7.5 to 8.0% (1 us means), because switching the trim copy on moved the charge of its channels onto the output mirror's gate, which sits behind 1.5 MOhm in the 100 kHz band.
     - medium
     - The trim copy conducts in both bands, and its drain is steered to VSS in the 1 MHz band. The largest deviation after a change is 2.93 to 3.55% at the five corners, of which 3 points are the trim.
     - own row ``band_switch`` (``switch``, every corner)
   * - 33
     - At ss_hot in the 100 kHz band the common-gate unit that feeds the filter node has 0.11 V across it (OUT 0.446 V, FILT 0.558 V), and the filter loop's gain at DC is 4.5 dB against 27.5 dB at tt, so the 1:9 split there leans on a unit near the edge of saturation. The band still reads +1.26% at 20 uA peak there.
     - low
     - Not changed. More headroom would come from a lower OUT level or a larger follower shift in the lpf. It was not tried.
     - ``stab`` at every corner (printed ``pm_filt100k_*``, ``pm_fd100k_*``); ``band`` at ss_hot
   * - 34
     - Common-mode input current reads as signal and more source resistance raises the DC error: other sources miss the DC error and RMS rows.
     - medium
     - Documents require a floating 100 kOhm source across the pins.
     - unrecorded scratch ``sd_dc`` and top runs
