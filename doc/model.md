# Loop model

The model integrates the converter's loop in the filter current If, counted at output scale (16 times the current at OUT):

    tau(If) * dIf/dt = F(Iin(t), Id) - If,    Id = g_d(If) * If + Ifloor,    Iout = g_o(If) * If

F is the squarer's measured DC transfer, tau the lpf's time constant, g_o and g_d the DC gains of the output mirror and of the divisor copy, and Ifloor the floor current from the bias block. A single filter node on C_F gives this equation exactly, because dIf/dt = gm_F/C_F * dV(FILT)/dt and tau = C_F/gm_F. With an ideal squarer (F = Iin²/(4 Id)) and a constant tau it reduces to the loop equation of the architecture (section Verification), tau/2 * d(Iout²)/dt = ⟨Iin²⟩/4 - Iout * (Iout + Ifloor).

The code is the `model` package. Each term is one function of `model.loop`, with its equation and units in its docstring:

| Function | Term | Unit |
|---|---|---|
| `squarer` | F(Iin, Id), measured transfer | A |
| `square_law` | F = s(Id) * Iin²/(4 Id) + o(Id), the fitted law | A |
| `divisor` | Id = g_d(If) * If + Ifloor | A |
| `output` | Iout = g_o(If) * If | A |
| `time_constant` | tau(If) | s |
| `slope` | dIf/dt | A/s |

The transfer form is the one used for every figure. The law form is printed beside it for comparison (`law_iout_ua`), and for the 1 MHz sine the two agree within 0.11% at every corner.

## Fitted parameters

Nothing is typed in. `model.fit.fit_corner(header, netlist, folder)` runs the blocks through the signoff header and netlist of the corner and returns a `model.Parameters`, which is saved as JSON and can be loaded again for long sweeps without simulation. Every run has `set num_threads=1`, and the block runs go one at a time.

| Run | Circuit | Gives |
|---|---|---|
| `sqdiv_1u` to `sqdiv_14u` | sqdiv as in the `sd_dc` bench (Id from the bench, floor and lpf divisor copy into dummy diodes, OUT into the lpf), Id = 1, 2, 5, 7.07, 10 and 14.14 uA, Iin swept from 0 to +6 Id and from 0 to -6 Id in steps of 0.05 Id | F on the grid Iin/Id = -6 to 6, and s, o by least squares over 1 <= \|Iin\|/Id <= 3 |
| `lpf` | lpf as in the `lpf` bench, OUT current swept 0.02 to 1.3 uA at DC, then AC at If = 0.7 to 20 uA (11 points) | g_o(If), g_d(If), and tau = 1/(2 pi f_3dB) of IOUT |
| `floor` | bias and wake as in the `floor` bench, EN high | Ifloor, the mean from 3 to 4 us |
| `top` | the whole legrms as in the `wake` bench (1 MHz sine of 20 uA peak, EN at 5 us, 50 us, 2 ns step) | the preset delay from EN and the IOUT at which the preset switch opens (PB high), and the transistor figures |

Between the sqdiv runs F/Id is interpolated linearly in log(Id), and tau log-log between the lpf runs.

## Ranges and clipping

- The output copy cannot sink current the wrong way, so F is never negative. A negative offset becomes a dead zone around zero input, as in the circuit.
- Past |Iin| = 6 Id one loop device is cut off and the cell is linear (the architecture, section Design decisions, decision 10). The model continues the transfer beyond the sweep with its slope over the last half Id. Note that at 14.14 uA the measured transfer already bends below the square law from about 4.5 Id, and the model follows it there.
- Outside 1 to 14.14 uA of Id the transfer of the nearest run is held, and outside 0.7 to 20 uA of If the nearest time constant.

Where a run leaves any of these ranges, `mean_output` and `wake` issue a `model.RangeWarning` that names the range, and `model.loop.steady` lists the same notes in its result.

## Interface

| Call | Returns |
|---|---|
| `model.Parameters.load(path)`, `.save(path)` | one corner's fit, JSON |
| `model.fit.fit_corner(header, netlist, folder)` | `Parameters`, or `model.ModelError` on any ngspice failure or failed fit |
| `model.loop.mean_output(parameters, waveform, frequency)` | steady-state mean Iout in A, `waveform(phase)` giving Iin in A for phase in [0, 1) |
| `model.loop.wake(parameters, waveform, frequency, start_output, stop)` | (time, iout) from Iout = start_output at t = 0, input at phase 0 |
| `model.loop.steady(parameters, waveform, frequency)` | one settled period with its mean and range notes |

The periodic solution is found by Newton's method on the map of one period, integrated by RK4 with 1000 steps a period. The quasi-static balance (If held over the period) gives the start. Going to 4000 steps moves the 1 MHz results by less than 1 ppm. A mean takes about 1 s.

## Bench

`signoff sim signoff/legrms.toml model --corner C --samples 0` runs `python3 -m model`. The top run starts first and the block runs and the model fit inside it, so a corner takes about as long as the top run, with at most two ngspice runs at a time. The bench writes `parameters.json` in its run folder and prints the fit (`fit_*`), the square-wave errors (`square_err_50_pct` to `square_err_90_pct`, and `square_err_pct`, their largest magnitude), the model's and the transistors' output for the sine (`model_iout_ua`, `transistor_iout_ua`, their RMS errors and ripple), and `agree_pct`. It also runs `wake` from the measured preset output, in phase with the top run, and prints the settling time from EN of both (`model_settle_us`, `transistor_settle_us`). It then prints the noise estimate of `model.noise` (section Noise). Any ngspice failure, failed fit or missing figure ends the bench with a message on stderr and a non-zero exit.

## Results

Each corner was run once with `signoff sim signoff/legrms.toml model --corner C --samples 0` on the circuit of commit 223f281. The model figures come from the model, fitted from schematic runs of the blocks with the core extracted. The transistor figures come from the bench's own top run, also schematic with the core extracted. The whole `make signoff` on commit 378b432, whose circuit is the same, gave the same two figures at every corner. The run time is the wall time of the `signoff sim` command, two corners at a time (ff_hot alone).

| Corner | square_err_pct (max 5) | agree_pct (max 2) | Iout, model | Iout, transistors | RMS error, model | RMS error, transistors | Run time |
|---|---|---|---|---|---|---|---|
| tt | 0.86 | 1.48 | 7.073 uA | 7.180 uA | +0.03% | +1.53% | 2 min 30 s |
| ss_cold | 0.55 | 1.53 | 7.049 uA | 7.158 uA | -0.31% | +1.23% | 2 min 27 s |
| ss_hot | 0.81 | 1.73 | 7.043 uA | 7.167 uA | -0.40% | +1.35% | 2 min 35 s |
| ff_cold | 0.40 | 1.29 | 7.042 uA | 7.134 uA | -0.41% | +0.90% | 2 min 29 s |
| ff_hot | 0.52 | 1.32 | 7.084 uA | 7.179 uA | +0.19% | +1.52% | 2 min 49 s |

The largest square-wave error is at 50% duty at tt, ss_cold and ss_hot, at 60% at ff_hot and at 90% at ff_cold (-0.40%). The fit at the nominal point, same runs:

| Corner | tau at 7.07 uA | Ifloor | s(7.07 uA) | o(7.07 uA) | g_o | g_d | Preset output |
|---|---|---|---|---|---|---|---|
| tt | 5.55 us | 42.9 nA | 1.046 | 33 nA | 0.980 | 1.001 | 6.96 uA |
| ss_cold | 5.54 us | 41.4 nA | 1.037 | 54 nA | 0.980 | 1.001 | 6.94 uA |
| ss_hot | 6.97 us | 40.5 nA | 1.026 | 132 nA | 0.980 | 1.001 | 6.88 uA |
| ff_cold | 4.45 us | 46.7 nA | 1.036 | 27 nA | 0.982 | 1.002 | 7.07 uA |
| ff_hot | 5.52 us | 45.4 nA | 1.038 | 100 nA | 0.981 | 1.001 | 7.03 uA |

tau and Ifloor agree with the `lpf` and `floor` rows of the last full sign-off run (tau 4.45 to 6.97 us, Ifloor 40.5 to 46.7 nA over the corners).

## Agreement

The model reads 1.3 to 1.7% below the transistors at every corner. The lpf, the floor and the DC transfer are not the cause. To show this, we ran the top at tt with the blocks wired as in legrms and 0 V sources at OUT and at the divisor copy (a scratch deck, not in CI):

- With a DC input of 14.14 uA the transistors give Iout = 7.0756 uA and the model 7.0755 uA. At 20 uA they give 9.8645 and 9.8652 uA. The measured g_o and g_d of the top match the lpf run's to 0.003%.
- With the 1 MHz sine, the mean of 16 I(OUT) is 7.323 uA, while the DC transfer applied to the same instantaneous Iin and Id gives 7.137 uA, 2.6% less. The lpf then turns the measured 16 I(OUT) into IOUT and ID exactly as the model does.
- The sqdiv output lags its inputs. At 1 MHz the peak of 16 I(OUT) falls at 0.31 of the period instead of 0.25 and its lowest value is about 1 uA instead of 0, which is also why the transistors' ripple is below the model's (2.04% against 2.89% at tt).
- With a 100 kHz sine the excess of the mean is 0.5% and the transistors read +0.40% against the model's -0.51%. At 300 kHz the two read +1.00% and -0.03%.

The squarer therefore rectifies part of its own lag, and the error grows with frequency, which also shows in the `wake3m` bench (+2.64% at 3 MHz at tt). The model uses the DC transfer alone and has no term for this. A relative delay of Id against Iin in the model (tried in a scratch script, 50 and 100 ns) moves the 1 MHz output by only +0.22% and +0.36%, so a delay alone does not account for it. A term for the squarer's dynamics would need its own transient runs of the block at each frequency, and that was not done. Until it exists, model results away from DC are low by about 1.5% at 1 MHz and by more at higher frequencies.

## Squarer at the ends of the divisor range

The fitted scale s shows where the cell leaves its law:

| Corner | s at Id = 1 uA | 2 uA | 5 uA | 7.07 uA | 10 uA | 14.14 uA |
|---|---|---|---|---|---|---|
| tt | 0.996 | 1.091 | 1.069 | 1.046 | 1.020 | 0.991 |
| ss_cold | 1.136 | 1.111 | 1.064 | 1.037 | 0.982 | 0.893 |
| ss_hot | 1.001 | 1.094 | 1.070 | 1.026 | 0.956 | 0.766 |
| ff_cold | 0.803 | 1.020 | 1.054 | 1.036 | 1.012 | 0.985 |
| ff_hot | 0.334 | 0.792 | 1.038 | 1.038 | 1.019 | 0.994 |

At ff_hot the cell reads about a third of the square law at Id = 1 uA. This is the small-signal range problem that the design notes record for the 5 uA sine at ff_hot (section Dead state and small-signal range), seen here at the block. At the slow corners the cell compresses at 14.14 uA, where the loop currents reach about 12 Id at the ends of the sweep. Both ends matter for model sweeps of the sine amplitude from 2 to 40 uA peak (Id from 0.7 to 14 uA), which will follow these transfers and not the ideal law.

## Noise

`model.noise.estimate` gives the output noise as an estimate from `.noise`, because ngspice's devices are silent in transient. The squarer, the lpf and the bias are run open loop with the divisor at 7.07 uA, at the DC inputs of a 16-point phase grid of the 20 uA sine. At each point a DC source at FILT takes the squarer's excess over its phase average, so the squarer sits at its instantaneous point and the filter, the output mirror and the divisor copy at their mean. The densities are averaged over the phase, which is close to what a reading sees because the 1 MHz carrier is far above the loop's bandwidth, and which leaves out the noise that the 2 MHz modulation folds down.

The loop is then closed on the averaged spectra. An AC current into ID gives the loop gain L and the path T from the divisor to IOUT. In-loop sources are scaled by 1/|1 - L|², about a quarter at DC, the divisor copy and the floor by |T|²/|1 - L|², and the output mirror is left as it is. As a check, `.noise` of the loop closed in the netlist at a DC input of ±14.14 uA is compared with the estimate at the same input. The band is 100 Hz to 1 MHz, and the figure from 10 Hz is printed too, because flicker noise dominates. `.noise` uses the sparse solver, since KLU breaks it, and a separate deck checks that one rhigh and one rppd resistor give 4kT/R.

From the `model` bench of `make signoff` on commit 378b432:

| Corner | noise_iout_na | noise_jitter_pct | From 10 Hz | closed_check_pct | rhigh, rppd against 4kT/R |
|---|---|---|---|---|---|
| tt | 12.93 | 0.183 | 14.78 nA | +4.4 | 1.000, 1.000 |
| ss_cold | 13.28 | 0.188 | 15.18 nA | +4.0 | 1.000, 1.000 |
| ss_hot | 12.61 | 0.178 | 14.52 nA | +4.4 | 1.000, 1.000 |
| ff_cold | 13.12 | 0.186 | 14.93 nA | +3.6 | 1.000, 1.000 |
| ff_hot | 12.59 | 0.178 | 14.41 nA | +4.6 | 1.000, 1.000 |

At tt, same run, the squarer gives 98.1% of the noise power, the filter branch 0.9%, the output mirror 1.0% and the divisor copy 0.04%. Inside the squarer the bench's `contributors.txt` puts follower B (the extracted device on SB, VPF and YB) at 33.9%, the two fingers of follower A at 8.5% each, the two fingers of M3 at 7.2% each, `cm_ctrl` XOC0 at 5.3% and the averaging resistors at 4.1%. The devices are flicker-dominated.
