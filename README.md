# legrms-wake

legrms-wake is a current-mode RMS-to-DC detector for IHP SG13G2, built as the level sensor of an AGC loop in a duty-cycled receiver. It takes a differential signal current and sources Irms/2 into the next stage's mirror (7.07 uA for a 20 uA peak sine). The averaging capacitor is on chip, and the detector wakes from power-down to within 2% in under 25 us.

The converter is implicit. A two-quadrant squarer/divider on an electronically simulated MOS translinear loop forms Iin²/(4·Id), a current-mode low-pass averages it, and a copy of the low-pass output plus a small floor current is fed back as the divisor. In steady state Iout·(Iout + Ifloor) = ⟨Iin²⟩/4. On enable the filter node is preset to the nominal output, and the divisor never falls below the floor, so the loop starts in strong inversion instead of crawling up from zero.

```
              IREF              EN  BAND
                |                |   |
            +-------+  VNB VNC  +--------+
            | bias  |  VPB VPC  |  wake  |  ENA/ENB to every block, FAST/SLOW to lpf
            +-------+---------->+--------+
                | floor (into ID)     | preset
       INP  +---v------------------+  | OUT  +----v-----+
  Isig ---> |  sqdiv               |-------->|   lpf    |---> IOUT
       INN  |  tl_core + cm_ctrl   |<--------|   C_F    |
            +----------------------+   ID    +----------+
```

## Blocks

| Cell | Contents |
|---|---|
| `tl_core` | The drawn block. Loop devices M1 to M3 (W/L = 8, 84 um2 each, the loop at three times the divisor), the averaging resistors (233 kOhm at tt) with 0.6 pF bypass, flipped voltage followers A and B in weak inversion (400 and 200 um2) at the common sources, their sinks built from strings of four bias units in series, the cascoded 3 Id sinks (756 um2 each) and the sense-current returns. |
| `tl_drive` | Follower shunts and reference; gate drives of M1 and M2 (a common-gate sense device at 3 uA holding the pin, a source follower at 3 uA to the gate, 1.7 pF with an 8 kOhm zero); the drain hold of M3; the excess copies and pedestal returns; the overload spill path that lets an overloaded cell give a large output, returned to the master through two mirrors; power-down switches. |
| `cm_ctrl` | Cascoded divisor input; the replica common-mode amplifier (a copy of the gate follower into a PMOS copy of M3 at 4/21, biased at 4 Id/7 taken back from the master); the excess master with its 0.25 uA pedestal, which a PMOS copy returns to the master's node; the output copy at 3/16. |
| `sqdiv` | Wiring of `tl_core`, `tl_drive` and `cm_ctrl`. |
| `lpf` | Common-gate stage from OUT in ten units, self-cascoded filter device with 20 pF of cap_cmim, the divisor copy at N = 16 and the output mirror, 6.5% narrower to centre the squarer's law and tracking errors, behind a second pole of its own. In the 100 kHz band nine common-gate units drain into a diode node of their own, a filter device at a tenth of the unit takes the rest, the output pole is ten times slower, and a switched copy adds 3% to the output. |
| `bias` | IREF diode stack, unit gate voltages (1 uA units) and cascode voltages, the PMOS reference leg, the 40 nA floor, power-down switches. |
| `wake` | Enable buffer, supply-good detector (one PMOS diode against a half-unit sink, so IREF·R does not set the threshold), fallback delay that fires the preset if the flag never sets, start latch, preset one-shot, preset replica and switch, power-down clamps.; the band buffer, which holds the 1 MHz band in power-down. |
| `legrms` | Top level, wiring only. |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | differential signal current, positive into INP, from a floating source of 100 kOhm across the pins, with no common-mode current |
| IREF | input | 10 uA reference, sourced into the pin |
| EN | input | high is on, low is power-down (INP and INN are then clamped to VSS) |
| BAND | input | low is the 1 MHz band, high the 100 kHz band; CMOS level, ignored in power-down |
| IOUT | output | sourced current, Irms/2, into an NMOS mirror |

## Bands

The pin BAND chooses the averaging constant. Both bands use the same 20 pF, and in the 100 kHz band the filter device carries a tenth of the current at the same density, so the time constant is ten times longer (43.4 to 66.3 us over the corners against 4.40 to 6.92 us, `lpf` bench in the CI run of section Results, schematic). Each band has a second pole on the output mirror alone, about ten times faster than the filter, which halves the ripple at half the band's frequency, while the divisor copy stays on the filter node and the loop keeps its one pole. The filter node's voltage gives the same output in both bands, so the wake-up preset serves both, and BAND can change while the converter runs. The squarer reads about 3 points lower at 100 to 300 kHz than at 1 MHz, so the 100 kHz band's output is 3% higher, and a 1 MHz signal reads that much higher in that band. The 1 MHz band serves signals from 0.5 MHz up and the 100 kHz band from 50 kHz to about 0.5 MHz.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit acb156e (`make test`, which runs `signoff run signoff/legrms.toml`), at the five locked corners: tt (1.20 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -20 C) and ff_hot (1.32 V, 85 C), the last four with wcs or bcs passives. In that run the decks of `sd_dc`, `floor` and `good` still had the old port lists of `lpf` and `wake` and gave no value, so the run failed. Their rows come from `signoff sim signoff/legrms.toml sd_dc floor good --samples 30` on commit 4cf10a3, which mends those three decks and changes nothing else; no whole `.ci/run` has been made on it yet. In every bench `tl_core` is its extracted layout (capacitance only) and the other blocks are their schematics; the view column says so. "Worst" is the corner farthest from the limit.

Rows of the specification:

| Row | Limit | Worst (corner) | Range over corners | View | Bench |
|---|---|---|---|---|---|
| DC error of sqdiv, 10 to 30 uA, Id = 10 uA (\*) | at most 5% | 4.11% (ss_hot) | 2.01 to 4.11% | schematic, core extracted | `sd_dc` |
| RMS error at tt, 1 MHz sine of 20 uA peak | within 5% | -0.49% (tt) | | schematic, core extracted | `wake` |
| RMS error, 1 MHz sine of 20 uA peak | within 5% | -1.55% (ff_cold) | -1.55 to -0.49% | schematic, core extracted | `wake` |
| Settling to 2% after enable | at most 25 us | 9.32 us (ss_hot) | 6.84 to 9.32 us | schematic, core extracted | `wake` |
| Ripple, peak to peak over mean | at most 4% | 0.59% (ff_cold) | 0.20 to 0.59% | schematic, core extracted | `wake` |
| Supply current with the sine | at most 150 uA, tt | 135.9 uA (tt) | | schematic, core extracted | `wake` |
| Power-down current | at most 100 nA, ff_hot | 92.3 nA (ff_hot) | | schematic, core extracted | `pd` |
| Divisor floor current (\*) | at most 70.7 nA | 46.6 nA (ff_cold) | 40.5 to 46.6 nA | schematic | `floor` |
| Filter time constant | at least 4 us | 4.40 us (ff_cold) | 4.40 to 6.92 us | schematic | `lpf` |
| Least phase margin, every loop | at least 45 deg | 51.0 deg (ff_cold) | 51.0 to 60.2 deg | schematic, core extracted | `stab` |
| Start-up with EN tied to VDD, from VDD at 90% | at most 25 us | 7.10 us (ss_hot) | 5.12 to 7.10 us | schematic, core extracted | `start` |
| RMS error at 3 MHz (stretch) | within 5% | -42.8% (ss_cold), missed | -42.8 to -2.61% | schematic, core extracted | `wake3m` |
| Mismatch sigma of the DC error at 15 uA (stretch) (\*) | at most 2% | 5.92% at tt (30 samples), missed | | schematic, core extracted | `sd_dc` |
| Square-wave duty error, 15 uA unipolar, 50 to 90% | at most 5% | 3.09% (ss_cold) | 2.53 to 3.09% | model | `model` |
| Model against transistors, RMS output of the 20 uA sine | at most 2% | 0.35% (ss_cold) | 0.05 to 0.35% | model | `model` |

Own rows of the 1 MHz band (\* from the run on commit 4cf10a3):

| Row | Limit | Worst (corner) | Range over corners | View | Bench |
|---|---|---|---|---|---|
| Settling of a sine that starts 35 us after enable | at most 25 us | 11.7 us (ss_hot) | 7.2 to 11.7 us | schematic, core extracted | `quiet` |
| RMS error of that sine | within 5% | -1.55% (ff_cold) | -1.55 to -0.49% | schematic, core extracted | `quiet` |
| Largest 1 us mean of IOUT after enable, over its final value | at most 20% | 7.31% (tt) | 2.15 to 7.31% | schematic, core extracted | `wake` |
| RMS error, 10 and 30 uA peak | within 5% | -4.19% (ff_hot, 10 uA) | -4.19 to +1.45% | schematic, core extracted | `wake` |
| RMS error, 5 uA peak | within 5% | -37.7% (ff_hot), missed, out of reach | -37.7 to +0.28% | schematic, core extracted | `wake5` |
| Settling, 10 and 30 uA peak | at most 25 us | 19.7 us (ss_hot, 10 uA) | 5.2 to 19.7 us | schematic, core extracted | `wake` |
| Ripple of a 0.5 MHz sine | at most 4% | 2.75% (ff_cold) | 1.20 to 2.75% | schematic, core extracted | `wake` |
| Mismatch sigma of the RMS error, 16 samples at tt | at most 2.5% | 1.38% | | schematic, core extracted | `wake` |
| Share of those 16 samples within 5% | at least 0.93 | 1.00 (16 of 16) | | schematic, core extracted | `wake` |
| DC error of sqdiv at 1.08 and 1.32 V, every corner (\*) | at most 5% | 4.74% (ss_hot, 1.32 V) | 1.78 to 4.74% | schematic, core extracted | `sd_dc` |
| Power-down current at every corner | at most 100 nA | 92.3 nA (ff_hot) | 0.96 to 92.3 nA | schematic, core extracted | `pd` |
| Supply-good threshold, IREF 8 to 12 uA (\*) | at most 0.98 V | 0.946 V (ss_hot, 12 uA) | 0.70 to 0.95 V | schematic | `good` |
| Supply current with IREF at 12 uA | at most 150 uA, tt | 143.3 uA (tt) | | schematic, core extracted | `wake` |
| Settling of the 10 uA sine at ff_hot and 1.08 V | at most 25 us | 16.9 us (ff_hot) | | schematic, core extracted | `wake` |
| RMS error, bipolar square of the crest set, 20 ns edges | within 5% | -15.19% (ss_hot), missed, out of reach | -15.19 to -1.74% | schematic, core extracted | `square` |

Own rows of the 100 kHz band, every corner unless the limit names one:

| Row | Limit | Worst (corner) | Range over corners | View | Bench |
|---|---|---|---|---|---|
| Filter time constant with BAND high (`band_tau`) | at least 40 us | 43.4 us (ff_cold) | 43.4 to 66.3 us | schematic | `lpf` |
| RMS error, 100 kHz sine of 20 uA peak (`band_rms`) | within 5% | +1.26% (ss_hot) | -0.93 to +1.26% | schematic, core extracted | `band` |
| RMS error, 10 and 30 uA peak (`band_range_rms`) | within 5% | -3.46% (ff_hot, 10 uA) | -3.46 to +2.68% | schematic, core extracted | `band` |
| Ripple at 100 kHz (`band_ripple`) | at most 4% | 0.88% (ff_hot) | 0.46 to 0.88% | schematic, core extracted | `band` |
| Ripple at 50 kHz (`band_ripple_50k`) | at most 4% | 3.21% (ff_cold) | 1.76 to 3.21% | schematic, core extracted | `band50k` |
| Settling from enable, 20 uA peak (`band_settle`) | at most 250 us | 48.6 us (ss_hot) | 23.3 to 48.6 us | schematic, core extracted | `band` |
| Settling from enable, 10 and 30 uA peak (`band_range_settle`) | at most 250 us | 176.4 us (ss_hot, 10 uA) | 57.6 to 176.4 us | schematic, core extracted | `band` |
| Supply current (`band_supply`) | at most 150 uA, tt | 133.5 uA (tt) | | schematic, core extracted | `band` |
| Power-down current with BAND high (`band_pd`) | at most 100 nA | 92.7 nA (ff_hot) | 0.96 to 92.7 nA | schematic, core extracted | `pd` |
| Change of band with the 1 MHz sine, 1 us means (`band_switch`) | at most 5% | 3.55% (ff_cold) | 2.93 to 3.55% | schematic, core extracted | `switch` |
| Model against transistors in the band (`band_agreement`) | at most 2% | 1.65% (ss_hot) | 0.00 to 1.65% | model | `model` |

The planted faults of `signoff/legrms.toml` are `spill_to_ground` (row `quiet_settle`), `output_mirror_fingers` (row `square_duty`, through the model) and `band_slow_fingers` (two fingers of the slow filter device, row `band_tau`). In `signoff run signoff/legrms.toml --only faults` on commit b851377 each is caught: `quiet_settle` has no settling time at ff_cold and ff_hot, `square_duty` reads 26.7 to 27.3% at every corner, and `band_tau` reads 32.0 us at ff_cold and 39.97 us at ss_cold (40.06 to 50.0 us elsewhere), so the band's fault is caught at two corners only. That run was stopped before its clean reference pass ended and printed no verdict.

Mismatch. In 16 samples at tt the RMS error of the 1 MHz sine spreads from -2.77% to +2.34%, and every sample is within 5%. In the 100 kHz band the same seeds give -1.93 to +3.81% (sigma 1.55%, a scratch row on commit 71e7d60). The followers run in weak inversion over sinks built from strings of bias units, and the loop devices, the 3·Id sinks and the output copies were enlarged, after a table of contributions by device group (design notes, section Matching and the supply range).

Margins at tt, same run:

| Figure | tt | Target |
|---|---|---|
| Supply current with the 1 MHz sine | 135.9 uA | at most 135 uA |
| RMS error over the corners | -1.55 to -0.49% | within 2.5% |
| Least phase margin | 51.0 deg (ff_cold) | at least 50 deg |
| Filter time constant | 5.50 us | |
| Settling to 2% | 8.28 us | |

## Drawn core

`tl_core` is the one drawn block. `make layout` runs `layout/tl_core.tcl` in Magic with the kit's techfile. The script places devices from the kit's generators, routes them with plain boxes, and writes `build/gds/tl_core.gds`. A KLayout script then adds the nSD and EXTBlock layers that Magic leaves out of rhigh. `make picture` draws `doc/tl_core_layout.png`.

Every size and finger count is in the SIZES table at the top of the script, in the netlist's terms (total width, length, fingers), so a resized netlist needs only that table changed. Rows, wells and tracks follow from it. The script stops with a message where a count cannot be placed: M1 and M2 need one even finger count, XFA an even count, a sink's cascode and each of its stacked bottom devices equal counts, and the units of an array must share out equally between double rows of at most `row_length`.

- Each SA well holds four fingers each of M1 and M2 (M1 M2 M2 M1 M1 M2 M2 M1) and the SB well between them the eight fingers of M3, with dummies at the ends of every well. The followers sit in the same wells above them, XFA in the two SA wells and XFB in the SB well.
- Each follower senses at the junction of its column's metal3 spine with the loop devices' source track. The port current enters at the lower end of the spine.
- A sink unit is one cascode finger over one finger of each of its stacked bottom devices. The bottom devices fill double rows, one group to each (FA, FB, or a 3·Id sink with its sense return such as DP with BP), ordered so that the groups' centroids coincide.
- The cascodes have two double rows of their own under the PMOS rows (FA FB FA, and DP DN D3 D3 DN DP BP BN B3 B3 BN BP), so the loop nodes have short tracks.
- Each averaging resistor is six series bars, placed ABBA right of the PMOS columns. C1 and C2 lie over the cascode rows.
- Ports are labelled on metal3 trunks along the left edge.

`signoff run signoff/tl_core.toml` (same CI run, on the drawing of commit a4e19da, unchanged since) checks the core alone, with `tl_drive`, `cm_ctrl`, `lpf` and `bias` as the bench's schematics. Its verdict is `SIGNOFF PASS`:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS, Magic and netgen | 34 devices and 14 ports match |
| Extraction, capacitance only | 2,369 fF of wiring, 22,748 um2 (176.2 by 129.1 um) |
| sd_dc error on the extracted core (limit 5%) | 2.01% (ff_cold) to 3.92% (ff_hot) |
| Planted layout fault (M3 drawn 3.45 um long) | caught by LVS |

Wire resistance is not extracted. The source legs were estimated at 4.4 Ohm for each column of the previous drawing (design notes, section Source-net resistance), and they have not been estimated again for this one.

## Model, noise and datasheet

The `model` bench fits the loop model at each corner from its own runs of the blocks (the squarer's DC transfer at Id = 1 to 14.14 uA, the lpf's time constant and gains, the floor current) and integrates the loop equation with it. A lag term for the squarer, fitted from the bench's own sine runs of the block at 500 kHz and 1 MHz, brings the model within 0.07 to 0.36% of the transistors on the 1 MHz sine (same CI run). `doc/model.md` describes the equations and the fit. The same bench prints an estimate of the output noise from `.noise`: 4.4 to 5.0 nA RMS from 100 Hz to 1 MHz over the corners, or 0.062 to 0.071% of the nominal reading (same run). ngspice's devices are silent in transient, so this is an estimate and not a simulated jitter.

`make records` runs the long sweeps outside CI with the model (RMS error against amplitude, frequency and crest factor, wake-up against amplitude), the transistor runs that the plots need, and the crest-factor set and the unipolar square on transistors beside the model (records/crest_check_C.csv). Its tables are in `records/`. `doc/datasheet.md` is the datasheet, and `make datasheet` writes its plots and its table of rows.

## Open items

`signoff/pending` is the one list of what is not met or not built; CI prints it. Today it holds:

- the 5 uA sine, out of reach at ff_hot (-37.0%; seven recorded attempts and the analysis in the design notes, section The 5 uA sine at ff_hot), and missed at ff_cold (-6.8%), where the squarer's law at the small divisor reads low as well (same section);
- the bipolar square, out of reach at tt, ss_cold, ss_hot and ff_hot (-14.98% at ss_hot). The class-A gate drives rise at about 1.8 V/us, and a sense current large enough to meet the row draws more than the supply rows allow (three recorded attempts, design notes, section Model, noise and records);
- the DC error with IREF at 12 uA at ss_hot (5.60%), a crossing run outside CI (`doc/crossings.md`).

Not on that list, because no row limits it: the pulse trains and tones of the crest set read far from their RMS on transistors, and the unipolar 15 uA square reads -5.46% on transistors at ss_hot and 90% duty, while its row judges the model (datasheet, section Waveforms other than the sine). The 3 MHz stretch row has the same cause, and a 5 uA sense current reads -1.92% there at tt (design notes, section The 3 MHz stretch row).

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Magic and KLayout, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`, which judges the benches against `signoff/legrms.limits.toml` and the drawn core against `signoff/tl_core.limits.toml`. The last line of a run is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make layout                      # build/gds/tl_core.gds from the Magic script
make signoff                     # the layout, then signoff run on each configuration in signoff/
make test                        # pytest on the measurement code, then make signoff
make sim BENCH=wake CORNER=tt    # one bench at one corner of signoff/legrms.toml
make picture                     # doc/tl_core_layout.png
make records                     # long sweeps and the crest set on transistors, at most three ngspice runs at once (CORNERS=tt for one)
make datasheet                   # the datasheet's plots and tables, from make signoff and make records
```

`.ci/run` installs the Python packages, runs `make test` and prints `signoff/pending`. Its last run, on commit acb156e, took 78 minutes on 8 cores and was not a whole run (design notes, section Sign-off run time); a whole run is expected to take longer.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit per file |
| `benches/` | ngspice decks, and the loop-stability bench `stab.py` |
| `measure/` | RMS, ripple, settling and DC-error code that the benches call as their post script |
| `model/` | the loop model, its fit from block runs, the noise estimate and the `model` bench |
| `records/` | the long sweeps of `make records` and their tables, generated by `records/run.py` |
| `tests/` | pytest cases for `measure/`, `model/` and `records/`, with hand-written inputs in `tests/cases/` |
| `layout/` | the Magic script of `tl_core`, the GDS layer fix and the picture script |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet and its plot script, the model's note, design notes and the design review table |
