# Design notes

Failures met while building the first cut, each with its cause and fix. Unless a note says otherwise, the figures are schematic runs of the sqdiv DC sweep at tt with Id = 10 uA and OUT held at 0.45 V (scratch runs, outside CI).

## Squarer/divider

- **Gate drive could not reach the loop gate.** The flipped-follower gate drive of the plan puts the common-gate sense device's drain on the M1 gate, so the gate can never go below the input pin. At 67.5 uA on M1 the gate must sit near 0.1 V against a pin near 0.45 V. We added an NMOS source follower (XB1, XB2) between the sense node and the gate. It shifts the gate down by one VGS and also supplies the averaging resistor current, which would otherwise enter the input pin through the sense device as a 4% signal loss at 200 kOhm.
- **Divisor copies read 9% high.** The 3 Id copies had 3 um fingers against the 1 um fingers of the divisor diode, and the narrow-width effect moved the current density. Every copy now uses the finger width of its reference.
- **Divisor copies read 6% low after cascoding.** The divisor diode sat at VDS = VGS (0.4 V) while the cascoded copies sat near 0.2 V. The divisor diode is now cascoded with the same VNC, so its bottom device sees the copies' VDS.
- **Common-mode loop clamped at zero input.** The excess current Icm - 3 Id cannot go negative, so a small offset of either sign left the loop saturated at Iin = 0, and the master diode starved twice per signal period. A 1 uA pedestal now runs through the master, is returned at each input by a PMOS copy, and is subtracted at the output copy by a 3/16 PMOS copy. Only the copies' mutual ratio matters, not the pedestal's absolute value. The offset at zero input fell from 0.19 uA to under 0.04 uA (full scale).
- **Follower B offset of 5 mV.** Follower B was made a half-scale copy of follower A, because A carries twice the current at zero input, but its single 2 um finger did not match A's 4 um finger. A now uses two 2 um fingers.
- **M3 drain 8 mV above the M1/M2 drains.** The common-mode amplifier XMI held D3 near 0.9 V while D1/D2 sat near 0.69 V, and DIBL of the sense devices moved N3. XMI was narrowed so that D3 sits near D1/D2 at the pedestal current, and the sense devices were lengthened to 2 um.
- **Input loss of 4% at ss_hot, 30 uA.** On the high-current side the sense device went into triode, because the gate follower's VGS (0.26 V hot) left its drain at the pin voltage. The sense level (XCR0) was lowered by about 40 mV and the follower reference drop was cut from 0.2 V to 0.13 V. sd_dc then stays within 2.8% at all five corners with ideal OUT.

## Dead state and small-signal range

Figures in this section come from scratch schematic runs (a copy of `benches/sd_dc.sp` with the divisor as a parameter, and `signoff sim signoff/legrms.toml wake --at ipk=...` on scratch copies of the cells), at the corners named.

- **Dead state.** With the divisor at the 40 nA floor the loop saturates. M1 or M2 cannot be turned off below about 0.1 uA, because G1 and G2 top out one gate-follower VGS under VDD, so M3 carries more than 3 Id, the common-mode amplifier turns off and the excess, which is the output, goes to zero. The overloaded pin then rises above the supply and the starved loop device conducts backwards into SA. We added a spill path: a PMOS from each pin into the excess master, biased about 0.15 V above the pin level from a sense-device replica (XOFN, XOFD, XOFP, XOFM). Overloaded, the cell now gives about 3·|Iin|/2 at full scale (30 uA in, 30 uA out at the floor, tt), so the divisor climbs out of the floor. The `quiet` bench reads the 20 uA sine 18.8 us after it starts at tt. Below about 6 uA of input at the floor the sense loads first give up their 4 uA as D1 reaches the rail, so the spill path stays shut there. With the preset switch held off (XSW gate at VDD in a scratch copy of `wake`), the 20 uA sine from enable now settles in 16.8 us at tt, 15.8 us at ss_cold, 23.3 us at ss_hot, 11.3 us at ff_cold and 22.3 us at ff_hot, at the same final value as with the preset (`signoff sim` of `wake` on that copy at the five corners); the first cut gave 34 nA for good.
- **Negative offset at small divisors.** At Iin = 0 the excess is set by the difference of the sense loads XL1 and XL3. D1 sits one loop VSG plus one gate-follower VGS below SA, so it rises as the divisor falls (0.78 V at Id = 10 uA to 0.99 V at 2 uA, tt), while D3 stays near 0.77 V. The XL1 load then loses current to its channel-length modulation and, near the rail, to compression, and the offset goes negative below Id = 8 uA at tt and 7 uA at ff_hot (output clipped at zero, the dead zone of the review). Attempts:
  1. A replica common-mode amplifier (a follower copy of XB1 into a PMOS copy of M3 at 3 Id/21 from SA and SB, the pedestal made proportional to Id), so that D3 follows D1 at every divisor. The offset became positive at every divisor, but the replica cannot swing: at 30 uA input it needs six times its pedestal and D3 fell below N3, so sd_dc read -24% at tt and -65% at ss_cold at 30 uA.
  2. The same with the replica bias taken back locally from the master (3 Id/7), a 0.5 uA master pedestal and a wide gate follower (XB1 16 um): the offset was +1 to +40 nA at tt and ss_cold, but sd_dc read -13% at ss_hot and 30 uA (the high-current pin sagged with the lower D1) and +6.1% at ff_hot and 10 uA. With the narrow gate follower and longer sense loads it reached 2.2% at tt, 4.7% at ss_hot and 5.1% at ff_hot, with 44.5 deg of phase margin at ff_hot, still over the sd_dc limit. D3 only tracks D1 within -20 to -90 mV over the corners, and near the rail 20 mV already moves the offset by 100 nA.
  3. Cascoded sense loads with the bottom device in triode, to make the load current independent of D1. The cascode's own DIBL moves the bottom device's VSD, so the offset moved by less than 20 nA.
  4. A follower reference that drops more at high VDD (a resistor sink in place of one unit), to lower D1 at ff: with the first-cut amplifier it raised the ff_hot offset at 10 uA from 90 to 300 nA.
  5. Kept: the replica amplifier of attempt 2 with the narrow gate follower, the replica bias at 5 Id/7 taken back from the master, a 0.5 uA master pedestal, sense loads 8 um long and the sense current cut to 3 uA (which also lowers every load's share of the offset), with 0.86 pF on each gate-drive node for the margin that the smaller sense current costs. sd_dc reads 1.1 to 4.3% over the corners and the `quiet` row is met at all five. The zero-input output is positive at every corner at divisors of 5 and 2 uA (11 to 490 nA at full scale, printed by `sd_dc` as `offset_id5_na` and `offset_id2_na`). A 10 uA sine from the preset still falls to 2.7 uA at ff_hot and the 5 uA sine falls toward the floor at ff_cold and ff_hot, so the small-amplitude rows stayed open. At that point we had not found what drives the loop below its DC balance there; the DC sweeps, which reach only 1.5 times the divisor, showed no negative offset.
  6. Cause found and mended. A DC sweep to 4.6 times the divisor (Id = 2.5 uA, Iin to ±11.5 uA, a scratch copy of `benches/sd_dc.sp`, with the gate followers then at 3 um and 3 uA) read 6.4 uA at ff_hot for 8.5 uA of input against 7.2 uA ideal (tt: 6.6 uA), and 4.8 uA against 11.0 uA at 10.5 uA. The operating point showed why: when M1 must nearly turn off, G1 rises to within one small VSG of SA, D1 sits one gate-follower VGS above it, and at ff_hot D1 reached 1.27 V on a 1.32 V supply. The XL1 load then went into triode and gave 1.18 uA instead of 3 uA, and the missing sense current came out of the pin as extra M1 current. Even at zero input D1 sat at 1.16 V at ff_hot, with XL1 10% short. A sine of small peak and small divisor keeps the cell in that region for most of its period, so the output fell below its DC balance. The gate followers now run at 0.25 uA per um (XB1, XB2 12 um for 3 uA, XB3 4 um for 1 uA, so D3 keeps tracking D1), which lowers D1 by about 0.1 V. At 24 um (0.125 uA per um) the ff_hot transfer was nearly ideal, but the high-current pin sagged at ss_hot and sd_dc read -5.7% at 30 uA there, as in attempt 2, so we kept 12 um. With 12 um the 10 uA sine reads +1.1% at ff_hot and settles in 20.1 us, and the 5 uA sine reads +4.1% at tt, +4.9% at ss_cold and -25% at ff_hot, against -11%, +6.5% and -54% before (`signoff sim signoff/legrms.toml wake`, `wake5`, with the extracted core). In the whole `signoff run signoff/legrms.toml` (schematic blocks, extracted core) the 10 uA sine reads +1.1 to +4.5% and settles in 16.1 to 21.1 us at the five corners, so the `range_rms` and `range_settle` rows are met; the 5 uA sine reads -0.2 to +4.9% except at ff_hot (-25.2%), where a DC sweep at Id = 2.5 uA still reads 11% low at 8.5 uA of input.

- **Law error at small amplitude.** At small divisors the loop devices move toward weak inversion, where the loop solves I1·I2 = I3^2 and the squarer gain rises toward twice its strong-inversion value. With the offsets made positive (attempt 2) the 5 uA sine read +5 to +8% at tt, ss_cold and ss_hot, so even a zero offset leaves the 5 uA row short at the slow corners without a larger divisor scale, which the headroom at ss_cold does not allow.
- **Settling at 10 uA.** From the preset at the nominal output, a 10 uA sine settled in 26.1 us at ff_hot, because the filter slows as its current falls. C_F went from 25 pF to 20 pF. tau is now 5.5 us at tt and 4.45 us at ff_cold (`signoff sim signoff/legrms.toml lpf`), and the 10 uA settling 18 to 24 us.
- **A faster common-mode loop.** Halving XCC lowered the 20 uA RMS error by about 1% but left 37 deg of margin at one corner, so XCC stays at 1.2 pF.

## Source wiring

- A follower that senses at its own shunt, with 5 Ohm of wiring to the loop devices, moved the 10 uA error by -3.5% at tt (the drop of 2 Icm against I3). With the follower sensing at the loop devices' common source and 5 Ohm legs to each device, the same error moved by -0.1%, because the legs carry Icm -/+ Iin and I3 and the loop averages them. The drawn core keeps the Kelvin connection (see Layout below), and the schematic no longer carries the estimated resistances.

## Loop stability

- **Gate-drive loops oscillated near 53 MHz.** The first cut had -39 deg of margin on the M1 and M2 gate drives at tt (stab bench, schematic), and a transient confirmed a limit cycle. The drive node D1 had no compensation, and the input node (1/gm of a 2 uA sense device against the pin capacitance) and the gate follower gave two poles near the crossover. The sense devices now run at 4 uA with a shorter, narrower device, and D1/D2 carry 0.5 pF with a 5 kOhm zero resistor.
- **Follower A had 22 deg at ss_cold.** Its crossover met the gate-drive crossover near 10 MHz, where the loop devices change from current-source loads to gm loads. The follower bias doubled to 8 uA, YA carries 2.9 pF with a 3 kOhm zero resistor, and follower B is the half-scale copy of both. The least margin is now 63 deg (common-mode loop at +20 uA, tt).
- **Doubling the follower bias left the shunt in triode.** SA rose to within 30 mV of VDD because the follower reference still ran at 4 uA. The reference now runs at the follower's density, with half the resistor.
- **Doubling the gate follower current cost 5 to 30% of sd_dc at ff_hot.** Its larger VGS pushed the drive node into the PMOS load's triode region on the low-current side. The gate follower stays at 4 uA, and its width was chosen so that its VGS fits the drive window at every corner (0.44 to 0.5 V needed at ss_cold, under 0.35 V at ff_hot).

- **The loops of lpf.** `stab` breaks the filter loop at the gate of XSF (FILT) in both bands, and the FD loop at the gate of XDF (FD) in the 100 kHz band, where lpf runs with SLOW high and FAST low. Their figures carry the loop name `filt` in the 1 MHz band and `filt100k` and `fd100k` in the 100 kHz band. At zero input lpf carries only leakage (FILT within 20 mV of VDD at tt), so these loops have no gain above 1 there, and the bench prints their peak gain in place of a margin (-1.0 to -7.9 dB over the corners). At +20 and -20 uA, with the bench's fixed 7.07 uA divisor, lpf carries 14 uA and both points give the same figures:

  | Loop | tt | ss_cold | ss_hot | ff_cold | ff_hot |
  |---|---|---|---|---|---|
  | filt | 87.1 deg, 42.0 kHz | 87.3 deg, 42.1 kHz | 86.8 deg, 32.8 kHz | 86.9 deg, 51.5 kHz | 86.8 deg, 41.9 kHz |
  | filt100k | 91.0 deg, 4.22 kHz | 91.6 deg, 4.23 kHz | 125.8 deg, 2.70 kHz | 90.1 deg, 5.18 kHz | 90.5 deg, 4.21 kHz |
  | fd100k | 75.6 deg, 2.81 MHz | 76.9 deg, 2.85 MHz | 95.9 deg, 1.20 MHz | 73.5 deg, 3.41 MHz | 74.5 deg, 2.76 MHz |

  The figures are margin and unity-gain frequency from `signoff sim signoff/legrms.toml stab --corner C --samples 0` on commit c93b4ba (schematic blocks with the extracted core). The least margin of every corner is unchanged, since the new loops stay above 73 deg. The margins above 90 deg at ss_hot come from a low gain at DC. The filter loop has 4.5 dB there in the 100 kHz band, against 27.5 dB at tt and 54 to 62 dB in the 1 MHz band, and the FD loop has 27 dB against 46 dB at tt. At ss_hot XCGA has 0.11 V across it (OUT 0.446 V, FILT 0.558 V on 1.08 V), and in this band its source sees XCGB rather than the high output resistance of sqdiv alone. We take that as the likely cause, but have not confirmed it with a run. A scratch copy of the bench with the loops of sqdiv also broken in the 100 kHz band gave the same margins as in the 1 MHz band at tt to the printed digits.

## Power-down

- **19 uA at ff_hot with EN low.** The followers' bias went off, SA fell to 0.5 V, and YA, pulled to VDD, forward-biased the drain of follower A into the SA well, feeding M1/M2 into the clamped inputs. In power-down SA and SB now go to VDD, YA and YB to VSS, and the loop gates to VDD.
- **113 nA of leakage in sqdiv at ff_hot.** Lv NMOS devices were left with the full supply across them: the D3 sense device under D3 pulled to VDD, and the gate-follower sinks under G1/G2 at VDD. The common-mode amplifier now has a PMOS switch in its source, so D3 rests at VSS, and each gate-follower sink has a series switch. A 4 um, 0.13 um source switch still leaked 17 nA, so it is 0.5 um long. The IP draws 76.8 nA at ff_hot in the `pd` bench (schematic).
- **Operating point only through the transient fallback.** In power-down the `wake`, `wake3m` and `pd` benches at tt needed ngspice's transient fallback, and a scratch sweep (tt, ss and ff at -20 to 85 C and 1.08 to 1.32 V) needed it in 4 of 45 cases. The cause was nodes held between two off devices, whose voltage only a leakage ratio set. We injected 1 pA into every node in power-down (scratch `op` runs at each corner) and found the worst: the inner nodes of the seven-device floor stack floated above VDD (1.24 V at tt), RB in the preset replica moved by volts, OUT moved by 0.8 V at ss_cold, and the inner nodes of the series stacks in the start logic moved by 10 to 40 mV. Which node tipped the solver changed from case to case, so no single clamp was enough. The floor is now one 28 um device, and every such node is clamped to the rail it rests at (N3, ID, OUT, OPK, PPK, PNK, and RN, RB, RK, QE, DC, T1, T2, L5 and L6 in `wake`). No node now moves by more than 50 mV per pA at any of the five corners, and the sweep converges by gmin stepping in 45 of 45 cases for `wake`, `pd` and `start`.
- **Clamps to the near rail cost 110 nA.** A first set of clamps raised the power-down current at ff_hot from 76.8 to 189 nA. OUT, FRK, PRK, OMID and DMID sit a little away from the rail as the source of an off device whose drain is at the other rail, and that small negative VGS keeps the device's leakage low. Tying them to the near rail removed it, so these self-biased nodes are left alone. Two inverters whose output is high in power-down had 1 um NMOS (12 nA/um at ff_hot) and now have 0.13 um ones. The IP draws 77.4 nA at ff_hot in `pd`.
- The `floor` bench had EN high from t = 0, so its operating point was the enabled state with the start latch to resolve, and it fell back to a transient in 13 of 45 scratch cases. EN now rises at 100 ns, and the floor current is read from 3 to 4 us as before.

## Common-mode loop speed

- With a third of the D3 compensation capacitor, the common-mode loop crossed over at 12 MHz and the 1 MHz RMS error at tt fell from 3.5% to 2.6%. The loop then had 32 deg of margin at tt and 14 deg at ss_cold, so we kept the 1.2 pF capacitor and added a 10 kOhm zero, which gives 83 to 93 deg with a 2 to 6 MHz crossover. The residual RMS error is the squarer's law error at Id = 7 uA (+3.5% on the square) plus this tracking error.

## Low-pass, wake and bias

- A plain PMOS filter diode cannot carry 1.4 uA on 1.08 V and leave the common-gate stage its headroom (FILT fell below OUT). The filter device is a self-cascoded PMOS pair whose gate is driven from FILT through an NMOS source follower about 0.2 V below it.
- The preset with K = 16 was slow and 27 mV off, because of slewing and the lagging lpf gate. The replica runs at K = 34 with 15 units, and the lpf follower bias was raised to two units.
- The supply-good flag chattered, because switching the 15-unit replica sink kicks VNB. The start is latched, the latch powers up reset, and the one-shot is held in reset while VDD still rises, since a preset during the ramp left a 20% output overshoot at ff_hot.
- **Supply-good threshold followed IREF times R.** VDD less 2 uA through 265 kOhm of rppd, against an inverter trip, set the flag at 0.91 V at tt, 1.03 V at ss and 0.81 V at ff, and at 1.23 V at ss with IREF +20%, where the preset never fires. A sink that was only partly on also read as a good supply. The flag now sets once a PMOS diode (0.5/13 um) carries half of a half-unit sink, so the threshold is one VSG in strong inversion plus the sink's VDS, and IREF enters through a square root. Its limit is 0.98 V, which leaves 0.1 V to the lowest supply.
- **Two diodes in weak inversion set the flag too low.** A first detector with a PMOS and an NMOS diode in series gave 0.61 V at ff_hot and 0.92 V at ss_cold, more than twice the corner spread of what the core needs. With VDD held constant in a scratch `wake` run, the output is within about 10% of its value at the nominal supply from 0.81 V at tt, 0.85 V at ss_cold, 0.87 V at ss_hot, 0.73 V at ff_cold and 0.74 V at ff_hot, and at ff_hot 0.6 V leaves it dead. One diode near its zero-temperature point tracks these figures (table below).
- **Fallback delay from the bias left the converter dead.** The preset must also fire when the flag never sets. A delay that charged from 1/8 of a unit once the bias was present fired first on a 100 us supply ramp with EN tied high, at 0.50 V at ff_hot and 0.65 V at ss_hot, and the output ended at 0.25 and 0.35 uA (scratch runs). The delay now charges from a copy of the sense leg less a fixed sink, so it runs once XGP carries about a third of its current, 0 to 0.07 V below the threshold (DC sweeps). On the same ramp the preset then starts at the flag (0.74 to 0.90 V) and the output settles 12.0 to 14.6 us after VDD reaches 90% at the five corners. With the comparator removed in a scratch copy, the fallback starts the preset 4.7 to 6.1 us after EN and `wake` settles in 7.0 to 13.3 us.
- Bias: the 8 um NMOS copy that feeds the PMOS reference leaked 19.5 nA at ff_hot with VPC at VDD, so it has a series switch. The unit copies are within 1% except at ff_hot (+1.5% at the edge of the output range) and ss_hot (-1.25%), limited by the output resistance of the 1 um cascode.
- **Preset switch closed before the replica had settled.** PB and PULSE came from one NAND, so the switch joined RD to the filter node as the replica started. RG slewed down from VDD while the 15 uA sink already pulled RD and FILT, FILT fell to 0.84 V at ff_cold, and every lpf copy ran high (the note IOUT overshoots at the start of the preset, section Model, noise and records). The switch now waits for the node E, which a long NMOS on VNB (about 0.4 uA) discharges from the start of PULSE, and it closes 0.54 us after PULSE at tt and 0.55 us at ff_hot and after a glitch at ss_cold (scratch runs with the preset nodes saved). PB is one gate ahead of PULSE at the end, so the switch still opens before the replica's pull-ups turn on. The one-shot is unchanged, so the preset is as long as before and the switch is closed for about 0.5 us less. Scratch runs with the preset nodes saved showed three more faults once RD was on its own node:
  - RD is the replica loop's dominant node, and RG, with the gate charge of 34 fingers behind the follower, its second. Without C_F the loop rang, and RD swung between 0 and 1.40 V at about 5 MHz. XRDC puts 3 pF on RD.
  - RG slewed from VDD on the 4 uA follower bias for about 0.4 us, while the sink held RD at VSS. The follower bias is now eight units and XRF is twice as wide, which keeps its density and so the level of RG. RG reaches its level in about 0.2 us, and RD settles 0.35 to 0.45 us after PULSE at tt, ff_cold and ff_hot, and at ss_cold after a glitch.
  - A first delay charged from VPB like the one-shot. After an EN glitch the preset restarts while VPB is still recovering, so the switch waited about 1 us. Meanwhile the squarer, with the divisor copy still off, pulled FILT from 0.777 to 0.683 V at ss_cold, and IOUT ran 38.7% high (1 us means of a scratch run with a glitch at 20 us). VNB returns within about 0.1 us, and with the delay on VNB FILT stops at 0.700 V and the same run reads 12.7%.

  EX, between two off devices in power-down, is clamped to VSS like RB and RK. The largest 1 us mean of IOUT after EN over its final value (the own row `wake_overshoot`, limit 20%) moved as follows. Before is the `wake` runs of the CI run on a clean clone of commit 206fe81, after is `signoff sim signoff/legrms.toml wake start quiet pd good wake5 --samples 0 -j 2` on commit 7631cc0, both schematic blocks with the extracted core.

  | Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
  |---|---|---|---|---|---|
  | overshoot, before | 14.8% | 16.8% | 0.0% | 50.1% | 12.1% |
  | overshoot, after | 0.0% | 3.4% | 4.0% | 0.0% | 2.8% |
  | settling from EN, after | 3.95 us | 5.38 us | 7.23 us | 6.33 us | 7.08 us |

  The settling was 5.43 to 6.86 us before. It is now longer at ss_hot and ff_hot, where FILT is still settling from above when the switch opens. We have not traced the 2.8 to 4.0% that is left at ss_cold, ss_hot and ff_hot. After a 200 ns EN glitch the overshoot is 5.0 to 12.3% against 13.9 to 38.1% before (crossing runs, section Crossing 7). The power-down current at ff_hot is 90.4 nA against 86.4 nA (`pd` in the same run, limit 100 nA). We did not separate the new devices' shares of that increase. Every other row of those benches is met: `range_rms` -3.70 to +1.85%, `range_settle` 6.84 to 20.18 us, `quiet_settle` 7.82 to 12.40 us, `startup` 6.34 to 6.91 us, `supply_good` at most 0.946 V, `supply_iref_high` 142.0 uA and `settle_low_supply` 18.15 us. `range_rms_5u` is still missed at ff_hot (-37.0%) and ff_cold (-6.77%), as before. Over 16 mismatch samples at tt (`signoff sim signoff/legrms.toml wake --corner tt --samples 16 -j 1`) the RMS error reads -2.45 to +2.92% with a sigma of 1.77% (limit 2.5%), and all 16 are within 5%. The sigma was 1.46% in `make signoff` on commit a4e19da, and we have not traced the increase.

## The 100 kHz band

The band shares C_F. In the 100 kHz band nine of the ten common-gate units from OUT drain into a node FD of their own, and only a tenth of the current reaches FILT, where a filter device at a tenth of the unit's W/L takes it at the same density. FILT and GATE then sit at the same voltage for the same output in both bands, so the divisor copy and the output mirror need no switch, and gm, with it 1/tau, falls by ten. The lpf bench reads tau 5.50 us and 53.7 us at tt (`signoff sim signoff/legrms.toml lpf --corner tt --at band=0,1`, schematic). The band's failures so far:

- **Nine units draining to VDD took 7% from the tenth.** In a first cut FD was tied to VDD in the 100 kHz band. The kit's NMOS gains about 1% of current for 0.1 V more drain voltage at L = 20 and 40 um (DC runs of single devices at tt, ss -20 C and ff 85 C), so the nine units took 0.8% more and the tenth 7.5% less, and the band's output read 5.4% low in the lpf bench. FD is now a diode node of its own in the 100 kHz band: the 1 MHz band's filter devices XMF/XMC take their gate from FD through a follower XDF at the density of XSF, so FD sits where FILT sits. The 0.2 pF on FD keeps that local loop's crossover near 2.5 MHz, below the follower's pole.
- **A long device is not a tenth of the unit.** The slow filter device XSM, the unit's 2 by 8 um at ten times the length, carries 0.969 to 0.978 of a tenth of the unit at the same gate voltage (tt, ss -20 C, ff 85 C), and a stack of ten unit devices 1.016 to 1.019. XSM is a single 80 um device made 2.5% wider.
- **The band read 3 to 4 points low.** With the ratios right, the 100 kHz sine of 20 uA peak read -3.21% at tt, -3.27% at ss_cold, -4.10% at ff_cold and -3.97% at ff_hot (`band` bench, schematic blocks with the extracted core). The band is not the cause. The same circuit in the 100 kHz band reads 0.13% above the 1 MHz band with a 1 MHz sine (`switch` bench at tt), and in the 1 MHz band a 300 kHz sine reads -2.71% against -0.49% at 1 MHz (-2.08% against -0.11% on the circuit before the band). The squarer reads about 3 points lower at 100 to 300 kHz than at 1 MHz, and the output trim of the 1 MHz band is centred at 1 MHz. The 100 kHz band's output therefore carries 3% more through a small switched copy of the output mirror (XOT, XOU and XOS), which moves the same runs to -0.08% at tt and +1.26% at ss_hot. A 1 MHz signal reads that much higher in the 100 kHz band, and the switch bench sees it.
- **A change of band moved IOUT by 7.5 to 8.0%.** The first trim copy was switched on with its drain, and at a change to the 100 kHz band the charge of its channels went onto GOUT, which sits behind 1.5 MOhm in that band. The 1 us mean of IOUT stood 7.9% above its final value and fell back with the output pole's time constant (`switch` at the five corners, schematic blocks with the extracted core). The copy now conducts in both bands and its drain is steered to VSS in the 1 MHz band, and the same run at tt reads 3.33%, of which 3.0 points are the trim and 0.3 points the band's ratio.
- **Mismatch in both bands.** Over 16 fixed-seed samples at tt the 1 MHz sine reads -2.77 to +2.34% with a sigma of 1.38%, all 16 within 5% (`signoff sim signoff/legrms.toml wake --corner tt --samples 16`), and the 100 kHz sine in the 100 kHz band reads -1.93 to +3.81% with a sigma of 1.55% (a scratch row of 16 samples on `benches/band.sp`, same seeds), both on commit 71e7d60 with schematic blocks and the extracted core. The 1:9 split of the common-gate stage and the trim copy add little to the spread of the 1 MHz band.
- **Three decks kept the old port lists.** The `sd_dc`, `floor` and `good` decks instantiate `lpf` and `wake` on their own, and they were not given the new ports, so in the clean-clone run of `.ci/run` on commit acb156e every run of `sd_dc_error`, `sd_mismatch`, `sd_dc_supply`, `divisor_floor` and `supply_good` stopped with "Too few parameters for subcircuit". They tie the lpf to the 1 MHz band (FAST to ENA, SLOW to ENB) and BAND to VSS now, and a script that counted the ports of every instance of our cells in the tracked files found no other.
- **The output-mirror fault no longer applied.** `tests/cases/faults/output_mirror_fingers.patch` was made again for the band's lpf before the trim copy was added below the output mirror, so its context no longer matched and `signoff run` reported the fault as an error in the same clean-clone run. It is made again from the present cell, and `git apply --check` passes for every fault patch.
- **Left as they are.** The model bench writes its own 100 kHz top deck (`model/bench.py`, `band_deck`), which repeats the circuit and the run of `benches/band.sp` and `benches/band.inc`. Benches share no results, so the run itself is needed twice, but the deck could include `benches/band.inc`; that was not done because it needs the model bench run again at every corner. The 3% trim of the 100 kHz band compensates at the output for the squarer's lag at 1 MHz, to which the 1 MHz band's output mirror is centred. Mending the lag in the squarer would remove both the trim and the 3% step at a change of band; it is not attempted here.
- **The band runs stopped at the end of the preset.** With the step limited to 50 ns at 100 kHz, ngspice stopped for too small a step about 3.8 us after EN (ss_hot at 20 uA peak with a 20 ns first step, tt at 10 uA peak with a 2 ns first step, "trouble with node inn"). Allowing 100 Newton iterations a step did not help. A tighter truncation error (`option trtol=1` in the band decks) passes both, with 20% more steps.

## Layout

The core is drawn by `layout/tl_core.tcl` from the kit's Magic generators. Each outer well holds four fingers each of M1 and M2 (M1 M2 M2 M1 M1 M2 M2 M1) and the middle well the eight fingers of M3, so the three centroids coincide. Every well ends in dummies tied to its source. The followers sit above them in the same wells, five fingers of XFA in each outer well and the five of XFB in the middle one, and each column joins its source tracks with a metal3 spine. The follower senses at the junction of the spine with the loop devices' source track, and the current from the SA or SB port enters at the lower end of the spine, outside that junction.

Each sink is a cascode over a stack of bottom devices. The bottom fingers of a unit share one diffusion (VSS, XFAN0D, FA1, XFAN0C, FA2, XFAN0B, FA3, XFAN0A, FAK for follower A), and neighbouring units share VSS or the top node. They fill double rows. The lower row of each is turned, so that both rows use one set of diffusion tracks and one substrate tie, and neighbouring double rows share their gate tracks. A double row holds one group, which is FA, FB, or a 3·Id sink with its sense return (DP with BP, DN with BN, D3 with B3). The script orders the double rows so that the centroids of the groups coincide, which gives FA FB FA for the follower sinks and, for the 3·Id sinks, an order of nine double rows in which each group takes three. The cascodes have two double rows of their own under the PMOS rows, in the patterns FA FB FA and DP DN D3 D3 DN DP BP BN B3 B3 BN BP, so the tracks of the loop nodes run only there. C1 and C2 lie over the right end of the cascode rows, whose matching does not matter, and the averaging bars run ABBA right of the PMOS columns.

Centroids of the gate areas, taken from the drawn rows:

| Devices | Centroids |
|---|---|
| XM1, XM2, XM3 | coincide |
| XFA, XFB | coincide |
| XFAN0A to XFAN0D, XFBN0A to XFBN0D | coincide |
| XFAN1, XFBN1 | coincide |
| XDP0, XDN0, XD30 | coincide |
| XBP0A/B, XBN0A/B, XB30A/B | coincide, stack position by stack position |
| XBP1, XBN1, XB31 | coincide |
| XDP1, XDN1, XD31 | 0.36 um apart along the row, since 63 fingers do not split evenly over four places |

- **Every device landed at the origin.** The generators reset the box to the origin of the edit cell, so flat calls drew all devices on top of each other. Each device is now generated into its own cell and placed as an instance. `getcell` placed nothing while the box still belonged to a generated cell, so the top cell is loaded again before placing.
- **Magic crashed in a clean environment.** Magic 8.3.629 stops with a segmentation fault at start-up when HOME is unset. `make layout` passes the build folder as HOME when none is set.
- **EXTBlock came out 0.2 um wide on all sides.** KLayout's `Region.sized(dx, dy)` took the integer second argument as the sizing mode. The mode is now given, and the added layers match the kit's rhigh PCell (nSD 0.18 um and EXTBlock 0.2 um around the bar, both 0.61 um past the body ends).
- **54 Via1 enclosure errors (V1.c, V1.c1).** After the loop-node tracks were narrowed to 0.2 um, the metal1 strips still ended at the track edge, inside the cut's end cap. The strips now run 0.05 um past the cut.
- **Phase margin fell by 14 deg at tt.** The first drawn core gave 54.7 deg (g1 at -20 uA) against 68.6 deg on the schematic. Its input pins carried 127 to 165 fF of wiring (INP to INN alone 76 fF), mostly from row-long metal2 tracks at 0.3 um spacing in every sink row and from adjacent trunks. The tracks and trunks of INP, INN, N3, YA and YB are now 0.2 um wide with 0.7 um to their neighbours, which leaves 67 to 87 fF. The least margin is 60.7 deg at tt and 48.7 deg at ss_cold (fa at zero input), against 52.5 deg on the schematic. A further 0.4 um of spacing removed only 15 fF, so we kept 0.7 um. The margin at ss_cold is thin, and routing the sink outputs vertically across the rows would shorten these nets further.
- **The core's configuration failed its one row although every corner met it.** A configuration of kind analog judges a row only when every cell of its bench is drawn, and the first configuration listed the schematic blocks around the core as cells too. `signoff/tl_core.toml` now lists `tl_core` alone, and `benches/sd_dc.sp` includes the other blocks as part of the bench, so the row is judged on the extracted core with its neighbours as its circuit. The same deck in `signoff/legrms.toml` gets those blocks as cells, which replace the deck's copies.
- **A resized core did not fit in 25,000 um2.** The first drawing of the resized netlist, with the capacitors beside the PMOS columns and one trunk lane for each net, came to 200 by 138 um (27,600 um2). The capacitors now lie over the cascode rows, and trunks whose rows lie apart share a lane, which gives 22,748 um2. The PMOS rows are raised where needed, so that the plates never reach over a bottom device.
- **Fingers of different widths cannot share a diffusion.** Where a 1 um bottom finger met a 0.25 um cascode finger at a shared contact, the wider diffusion came 0.04 um from the narrow gate (Gat.d). The cascodes are therefore drawn in rows of their own, which also keeps the loop nodes out of the bottom rows.
- **Fingers under 0.3 um wide broke the contact rules.** The generator widens the diffusion of such a finger at its contacts, and two of them sharing a contact gave Gat.d, CntB and M1.b errors. Each cascode of XFAN1 and XFBN1 (0.25 um) has a diffusion of its own.
- **The 3·Id cascodes came out 1% narrow.** The generator centres a finger on the 5 nm grid, so a finger width must be a multiple of 10 nm. The first netlist gave XDP1, XDN1 and XD31 21 um in 63 fingers, which was drawn as 0.33 um fingers (20.79 um), at the edge of the 1% that LVS accepts. The netlist now gives 0.34 um fingers (21.42 um) and the divisor cascode XDV1 the same finger, so the drawing is exact.
- **The loop devices were more than 20 um from a well tie (LU.a).** With the 10 um follower fingers between them, the tie above the followers was too far. A second tie runs across each column between the loop gate tracks and the follower drain tracks, where no strip crosses.
- **Substrate ties need a contact every 6 um (LU.d1).** Between the VSS strips of the 12 um bottom fingers the tie ran up to 12 um without a contact. Contacts now sit at most 3 um apart, each rising to the VSS track on its own strip.
- **Strips that nearly met broke M1.b and V1.b.** In the gate band between the two cascode double rows, VNC strips from both rows came 0.04 to 0.17 um apart. Strips of one net that come within 0.45 um are joined at the track and share one cut, and where strips of different nets come that close, their places set the order of the tracks.

The extracted wiring on the loop nodes, with each net's largest couplings:

| Net | Wiring | Largest couplings |
|---|---|---|
| INP | 63.8 fF | INN 19.0, N3 10.7, VSS 10.5 fF |
| INN | 59.4 fF | INP 19.0, VSS 10.1, DPK 9.3 fF |
| N3 | 53.7 fF | INP 10.7, VSS 9.5, VNC 7.6 fF |
| YA | 38.2 fF | SA 10.8, YB 8.3, VPF 4.3 fF |
| YB | 23.0 fF | YA 8.3, SB 3.6, VSS 2.2 fF |

INP, INN and N3 carry less wiring than the 67 to 87 fF of the previous drawing, while YA and YB carry more, mostly along the longer follower and source tracks. The phase margins above were taken with the previous drawing. On this drawing `stab` gives 51.0 to 60.4 deg of least margin over the corners (`make signoff` on commit a4e19da).

### Source-net resistance

This estimate belongs to the previous drawing, with two fingers for each loop device, and has not been repeated for the present one. Extraction gives capacitance only, so the legs from each follower's sense point to the loop devices were computed from the drawn geometry with the kit's typical values from its Magic extraction deck (metal2 0.088 Ohm/sq, 9 Ohm per Via1 or Via2 cut, 17 Ohm per contact). In each column the two fingers that share a source contact also share one leg:

| Part of the leg | Cuts or squares | Ohm |
|---|---|---|
| Via2, spine to source track | 6 cuts | 1.50 |
| Metal2, source track and strap over the contact | | 0.33 |
| Via1 along the source contact | 9 cuts | 1.00 |
| Contacts to the source diffusion | 11 cuts | 1.55 |
| Leg, equal for SA (each column, Icm) and SB (I3) | | 4.4 |

The diffusion itself is left to the device model. The strap, the via and contact rows are distributed along the finger, and taking the strap at a third of its length is an estimate. A scratch copy of the schematic with each column's fingers on a 4.38 Ohm leg moved the sd_dc error at tt from +0.80% to +0.71% at 10 uA and from +1.61% to +1.54% at 30 uA, against the same netlist without legs. Twice the resistance doubled the shift, so the source wiring adds about -0.09 percentage points at 10 uA. This is an estimate, and CI does not rerun it.

Supply-good threshold in volts, from `signoff sim signoff/legrms.toml good --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at iref=8u,10u,12u` (schematic):

| Corner | IREF 8 uA | 10 uA | 12 uA |
|---|---|---|---|
| tt | 0.779 | 0.821 | 0.861 |
| ss_cold | 0.864 | 0.897 | 0.925 |
| ss_hot | 0.854 | 0.902 | 0.946 |
| ff_cold | 0.702 | 0.739 | 0.774 |
| ff_hot | 0.714 | 0.761 | 0.804 |
## Margins: supply current and centring

The first whole converter drew 143.4 uA at tt with the 1 MHz sine and read +0.5 to +4.0% over the corners. A supply breakdown at tt (scratch deck with one supply per block, schematic blocks) gave 113.7 uA in `tl_drive`, of which 91.6 uA runs through the follower shunts into the loop devices and followers, 18.3 uA in `lpf` (14.6 uA of it the output and divisor copies), 8.1 uA in `bias` (its PMOS reference leg), 1.7 uA in `cm_ctrl` and 1.6 uA in `wake`. The loop currents follow from the translinear law, so the cuts went to the bias legs. Figures are from `signoff sim signoff/legrms.toml BENCH --corner C` on the changed cells, with the extracted core.

1. Gate followers at 2 uA (two sink units, follower 4 um), bias reference leg at 4 uA, follower reference at 1 uA (a 0.5 um replica): 134.0 uA, but 43.8 deg of margin at ss_cold (common-mode and follower B loops at ±20 uA) and sd_dc 6.2% at ff_hot. The narrow replica moved VPF, and with it the shunts' headroom.
2. As 1 with the follower reference back at 2 uA: 135.0 uA, sd_dc 6.1% at ff_hot. At half the current the 4 um gate follower's VGS fell and lifted D1, and XL1 lost current near the rail (see attempt 6 of the section above).
3. As 2 with the gate followers at their old density (2 um for 2 uA): sd_dc 2.0 to 3.9%, but 46.9 deg on the G2 drive at ff_hot and +20 uA.
4. Kept: gate followers at 3 uA, the bias reference leg at 2 uA (it only charges the VPB line, which it still slews in about 2 us; start-up at ss_hot stays 7.3 us), and the common-gate bias of `lpf` at 0.5 uA (a half unit, with its level diodes at their old density; OUT rises by 13 to 17 mV). With the gate followers widened to 12 um (attempt 6 above) the supply is 134.7 uA at tt, and the least phase margin 57.8 deg (ss_cold) in the whole run.

Centring: the squarer read high by its law error, +0.5 to +4.0% over the corners, so the output mirror (XOM, XOC) is 2.25% narrower than the divisor copy, which moves IOUT and nothing inside the loop. With the wider gate followers the 1 MHz error reads +0.90 to +1.53% over the five corners, the 30 uA sine -1.96 to -0.01% and the 3 MHz sine -0.83 to +2.64% (whole `signoff run signoff/legrms.toml`, schematic blocks, extracted core).

## Mismatch by device group

We split the mismatch spread of the squarer/divider by device group. Each group was varied alone: in a scratch copy of the leaf cells every kit device outside the group carries `mm_ok=0` (resistors and capacitors too), and a scratch copy of the configuration points its schematic at those cells. All figures are schematic runs at tt with the fixed seeds of the sign-off tool, 30 samples of sd_dc and 16 of wake:

```
signoff sim CONFIG sd_dc --corner tt --samples 30 -j 3 --out OUT
signoff sim CONFIG wake --corner tt --samples 16 -j 3 --out OUT
```

| Group | Devices | σ of err_15u_pct | σ of rms_err_pct | Share, sd_dc / wake |
|---|---|---|---|---|
| Every device | | 32.8% | 9.19% | |
| Follower sinks | XFAN0/1, XFBN0/1 | 23.1% | 6.44% | 52% / 41% |
| Followers | XFA, XFB | 15.1% | 5.07% | 22% / 25% |
| Output copy and its master | XMX, XOC0/1, XOP0/1, XPD, XPR0/1 | 11.5% | 3.86% | 13% / 15% |
| Loop devices | XM1 to XM3 | 9.0% | 3.22% | 8% / 10% |
| 3·Id sinks | XDP0/1, XDN0/1, XD30/1 | 5.9% | 2.12% | 3% / 4% |
| Excess copies | XEP0/1, XEN0/1, XPP0/1, XPN0/1 | 3.6% | 1.73% | 1% / 3% |
| Sense returns and loads | XBP0/1, XBN0/1, XB30/1, XL1 to XL3 | 3.0% | 0.96% | 1% / 1% |
| lpf | every MOS of lpf | 0.02% | 0.34% | 0% / 0.1% |
| Everything else | bias, wake, the rest of tl_drive and cm_ctrl, every resistor and capacitor | 1.0% | 0.33% | 0.1% / 0.1% |

With every device varying, the mean of err_15u_pct is -4.1% (nominal +1.05%) and the mean of rms_err_pct is +4.0% (nominal +3.6%). A share is the group's variance over the sum of the group variances. That sum is 96% of the total variance for sd_dc and 120% for wake. The two need not agree, because a device does not keep its random draw from one group run to the next, and 16 samples leave a sigma uncertain by about 18%.

The follower offset explains most of the spread, as decision 13 of the architecture says. Followers and follower sinks together give 74% of the sd_dc variance and 66% of the wake variance. With every device varying, V(SA) - V(SB) at 10 uA has a sigma of 3.0 mV and accounts for 76% of the err_15u_pct variance, at 9.4% per mV. The sinks weigh more than the followers themselves. Their bias ratio (eight against four 1 um by 4 um units) has a sigma near 1.5%, and followers at W/L = 2 and 8 uA, in strong inversion, turn that into 2.5 mV. The loop devices come fourth with 8%, so the earlier statement in the project overview that the loop devices dominate was wrong.

The table was taken on the first-cut circuit (fixed 1 uA pedestal, 4 uA sense current), before the escape path and the tracked drain hold of M3.

### Sizing attempts

The matched devices were resized in scratch copies against the targets of a sigma of err_15u_pct of at most 8% (30 samples) and a sigma of the wake RMS error of at most 2.5% (16 samples), both at tt. None of these five was kept. The sizing that was kept came later and is described in the next section.

1. On the first-cut circuit: followers from 10u/4u units (10 and 5 units, weak inversion), follower sinks from 1u/16u units (32 and 16), a 2 pF capacitor on VPF, loop devices 13u/1.625u in four fingers (21 um2, W/L 8), 0.11 pF averaging capacitors, 3 Id sinks as three divisor units in series 63 strings wide, sense returns two units in series, the excess master and its copies from 3u/3u units and the pedestal copies from 1u/8u units. This met both targets on the fixed seeds (7.40% and 2.33%; 8.6% over 120 samples), with 46.7 deg of least margin. Its common-mode amplifier is the first cut's, which leaves the `quiet` row missed at ff_hot (-65%), so it could not be taken as it was.
2. The same sizes on the present circuit: the excess master and its copies put about 3 pF on VX, and the common-mode loop kept 31 to 41 deg at the five corners. sd_dc read 7.9% at ff_hot. Sigmas 11.0% and 2.95%.
3. As 2 with XCC at 2.4 pF: the least margin rose to 53.5 deg, but sd_dc read 7.9% at ff_hot and 5.0% at ss_hot, and the wake RMS error 5.7% at ss_hot. Sigmas 11.0% and 2.90%.
4. Only the followers, their sinks, the VPF capacitor and the follower reference: 66.5 deg of least margin, sd_dc 5.3% at ff_hot, sigmas 18.3% and 6.6%.
5. As 1 without the new master and copy units: 52.4 deg, sd_dc 5.3% at ff_hot, sigmas 16.2% and 5.3%.

The matched followers expose the zero-input offset at the hot corners (in attempt 1 the old follower offset of -92 uV at ff_hot had been hiding an offset of 84 nA), and on the present circuit the tracked drain hold adds its own hot offset, so every larger follower pushed sd_dc at ff_hot past 5%. Figures are scratch schematic runs (`signoff sim CONFIG sd_dc stab --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` and `signoff sim CONFIG wake --corner tt --samples 16`).

On the circuit of the margins section (wide gate followers, trimmed output mirror), the whole `signoff run signoff/legrms.toml` gives a sigma of 23.1% for err_15u_pct (30 samples) and 9.92% for the wake RMS error (16 samples), both at tt with the extracted core. The 16 wake samples run from -11.7% to +24.7% with a mean of +8.2%, against +1.5% for the nominal, and 3 of them are within 5% (the first cut had 7 of 16). The spread is lopsided because a positive zero-input offset adds to the output while a negative one is clipped by the output copy, and the offsets were made positive at every corner to remove the dead zone. So centring the nominal does not centre the population. Since the sizing attempts above resized the first-cut devices, the table's shares were measured again on this circuit before the resizing of the next section.

## Matching and the supply range

The converter of commit c40894c met every locked row, but untrimmed only 3 of 16 samples read the 1 MHz sine within 5%, and the DC error at ff, 85 C, 1.08 V read 5.82%. We measured where the spread and the hot offset came from, then resized the squarer/divider and compensated its loops again.

### Contributions on the converter before the resizing

The method is that of the previous section (`mm_ok=0` on every kit device outside the group, schematic runs at tt with the fixed seeds, 30 samples of `sd_dc` and 16 of `wake`), on the cells of commit c40894c:

| Group | Devices | σ of err_15u_pct | σ of offset_na | σ of rms_err_pct | Share, sd_dc / wake |
|---|---|---|---|---|---|
| Every device | | 31.4% | 1150 nA | 9.92% (extracted core) | |
| Follower sinks | XFAN0/1, XFBN0/1 | 23.3% | 857 nA | 6.36% | 53.7% / 46.7% |
| Followers | XFA, XFB | 15.3% | 509 nA | 5.02% | 23.1% / 29.1% |
| Output copy and its master | XMX, XOC0/1, XOP0/1, XPD, XPR0/1 | 10.0% | 70.2 nA | 3.28% | 9.9% / 12.4% |
| Loop devices | XM1 to XM3 | 9.08% | 377 nA | 3.19% | 8.1% / 11.7% |
| 3·Id sinks and divisor input | XDP0/1, XDN0/1, XD30/1, XDV0/1 | 6.18% | 205 nA | not run | 3.8% |
| Excess copies and pedestal returns | XEP0/1, XEN0/1, XPP0/1, XPN0/1 | 3.14% | 34.8 nA | not run | 1.0% |
| Sense devices, returns and loads | XBP0/1, XBN0/1, XB30/1, XC1S to XC3S, XCR0, XCR1, XCRP, XL1 to XL3 | 2.03% | 66.6 nA | not run | 0.4% |
| Common-mode replica amplifier | XB3, XB3N, XMIA, XMIB, XPS0 | 0.04% | 2.3 nA | not run | under 0.01% |
| Escape path | XOFN, XOFD, XOFS, XOFP, XOFM | 0.002% | 0.09 nA | not run | under 0.01% |
| Gate drives, follower shunts and reference | XB1, XB1N, XB2, XB2N, XSA, XSB, XFR, XFRN0/1, XRPF | 0.17% | 9.3 nA | not run | under 0.01% |
| lpf | every kit device of lpf | 0.02% | 0.17 nA | not run | under 0.01% |
| Everything else | bias, wake, resistors and capacitors, the rest of tl_drive and cm_ctrl | 0.15% | 0.20 nA | not run | under 0.01% |

- The group variances of err_15u_pct add up to 102% of the every-device variance (31.4% with every device varying, mean -0.09% against +1.96% nominal).
- Wake runs were made for the four largest groups only, which hold 94.8% of the summed sd_dc variance. Their shares are over those four, and they add up to 88% of the every-device wake variance, which comes from the extracted core.
- The offset is clipped at zero in 18 of the 30 every-device samples, so the offset sigmas are those of a one-sided distribution.

The ranking is that of the first cut: the followers and their sinks give 77% of the sd_dc variance, then the output copy and the loop devices.

### Sources of the hot zero-input offset

At zero input the common-mode loop sets M3 to the 3·Id sink less its sense return, and each input pin needs the excess copy to take whatever its own branch leaves over. Any difference between the INP side and the N3 side becomes excess, and the output copy turns it into output. We probed every drain current of the blocks with 0 V sources in a scratch copy of the schematic cells (`op` at Iin = 0, Id = 10 uA, the `sd_dc` bench's circuit) and split the offset at the output, in full-scale units (16·I(OUT)):

| Source | ff_hot, 1.32 V | ff, 85 C, 1.08 V | ff_hot, resized cell | ff, 85 C, 1.08 V, resized cell |
|---|---|---|---|---|
| 3·Id sinks, N3 above INP by 2.8 and 3.5 mV (the drain hold) | 38.9 nA | 61.1 nA | 18.6 nA | 29.6 nA |
| Sense loads, D3 above D1 by 84 and 83 mV | 25.1 nA | 21.4 nA | 10.0 nA | 8.5 nA |
| Loop devices, M1 against M3 | 9.9 nA | 18.3 nA | 24.5 nA | 26.7 nA |
| Sense returns | 2.1 nA | 3.4 nA | 1.1 nA | 1.7 nA |
| Leakage at the pins (power-down clamp 5.2 nA, escape path 2.1 nA) | -7.3 nA | -7.0 nA | -7.2 nA | -6.9 nA |
| Output copy ratio against the pedestal copy ratio | 41.1 nA | 48.8 nA | 13.1 nA | 15.9 nA |
| Sum, against the measured offset | 110 nA (107.5) | 146 nA (143.6) | 60 nA (57.9) | 76 nA (73.4) |

The common cause was the master node. At ff_hot the excess master (16 fingers of 0.5/1 um at 0.45 uA) sat at VX = 85 mV. The 5 Id/7 take-back sink XPS0 was then in triode and carried 4.8 uA instead of 7.1 uA, so the replica amplifier held D3 84 mV above D1. The drain hold moved N3 with D3 through the sense device's DIBL, and the 3·Id sink and sense load on the N3 side gave their current to the output. The master diode at 85 mV of VDS also read its copies 2.5% high against the pedestal copies. Leakage of the escape path and of the power-down clamps takes current away from the pins, so it lowers the offset. The other corners had VX between 0.19 and 0.29 V and D3 within 15 mV of D1.

### Resizing

We resized along decision 14 of the architecture, with schematic runs of every change at the five corners (`signoff sim CONFIG sd_dc stab --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`) and mismatch at tt (`--samples 30` for `sd_dc`, `--samples 16` for `wake`). Each step and its failure:

1. Followers of 10 by 4 um units (10 and 5, weak inversion), follower sinks of 1/16 um devices (32 and 16), 3·Id sinks and the divisor diode of 1/12 um devices (63 and 21), sense returns of 1/8 um devices, and the master and its copies of 0.8/10 um units (8 um2), with the loop devices at 21 um2. The hot offset was gone (sd_dc 0.4 to 3.6% over the corners and both supplies, 42 nA at ff_hot), and the sigma of err_15u_pct fell from 23.1 to 10.2%. The loop devices now gave the largest share (5.7%), so they went to 84 um2 (26/3.25 um in eight fingers), which left 6.3%.
2. The common-mode loop then had 9 to 15 deg at tt, and the follower loops 27 to 41 deg. Putting the old master units back restored the common-mode loop to 37 deg, and the old followers restored the follower loops. The 8 um2 units put about 3.5 pF on VX, whose pole (the master's gm at 0.45 uA against that capacitance) fell to about 0.4 MHz at zero input. A lead zero at D3 (80 kOhm) gave 44 deg at zero input but 21 deg at +/-20 uA. Units of 0.5/4 um (2 um2) gave 29 to 38 deg and a σ of err_15u_pct of 2.8% for the master, copies and pedestal group, where the 8 um2 units gave 1.2% and the old units 10%. We took units of the same area at a lower W/L, 0.3/7 um (W/L 1/23), for the master, the excess copies and the output copy, which keeps VX up at ff_hot. Their group sigma was not measured on its own. This is smaller than the 8 um2 of decision 14, because the common-mode loop must be faster at 1 MHz than the VX pole of 8 um2 units allows.
3. The 1/16 and 1/8 um sink devices carried 48% and 24% more than their 1/4 um reference unit at ss_cold, because the long devices have the lower threshold. The sense returns then took more than the sense loads gave on all three sides, which moved Id_core and the gain by -2.5% at ss_cold. Every sink that copies a bias unit is now a string of the unit itself in series (four units for the follower sinks, two for the sense returns), and the 3·Id sinks and the divisor diode, which only need to match each other, keep their 1/12 um device with equal cascode fingers.
4. With the master's take-back saturated, the pedestal (a fixed part of the replica's current) still moved D3 against D1 as the divisor changed: D3 sat 30 mV above D1 at Id = 10 uA and 9 mV below it at 2 uA, and at ff_hot the offset at Id = 2 uA went negative (a dead zone, -17% at Iin = 2 uA). A PMOS copy of the pedestal diode (XPX) now returns the pedestal into VX, so the replica carries exactly its take-back at zero input at every divisor. The offset at Id = 2 uA is then positive at every corner.
5. At ss_cold and 1.32 V, sd_dc read 166%: from -24 uA on, the output jumped to 42 uA. The higher VX of the new units (0.55 to 0.58 V at 30 uA, hot) lay above the pins, and the escape devices, whose drains were on VX, conducted backwards from the master into the pins. The escape current now enters VX through an NMOS and a PMOS mirror (XSPN to XSPX), so the escape devices see only a diode voltage below the pins.
6. Larger YA and YB capacitors (5.8 and 2.9 pF) with a 6 kOhm zero, a common-mode capacitor of 2.4 pF and averaging capacitors of 0.6 pF gave 52 deg at tt. At ss_cold the follower loops then crossed 0 dB a second time near 50 MHz (-44 deg), because the zero left too much gain above it. 1 pF directly on YA (0.5 pF on YB) removed the second crossing. The operating point at +/-20 uA failed at ss_cold in two of these intermediate cells and converges in the final one. Still, ss_cold kept 26 to 38 deg on the common-mode and follower loops at +/-20 uA, where their crossovers met near 2.5 MHz. The cause was VPF: the 400 um2 followers couple SA into their gate, which the 2 uA replica (1/gm about 20 kOhm) does not hold above 3 MHz. A 2.4 pF capacitor on VPF gives 53 to 57 deg there, with the followers at 3 to 13 MHz and the common-mode loop below them.
7. The gate drives had 42 deg at ff_hot and +20 uA with the 84 um2 gate (schematic), and 1.5 pF with a 7 kOhm zero still left 47.7 deg on the extracted core. XK1 and XK2 at 1.7 pF with an 8 kOhm zero leave 51 deg as the least margin of every loop on the extracted core (the common-mode loop at ff_cold and zero input).
8. The resized cell drew 140.7 uA at tt. The follower reference at 1 uA (through 100 kOhm) and the followers at 6 uA each cut about 2 uA, but both lowered SA, and sd_dc at ss_hot and 30 uA, where the high-current pin runs out of headroom, read 7.3% and 6.0%. A follower replica of four fingers mended the second, but followers at 6 uA shorten the follower-sink rows of the drawn core, and the cascode rows above them were then more than 20 um from a substrate tie (LU.b). We kept the followers at 8 uA, cut the pedestal to 0.25 uA and the replica to 4 Id/7, and the cell draws 134.8 uA at tt on the extracted core.
9. The power-down current rose to 134 nA at ff_hot, because the escape mirror's NMOS copy stood off with the full supply across it (1 um long, 4 um wide). Its devices are now 0.13 um long and 1 um wide, and the IP draws 87.3 nA at ff_hot (schematic run), against 78.4 nA before.

Two slips were mended on the way. The comment of XPP1 named the old pedestal, and the sense reference XCR1 ran at 1 uA per um while the sense devices run at 0.75 uA per um. XCR1 is now 1.33 um wide, and XCR0 1.3 um wide to hold the pins near their level. Lower pins raised the DC error at ff_hot by 0.6 points and higher ones at ss_hot and 1.08 V by 1 point.

The resized loop reads high at tt and ff_hot (gain_pct of `sd_dc` +2.5 to +3.5%) and low at ss_hot, so the output mirror is now 6.5% narrower than the divisor copy, against 2.25% before. The common-mode loop crosses over at 0.5 to 2.3 MHz over the corners and the input range, against 2 to 6 MHz before, and its tracking error adds to the reading at 1 MHz.

In the whole `make signoff` on commit a4e19da (schematic blocks, extracted core) the 16 samples of `wake` at tt read -3.32 to +1.72% with a sigma of 1.46%, and all 16 are within 5%. The sigma of the DC error at 15 uA is 5.92% over 30 samples, so the stretch row (2%) is still missed. `sd_dc` reads 2.01 to 3.92% at the five corners and 1.78 to 4.73% at 1.08 and 1.32 V. The model now reads 3.1 to 3.5% below the transistors (limit 2%), because the resized squarer lags more under the 1 MHz sine, and the model bench stopped at ss_cold in its closed-loop noise cross-check, whose operating point ngspice found only through its transient fallback. Five settings of the solver (iteration limits, more gmin and source steps, rshunt, a looser reltol) and a nodeset on the divisor did not change that, while a DC sweep of the closed loop from zero input converged at every step. The deck now runs that sweep first and seeds the operating point at full input with every node voltage of the sweep's last point. The model bench then gives 3.62% for the square wave and 2.89% for the agreement at ss_cold. The agreement row stays on the pending list.

### The 3 MHz stretch row

The 3 MHz sine reads -2 to -22% on the resized cell (schematic run at the five corners), against -0.8 to +2.6% before, so the stretch row is missed. A faster common-mode loop (XCC at 1.2 pF) read +3.7 to -29.6% and lost about 10 deg of margin, so the common-mode crossover is not the whole cause. The gate drives cross over at 4 to 16 MHz with the 84 um2 gates, against 13 to 21 MHz at ss_cold before, which may be part of it. The squarer alone, with Id held at 7.07 uA and a 20 uA sine at 3 MHz, gives no periodic output: its period means wander from 0.6 to 5.3 uA against 7.5 uA from the DC transfer (scratch block run at tt, section Model, noise and records). The miss is therefore in the squarer itself.

**Cause: the gate drives slew.** We ran the squarer alone for 30 periods at 1, 2 and 3 MHz, with Id held at 7.07 uA, a 20 uA sine and steps of at most 1/400 of the period, and saved the pins, the gate drives, SA, SB and the common-mode nodes. The scratch decks are the model bench's lag decks with more nodes saved, on the header and netlist of `signoff sim signoff/legrms.toml model --corner tt --samples 0` (tt, schematic blocks, extracted core). A DC sweep of the same circuit over +/-20 uA gives the ranges that the nodes keep at DC: the pins 0.358 to 0.369 V, D1 0.64 to 0.93 V, D3 0.65 to 0.81 V and VX 0.21 to 0.42 V, with a mean F_dc of 7.50 uA for the sine.

| Sine | Mean F, last five periods | Highest pin | Pin more than 50 mV above its level | Fastest rise of D1 | Lowest VX | Lowest F |
|---|---|---|---|---|---|---|
| 1 MHz | 8.19 uA, periodic | 0.405 V | never | 1.05 V/us | 0.282 V | 2.59 uA |
| 2 MHz | 7.41 uA, periodic | 0.559 V | 30% of the time | 1.68 V/us | 0.326 V | 5.40 uA |
| 3 MHz | 0.71 to 5.50 uA, not periodic | 0.678 V | 59% of the time | 1.6 V/us over half a period | 0.076 V | -0.65 uA |

The drive node D1 can fall as fast as the sense device XC1S pulls, but it rises only on the 3 uA of its sense load XL1 into XK1 (1.7 pF), which is 1.76 V/us. Along the DC transfer D1 must move at up to 0.92 V/us at 1 MHz, 1.84 V/us at 2 MHz and 2.77 V/us at 3 MHz (from the DC sweep). At 1 MHz the rise already takes about 60% of the load current from the sense device, and the pin rises by 40 mV. At 2 MHz D1 ramps at its limit for about a third of each period, the sense device is off and the pin rises to 0.56 V, but the output is still periodic. At 3 MHz D1 and D2 ramp for half of each period, so G1 and G2 reach their peaks about 40 ns late and M1 or M2 carries current that its pin cannot take. The pins rise to 0.68 V and open the escape path (SPN to 0.50 V), N3 loses its sense current (0.46 V), D3 rises to 0.96 V, and the common-mode amplifier turns the excess master off (VX 0.076 V). OUT then sources the pedestal copy, and the period means follow a pattern about five periods long. The gate follower's 3 uA sink (XB1N, XB2N) limits the fall of G1 and G2 to about 2 V/us against 2.33 V/us needed at 3 MHz, which is the second limit. The common-mode loop only responds to the upset, which is why a faster common-mode loop did not mend the row.

Scratch copies of `tl_drive`, run in the same 3 MHz deck:

| Change | Mean F, last five periods | Highest pin | Lowest VX |
|---|---|---|---|
| None | 0.71 to 5.50 uA, not periodic | 0.678 V | 0.076 V |
| XK1, XK2 halved, same zero | 1.37 to 22.0 uA, not periodic | 0.857 V | 0.009 V |
| Gate follower sinks at 6 uA | 4.44 uA, periodic | 0.639 V | 0.283 V |
| Sense current 5 uA | 7.81 uA, periodic | 0.449 V | 0.334 V |
| Sense current 6 uA | 7.84 uA, periodic | 0.431 V | 0.334 V |
| Sense current 6 uA and gate follower sinks at 6 uA | 7.08 uA, periodic | 0.436 V | 0.330 V |

Halving the drive capacitors without moving the zero made the gate drives ring. A larger sense current raises the slew without moving the drive crossover, which is set by the loop device's gm against XK1. In the sense-current copies XL1 to XL3 have five or six units, XC1S to XC3S keep their 0.75 uA per um (6.67 and 8 um), and `tl_drive` returns the extra current at INP, INN and N3 with strings of the XBP units, because the returns in `tl_core` are drawn.

**Proposed fix.** Raise the sense current from 3 to 5 uA in `tl_drive` as above (XL1 to XL3 20/8 um in five units, XC1S to XC3S 6.67 um, and a 2 uA return of two XBP units in series, four strings, at each of INP, INN and N3). We ran `signoff sim CONFIG BENCH --corner tt --samples 0` on scratch copies of the configuration whose schematic points at changed copies of the cells, one for 5 uA and one for 6 uA (schematic blocks, extracted core), and `wake` of the 5 uA copy also with `--samples 16`. The present cell's figures come from the datasheet's sign-off run, the 3 MHz figure from the last CI run, and `sd_dc` from a run of `signoff/legrms.toml` at tt made the same way.

| Row (figure) | Limit | Present cell | Sense current 5 uA | Sense current 6 uA |
|---|---|---|---|---|
| rms_3mhz (wake3m.rms_err_pct) | -5 to 5 (stretch) | -19.69% | -1.92% | -1.76% |
| rms_1mhz (wake.rms_err_pct) | -5 to 5 | -0.108% | -0.257% | -0.356% |
| settle (wake.settle_us) | at most 25 | 6.83 us | 6.41 us | 6.41 us |
| supply_current (wake.idd_ua) | at most 150 | 134.8 uA | 140.7 uA | 143.6 uA |
| supply_iref_high (wake.idd_ua, IREF 12 uA) | at most 150 | 142 uA | 149.0 uA | 152.5 uA |
| sd_dc_error (sd_dc.err_max_pct) | at most 5 | 3.37% | 3.05% | 2.89% |
| sd_dc_supply, 1.08 and 1.32 V | at most 5 | 3.13 to 3.53% | 2.79 to 3.21% | 2.62 to 3.06% |
| stability (least phase margin) | at least 45 | 53.92 deg | 54.54 deg (common-mode loop, zero input) | not run |
| rms_mismatch (sigma of 16 samples) | at most 2.5 | 1.464% | 1.514% | not run |
| rms_yield (share of 16 samples within 5%) | at least 0.93 | 1 | 1 | not run |

The 6 uA copy misses `supply_iref_high`, and the 5 uA copy meets it by 1 uA, so the 5 uA step is the one we propose, and a supply saving elsewhere would give it room. Its 16 mismatch samples read -3.15 to +3.25%.

We have not run the other corners, `quiet`, `wake5`, `pd`, `start`, `good` or the planted faults on the proposed cell, nor `sd_dc` under mismatch. The model was not extended to 3 MHz, because the block has no periodic output there and the upset runs through the pins, the escape path and the common-mode loop, which the model's single squarer state cannot carry (the loop model, section Squarer lag).

### The 5 uA sine at ff_hot

The 5 uA sine reads -21.7% at ff_hot and within 2% at the other corners with every block as its schematic (`signoff sim signoff/legrms.toml wake5 --schematic`). With the extracted core it reads -37.0% at ff_hot and -6.8% at ff_cold, and -3.1 to +0.7% at the other corners (`make signoff` on commit a4e19da). At ff_cold the present cell reads -7.0% with every block as its schematic as well (`signoff sim signoff/legrms.toml wake5 --corner ff_cold --schematic`, 5 ns step), so the extracted core is not the cause, and a 250 kHz sine reads -7.0% on the extracted core too (scratch copy of the same deck), so the squarer's lag is not either. The cause is the squarer's law at the small divisor. At ff_cold the model bench fits a scale of 0.59 at Id = 1 uA and 0.96 at 2 uA, with offsets of +163 and +97 nA, against 1.04 at 7.07 uA (`make signoff` on commit a4e19da), and the loop settles at Id = 1.64 uA. This is the small-signal range problem of ff_hot below in a milder form. A DC sweep at the divisor it settles to (Id = 1.77 uA, Iin to +/-5 uA, a scratch deck of the `sd_dc` circuit) reads 21% low at 5 uA and 13% low at 3 uA at ff_hot, while tt reads 10% high at 5 uA, which is the law error at this divisor. At zero input the drive nodes D1 and D2 sit at 1.10 V on the 1.32 V supply, and at 5 uA the node of the starved device reaches 1.19 V, so its sense load keeps 0.13 V and leaves saturation. The missing sense current comes out of the pin as loop current and the output reads low.

This follows from the cell's levels. D1 sits one loop VSG below SA and one gate-follower VGS above that, so VDD - D1 = (VDD - SA) + VGS(XB1) - VSG(M1). At ff_hot and a loop current near 5 uA the loop VSG and the follower VGS are both near 0.2 V, which leaves only the 0.1 V of the follower reference for the sense load. The load needs about 0.2 V, so the gate follower would need a VGS about 0.1 V below the loop VSG at ff_hot. At ss_hot, 1.08 V and 30 uA the same follower must put D2 above the pin from a gate at 0.11 V, which needs its VGS near 0.34 V. The follower's VGS changes by about 0.1 V from ss_hot to ff_hot at one current, less than the 0.2 V that the two ends need, so no size of the gate follower serves both. Six attempts are recorded in the section Dead state and small-signal range, and the resized cell of this section is the seventh. A level shift that follows the process, or a separate supply for the sense loads, would be a change of the architecture, so the row stands as out of reach on the pending list.

## Model, noise and records

- **The fit stopped at ff_hot.** The first model bench rejected a fitted scale outside 0.5 to 2, and at ff_hot the cell reads 0.33 of the square law at Id = 1 uA. That reading is real (the small-signal range problem of the section above, seen at the block), so the check now rejects only a fit that is not finite.
- **The model read 1.3 to 1.7% below the transistors at 1 MHz, and 2.9 to 3.5% on the resized cell.** With a DC input the model and the top agree to 0.01% (a scratch deck at tt with 0 V probes at OUT and at the divisor copy), so the lpf gains, the floor and the DC transfer are right. Under the 1 MHz sine the mean of 16·I(OUT) was 2.6% above what the DC transfer gives for the same instantaneous Iin and Id, and 7.5 to 9.2% on the resized cell (block runs with Id held at 7.07 uA). The squarer lags its inputs and rectifies part of that lag. A delay of Id alone in a scratch model moved the output by only 0.2 to 0.4 points. The model now has a lag term for the squarer, fitted at each corner from sine runs of the block at 500 kHz and 1 MHz, and it agrees with the transistors to 0.07 to 0.36% (the loop model, section Squarer lag).
- **An output-dependent time constant could not lift the mean.** A node with dF/dt = (F_dc - F)/tau(F) keeps the mean of F equal to that of F_dc for any tau(F), and a fit to the tt runs confirmed it. The lag term rises exponentially with a shortfall and falls at a bounded rate, dF/dt = K/tau_q (exp((F_dc - F)/K) - 1).
- **The 3 MHz block run has no periodic output.** With Id held at 7.07 uA and a 20 uA sine, the mean of each period wandered from 0.6 to 5.3 uA and OUT sourced up to 0.65 uA, the same at 0.5 and 1 ns steps (scratch run at tt). At 2 MHz the mean was 1% below the DC transfer. The lag runs use 500 kHz and 1 MHz, and the model warns above 1 MHz. The cause is the slew of the gate drives (section The 3 MHz stretch row).
- **A lag test read below the ideal square wave at 100 kHz.** The model without the lag already reads low there from the loop ripple (5.12 against 5.30 uA), so the test compares against the model without the lag.
- **A fit test took 34 s.** A negative measured excess drove tau_q to its 1 ns bound, which needs 20,000 steps a period. The fit now rejects an excess that is not positive before solving, and the lower bound is 5 ns.
- **.noise gave no per-device figures** until `pts_per_summary = 1` was set, and the closed-loop noise deck found no operating point until its input source had an AC value. ngspice's notes on stderr landed inside printed numbers at ss_hot, so the two streams are now written to separate files.
- **The averaging resistors are not 200 kOhm.** The netlist comment said 200 kOhm (144 squares at the nominal sheet resistance), while the kit's model gives 233 kOhm at tt and 153 to 325 kOhm over the corners at this size. Only the comment was wrong; the corner where the resistor matters (the common-mode loop pole) is covered by `stab` with the kit's values.
- **IOUT overshoots at the start of the preset.** The records' wake-up runs show IOUT at 20.4 uA (2.9 times the nominal) at ff_cold and about 10 uA at the other corners, for about 0.5 us, about 1.7 us after EN. A scratch run at ff_cold with the preset nodes saved shows the cause. When PULSE rises, the replica gate RG starts from VDD, where its pull-up held it, and slews down through the replica follower, while the 15 uA cascoded sink already pulls RD and, through the closed switch, the 20 pF filter node. FILT falls from 1.08 V to 0.84 V before the replica takes its current, and the filter gate follows it, so every lpf copy runs high. FILT is back at the replica's 1.05 V within 1 us, and the preset still ends at the nominal output. No row limited the overshoot then, and the settling rows include it. The replica now starts about 0.5 us before the switch closes, so that RD settles on its own node (section Low-pass, wake and bias, note Preset switch closed before the replica had settled).
- **square_rms is missed.** The bipolar square of the crest set (±14.14 uA, 50%, 1 MHz, 20 ns edges) reads -8.40% at tt (`signoff sim signoff/legrms.toml square --corner tt --samples 0`), and -14.98% at ss_hot, -12.42% at ss_cold, -5.23% at ff_hot and -0.35% at ff_cold (`signoff sim records/legrms.records.toml crest_square --corner C --samples 0`, the same deck, which read -8.40% at tt as well), so the row is met only at ff_cold. Every figure is from schematic blocks with the extracted core. A scratch rerun at tt with the inner nodes saved (30 us, last two periods read) shows the cause. The gate drives are class A. D1 and D2 fall as fast as the common-gate sense devices XC1S and XC2S pull them, but they rise only on the 3 uA of XL1 and XL2 into the 1.7 pF of XK1 and XK2, which is 1.8 V/us. After each edge the drive that must rise ramps at 1.5 to 1.7 V/us, and the pin that takes the new current sits up to 0.86 V, against its held 0.36 V, for about 275 ns of the 500 ns half period. The common-mode drive D3 ramps at 0.9 V/us, VX falls to 0.04 V late in each half period, and OUT reaches the supply for 29% of the time. Under the 20 uA sine the same drives move at 1.0 V/us at most, the pins stay within 0.06 V of their level and OUT within 0.44 to 0.50 V, so the sine rows do not see the limit. At ff_cold the square also rides on a 7.1% ripple, larger than the 2% band, so it has no settling time. The fix we would make is in `tl_drive`: a pull-up on D1 and D2 that conducts only when its pin rises well above its level (sensed as the overload escape senses it), or a clamp that keeps D1 and D2 from falling far below their working range, so that the recovery does not start from near ground. Either must be judged for the loop margins with `stab` and under mismatch with `--samples 16` at tt. No cell was changed here. Three attempts on the class-A drive are recorded in records/attempts (`signoff sim CONFIG square --corner ss_hot --samples 0` on scratch configurations whose schematic points at changed copies of `tl_drive`, schematic blocks with the extracted core). A sense current of 6 uA read -7.13% at ss_hot. Adding 6 uA sinks to the gate followers read -8.53%. A sense current of 9 uA read -4.89% at ss_hot and -4.24% at tt, but drew 149.5 uA at tt with the square and 162.9 uA on `wake` with IREF at 12 uA, against 150 uA. The slew of a class-A drive is bought only with its bias current, so the row stands as out of reach in this cell, and the pull-up or the clamp above is later work.
- **The pulse trains read high on transistors, and the three tones low.** At tt the edged crest set reads -0.11% (sine), +2.20% (triangle), +3.57% (pulse2), -18.12% (tones), +27.45% (pulse3) and +23.07% (pulse4) (`signoff sim records/legrms.records.toml crest_<waveform> --corner tt --samples 0`, schematic blocks with the extracted core). A scratch rerun of pulse4 at tt with the inner nodes saved shows the same drive limit from the other side. The 64 uA pulse pulls the opposite pin to 0.1 V, so its drive falls to 0.17 V, and it then climbs back at 1.7 V/us for about 250 ns while the input is zero. Meanwhile that pin sits near 0.8 V, VX stays near 0.44 V and the cell goes on giving output with no input, while VX stays below 0.08 V for the rest of the half period. D3 sits at 1.17 to 1.20 V for the whole run, so the common-mode loop has left its range. The three tones have a peak slope 3.5 times that of the 20 uA sine and meet the limit on their steep parts. Over the corners pulse3 reads -43.38% (ss_hot), -40.14% (ss_cold), +77.11% (ff_hot) and +114.97% (ff_cold), pulse4 -47.86% (ss_hot), -43.05% (ss_cold) and +68.12% (ff_hot), and the tones -35.37% at ss_hot (same command). A scratch rerun of pulse3 at ss_hot shows the same recovery ramp after every pulse, with the output now low. At the slow corners the 45 uA pulse is more than 10 times the divisor, deep in the overload, and we have not found which part of the cell sets the sign of the error at each corner. The fix is the drive change of the item above, after which the crest set should be run again.
- **The model and the transistors differ by more than 2 points on the crest set.** At tt the model reads (model minus transistor) +0.36 points on the sine, +1.01 on the triangle, +5.3 on the square, +17.8 on pulse2, +32.9 on the tones and +24.9 on pulse3, and +3.86, +2.72 and +2.36 points on the unipolar square at 50, 70 and 90% (`python3 -m records.run --only crest`, records/crest_check_C.csv, model fitted by the model bench at the same corner). On the square the difference is +9.08 points at ss_cold, +11.80 at ss_hot, +2.03 at ff_hot and -2.79 at ff_cold, and on pulse3 +43.3 at ss_hot and -27.3 at ff_hot. At pulse4 the model finds no stable periodic solution at tt and ss_cold. Two terms cause it. The model has no slew limit on the drives, so it misses the loss on the square and the tones. Its lag term, dF/dt = K/tau_q (exp((F_dc - F)/K) - 1), was fitted to sines that reach less than one span, and when F_dc falls by many spans at the end of a pulse it holds F up at its bounded fall rate K/tau_q for hundreds of ns. That gives the large positive readings on the pulses and the tones (with the lag term taken out the same parameters read -3.5 to -4.3% on every waveform up to the tones). The fix in the model is a drive state that rises at a fitted slew rate and falls fast, fitted with the lag from block runs with a square and a pulse input at each corner, rather than from sines alone. The `square_duty` row judges the model's unipolar square without edges, and the transistors read 2.4 to 3.9 points lower at tt (-1.72, -3.28 and -4.59% at 50, 70 and 90%, `signoff sim records/legrms.records.toml unipolar --corner tt --samples 0 --at duty=0.5,0.7,0.9`). Over the five corners the transistors read -1.7 to -3.7% at 50%, -3.3 to -3.8% at 70% and -4.5 to -5.5% at 90% (ss_hot at 90% reads -5.46%, past the specification's 5% that the model row judges). At 50% the ripple is 5.7%, larger than the 2% band, so the settling time printed for those runs is the last ripple peak, while the 5 us means are steady to 0.01% from 35 us on. The unipolar runs were not probed, so their share of the drive limit is inferred.
- **An ngspice current source takes no repeat.** A PWL current source with `r=0` stops with "unknown parameter (r)" in ngspice 45, inside or after the parentheses. The crest decks drive a unit transconductance from a repeating PWL voltage, which keeps the breakpoints of every corner of the waveform.
- **The datasheet's crest-factor figures come from the model alone.** Its paragraph on crest factor (section RMS error against amplitude and frequency) was written from the model before the lag term, and the transistor runs above disagree with it. It should be rewritten from records/crest_check_C.csv once the drive is fixed.

## Sign-off run time

- **CI ran for 90 minutes.** `.ci/run` on a clean clone of commit bb8c184 took 5409 s, against 60 minutes on 8 cores. Every converter bench held its step to 2 ns, so 50 us took 25,200 steps, and the 33 runs of `wake` (corners, amplitudes, crossings and 16 mismatch samples) alone took about half of the 7.4 hours of simulation. The converter benches now limit the step to 200 a period of the sine (5 ns at 1 MHz, 1.67 ns at 3 MHz), and `start` to 5 ns. The model bench's top run follows `wake`. `.ci/run` on a clean clone of commit 206fe81 then took 3244 s (54 minutes), of which the specification rows took 2451 s and the planted faults 684 s. The table below compares the decks of the last sign-off run with copies limited to 5 ns (scratch runs at the same corner). At 3 MHz a 5 ns step is 67 points a period and moved the RMS error by 0.29 points, which is why the limit follows the period. The 2 ns times come from the sign-off run, which had eight runs at a time, and the 5 ns runs had two to five.
- **The spill fault left `quiet` at tt.** With the spill devices returned to VSS (`tests/cases/faults/spill_to_ground.patch`) the resized cell still climbs out of the floor at tt (14.4 us against 9.4 us), ss_cold (8.8 us) and ss_hot (14.4 us). At ff_cold and ff_hot it stays dead, and `quiet` reads -97.0% and -95.7% with no settling time, so the fault is still caught there (`signoff sim signoff/legrms.toml quiet --corner C` on a patched scratch copy, 5 ns step).
- **CI with the square bench.** With the `square` bench and the `wake_overshoot` row added, `.ci/run` on a clean clone of commit f072e1e took 3192 s (53 minutes), the specification rows 2286 s and the planted faults 795 s, while up to eight transistor runs of the records shared the machine for its first 18 minutes.

- **stab with the lpf loops.** The three decks of the 100 kHz band and the filter loop in the 1 MHz decks lengthen `stab` from 93 to 148 s a corner to 120 to 223 s (tt 144 to 162 s, ss_cold 148 to 223 s, ss_hot 93 to 120 s, ff_cold 129 to 174 s, ff_hot 102 to 168 s). These are single-corner runs of `signoff sim signoff/legrms.toml stab --corner C --samples 0 -j 1`, the bench running two ngspice processes, on a machine shared with other runs. An earlier run of the new bench at tt took 194 s, so the load alone moves these times by some tens of seconds.

- **CI with the 100 kHz band.** `.ci/run` on a clean clone of commit acb156e took 4689 s (78 minutes) on 8 cores, and for its last 7 minutes it shared the machine with up to five ngspice runs of ours (the reruns of the three mended decks). It failed, and it ran short of a whole run: the `sd_dc`, `floor` and `good` decks stopped at once, and the `output_mirror_fingers` fault, which reruns the model bench at five corners, did not run. The model bench now takes 6.4 to 8.2 minutes a corner with its run in the 100 kHz band, and `band` (15 runs of 300 us), `band50k`, `switch` (75 us at 5 ns steps) and `wake` at 500 kHz add about 25 runs. A whole run is therefore expected to exceed the 75 minutes that the band was given. The cheapest mends are a shorter `switch` run and a fault on a shorter row than `square_duty`; neither is made yet.

| Run | Time, 5 ns (2 ns) | RMS error, 5 ns (2 ns) | Ripple, 5 ns (2 ns) | Settling, 5 ns (2 ns) |
|---|---|---|---|---|
| `wake` at tt | 156 s (400 s) | -0.108% (-0.110%) | 1.752% (1.756%) | 6.832 us (6.832 us) |
| `wake` at ff_hot | 148 s (393 s) | -0.217% (-0.221%) | 1.881% (1.886%) | 6.420 us (6.419 us) |
| `quiet` at tt | 206 s (732 s) | -0.108% (-0.110%) | 1.752% (1.756%) | 9.403 us (9.403 us) |
| `start` at tt | 163 s (525 s) | -0.108% (-0.110%) | 1.752% (1.756%) | 6.402 us (6.402 us) |
| `wake5` at ff_hot | 297 s (712 s) | -37.021% (-37.020%) | 1.102% (1.102%) | 74.35 us (74.35 us) |
| `wake3m` at tt | 215 s (465 s) | -19.69% (-19.98%) | 7.09% (7.06%) | 44.86 us (44.85 us) |
