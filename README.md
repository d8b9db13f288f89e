# legrms-wake

legrms-wake is a current-mode RMS-to-DC detector for IHP SG13G2, built as the level sensor of an AGC loop in a duty-cycled receiver. It takes a differential signal current and sources Irms/2 into the next stage's mirror (7.07 uA for a 20 uA peak sine). The averaging capacitor is on chip, and the detector wakes from power-down to within 2% in under 25 us.

The converter is implicit. A two-quadrant squarer/divider on an electronically simulated MOS translinear loop forms Iin²/(4·Id), a current-mode low-pass averages it, and a copy of the low-pass output plus a small floor current is fed back as the divisor. In steady state Iout·(Iout + Ifloor) = ⟨Iin²⟩/4. On enable the filter node is preset to the nominal output, and the divisor never falls below the floor, so the loop starts in strong inversion instead of crawling up from zero.

```
              IREF              EN
                |                |
            +-------+  VNB VNC  +--------+
            | bias  |  VPB VPC  |  wake  |  ENA/ENB to every block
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
| `tl_core` | Loop devices M1 to M3 (W/L = 8, run at three times the divisor), 200 kOhm averaging resistors with 0.3 pF bypass, flipped voltage followers A and B at the common sources with their sinks, the cascoded common-mode sinks. This is the drawn block. |
| `tl_drive` | Follower shunts and reference, gate drives of M1/M2 (common-gate sense at the input pin and a source follower to the gate), the drain hold of M3, excess copies, input clamps and power-down switches |
| `cm_ctrl` | Cascoded divisor input, common-mode amplifier and excess-current master with a 1 uA pedestal, output copy at 3/16 |
| `sqdiv` | Wiring of `tl_core` and `cm_ctrl` |
| `lpf` | Common-gate stage from OUT, filter device with 25 pF of cap_cmim, output mirror and divisor copy at N = 16 |
| `bias` | IREF diode stack, unit gate voltages (1 uA units) and cascode voltages, the 40 nA floor, power-down switches |
| `wake` | Enable buffer, supply-good detector, fallback delay, start latch, preset one-shot, preset replica and switch |
| `legrms` | Top level, wiring only |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | differential signal current, positive into INP |
| IREF | input | 10 uA reference, sourced into the pin |
| EN | input | high is on, low is power-down (INP and INN are then clamped to VSS) |
| IOUT | output | sourced current, Irms/2, into an NMOS mirror |

## Results

All figures below come from transistor-level schematic simulation in `signoff run signoff/legrms.toml`, from a run before the core was drawn, at the five locked corners: tt (1.20 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -20 C) and ff_hot (1.32 V, 85 C), the last four with wcs or bcs passives. "Worst" is the corner farthest from the limit.

| Row | Limit | Worst (corner) | Range over corners | Bench |
|---|---|---|---|---|
| DC error of sqdiv, 10 to 30 uA, Id = 10 uA | at most 5% | 3.29% (ff_hot) | 1.42 to 3.29% | `sd_dc` |
| RMS error, 1 MHz sine of 20 uA peak | within 5% | 4.30% (ss_hot) | -1.95 to 4.30% | `wake` |
| Settling to 2% after enable | at most 25 us | 8.8 us (ss_hot) | 3.4 to 8.8 us | `wake` |
| Ripple, peak to peak over mean | at most 4% | 1.87% (ff_cold) | 0.87 to 1.87% | `wake` |
| Supply current with the sine | at most 150 uA | 141.7 uA (tt only) | | `wake` |
| Power-down current | at most 100 nA | 77.4 nA (ff_hot only) | | `pd` |
| Divisor floor current | at most 70.7 nA | 46.6 nA (ff_cold) | 40.5 to 46.6 nA | `floor` |
| Filter time constant | at least 4 us | 5.6 us (ff_cold) | 5.6 to 8.8 us | `lpf` |
| Least phase margin, every loop | at least 45 deg | 52.5 deg (ss_cold) | 52.5 to 70.9 deg | `stab` |
| Start-up with EN tied to VDD, from VDD at 90% | at most 25 us | 7.8 us (ss_hot) | 4.5 to 7.8 us | `start` |
| Supply-good threshold, IREF 8 to 12 uA | at most 0.98 V | 0.946 V (ss_hot, 12 uA) | 0.70 to 0.95 V | `good` |
| RMS error at 3 MHz (stretch) | within 5% | 5.56% (ss_hot), missed | -1.10 to 5.56% | `wake3m` |
| Mismatch sigma of the DC error at 15 uA (stretch) | at most 2% | 28.1% at tt (30 samples), missed | | `sd_dc` |
| Square-wave duty error (model) | at most 5% | not built | | `model` |
| Model against transistors | at most 2% | not built | | `model` |

The two stretch rows gate nothing and are missed. The output is a small difference of two large loop currents, so random threshold mismatch of the W = 8 um, L = 1 um loop devices is multiplied many times over. At 1 MHz a faster common-mode loop (a third of its compensation capacitor) lowered the RMS error at tt from 3.5% to 2.6% but left 14 deg of margin at ss_cold, so we kept the slower loop. The 3 MHz error has not been analysed further.

Budgets at tt from the same run (schematic):

| Figure | tt | Plan target |
|---|---|---|
| Supply current with the 1 MHz sine | 141.7 uA | 110 uA |
| Filter time constant | 6.99 us | 7 us |
| Settling to 2% | 6.8 us | 17 us |
| Ripple, peak to peak over mean | 1.32% | |
| DC error of sqdiv at 10 uA / 30 uA | +0.77% / +1.59% | |

Open items are listed in `signoff/pending`: the model bench and its two rows, the planted faults, the crossing runs outside CI, the datasheet, and the core's row, which signoff cannot yet judge with the other blocks as schematics.

## Drawn core

`tl_core` is the one drawn block. `make layout` runs `layout/tl_core.tcl` in Magic with the kit's techfile. The script places devices from the kit's generators, routes them with plain boxes, and writes `build/gds/tl_core.gds`. A KLayout script then adds the nSD and EXTBlock layers that Magic leaves out of rhigh. `make picture` draws `doc/tl_core_layout.png`.

Every size and finger count is in the SIZES table at the top of the script, in the netlist's terms (total width, length, fingers), so a resized netlist needs only that table changed. Rows, wells and tracks follow from it. The script stops with a message where a count cannot be placed: M1 and M2 need one even finger count, XFA an even count, and a sink's cascode and bottom device equal counts.

- M1 and M2 have one finger in each of two SA wells and M3 both of its fingers in the SB well between them (M1 M2 | M3 M3 | M2 M1), with dummies at the ends of every well. The followers sit in the same wells above them.
- Each follower senses at the junction of its column's metal3 spine with the loop devices' source track. The port current enters at the lower end of the spine.
- The sinks are rows of pairs in mirrored patterns: the follower sinks (FA FB FA) next to the followers, then BP BN B3 and DP DN D3. Odd units share a row of their own.
- Each averaging resistor is four series bars, placed ABBA between C1 and C2.
- Ports are labelled on metal3 trunks along the left edge.

`signoff run signoff/tl_core.toml` checks the core alone, with `tl_drive`, `cm_ctrl`, `lpf` and `bias` as schematics:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck with its extra rules | no violation |
| LVS, Magic and netgen | 25 devices and 14 ports match |
| Extraction, capacitance only | 755 fF of wiring, 10,251 um2 |
| sd_dc error on the extracted core (limit 5%) | tt 1.61%, ss_cold 1.40%, ss_hot 3.02%, ff_cold 2.18%, ff_hot 3.25% |

The verdict is `SIGNOFF OPEN`. signoff fails a row of kind analog while any block of its bench has no layout, so the row stands on the pending list with a tool reason, and its item `core_dc_error/schematic`, which is the run on the extracted core, passes at every corner.

`signoff/legrms.toml` simulates the extracted core in every bench. At tt the sd_dc error is +0.79% at 10 uA and +1.61% at 30 uA, within 0.003 points of the schematic. The least phase margin is 60.7 deg at tt (68.6 deg on the schematic) and 48.7 deg at ss_cold (52.5 deg), because of the wiring on the input pins (see the design notes, section Layout). The results table above has not been rerun on the extracted core.

Wire resistance is not extracted. The source legs come to 4.4 Ohm for each column, equal on the SA and SB sides, and are estimated to move the DC error at 10 uA by about -0.09 points.

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Magic and KLayout, Python 3 with numpy and pytest, and the sign-off command `signoff`, which judges the benches against `signoff/legrms.limits.toml` and the drawn core against `signoff/tl_core.limits.toml`. The last line of a run is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make layout                      # build/gds/tl_core.gds from the Magic script
make signoff                     # the layout, then signoff run on each configuration in signoff/
make test                        # pytest on the measurement code, then make signoff
make sim BENCH=wake CORNER=tt    # one bench at one corner of signoff/legrms.toml
make picture                     # doc/tl_core_layout.png
```

`.ci/run` installs the Python packages, runs `make test` and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit per file |
| `benches/` | ngspice decks, and the loop-stability bench `stab.py` |
| `measure/` | RMS, ripple, settling and DC-error code that the benches call as their post script |
| `tests/` | pytest cases for `measure/`, with hand-written inputs in `tests/cases/` |
| `layout/` | the Magic script of `tl_core`, the GDS layer fix and the picture script |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes and the design review table |
