# Loop model

The model integrates the converter's loop in the filter current If, counted at output scale (16 times the current at OUT), and in the squarer's output F on the same scale:

    tau(If) * dIf/dt = F - If,    Id = g_d(If) * If + Ifloor,    tau_o(If) * dIout/dt = g_o(If) * If - Iout
    dF/dt = K/tau_q * (exp((F_dc(Iin(t), Id) - F)/K) - 1),    K = k * Id

F_dc is the squarer's measured DC transfer, tau the lpf's time constant, g_o and g_d the DC gains of the output mirror and of the divisor copy, tau_o the output mirror's own pole, and Ifloor the floor current from the bias block. The output pole sits on IOUT alone (the mirror's gate is GATE through a resistor), so it moves no mean and only filters the ripple and the wake-up. tau, g_o, g_d and tau_o are fitted in each band, and the squarer terms are shared. The second equation is the squarer's lag, with its time tau_q and its span K. A single filter node on C_F gives the first equation exactly, because dIf/dt = gm_F/C_F * dV(FILT)/dt and tau = C_F/gm_F. With an ideal squarer that follows its input (F = Iin²/(4 Id)) and a constant tau it reduces to the loop equation of the architecture (section Verification), tau/2 * d(Iout²)/dt = ⟨Iin²⟩/4 - Iout * (Iout + Ifloor).

The code is the `model` package. Each term is one function of `model.loop`, with its equation and units in its docstring:

| Function | Term | Unit |
|---|---|---|
| `squarer` | F_dc(Iin, Id), measured transfer | A |
| `square_law` | F_dc = s(Id) * Iin²/(4 Id) + o(Id), the fitted law | A |
| `lag` | dF/dt = K/tau_q * (exp((F_dc - F)/K) - 1), K = k * Id | A/s |
| `divisor` | Id = g_d(If) * If + Ifloor | A |
| `output` | Iout = g_o(If) * If at DC | A |
| `output_pole` | tau_o(If) | s |
| `time_constant` | tau(If) | s |
| `slope` | dIf/dt | A/s |

The transfer form is the one used for every figure. The law form is printed beside it for comparison (`law_iout_ua`), and for the 1 MHz sine the two agree within 0.07% at every corner. Both forms go through the lag term.

## Fitted parameters

Nothing is typed in. `model.fit.fit_corner(header, netlist, folder)` runs the blocks through the signoff header and netlist of the corner and returns a `model.Parameters`, which is saved as JSON and can be loaded again for long sweeps without simulation. Every run has `set num_threads=1`, and the block runs go one at a time.

| Run | Circuit | Gives |
|---|---|---|
| `sqdiv_1u` to `sqdiv_14u` | sqdiv as in the `sd_dc` bench (Id from the bench, floor and lpf divisor copy into dummy diodes, OUT into the lpf), Id = 1, 2, 5, 7.07, 10 and 14.14 uA, Iin swept from 0 to +6 Id and from 0 to -6 Id in steps of 0.05 Id | F_dc on the grid Iin/Id = -6 to 6, and s, o by least squares over 1 <= \|Iin\|/Id <= 3 |
| `lpf`, `lpf_100k` | lpf as in the `lpf` bench with band=0 and band=1 (FAST and SLOW at VDD and 0, then the other way round), OUT current swept 0.02 to 1.3 uA at DC, then AC from 10 Hz at If = 0.7 to 20 uA (11 points) | for each band g_o(If), g_d(If), tau = 1/(2 pi f_3dB) of the divisor copy, and tau_o from f_3dB of IOUT over the copy |
| `floor` | bias and wake as in the `floor` bench, EN high | Ifloor, the mean from 3 to 4 us |
| `lag_500k`, `lag_1m` | sqdiv as in the sqdiv runs, Id = 7.07 uA, a sine of 20 uA peak at 500 kHz and at 1 MHz, three periods in steps of 2 ns | the excess of the mean of F over the last period above the mean of F_dc, and from the two excesses tau_q and k |
| `lag_check` | as the lag runs at 100 kHz, two periods in steps of 5 ns | the excess at 100 kHz, printed beside the model's and not fitted |
| `top` | the whole legrms as in the `wake` bench (1 MHz sine of 20 uA peak, EN at 5 us, 50 us, steps of at most 5 ns) | the preset delay from EN and the IOUT at which the preset switch opens (PB high), and the transistor figures |
| `band` | the whole legrms as in the `band` deck (BAND high from the start, 100 kHz sine of 20 uA peak, EN at 5 us, 300 us, steps of at most 50 ns, `option trtol=1`) | the transistor figures in the 100 kHz band, from the final 20 us |

Between the sqdiv runs F_dc/Id is interpolated linearly in log(Id), and tau and tau_o log-log between the lpf runs. tau used to be read from IOUT, which with the output pole reads it 0.5% long (5.50 against 5.48 us at 7.07 uA, and 53.8 against 53.6 us in the 100 kHz band, from the lpf runs of the model bench at tt in the section The 100 kHz band).

tau_q and k are solved by least squares so that the model's squarer, run alone with Id held as in the lag runs (`model.loop.squarer_response`), gives both measured excesses. Two parameters meet two excesses, and at every corner the fit meets them to 1e-5 points. The fit fails if a measured excess is not positive, because the term can only raise the mean, or if it misses one by more than 1 point. The first period of a lag run is left out because it starts from the DC operating point. In scratch runs at tt the second and third periods agreed to 0.01%, and steps of 0.5 ns gave the same mean at 1 MHz as steps of 2 ns.

## Ranges and clipping

- The output copy cannot sink current the wrong way, so F_dc is never negative. A negative offset becomes a dead zone around zero input, as in the circuit.
- Past |Iin| = 6 Id one loop device is cut off and the cell is linear (the architecture, section Design decisions, decision 10). The model continues the transfer beyond the sweep with its slope over the last half Id. Note that at 14.14 uA the measured transfer already bends below the square law from about 4.5 Id, and the model follows it there.
- Outside 1 to 14.14 uA of Id the transfer of the nearest run is held, and outside 0.7 to 20 uA of If the nearest time constant.
- The lag is fitted at 500 kHz and 1 MHz with Id = 7.07 uA. K follows Id, and tau_q is held at other divisors. Above 1 MHz the fitted lag is carried on, although the cell does something else there (section Squarer lag). Below 500 kHz it is carried down, and the `lag_check` run at 100 kHz shows how far that holds (section The 100 kHz band).
- Past a shortfall of three spans (F_dc - F > 3 K) the rise of F goes on linearly with its slope there, which bounds the number of steps that an ideal edge needs. The sine runs reach at most 0.8 spans. The square waves of the bench reach 1.4 to 2.3 spans at tt and more at ff_cold, where K is smallest, and moving the limit from 2 to 5 spans moves their errors at ff_cold by 0.12 point at most (scratch script on the bench's parameters).

Where a run leaves any of these ranges, `mean_output` and `wake` issue a `model.RangeWarning` that names the range, and `model.loop.steady` lists the same notes in its result. For the lag this is a fundamental frequency above the highest lag run or below the lowest.

## Interface

| Call | Returns |
|---|---|
| `model.Parameters.load(path)`, `.save(path)` | one corner's fit, JSON |
| `model.Parameters.in_band(band)` | the fit with the lpf tables of band `1m` or `100k` in place |
| `model.fit.fit_corner(header, netlist, folder)` | `Parameters`, or `model.ModelError` on any ngspice failure or failed fit |
| `model.loop.mean_output(parameters, waveform, frequency)` | steady-state mean Iout in A, `waveform(phase)` giving Iin in A for phase in [0, 1) |
| `model.loop.wake(parameters, waveform, frequency, start_output, stop)` | (time, iout) from Iout = start_output at t = 0, input at phase 0, F at F_dc |
| `model.loop.steady(parameters, waveform, frequency)` | one settled period with its mean and range notes |
| `model.loop.squarer_response(parameters, waveform, frequency, divisor)` | one settled period of the squarer alone with Id held, (time, F, F_dc) |

`mean_output`, `steady` and `wake` also take `band="1m"` or `band="100k"`. Without it they use the tables in place, which are those of the 1 MHz band in a fitted parameter file. A parameter file without the four lag entries gives the model without its lag, with F = F_dc, and one without `output_poles` gives Iout = g_o(If) If at every instant.

The periodic solution is found by Newton's method on the map of one period in (If, F), integrated by RK4 with 1000 steps a period, or more where the fastest rise of the lag term (tau_q e^-3) needs them. The quasi-static balance (If held over the period) gives the start, and one period at that If settles F. Going to 4000 steps moves the 1 MHz sine and the 50% and 90% square waves at tt by less than 0.1 ppm. A mean takes about 1 s.

## Bench

`signoff sim signoff/legrms.toml model --corner C --samples 0` runs `python3 -m model`. The top run starts first, and the block runs (one at a time) and the model fit run beside it, so a corner takes about as long as the top run. The band run and then the lag check take a third slot beside the block runs. The noise decks follow once both slots are done and run two at a time beside the top run, so a corner holds three ngspice runs at most. Several corners at once (`-j`) multiply that. The bench writes `parameters.json` in its run folder and prints the fit (`fit_*`, with `fit_lag_time_ns`, `fit_lag_span` and the measured `fit_lag_excess_500k_pct` and `fit_lag_excess_1m_pct`, and the model's own `model_lag_excess_*` beside them), the square-wave errors (`square_err_50_pct` to `square_err_90_pct`, and `square_err_pct`, their largest magnitude), the model's and the transistors' output for the sine (`model_iout_ua`, `transistor_iout_ua`, their RMS errors and ripple), and `agree_pct`. The same figures of the 100 kHz band carry `band` in their names (`model_band_iout_ua`, `transistor_band_iout_ua` and so on), and `band_agree_pct` is the distance of the two outputs over the transistors', as `agree_pct`. The band's fit is printed as `fit_tau_100k_us`, `fit_output_gain_100k`, `fit_divisor_gain_100k` and `fit_output_pole_100k_us`, beside `fit_output_pole_us` of the 1 MHz band, and the lag check as `check_lag_excess_100k_pct` beside `model_lag_excess_100k_pct`. It also runs `wake` from the measured preset output, in phase with the top run, and prints the settling time from EN of both (`model_settle_us`, `transistor_settle_us`). It then prints the noise estimate of `model.noise` (section Noise). Any ngspice failure, failed fit or missing figure ends the bench with a message on stderr and a non-zero exit.

In the runs of the section Results the block runs ended 133 to 186 s after the top run started, of which the two lag runs took 60 to 85 s. The noise runs ended 264 to 357 s after it and the top run 332 to 374 s after it. The margin is smallest at ff_cold, where the noise runs ended 3 s before the top run.

## Results

Each corner was run once with `signoff sim signoff/legrms.toml model --corner C --samples 0 --out build/signoff/model_C` on commit 2c268d5, whose cells are those of commit a4e19da. The model figures come from the model bench, fitted from schematic runs of the blocks with the core extracted. The transistor figures come from the bench's own top run, also schematic with the core extracted. The run time is the wall time of the `signoff sim` command, two corners at a time (tt beside a run of the planted output-mirror fault at tt, which the square-wave row catches at 26.6%).

| Corner | square_err_pct (max 5) | agree_pct (max 2) | Iout, model | Iout, transistors | RMS error, model | RMS error, transistors | Run time |
|---|---|---|---|---|---|---|---|
| tt | 2.41 | 0.36 | 7.089 uA | 7.063 uA | +0.25% | -0.11% | 6 min 25 s |
| ss_cold | 2.72 | 0.35 | 7.038 uA | 7.013 uA | -0.47% | -0.82% | 6 min 6 s |
| ss_hot | 2.63 | 0.19 | 7.061 uA | 7.048 uA | -0.14% | -0.32% | 5 min 47 s |
| ff_cold | 3.11 | 0.07 | 6.997 uA | 7.001 uA | -1.05% | -0.98% | 6 min 14 s |
| ff_hot | 2.37 | 0.13 | 7.064 uA | 7.055 uA | -0.10% | -0.22% | 5 min 43 s |

The top run of these runs had steps of 2 ns. Since then it has the step limit of the `wake` bench, at most 5 ns at 1 MHz. In `.ci/run` on a clean clone of commit 206fe81 the bench gave the same square-wave errors and the same agreement to within 0.01 points at every corner (2.37 to 3.11% and 0.07 to 0.36%), and `signoff sim` at tt on that commit took 5 min 28 s, because the noise runs now end after the top run.

The model now reads above the transistors at four corners and below them at ff_cold. Without the lag term the same cells gave 2.89 to 3.50% for the agreement with the model low at every corner (3.43% at tt from the same bench on commit bb8c184), and 3.52% for the square wave at tt. The square-wave error now runs from positive at 50% duty to negative at 90%, and the largest is at 50% at tt and ff_cold (+2.41% and +3.11%) and at 90% at the other corners (-2.37 to -2.72%).

The model's ripple is still above the transistors' (2.31% against 1.76% at tt, 1.14% against 1.06% at ss_hot and 3.28% against 2.71% at ff_cold), and its wake-up from the measured preset settles 1.3 to 1.8 us later than the transistors' (8.17 against 6.83 us at tt).

The fit at the nominal point, same runs:

| Corner | tau at 7.07 uA | Ifloor | s(7.07 uA) | o(7.07 uA) | g_o | g_d | Preset output |
|---|---|---|---|---|---|---|---|
| tt | 5.55 us | 42.9 nA | 1.055 | 35 nA | 0.941 | 1.001 | 6.64 uA |
| ss_cold | 5.54 us | 41.4 nA | 1.053 | 41 nA | 0.941 | 1.001 | 6.70 uA |
| ss_hot | 6.97 us | 40.5 nA | 1.051 | 90 nA | 0.940 | 1.001 | 6.88 uA |
| ff_cold | 4.45 us | 46.7 nA | 1.039 | 37 nA | 0.944 | 1.002 | 6.69 uA |
| ff_hot | 5.52 us | 45.4 nA | 1.041 | 92 nA | 0.942 | 1.001 | 6.82 uA |

tau and Ifloor agree with the `lpf` and `floor` rows of the last full sign-off run (tau 4.45 to 6.97 us, Ifloor 40.5 to 46.7 nA over the corners).

The lag fit, same runs:

| Corner | Excess at 500 kHz | Excess at 1 MHz | tau_q | k |
|---|---|---|---|---|
| tt | +2.83% | +9.23% | 47.1 ns | 0.781 |
| ss_cold | +2.90% | +7.54% | 73.6 ns | 1.617 |
| ss_hot | +4.71% | +8.55% | 128.4 ns | 2.204 |
| ff_cold | +1.47% | +8.14% | 14.7 ns | 0.169 |
| ff_hot | +2.69% | +8.49% | 50.7 ns | 0.911 |

## The 100 kHz band

With BAND high the lpf keeps its filter node, its 20 pF and its copies, so the model keeps its equations and swaps only the lpf tables of the band (`band="100k"`). The squarer, its lag and the floor are shared, because the sqdiv and floor runs do not depend on the band. The figures below come from one model bench run a corner on commit 3c66f05 (`signoff sim signoff/legrms.toml model --corner C --samples 0 --out build/signoff/model2_C`, one corner at a time), fitted from schematic blocks with the extracted core. The transistor figures come from the bench's own top runs, also schematic with the extracted core.

The tables of this section come from commit 3c66f05, before the 100 kHz band's output was trimmed 3% higher. The clean-clone run of `.ci/run` on commit acb156e, with the trim, gives these figures of the same bench:

| Corner | RMS error, model | RMS error, transistors | band_agree_pct | tau, 100 kHz band | tau_o, 100 kHz band | g_o, 100 kHz band |
|---|---|---|---|---|---|---|
| tt | -0.69% | -0.09% | 0.60 | 53.6 us | 3.87 us | 0.9700 |
| ss_cold | -0.88% | -0.18% | 0.69 | 53.1 us | 5.35 us | 0.9668 |
| ss_hot | -0.41% | +1.26% | 1.65 | 66.1 us | 4.09 us | 0.9720 |
| ff_cold | -1.48% | -0.93% | 0.56 | 43.2 us | 3.35 us | 0.9688 |
| ff_hot | -0.83% | -0.84% | 0.00 | 53.6 us | 2.56 us | 0.9742 |

The trim moves the model and the transistors alike, so the agreement is the same to the printed digits.

The fit at 7.07 uA of filter current:

| Corner | tau, 1 MHz band | tau, 100 kHz band | tau_o, 1 MHz band | tau_o, 100 kHz band | g_o, 1 MHz / 100 kHz | g_d, 1 MHz / 100 kHz |
|---|---|---|---|---|---|---|
| tt | 5.48 us | 53.6 us | 0.39 us | 3.76 us | 0.9335 / 0.9397 | 0.9932 / 1.0040 |
| ss_cold | 5.47 us | 53.1 us | 0.60 us | 5.19 us | 0.9335 / 0.9369 | 0.9937 / 1.0002 |
| ss_hot | 6.89 us | 66.1 us | 0.44 us | 3.98 us | 0.9339 / 0.9421 | 0.9945 / 1.0055 |
| ff_cold | 4.37 us | 43.2 us | 0.33 us | 3.25 us | 0.9334 / 0.9378 | 0.9915 / 1.0019 |
| ff_hot | 5.44 us | 53.6 us | 0.26 us | 2.48 us | 0.9338 / 0.9433 | 0.9928 / 1.0095 |

Both gains are 0.4 to 1.7% higher in the 100 kHz band. Because Iout scales as g_o/sqrt(g_d) in the loop, the two shifts mostly cancel in the output.

The 100 kHz sine of 20 uA peak in the 100 kHz band (`band_agree_pct`, target at most 2), with the 1 MHz rows of the same runs:

| Corner | RMS error, model | RMS error, transistors | band_agree_pct | Ripple, model / transistors | Excess at 100 kHz, lag check / model | square_err_pct (max 5) | agree_pct (max 2) | Run time |
|---|---|---|---|---|---|---|---|---|
| tt | -3.79% | -3.21% | 0.60 | 0.62 / 0.63% | +0.01 / +0.11% | 2.53 | 0.32 | 8 min 11 s |
| ss_cold | -3.94% | -3.27% | 0.69 | 0.46 / 0.47% | 0.00 / +0.14% | 3.09 | 0.35 | 6 min 52 s |
| ss_hot | -3.48% | -1.86% | 1.65 | 0.47 / 0.49% | +0.06 / +0.29% | 2.93 | 0.16 | 6 min 22 s |
| ff_cold | -4.64% | -4.10% | 0.56 | 0.88 / 0.90% | +0.00 / +0.05% | 2.63 | 0.05 | 7 min 26 s |
| ff_hot | -3.97% | -3.97% | 0.00 | 0.90 / 0.90% | +0.06 / +0.11% | 2.75 | 0.06 | 6 min 45 s |

The run time is the wall time of `signoff sim` on a machine shared with other sign-off runs. The bench without the band (commit a33b1d1, `signoff sim signoff/legrms.toml model --corner tt --samples 0` from an export of that commit, run straight after these) took 7 min 6 s at tt against 8 min 11 s, with the same square-wave error and agreement to 0.001 points. At tt the band run took 3 min 26 s and the lag check 49 s after it, and the two ended 36 s after the block runs (3 min 49 s from the start, against 3 min 30 s without the band). The noise runs therefore start about a minute later, and the bench ends a minute later.

The model shows where the low reading comes from. At 1 MHz the squarer's mean lies 9.2% above its DC transfer at tt (section Squarer lag), which lifts the output by 3.8 points (the model without its lag reads -3.95% at 1 MHz at tt, a scratch run on the bench's parameters). The lag check finds no such excess at 100 kHz (0.06% at most over the corners), so the output there is what the DC transfer gives, 3.5 to 4.6% low in the model. The frequency records say the same for either band. At tt the model reads -0.17% at 1 MHz, -3.37% at 300 kHz and -4.25% at 100 kHz in the 1 MHz band, and -3.79% at 100 kHz and -3.98% at 20 kHz in the 100 kHz band (records/rms_frequency_tt.csv and records/rms_band_frequency_tt.csv, `python3 -m records.run --corner C --only model --record rms_frequency,rms_band_frequency` on the parameters of the runs above). Below 100 kHz the 1 MHz band falls further (-8.9% at 20 kHz), because its filter is too fast for the signal and the output ripples by 91% peak to peak (same scratch run), while the 100 kHz band stays within 0.2 points of its 100 kHz reading.

The model cannot say the following:

- Between 100 and 500 kHz the excess comes from the fitted lag form alone, which gives +0.11% at 100 kHz at tt against +0.01% measured. The records' points from 200 to 300 kHz are therefore an interpolation, and every point below 500 kHz carries a note.
- At ss_hot the model reads 1.62 points below the transistors in the 100 kHz band, against 0.15 at 1 MHz. The squarer's lag is not the cause (+0.06% measured at 100 kHz), and the mean of the transistor output moves by less than 0.01% from 220 to 300 us, so the run has settled. We have not traced the rest.
- The change of band itself (benches/switch.sp), the FD node and its follower, and the wake-up in the 100 kHz band are not in the model. The model's wake-up is compared in the 1 MHz band only.

The output pole also brings the model's ripple down to the transistors'. In the 100 kHz band the two agree within 0.02 points, and in the 1 MHz band the model is 0.01 to 0.23 points above (0.47 against 0.36% at tt).

## Squarer lag

The squarer/divider lags its inputs and rectifies part of that lag. With a DC input the top and the model agree to 0.01% (a scratch deck at tt with 0 V probes at OUT and at the divisor copy, on the cell before the resizing), so the lpf, the floor and the DC transfer are not the cause. Under the 1 MHz sine the mean of F lies above the mean of F_dc for the same instantaneous Iin and Id, by 7.5 to 9.2% in the lag runs of the resized cell. Because Iout² follows the mean of F times Id, the reading rises by somewhat less than half the excess, and the model without the term read 3.43% low at tt. The excess depends on the frequency. At tt it is 2.8% at 500 kHz and 9.2% at 1 MHz, and scratch runs of the same deck at tt gave:

- At 2 MHz the mean of F is 1.0% below that of F_dc and never falls below 5.4 uA.
- At 3 MHz the output is not periodic. Over nine periods the period means wander from 0.6 to 5.3 uA, against 7.5 uA for F_dc, and F dips to -0.65 uA. Steps of 0.5 and 1 ns gave the same. This matches the 3 MHz stretch row, which reads -2 to -22% on the resized cell (design notes, section The 3 MHz stretch row).

The lag runs therefore stop at 1 MHz, and the second frequency is 500 kHz.

An output whose time constant depends on the output alone cannot account for this. With dF/dt = (F_dc - F)/tau(F), the function G(F) = integral of tau(F) dF obeys dG/dt = F_dc - F, and G is periodic in the steady state, so the mean of F equals the mean of F_dc for any tau(F). A fit of tau(F) = tau_1 (Id/(F + F_0))^p to the tt runs confirmed that it leaves the mean exactly where it was. The rate must instead treat a shortfall and an excess differently. In the chosen form a shortfall drives F up exponentially, while an excess pulls it down at most at K/tau_q, so F stays up where F_dc falls quickly and the mean rises. For a small error it is a first-order lag with time constant tau_q. A log-domain error (dF/dt = -K/tau_q * ln(1 - (F_dc - F)/K)) agrees with it to second order and fitted the tt runs equally well.

The waveform is followed less closely than the mean. At 1 MHz at tt the measured F peaks at 0.36 of the period and bottoms at 2.59 uA, while the model's peaks at 0.29 and bottoms at 1.67 uA. At both frequencies the measured F lags the model's by a further 78 to 80 ns, and after that shift the two differ by 0.72 uA RMS at 500 kHz and 0.88 uA at 1 MHz (scratch script on the tt runs). A delay moves no mean while Id is held, and the lag runs cannot tell whether Id is delayed as well, so the model leaves it out. The model's F also swings further (1.67 to 14.19 uA against 2.59 to 14.11 uA), which is why its ripple is above the transistors'.

Away from its two frequencies the term is an extrapolation. At tt it gives an excess of 1.05% at 300 kHz and 0.12% at 100 kHz, neither of which was run on the resized cell. Above 1 MHz it gives 19.6% at 2 MHz and 24.5% at 3 MHz, where the cell gives -1.0% and no periodic output, so model results above 1 MHz read high and are flagged.

Block runs with the inner nodes saved (scratch runs at tt, schematic blocks, extracted core) found the cause of the 3 MHz behaviour in the circuit (design notes, section The 3 MHz stretch row). The gate-drive node D1 rises only on its 3 uA sense load into 1.7 pF, 1.76 V/us, while the DC transfer asks for 2.77 V/us at 3 MHz. At 1 MHz the rise already takes about 60% of the sense current and the pin rises by 40 mV. From about 2 MHz the drive slews, and at 3 MHz the pins leave their level, the escape path opens and the common-mode loop turns the excess master off. The model is not extended there, because its single squarer state has no pins, escape path or common-mode loop, and the block has no periodic output to fit.

The same slew sets a limit on waveforms with edges. With every jump of the crest-factor set given a 20 ns edge, the transistors read the bipolar square -0.3 to -15.0% and the pulse trains -48 to +120%, while the model reads the square -3.1 to -3.3% and the pulse trains -2.9 to +138% or finds no steady state (records/crest_check_C.csv, `python3 -m records.run --only crest`). The lag term was fitted on sines, whose span it never leaves, and after a pulse it lets F fall only at its bounded rate K/tau_q, so the model holds its output up for hundreds of ns. With the lag term removed the model reads -3.5 to -4.3% on every waveform up to the three tones at tt (a scratch run of the model on the bench's parameters). The model therefore predicts the sine and the triangle (within 1 point of the transistors at tt) and is no prediction for waveforms with edges. A drive state with a fitted slew rate, fitted with the lag from square and pulse runs of the block, would be the term to add once the circuit's drive is settled.

## Squarer at the ends of the divisor range

The fitted scale s shows where the cell leaves its law (same runs as the section Results):

| Corner | s at Id = 1 uA | 2 uA | 5 uA | 7.07 uA | 10 uA | 14.14 uA |
|---|---|---|---|---|---|---|
| tt | 0.882 | 1.072 | 1.076 | 1.055 | 1.030 | 1.001 |
| ss_cold | 1.136 | 1.121 | 1.075 | 1.053 | 1.008 | 0.890 |
| ss_hot | 0.936 | 1.092 | 1.085 | 1.051 | 0.967 | 0.662 |
| ff_cold | 0.592 | 0.963 | 1.054 | 1.039 | 1.016 | 0.988 |
| ff_hot | 0.216 | 0.690 | 1.023 | 1.041 | 1.030 | 1.004 |

At ff_hot the cell reads about a fifth of the square law at Id = 1 uA, and at ff_cold about 0.6. This is the small-signal range problem that the design notes record for the 5 uA sine at ff_hot (section The 5 uA sine at ff_hot), seen here at the block. At the slow corners the cell compresses at 14.14 uA, where the loop currents reach about 12 Id at the ends of the sweep. Both ends matter for model sweeps of the sine amplitude from 2 to 40 uA peak (Id from 0.7 to 14 uA), which will follow these transfers and not the ideal law. The lag was fitted at 7.07 uA only, so such sweeps also carry the lag to divisors where it was not measured.

## Noise

`model.noise.estimate` gives the output noise as an estimate from `.noise`, because ngspice's devices are silent in transient. The squarer, the lpf and the bias are run open loop with the divisor at 7.07 uA, at the DC inputs of a 16-point phase grid of the 20 uA sine. At each point a DC source at FILT takes the squarer's excess over its phase average, so the squarer sits at its instantaneous point and the filter, the output mirror and the divisor copy at their mean. The densities are averaged over the phase, which is close to what a reading sees because the 1 MHz carrier is far above the loop's bandwidth, and which leaves out the noise that the 2 MHz modulation folds down.

The loop is then closed on the averaged spectra. An AC current into ID gives the loop gain L and the path T from the divisor to IOUT. In-loop sources are scaled by 1/|1 - L|², about a quarter at DC, the divisor copy and the floor by |T|²/|1 - L|², and the output mirror is left as it is. As a check, `.noise` of the loop closed in the netlist at a DC input of ±14.14 uA is compared with the estimate at the same input. The band is 100 Hz to 1 MHz, and the figure from 10 Hz is printed too, because flicker noise dominates. `.noise` uses the sparse solver, since KLU breaks it, and a separate deck checks that one rhigh and one rppd resistor give 4kT/R.

From the `model` bench runs of the section Results (commit 2c268d5, `signoff sim` at each corner):

| Corner | noise_iout_na | noise_jitter_pct | From 10 Hz | closed_check_pct | rhigh, rppd against 4kT/R |
|---|---|---|---|---|---|
| tt | 4.69 | 0.066 | 4.90 nA | +2.8 | 1.000, 1.000 |
| ss_cold | 5.04 | 0.071 | 5.25 nA | +3.0 | 1.000, 1.000 |
| ss_hot | 4.38 | 0.062 | 4.61 nA | +3.1 | 1.000, 1.000 |
| ff_cold | 4.89 | 0.069 | 5.09 nA | +2.2 | 1.000, 1.000 |
| ff_hot | 4.47 | 0.063 | 4.70 nA | +2.4 | 1.000, 1.000 |

At tt, same run, the squarer gives 85.4% of the noise power, the filter branch 6.8%, the output mirror 7.2% and the divisor copy 0.3%. The averaging resistors of the core give 35.5% of the total, and the bench's `contributors.txt` puts the output mirror XOM (7.1%), `cm_ctrl` XOC0 (3.7%) and the filter device XMF (3.7%) at the top, followed by the extracted averaging resistors at 3.0% each. Before the resizing for matching the squarer gave 98.1% and the output noise was 12.6 to 13.3 nA, mostly flicker noise of the followers and of M3. The followers are now large devices in weak inversion, and none of their devices is among the ten largest sources. The whole `make signoff` on commit a4e19da, whose cells are the same, gave the same noise figures at the corners where its model bench ran.
