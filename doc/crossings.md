# Crossing runs

The five locked corners pair the slow process with the low supply and wcs passives, and the fast process with the high supply and bcs passives. A block can also fail where the specification's ranges cross the other way, so we ran each block's shortest bench once at those crossings, outside CI. The architecture (section Verification) names them: fast and hot at the low supply, each process with the other set of passives, IREF at ±20%, a 100 us supply ramp and a supply dip. A row missed at a crossing should become a CI row.

Every figure below is from a schematic run with the core extracted. `tl_core` is simulated from its layout (`make layout`, then the extraction that signoff runs) and every other block as its schematic. The runs were made on commit 5ad1694 of the design. Each figure is held to its row in `signoff/legrms.limits.toml` or to the own rows of `signoff/legrms.toml`. Where the specification bounds a figure at one corner only (supply current at typical, power-down current at ff, 85 C, 1.32 V), the figure is given at the other crossings for information and marked "info".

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
signoff sim scratch/cross/cross.toml sd_dc lpf floor good pd stab wake quiet --corner ss_cold -j 3 --out scratch/cross/out/ss_cold
signoff sim scratch/cross/cross.toml sd_dc lpf floor good pd stab wake quiet --corner NAME --samples 0 -j 3 --out scratch/cross/out/NAME
```

with NAME one of ff_hot_low, ss_bcs and ff_wcs. Schematic runs with the core extracted:

| Bench | Figure | Limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| sd_dc | DC error, 10 to 30 uA | at most 5% | 2.14% | **5.47%, missed** | 3.19% | 2.09% |
| sd_dc | output at zero input (info) | | 24 nA | 171 nA | 22 nA | 56 nA |
| sd_dc | mismatch sigma at 15 uA, 30 samples (stretch) | at most 2% | **25.9%, missed** | not run | not run | not run |
| lpf | time constant | at least 4 us | 5.54 us | 6.17 us | 5.03 us | 6.04 us |
| floor | divisor floor | at most 70.7 nA | 41.4 nA | 45.1 nA | 41.8 nA | 45.6 nA |
| good | supply-good threshold, IREF 8, 10, 12 uA | at most 0.98 V | 0.897, 0.925, 0.946 V | 0.587, 0.612, 0.643 V | 0.857, 0.887, 0.911 V | 0.652, 0.678, 0.690 V |
| pd | power-down current | at most 100 nA | **23.2 uA** (info) | **47.3 uA** (info) | **44.2 uA** (info) | **61.2 uA** (info) |
| stab | least phase margin | at least 45 deg | 57.6 deg | 61.4 deg | 63.3 deg | 56.2 deg |
| wake | RMS error, 20 uA | within 5% | 3.50% | 3.16% | 3.45% | 3.17% |
| wake | settling, 20 uA | at most 25 us | 6.31 us | 5.34 us | 6.27 us | 6.30 us |
| wake | ripple, 20 uA | at most 4% | 2.18% | 1.54% | 2.17% | 1.87% |
| wake | supply current, 20 uA (info) | at most 150 uA | 142.7 uA | 142.0 uA | 143.5 uA | 142.8 uA |
| wake | RMS error, 10 uA | within 5% | **5.58%, missed** | -1.89% | 1.51% | 4.06% |
| wake | RMS error, 30 uA | within 5% | 1.64% | 1.92% | 2.19% | 1.61% |
| wake | settling, 10 uA | at most 25 us | 19.0 us | **25.1 us, missed** | 20.0 us | 21.1 us |
| wake | settling, 30 uA | at most 25 us | 10.3 us | 10.3 us | 9.30 us | 10.8 us |
| quiet | settling from the late sine | at most 25 us | 12.3 us | 18.3 us | 15.3 us | 14.8 us |
| quiet | RMS error, late sine | within 5% | 3.50% | 3.15% | 3.45% | 3.17% |

The power-down current is bound at ff, 85 C, 1.32 V only, but the same leak appears at every corner, including that one (see Misses).

## Crossing 4: IREF at ±20%

Command, with NAME one of tt, ss_hot and ff_hot:

```
signoff sim scratch/cross/cross.toml sd_dc_iref lpf_iref floor_iref good pd_iref stab_iref wake_iref quiet_iref --corner NAME --at iref=8u,12u --samples 0 -j 3 --out scratch/cross/out/NAME_iref
```

Schematic runs with the core extracted:

| Bench | Figure | Limit | tt 8 uA | tt 12 uA | ss_hot 8 uA | ss_hot 12 uA | ff_hot 8 uA | ff_hot 12 uA |
|---|---|---|---|---|---|---|---|---|
| sd_dc | DC error, 10 to 30 uA | at most 5% | 2.59% | 1.99% | 3.11% | 2.67% | 4.17% | 4.60% |
| lpf | time constant | at least 4 us | 5.53 us | 5.56 us | 6.95 us | 6.98 us | 5.50 us | 5.53 us |
| floor | divisor floor | at most 70.7 nA | 35.2 nA | 51.3 nA | 33.1 nA | 48.3 nA | 37.7 nA | 53.8 nA |
| good | supply-good threshold | at most 0.98 V | 0.759 V | 0.805 V | 0.797 V | 0.852 V | 0.589 V | 0.645 V |
| pd | power-down current | at most 100 nA | **51.7 uA** (info) | **51.7 uA** (info) | **32.5 uA** (info) | **32.5 uA** (info) | **90.8 uA, missed** | **90.8 uA, missed** |
| stab | least phase margin | at least 45 deg | 63.1 deg | 55.8 deg | 63.6 deg | 59.5 deg | 57.8 deg | 59.5 deg |
| wake | RMS error, 20 uA | within 5% | 3.81% | 2.99% | 4.41% | 3.32% | 1.67% | -1.05% |
| wake | settling, 20 uA | at most 25 us | 11.3 us | 9.99 us | 12.4 us | 10.1 us | 11.8 us | 11.1 us |
| wake | ripple, 20 uA | at most 4% | 1.76% | 2.24% | 1.22% | 1.58% | 1.58% | 1.86% |
| wake | supply current, 20 uA | at most 150 uA at tt | 134.4 uA | **152.1 uA, missed** | 134.0 uA (info) | 150.9 uA (info) | 132.7 uA (info) | 148.8 uA (info) |
| quiet | settling from the late sine | at most 25 us | 14.3 us | 14.8 us | 16.8 us | 17.3 us | 20.3 us | 22.8 us |
| quiet | RMS error, late sine | within 5% | 3.80% | 2.99% | 4.40% | 3.31% | 1.66% | -1.09% |

For comparison, the same commit at tt with IREF at 10 uA gives 143.2 uA of supply current, 3.46% of RMS error, 6.32 us of settling and 57.7 deg of least margin (`signoff sim scratch/cross/cross.toml wake stab --corner tt --samples 0 -j 3 --out scratch/cross/out/tt_ref`).

## Crossing 5: 100 us supply ramp with EN tied to VDD

Command:

```
signoff sim scratch/cross/cross.toml ramp100 --corner tt,ss_cold,ff_hot -j 3 --out scratch/cross/out/ramp100
```

Schematic runs with the core extracted, settling held to the start-up row:

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| settling from VDD at 90% | at most 25 us | 12.0 us | 12.0 us | 12.1 us |
| RMS error at the end | within 5% | 3.46% | 3.50% | 0.52% |
| ripple at the end | at most 4% | 2.03% | 2.18% | 1.71% |
| VDD where the output appears (1 us mean above 1 uA) | | about 0.60 V | about 0.70 V | about 0.49 V |

On this ramp the fallback delay starts the converter long before the supply is up, as the wake cell intends for ramps slower than about 0.03 V/us. The output is near its final value from about 0.7 V on (ss_cold overshoots to 13.3 uA, as a 1 us mean, at 0.73 V, and is back within 4% at 0.82 V). While VDD still rises, the output reads 2 to 5% high, and it falls into the 2% band about 2 us after the ramp ends at 100 us. The settling figure is therefore set by the ramp, 10 us from the 90% point to its end, plus those 2 us.

## Crossing 6: supply dip to 0.9 V with EN high

Command:

```
signoff sim scratch/cross/cross.toml dip --corner tt,ss_hot,ff_cold -j 3 --out scratch/cross/out/dip
```

Schematic runs with the core extracted. There is no row for a dip, so the recovery is held to the settling limit of 25 us. The excursions are 1 us means of the output, read from the run's `wave.dat` with a scratch script, against the mean from 90 to 100 us.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| recovery to within 2%, from the end of the dip | at most 25 us | 6.92 us | 5.97 us | 7.85 us |
| final output against the output before the dip | within 2% | 0.00% | 0.00% | 0.00% |
| lowest 1 us mean, on the falling edge | | -18.1% | -12.8% | -24.2% |
| highest 1 us mean, on the rising edge | | +16.0% | +8.8% | +24.7% |
| RMS error at the end | within 5% | 3.46% | 3.98% | 2.35% |
| ripple at the end | at most 4% | 2.03% | 1.41% | 2.73% |

The output recovers at every corner. Each supply edge moves the output by up to a quarter of its value, and the output then relaxes with a time constant of about 2.5 us. At 0.9 V the converter keeps working: before the supply came back the output had returned to within 5% of its value (tt, at 44 us). We did not separate the share of each path through which the edge reaches the output (the filter capacitor to VDD, the output mirror and the bias copies).

## Misses

- **Power-down current, every corner (mended).** The `pd` bench drew 23 to 91 uA with EN low, against 100 nA, the locked row at ff_hot included (90.8 uA). In power-down `XPOG` pulled VOG to VDD and `XPT1` pulled VT1 to VSS, which forward-biased the source junction of the spill replica `XOFD` (p+ on VOG in its own well on VT1). At ss_cold the operating point showed 0.86 V across that junction and 23.2 uA through it. `XPT1` is now a PMOS on ENA that pulls VT1 to VDD. After the change the `pd` bench reads 0.86 nA (ss_cold), 6.1 nA (tt), 6.4 nA (ss_hot), 17.5 nA (ff_cold), 80.0 nA (ff_hot), 58.6 nA (ff_hot_low), 1.8 nA (ss_bcs) and 20.0 nA (ff_wcs), from `signoff sim scratch/cross/cross.toml pd --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs,tt,ss_hot,ff_cold,ff_hot --out scratch/cross/pdfix`. The case is kept as the own row `pd_every_corner`. The other tables of this page are from the commit before the change, and only `pd` was run again.
- **sd_dc at ff, 85 C, 1.08 V.** The DC error is 5.47% at 10 uA, against 5%. It is almost all offset: the output at zero input is 171 nA (141 nA at 1.32 V and 4.30% error), which is 6.8% of the 2.5 uA ideal output at 10 uA, while the gain error is -0.03%. At zero input D3 sits 90 mV above D1 and D2 at ff and 85 C (at both supplies) against 20 mV at ss_cold, and N3 sits 3.6 mV above INP. The drain hold of M3 and its load then work at another point than those of M1 and M2. This is likely the mechanism that the design notes (section Dead state and small-signal range) give for the offset at zero input, here with the positive sign. The 1.32 V figures are from `signoff sim scratch/cross/cross.toml sd_dc --corner ff_hot,tt --samples 0 -j 2 --out scratch/cross/out/sd_dc_ref`, which gives 2.34% at tt. With IREF at 12 uA the error at ff_hot is already 4.60%.
- **Settling of the 10 uA sine at ff, 85 C, 1.08 V.** 25.1 us against 25 us. The output falls from the preset at the 20 uA level to 3.47 uA along a single exponential and leaves the 2% band at 30.1 us. The filter's time constant is 6.17 us at this crossing against 5.5 us at ff_hot, and the design notes (section Dead state and small-signal range, Settling at 10 uA) already show this case close to its limit.
- **Supply current at tt with IREF at 12 uA.** 152.1 uA against 150 uA. Every bias copy scales with IREF (134.4, 143.2 and 152.1 uA at 8, 10 and 12 uA), so the 150 uA row holds only for IREF up to about 11.5 uA.
- **RMS error of the 10 uA sine at ss_cold.** 5.58% against 5%, in the own row `range_rms` at a CI corner, so CI fails on it too. We did not analyse it. The design notes (section Dead state and small-signal range) attribute the positive error at small amplitude to the law error at small divisors.

The other misses are listed in `signoff/pending` with their figures. Own rows that would cover them:

| Proposed row | Bench and condition |
|---|---|
| sd_dc error at the low supply, fast and hot | `sd_dc`, `at = {vdd = 1.08}` at ff_hot |
| settling of the 10 uA sine at the low supply, fast and hot | `wake`, `at = {ipk = "10u", vdd = 1.08}` at ff_hot |
| supply current at IREF of 12 uA | `wake` with IREF as a parameter, `at = {iref = "12u"}` at tt |

Note that `at` keeps the corner's bcs passives, while these runs used typical passives at ff_hot_low.

## Not run

- `start`, `wake5`, `wake3m` and the 10 and 30 uA sines at the IREF crossings.
- Mismatch samples at every crossing but ss_cold.
- IREF at ±20% at ss_cold and ff_cold, and the ramp and the dip at other IREF values or other corners.
- The dip with EN held at a fixed level, with slower edges, or deeper than 0.9 V.
