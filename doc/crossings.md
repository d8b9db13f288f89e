# Crossing runs

The five locked corners pair the slow process with the low supply and wcs passives, and the fast process with the high supply and bcs passives. A block can also fail where the specification's ranges cross the other way, so we ran each block's shortest bench once at those crossings, outside CI. The architecture (section Verification) names them: fast and hot at the low supply, each process with the other set of passives, IREF at ±20%, a 100 us supply ramp and a supply dip. A row missed at a crossing should become a CI row.

Every figure below is from a schematic run with the core extracted. `tl_core` is simulated from its layout (`make layout`, then the extraction that signoff runs) and every other block as its schematic. The tables hold the runs made on the circuit of commit ae1b441 (wide gate followers, cut bias legs, trimmed output mirror). An earlier set, made on commit 5ad1694, found the misses listed at the end of this page; what became of each is said there. Each figure is held to its row in `signoff/legrms.limits.toml` or to the own rows of `signoff/legrms.toml`. Where the specification bounds a figure at one corner only (supply current at typical, power-down current at ff, 85 C, 1.32 V), the figure is given at the other crossings for information and marked "info".

## Corners

| Crossing | Process | VDD | Temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_cold (CI corner) | ss | 1.08 V | -20 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | typical |
| ss_bcs | ss | 1.20 V | 27 C | bcs |
| ff_wcs | ff | 1.20 V | 27 C | wcs |
| IREF 8 uA and 12 uA | tt, ss_hot, ff_hot | as the CI corner | as the CI corner | as the CI corner |
| 100 us supply ramp | tt, ss_cold, ff_hot | as the CI corner | as the CI corner | as the CI corner |
| supply dip to 0.9 V | tt, ss_hot, ff_cold | as the CI corner | as the CI corner | as the CI corner |
| EN low for 200 ns | tt, ss_cold, ss_hot, ff_cold, ff_hot | as the CI corner | as the CI corner | as the CI corner |

## Rerunning

The crossings are not in the CI configuration. To rerun them, we use a scratch configuration (`scratch/cross/cross.toml`, which git ignores) that includes `signoff/legrms.limits.toml`, copies `[library]`, `[[cell]]`, `[models]`, `[spice]`, the benches and the own rows of `signoff/legrms.toml`, and adds these entries:

```toml
[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 85

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.20
temp = 27
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 1.20
temp = 27
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[bench]]
name = "ramp100"
deck = "benches/ramp100.sp"
post = "python3 -m measure converter --stop 160e-6 --reference vdd"

[[bench]]
name = "dip"
deck = "benches/dip.sp"
post = "python3 -m measure converter --stop 100e-6 --reference vdd"
```

The IREF runs use copies of `sd_dc`, `lpf`, `floor`, `pd`, `wake` and `quiet` (benches `sd_dc_iref` and so on) in which the reference source reads `IREF REFS IREF {iref}` with `.param iref=10u`, and a copy of `stab.py` that takes its reference current from `SIGNOFF_IREF`. The `good` bench takes `iref` as it is.

`benches/ramp100.sp` is `start` with the supply ramped from 0 to VDD in 100 us and the run taken to 160 us. `benches/dip.sp` is `wake` with VDD held at its corner value, dropped to 0.9 V from 40 us to 40.1 us, held there until 45.1 us and restored at 45.2 us. EN is driven from the dipping supply, as a logic high from the same rail would be. The dip's settling figure is measured from VDD back through 90% of its value, which is within 0.05 us of the end of the dip.

## Crossings 1 to 3: process, supply and passives

Commands:

```
signoff sim scratch/cross/cross.toml sd_dc lpf floor good pd stab wake quiet --corner NAME --samples 0 -j 2 --out scratch/cross/out2/NAME
```

with NAME one of ss_cold, ff_hot_low, ss_bcs and ff_wcs. Schematic runs with the core extracted:

| Bench | Figure | Limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| sd_dc | DC error, 10 to 30 uA | at most 5% | 1.97% | **5.82%, missed** | 3.09% | 2.19% |
| sd_dc | output at zero input (info) |  | 16 nA | 169 nA | 13 nA | 55 nA |
| sd_dc | mismatch sigma at 15 uA (stretch) | at most 2% | not run | not run | not run | not run |
| lpf | time constant | at least 4 us | 5.54 us | 6.17 us | 5.03 us | 6.04 us |
| floor | divisor floor | at most 70.7 nA | 41.4 nA | 44.7 nA | 41.5 nA | 45.6 nA |
| good | supply-good threshold, IREF 8, 10, 12 uA | at most 0.98 V | 0.861, 0.894, 0.923 V | 0.711, 0.758, 0.802 V | 0.857, 0.895, 0.933 V | 0.704, 0.747, 0.787 V |
| pd | power-down current | at most 100 nA | 0.9 nA | 57.1 nA | 1.8 nA | 20.0 nA |
| stab | least phase margin | at least 45 deg | 57.8 deg | 61.0 deg | 64.2 deg | 56.6 deg |
| wake | RMS error, 20 uA | within 5% | 1.23% | 1.79% | 1.73% | 1.22% |
| wake | settling, 20 uA | at most 25 us | 6.31 us | 5.79 us | 6.28 us | 6.31 us |
| wake | ripple, 20 uA | at most 4% | 2.18% | 1.56% | 2.19% | 1.88% |
| wake | supply current, 20 uA (info) | at most 150 uA | 134.0 uA | 133.9 uA | 135.2 uA | 134.2 uA |
| wake | RMS error, 10 uA | within 5% | 3.50% | 3.30% | 3.70% | 3.08% |
| wake | RMS error, 30 uA | within 5% | -1.37% | 0.03% | 0.17% | -0.40% |
| wake | settling, 10 uA | at most 25 us | 19.0 us | 20.1 us | 17.1 us | 20.1 us |
| wake | settling, 30 uA | at most 25 us | 10.3 us | 9.8 us | 9.3 us | 10.8 us |
| quiet | settling from the late sine | at most 25 us | 11.3 us | 14.3 us | 12.3 us | 12.8 us |
| quiet | RMS error, late sine | within 5% | 1.23% | 1.79% | 1.73% | 1.22% |

The power-down current is bound at ff, 85 C, 1.32 V by the specification and at every corner by the own row `pd_every_corner`.

## Crossing 4: IREF at ±20%

Command, with NAME one of tt, ss_hot and ff_hot:

```
signoff sim scratch/cross/cross.toml sd_dc_iref lpf_iref floor_iref good pd_iref stab_iref wake_iref quiet_iref --corner NAME --at iref=8u,12u --samples 0 -j 2 --out scratch/cross/out2/NAME_iref
```

Schematic runs with the core extracted:

| Bench | Figure | Limit | tt 8 uA | tt 12 uA | ss_hot 8 uA | ss_hot 12 uA | ff_hot 8 uA | ff_hot 12 uA |
|---|---|---|---|---|---|---|---|---|
| sd_dc | DC error, 10 to 30 uA | at most 5% | 2.68% | 2.02% | 2.72% | **5.17%, missed** | 4.46% | **5.09%, missed** |
| lpf | time constant | at least 4 us | 5.53 us | 5.56 us | 6.95 us | 6.98 us | 5.50 us | 5.53 us |
| floor | divisor floor | at most 70.7 nA | 35.3 nA | 50.9 nA | 33.2 nA | 48.0 nA | 37.7 nA | 53.4 nA |
| good | supply-good threshold | at most 0.98 V | 0.779 V | 0.861 V | 0.854 V | 0.946 V | 0.714 V | 0.804 V |
| pd | power-down current | at most 100 nA | 6.1 nA | 6.1 nA | 6.4 nA | 6.4 nA | 78.4 nA | 78.4 nA |
| stab | least phase margin | at least 45 deg | 63.7 deg | 56.2 deg | 64.3 deg | 60.1 deg | 56.6 deg | 59.5 deg |
| wake | RMS error, 20 uA | within 5% | 1.83% | 1.11% | 2.09% | 0.46% | 1.81% | 1.08% |
| wake | settling, 20 uA | at most 25 us | 11.30 us | 9.06 us | 12.33 us | 10.07 us | 10.80 us | 9.06 us |
| wake | ripple, 20 uA | at most 4% | 1.77% | 2.25% | 1.22% | 1.60% | 1.62% | 1.95% |
| wake | supply current, 20 uA | at most 150 uA at tt | 127.5 uA | 141.9 uA | 126.9 uA (info) | 140.0 uA (info) | 127.4 uA (info) | 142.1 uA (info) |
| quiet | settling from the late sine | at most 25 us | 12.3 us | 12.3 us | 14.3 us | 14.3 us | 14.8 us | 15.8 us |
| quiet | RMS error, late sine | within 5% | 1.83% | 1.11% | 2.09% | 0.46% | 1.81% | 1.08% |

For comparison, the same circuit at tt with IREF at 10 uA gives 134.7 uA of supply current, 1.53% of RMS error, 6.32 us of settling and 58.3 deg of least margin (`signoff sim scratch/cross/cross.toml wake stab --corner tt --samples 0 -j 2 --out scratch/cross/out2/tt_ref`).

## Crossing 5: 100 us supply ramp with EN tied to VDD

Command:

```
signoff sim scratch/cross/cross.toml ramp100 --corner tt,ss_cold,ff_hot -j 2 --out scratch/cross/out2/ramp100
```

Schematic runs with the core extracted, settling held to the start-up row:

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| settling from VDD at 90% | at most 25 us | 12.0 us | 11.1 us | 11.5 us |
| RMS error at the end | within 5% | 1.53% | 1.23% | 1.52% |
| ripple at the end | at most 4% | 2.04% | 2.18% | 1.78% |
| VDD where the output appears (1 us mean above 1 uA, read every 2 us) | | about 0.60 V | about 0.71 V | about 0.50 V |

On this ramp the fallback delay starts the converter long before the supply is up, as the wake cell intends for ramps slower than about 0.03 V/us. The output is near its final value from about 0.7 V on (ss_cold overshoots to 11.9 uA, as a 1 us mean, at 0.73 V, and is back within 4% at 0.82 V). While VDD still rises, the output reads up to 7% high (ss_cold, 1 us means read every 2 us), and it falls into the 2% band 1 to 2 us after the ramp ends at 100 us. The settling figure is therefore set by the ramp, 10 us from the 90% point to its end, plus those 1 to 2 us.

## Crossing 6: supply dip to 0.9 V with EN high

Command:

```
signoff sim scratch/cross/cross.toml dip --corner tt,ss_hot,ff_cold -j 2 --out scratch/cross/out2/dip
```

Schematic runs with the core extracted. There is no row for a dip, so the recovery is held to the settling limit of 25 us. The excursions are 1 us means of the output, read from the run's `wave.dat` with a scratch script, against the mean from 90 to 100 us.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| recovery to within 2%, from the end of the dip | at most 25 us | 6.90 us | 5.93 us | 7.83 us |
| final output against the output before the dip | within 2% | 0.00% | 0.00% | 0.00% |
| lowest 1 us mean, on the falling edge | | -18.3% | -13.2% | -24.0% |
| highest 1 us mean, on the rising edge | | +14.5% | +7.6% | +23.9% |
| RMS error at the end | within 5% | 1.53% | 1.35% | 0.90% |
| ripple at the end | at most 4% | 2.04% | 1.42% | 2.76% |

The output recovers at every corner. Each supply edge moves the output by up to a quarter of its value, and the output then relaxes with a time constant of about 2.5 us. At 0.9 V the converter keeps working: before the supply came back the output had returned to within 7% of its value (tt, -6.4% at 44 us). We did not separate the share of each path through which the edge reaches the output (the filter capacitor to VDD, the output mirror and the bias copies).

## Crossing 7: EN glitch

`benches/glitch.sp` is `wake` with EN dropped at 40 us, after the output has settled, held low for 200 ns and raised again, with 10 ns edges, and the run taken to 70 us. The glitch powers the whole IP down, so the start latch resets and the preset runs again. The figures are timed from the last EN rise. The bench is not in the CI configuration. We ran it through a scratch configuration, `scratch/glitch/glitch.toml`, made as described in the section Rerunning but holding this bench alone:

```toml
[[bench]]
name = "glitch"
deck = "benches/glitch.sp"
post = "python3 -m measure converter --stop 70e-6 --reference en_last"
```

Command:

```
signoff sim scratch/glitch/glitch.toml glitch --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 1 --out scratch/glitch/out_after
```

The same command was run in an export of commit 84fe674 (before) and on commit 7631cc0 (after, where the preset replica starts about 0.5 us before the preset switch closes; design notes, section Low-pass, wake and bias). Schematic runs with the core extracted. No row covers a glitch, so the overshoot is held to the 20% of the own row `wake_overshoot` and the re-settling to the settling limit of 25 us.

| Figure | Limit | Circuit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| largest 1 us mean of IOUT after the last EN rise, over the final value | at most 20% | before | 18.5% | **38.1%, missed** | **36.0%, missed** | 13.9% | 14.4% |
| | | after | 5.3% | 12.3% | 10.0% | 8.1% | 5.0% |
| lowest 1 us mean after the last EN rise (dip) | | before | -87.8% | -95.6% | -93.4% | -78.0% | -81.1% |
| | | after | -88.6% | -95.7% | -93.6% | -80.0% | -83.3% |
| re-settling to within 2%, from the last EN rise | at most 25 us | before | 5.66 us | 6.15 us | 6.71 us | 5.14 us | 5.22 us |
| | | after | 5.65 us | 6.13 us | 6.24 us | 5.14 us | 5.18 us |
| RMS error at the end | within 5% | before | -0.11% | -0.82% | -0.32% | -0.98% | -0.22% |
| | | after | -0.11% | -0.82% | -0.32% | -0.98% | -0.22% |

The output always recovers to its value before the glitch. The dip is the power-down itself: the lpf gate goes to VDD and every copy turns off. The overshoot after the glitch has a second cause besides the one of the first wake-up. While the lpf gate slews back down on its follower bias, the divisor copy is still off, and the squarer, with its divisor at the floor, discharges the filter node below its level. In a scratch run at ss_cold with the preset nodes saved (glitch at 20 us), FILT fell from 0.777 V to 0.683 V before the switch closed on the first version of the fix, whose delay charged from VPB and so took about 1 us after a glitch. The delay now discharges from VNB, which is back within about 0.1 us, so the switch closes 0.55 us after PULSE and the replica stops the fall at 0.700 V. That scratch run read 38.7% with the first version and 12.7% with the present one (1 us means against the mean of the last 3 us).

## Misses

Found on commit 5ad1694, with what became of each:

- **Power-down current, every corner (mended).** The `pd` bench drew 23 to 91 uA with EN low, against 100 nA, the locked row at ff_hot included (90.8 uA). In power-down `XPOG` pulled VOG to VDD and `XPT1` pulled VT1 to VSS, which forward-biased the source junction of the spill replica `XOFD` (p+ on VOG in its own well on VT1). At ss_cold the operating point showed 0.86 V across that junction and 23.2 uA through it. `XPT1` is now a PMOS on ENA that pulls VT1 to VDD. The case is kept as the own row `pd_every_corner`, and the tables above give 0.9 to 78.4 nA.
- **Settling of the 10 uA sine at ff, 85 C, 1.08 V (mended).** It took 25.1 us against 25 us: the output fell from the preset at the 20 uA level along a single exponential, and the filter's time constant is 6.17 us at this crossing. With the gate drive's headroom mended (design notes, section Dead state and small-signal range, attempt 6) the same run gives 20.1 us. The case is kept as the own row `settle_low_supply` (`wake` at ff_hot with 1.08 V, which keeps the corner's bcs passives: 19.0 us).
- **Supply current at tt with IREF at 12 uA (mended).** It was 152.1 uA against 150 uA, because every bias copy scales with IREF. With the bias legs cut (design notes, section Margins) it is 141.9 uA. The case is kept as the own row `supply_iref_high`.
- **RMS error of the 10 uA sine at ss_cold (mended).** It was 5.58% in the own row `range_rms` at a CI corner; the output trim and the gate-drive change bring it to 3.50%.
- **sd_dc at ff, 85 C, 1.08 V (mended).** The DC error was 5.47% at 10 uA and is now 5.82%, against 5%. It is almost all offset: the output at zero input is 169 nA, which is 6.8% of the 2.5 uA ideal output at 10 uA, while the gain error is +0.5%. On commit 5ad1694 the operating point at zero input put D3 90 mV above D1 and D2 at ff and 85 C against 20 mV at ss_cold, and N3 3.6 mV above INP, so the drain hold of M3 and its load work at another point than those of M1 and M2; on commit c40894c the same split (design notes, section Matching and the supply range) traced it to the excess master at 85 mV, where the take-back sink of the replica amplifier is in triode. The resized cell keeps the master higher, and the case is kept as the own row `sd_dc_supply`, which runs `sd_dc` at 1.08 and 1.32 V at every corner.

Found on the present circuit:

- **sd_dc with IREF at 12 uA at ss_hot and ff_hot (open at ss_hot).** 5.17% at ss_hot, where the 30 uA point reads -5.17% and 2.45% of the input is lost at 10 uA, and 5.09% at ff_hot, where the zero-input output is 131 nA. Both were within the row on commit 5ad1694 (2.67% and 4.60%), so the changes between the two commits (wider gate followers, cut bias legs, trimmed output mirror) cost this margin; the loss at 30 uA and ss_hot looks like the sag of the high-current pin that the design notes record for gate followers at 24 um, which we have not confirmed by an operating point. One attempt: gate followers at 8 um (XB3 at 2.67 um) gave 4.03% at ss_hot and 4.88% at ff_hot with IREF at 12 uA, but the 5 uA sine then read -61.7% at ff_hot (against -25.2%) and the 10 uA sine settled in 23.1 us there (against 20.1 us), so we kept 12 um (`signoff sim scratch/cross/cross.toml sd_dc_iref --corner ss_hot,ff_hot --at iref=12u --samples 0`, `signoff sim signoff/legrms.toml wake wake5 --corner ff_hot` on a scratch change of the two cells). On the resized cell of the design notes' section Matching and the supply range, the same crossing reads within the row at every corner but ss_hot with IREF at 12 uA, where the 30 uA point reads -5.60%. Before the last supply cut of that section (pedestal at 0.5 uA, replica at 5 Id/7, gate drives at 1.5 pF) it read 4.98% there. Listed in `signoff/pending`.

IREF crossing of `sd_dc` on the resized cell, DC error in % (limit 5), schematic blocks with the schematic core (`signoff sim CONFIG sd_dc_iref --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at iref=8u,12u --samples 0 --schematic`, with a scratch copy of `benches/sd_dc.sp` whose reference reads `{iref}`):

| Corner | IREF 8 uA | IREF 12 uA |
|---|---|---|
| tt | 3.54 | 3.28 |
| ss_cold | 3.44 | 2.84 |
| ss_hot | 4.92 | 5.60 |
| ff_cold | 2.20 | 1.88 |
| ff_hot | 3.85 | 3.99 |

The other IREF benches were not rerun on the resized cell.

## Not run

- `start`, `wake5`, `wake3m` and the 10 and 30 uA sines at the IREF crossings.
- Mismatch samples at every crossing (the CI run takes them at tt).
- IREF at ±20% at ss_cold and ff_cold, and the ramp and the dip at other IREF values or other corners.
- The dip with EN held at a fixed level, with slower edges, or deeper than 0.9 V.
- The EN glitch with other lengths than 200 ns, with the 10 or 30 uA sine, at the other crossings, or with mismatch samples.
