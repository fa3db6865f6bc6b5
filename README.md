# baftank

baftank is a 2.44 GHz LC VCO hard macro for the BLE radio of a wearable patient
monitor, on IHP SG13G2. An NMOS cross-coupled pair drives a center-tapped
symmetric three-turn octagon coil whose tap sits at VDD, so the tank is driven
purely differentially and works at the coil's differential-mode Q. A six-bit
binary cap_cmim bank sets the band, a tail mirror with power-down sets the
current in steps of code[5:4], a CML buffer delivers the LO, and AC-coupled
self-biased inverters feed a TSPC divide-by-four whose output the band-select
logic will count against the 32 MHz reference.

```
        vdd ──────── ct
                 ┌── coil (generated pi network, outside the core) ──┐
                 la                                                  lb
   code[5:0] ──► bank ─────────────────┤ tank ├──────────► cmlbuf ──► lo_p, lo_n
                 pair ─────────────────┤      ├──────────► divider ─► div4
   iref, pd, code[5:4] ──► tail ──► pair source
```

This is the first cut of the whole macro on schematic transistors. The pair,
tail and bank are not drawn yet, and the real-number model and the band-select
logic are not built. Every row, cell and fault of the specification that is
not built or not met is listed in [signoff/pending](signoff/pending).

## 1. Results

Every figure below comes from the schematic netlists with estimated wire loads
(no layout is extracted yet), from the sign-off run `signoff run
signoff/baftank.toml` made by .ci/run on a fresh clone of commit 2dbd31a, at the
five corners of the locked limits. The corner named is the worst one. The limits
are the specification's, except where the row is marked as the project's own.

| Row | Limit | Value | Worst corner | Source |
|---|---|---|---|---|
| function_tt, LO over div4 at code 32 | 3.99 to 4.01 | 4.000 | tt | schematic |
| function, LO over div4 at codes 0 and 63 | 3.99 to 4.01 | 4.000 at every corner | all | schematic |
| wakeup | at most 100 ns | 11.9 ns | ss_hot | schematic |
| tuning_low, f at code 63 | at most 2.36 GHz | 2.326 GHz | ff_cold | schematic |
| tuning_high, f at code 0 | at least 2.52 GHz | 2.598 GHz | ss_hot | schematic |
| amplitude at codes 0 and 63 | 0.5 to 1.2 V peak | 0.585 to 1.163 V | ss_hot, ff_cold | schematic |
| phase_noise at 1 MHz (estimate from .noise and the ISF) | at most -108 dBc/Hz | -117.7 dBc/Hz | ss_hot | schematic |
| pd_current | at most 2 uA | 0.98 uA | ff_hot | schematic, logic not included |
| active_current at code 32 | at most 5.6 mA | 3.90 mA | tt | schematic |
| divider_start | at most 200 ns | 11.4 ns | ss_hot | schematic |
| bias_loop_stability | at least 60 deg | 79.8 deg | ss_cold | schematic |
| calibrated_freq, with mismatch | at most 6 MHz | not built | | model |
| model_agreement | at most 1% | not built | | model |
| logic rows | | not built | | |
| phase_noise_stretch | at most -115 dBc/Hz | -117.7 dBc/Hz (stretch, met) | ss_hot | schematic |
| wakeup_stretch | at most 30 ns | 11.9 ns (stretch, met) | ss_hot | schematic |
| lo_swing (own), LO at codes 0 and 63 | at least 0.3 V peak | 0.463 V | ss_hot | schematic |
| device_stress (own), codes 0 and 63 | at most 1.45 V | 1.36 V | ff_cold | schematic |
| bank_q (own), all bits on | at least 40 | 58.1 | ss_hot | schematic |
| bank_stress (own) | at most 1.45 V | 1.33 V | ff_hot | schematic |
| buffer_swing (own), 2.8 GHz | at least 0.3 V peak | 0.413 V | ss_hot | schematic |
| divider_ratio (own), 2.8 GHz | 3.99 to 4.01 | 4.000 at every corner | all | schematic |
| tail_settle (own) | at most 30 ns | 5.2 ns | ss_cold | schematic |

The phase-noise figure is an estimate. ngspice has no periodic noise analysis
and its devices are silent in transient, so the bench takes one steady-state
transient at the code nearest 2.44 GHz (found by the bench itself), the
.noise densities of the tank, of each pair device at 64 phases of the swing
and of the tail at twice the carrier, and weights each by its impulse
sensitivity function.

The start-up bench also logs the tank voltage where the decaying 50 uV seed
turns into growth (growth_vd_uv). Growth sets in 0.9 to 3.3 ns after release
from 34 uV (ss_hot) to 274 uV (ff_cold), so the release of pd disturbs the tank
by more than the seed and the start does not rest on solver error. At tt
`make reltol` gave a wake-up of 8.674 ns at reltol 1e-5 against 8.673 ns at
1e-4. The other corners were not rerun.

The table below gives the main figures at each corner from the same run.

| Corner | Wake-up (ns) | f code 0 (GHz) | f code 63 (GHz) | Amplitude at codes 0, 63 (V) | Phase noise (dBc/Hz) | Code | Growth (uV) |
|---|---|---|---|---|---|---|---|
| tt | 8.67 | 2.672 | 2.240 | 0.886, 0.836 | -120.5 | 29 | 116 |
| ss_hot | 11.88 | 2.598 | 2.155 | 0.653, 0.585 | -117.7 | 18 | 34 |
| ss_cold | 10.41 | 2.601 | 2.165 | 0.882, 0.814 | -122.0 | 19 | 59 |
| ff_hot | 6.92 | 2.748 | 2.324 | 0.871, 0.831 | -119.2 | 43 | 192 |
| ff_cold | 6.84 | 2.739 | 2.326 | 1.163, 1.094 | -123.1 | 43 | 274 |

The block figures below come from the block benches of the same run, except
for pair_block, which has no row. Its figures come from `signoff sim` runs at
tt, ss_hot and ff_cold made while the design was built (the loop gain from the
last ss_hot run, with the tail as committed).

| Figure | Value | Plan's first-cut target |
|---|---|---|
| Pair start-up loop gain gm*Rp/2, ss_hot, code 63 | 2.23 | at least 2.5 (missed, listed in signoff/pending) |
| Pair differential capacitance | 125 to 139 fF | at most 100 fF (missed, listed) |
| Bank LSB at tt | 5.79 fF | 5.8 fF |
| Bank switched range at tt | 0.36 pF | 0.36 pF |
| Tail current at code[5:4] 00, 01, 10, 11, tt | 1.98, 2.18, 2.37, 2.57 mA | about 2.1, 2.4, 2.6, 2.8 mA (moved, see doc/failures.rst) |
| Buffer current at tt | 0.98 mA | 1.0 mA |
| Divider current at tt, 2.44 GHz | 0.43 mA | 1.2 mA |
| Divider input capacitance per side | 17 to 26 fF | at most 15 fF (missed, listed) |

## 2. Coil

The coil model is generated from tests/cases/coil_octagon.toml by
`python3 -m baftank.coil tests/cases/coil_octagon.toml -o circuits/coil.sp`.
The figures below are the generator's own, and its ngspice cross-check in
tests/test_coil.py agrees with them.

| Figure | Value |
|---|---|
| L_diff at 2.44 GHz, 27 C | 4.174 nH |
| Q_diff at 2.44 GHz, 27 C | 9.78 |
| Q_diff at 2.44 GHz, 85 C | 8.04 |
| Series resistance factor for the Q cap of 10 | 1.000 (the coil's own Q is under 10) |
| Differential self-resonance | 14.8 GHz |

## 3. Set-up

The project needs these tools on the machine: ngspice 45 with the IHP
SG13G2 kit under $PDK_ROOT, Python 3.11 with numpy, scipy and pytest
(requirements.txt), GNU make, and `signoff`, the project's tested sign-off
command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

The main job, the start-up bench of the whole macro at the typical corner:

    make startup

The tests:

    make test

`bash .ci/run` is what CI runs: it installs what is missing, rebuilds the coil
model and checks it against the committed one, runs the tests, prints
signoff/pending and runs `signoff run` on each configuration in signoff/.
`make sim BENCH=tuning CORNER=ss_hot` runs one bench at one corner, and
`make reltol` repeats the start-up bench with reltol tightened tenfold.

## 4. Run time

Each bench was timed once at tt (pd_current at ff_hot, its only corner) by
`/usr/bin/time signoff sim signoff/baftank.toml BENCH`, which includes the
sign-off command's own work. The whole-macro 220 ns transient of the startup
bench takes 2.8 CPU-minutes.

| Bench | CPU time (s) |
|---|---|
| startup | 169 |
| tuning (two 100 ns transients) | 156 |
| phase_noise | 201 |
| pd_current (ff_hot) | 114 |
| divider_block | 9.7 |
| bank_block | 7.7 |
| tail_block | 6.6 |
| pair_block | 2.5 |
| cmlbuf_block | 1.5 |
| bias_loop | 1.3 |

The run of .ci/run on a fresh clone of commit 2dbd31a, with an empty HOME on
8 cores, took 490 s of wall time and 57 CPU-minutes. The sign-off command's
spec check took 449 s of it, and the table rebuild about 40 s.
