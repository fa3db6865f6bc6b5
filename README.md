# baftank

baftank is a 2.44 GHz LC VCO hard macro for the BLE radio of a wearable patient
monitor, on IHP SG13G2. An NMOS cross-coupled pair drives a center-tapped
symmetric three-turn octagon coil whose tap sits at VDD, so the tank is driven
purely differentially and works at the coil's differential-mode Q. A six-bit
binary cap_cmim bank sets the band, a tail mirror with power-down sets the
current in 0.1 mA steps of code[5:3], a CML buffer delivers the LO, and
AC-coupled self-biased inverters feed a TSPC divide-by-four whose output the
band-select logic will count against the 32 MHz reference.

```
        vdd ──┬───── ct                       20 pF tap decoupling
              │  ┌── coil (generated, outside the drawn core) ──┐
              │  la                                             lb
   code[5:0] ──► bank ─────────────────┤ tank ├──────────► cmlbuf ──► lo_p, lo_n
                 pair ─────────────────┤      ├──────────► divider ─► div4
   iref, pd, code[5:3] ──► tail ──► pair source (10 pF tail capacitor)
                            └─ ref ──► cmlbuf tail mirror
```

The pair, tail and bank are drawn by one gdstk script (layout/) and every macro
bench simulates their extracted netlists. The buffer, divider and coil stay
schematic, with estimated wire loads. The band-select logic (logic/) goes
through the kit's stock OpenROAD flow, and a real-number SystemVerilog model
(model/) takes its parameters from block runs at each corner. The datasheet is
doc/datasheet.rst. Every row, cell and fault of the
specification that is not built or not met is listed in
[signoff/pending](signoff/pending).

## 1. Results

Every figure below comes from the sign-off run `signoff run
signoff/baftank.toml` made by .ci/run on a fresh clone of commit edae746 with
an empty HOME on 8 cores, at the five corners of the locked limits. The pair,
tail and bank are simulated from their extracted layouts (the bank with its
static-net capacitance folded onto vss), the buffer, divider and coil from
their netlists, and the logic in pd_current from its routed gate-level
netlists on the kit's cell SPICE. Model rows come from the real-number model
with parameters from block runs at each corner. Every frequency, amplitude and
steady device voltage is read in the last 4 ns of a 16 ns steady run that
starts from the running operating point with a charge kick, at 4 ps
trapezoidal steps, and each run prints its drift between its last two
windows. The worst corner is named. The limits are the specification's,
except where the row is marked as the project's own. doc/datasheet.rst lists
every row at every corner.

| Row | Limit | Value | Worst corner | Source |
|---|---|---|---|---|
| function_tt, LO over div4 at code 32 | 3.99 to 4.01 | 4.000 | tt | extracted core |
| function, LO over div4 at codes 0 and 63 | 3.99 to 4.01 | 4.000 to 4.0004 | ss_cold | extracted core |
| wakeup | at most 100 ns | 30.20 ns | ss_hot | extracted core |
| tuning_low, f at code 63 | at most 2.36 GHz | 2.307 GHz | ff_cold | extracted core |
| tuning_high, f at code 0 | at least 2.52 GHz | 2.567 GHz | ss_hot | extracted core |
| amplitude at codes 0 and 63 | 0.5 to 1.2 V peak | 0.745 to 1.043 V | ss_hot, ff_cold | extracted core |
| phase_noise at 1 MHz (estimate) | at most -108 dBc/Hz | -118.14 dBc/Hz | ff_cold | extracted core |
| pd_current, every pin, code 63 | at most 2 uA | 1.975 uA (macro 0.999 uA, logic 0.976 uA) | ff_hot | extracted core and routed logic |
| active_current at code 32 | at most 5.6 mA | 3.83 mA | tt | extracted core |
| calibrated_freq, worst of 76 placements and their start phases | at most 6 MHz | 4.30 MHz | ss_cold | model |
| calibrated_freq_mismatch, 6 samples | at most 6 MHz | 3.99 MHz | tt, sample 3 | model |
| model_agreement at codes 0, 32 and 63 | at most 1% | 0.054% | ff_cold | model against extracted core |
| divider_start | at most 200 ns | 30.5 ns | ss_hot | extracted core |
| bias_loop_stability | at least 60 deg | 79.8 deg | ss_cold | schematic |
| logic_bench, failed cases of 19 | 0 | 0 | | RTL and model in Icarus |
| logic_reset, unknown outputs | 0 | 0 of 7792 checks | | RTL in Icarus |
| logic_slack, setup and hold, slow and fast, 5% derate | at least 0 ns | 0.103 ns (hold, fast, search block) | | routed logic |
| logic_route, violations | 0 | 0 | | routed logic |
| phase_noise_stretch | at most -115 dBc/Hz | -118.14 dBc/Hz (stretch, met) | ff_cold | extracted core |
| wakeup_stretch | at most 30 ns | 30.20 ns (stretch, missed by 0.20 ns; listed) | ss_hot | extracted core |
| seed (own), tank peak in the first carrier period after release | 45 to 55 uV | 48.3 to 49.0 uV | ff_hot, ss_cold | extracted core |
| lo_swing (own), codes 0 and 63 | at least 0.3 V peak | 0.483 V | ff_hot | extracted core |
| device_stress (own), codes 0 and 63, settled, bank switches included | at most 1.45 V | 1.368 V (xb0u0's switch, VGS at code 63) | ff_cold | extracted core |
| startup_stress (own), whole start-up at code 32, bank switches included | at most 1.45 V | 1.335 V | ff_cold | extracted core |
| boundary_amplitude (own), codes 7 to 48 beside the tail steps | 0.5 to 1.2 V peak | 0.748 to 1.045 V | ss_hot, ff_cold | extracted core |
| boundary_stress (own), codes 7 to 48, bank switches included | at most 1.45 V | 1.367 V | ff_cold | extracted core |
| tail_step_error (own), settled | at most 0.1 LSB | 0.091 LSB | ss_hot | extracted core |
| model_steps (own), model's steps at 7/8, 15/16, 31/32, 47/48 against the macro's | at most 0.05 LSB | 0.015 LSB | ss_hot | model against extracted core |
| tuning_drift (own) | at most 50 ppm | 36.0 ppm | ff_cold | extracted core |
| agreement_drift (own) | at most 50 ppm | 36.0 ppm | ff_cold | extracted core |
| phase_noise_drift (own) | at most 50 ppm | 17.9 ppm | ss_hot | extracted core |
| model_drift (own), the model's pair runs | at most 50 ppm | 8.19 ppm | ss_cold | extracted pair, schematic loads |
| tie_distance (own), LU.b | at most 20 um | 6.01 um | | drawn GDS |
| wide_space (own), margin | at least 0 um | 0.13 um | | drawn GDS |
| bank_q (own), every bit on | at least 40 | 55.2 | ss_hot | extracted bank |
| bank_stress (own) | at most 1.45 V | 1.334 V | ff_hot | extracted bank |
| bank_recovery (own), release and code steps, every bit at once | at most 100 ns | 81.6 ns | ss_cold | extracted bank |
| bank_recovery_drift (own), settled references | at most 0.01 LSB | 0.0054 LSB | ff_hot | extracted bank |
| buffer_swing (own), 2.8 GHz | at least 0.3 V peak | 0.411 V | ff_hot | schematic buffer |
| divider_ratio (own), 2.8 GHz | 3.99 to 4.01 | 4.000 | all | schematic divider |
| tail_settle (own), released into the pair, buffer on the reference node | at most 30 ns | 20.4 ns | ss_hot | extracted tail and pair, schematic buffer |
| tail_mismatch (own), 6 samples, sigma/mean | at most 2% | 0.77% | tt | extracted tail |
| tail_top_mismatch (own), 6 samples | at most 3.0 mA | 2.763 mA | ff_cold | extracted tail |
| tail_bottom_mismatch (own), 6 samples | at least 1.85 mA | 2.502 mA | ss_hot | extracted tail |
| bank_step_mismatch (own), 6 samples | at least 0.5 LSB | 0.831 LSB | tt | extracted bank |
| divider_mismatch (own), 6 samples | 3.99 to 4.01 | 5.0 in one sample (missed after three attempts, doc/attempts; listed) | ss_cold | schematic divider |
| buffer_mismatch (own), 6 samples | at least 0.3 V peak | 0.417 V | ss_hot | schematic buffer |

The table below gives the main figures at each corner from the same run.

| Corner | Seed (uV) | Wake-up (ns) | f code 0 (GHz) | f code 63 (GHz) | Amplitude at codes 0, 63 (V) | Phase noise (dBc/Hz) | Step error (LSB) | Calibrated error (MHz) | Agreement (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 48.6 | 21.6 | 2.632 | 2.226 | 0.922, 0.929 | -120.6 | 0.061 | 3.86 | 0.041 |
| ss_hot | 48.7 | 30.2 | 2.567 | 2.146 | 0.796, 0.745 | -119.9 | 0.091 | 4.29 | 0.048 |
| ss_cold | 49.0 | 25.4 | 2.571 | 2.156 | 1.018, 1.002 | -121.9 | 0.079 | 4.30 | 0.051 |
| ff_hot | 48.3 | 19.3 | 2.696 | 2.304 | 0.810, 0.830 | -118.5 | 0.037 | 3.53 | 0.051 |
| ff_cold | 48.6 | 16.3 | 2.698 | 2.307 | 0.999, 1.043 | -118.1 | 0.063 | 3.48 | 0.054 |

Against the run of b711f5b, which read its tuning and boundary figures after
a release (the boundary codes 40 to 60 ns after it) at 4 ps steps of Gear's
method, the settled figures moved: the step
error at ss_hot went from 0.115 to 0.094 LSB and the row is met, the amplitude
at ss_hot code 63 from 0.766 to 0.745 V, the frequencies up by 0.05 to 0.4%,
and the model's agreement from 0.07 to 0.32% to 0.04 to 0.05%. The
calibration error rose from 3.49 to 4.31 MHz, as the target is now placed on
ordinary steps as well (section 3).

pd_current has 0.025 uA of margin. The bench runs the macro (extracted core,
buffer, divider) and the routed logic in decks of their own and adds every
pin's current, each integrated over four whole ref_clk periods once the
search block's ground has settled: 0.999 uA for the macro and 0.976 uA for
the logic, with the last three periods at 1.9750, 1.9748 and 1.9746 uA and
0.32 nA of change at most when the window is shifted. The redrawn bank's bias
dividers moved the figure by 0.4 nA from the run of e76f98c (1.9746 uA).

The start-up bench sets the 50 uV seed as charge: a 25 ps current pulse across
the tank just before pd falls, of the tank's capacitance in power-down (from
an .ac run in the same deck) times 50 uV, with no current in the coil. It
reads 48.3 to 49.0 uV in the first carrier period. The seed then decays with
a time constant of about 1 ns while the tail discharges the 10 pF tail
capacitor that the pull-up holds at vdd in power-down, and growth at the
carrier's rate is first logged at 10.3 ns from 37 nV at tt, 8.5 ns from 0.27
and 0.35 uV at ff_hot and ff_cold, and 11.6 ns from 31 and 12 nV at ss_cold
and ss_hot. By then the seed has fallen at least 100-fold, so growth starts
from what is left of it and from the simulator's small residuals once the
pair has gain, not from the seed as set. With the bank's bias lines now
settling within the first tens of nanoseconds, growth is logged earlier than
in the run of e76f98c (17.5 and 18.2 ns at ss_cold and ss_hot), and the
wake-up moved by 0.07 to 0.19 ns. `make reltol` was last run at ss_hot on the
earlier bank: 30.45 ns against 30.39 ns at the bench's tolerance (0.2%). It
was not rerun on the redrawn bank.

The drawn blocks' own configurations passed whole in the same CI run:
signoff/pair.toml, signoff/tail.toml and signoff/bank.toml each ended in SIGNOFF
PASS with DRC and LVS passed. The four planted faults (tests/faults/) were
caught: the bank's substrate ties drawn under every fourth slot row fail
tie_distance (22.2 um), the buffer's load resistors typed 1.5 um long fail
buffer_swing (0.210 V at ff_hot), the logic keeping the nearer of its last two
trials in time fails logic_bench (10 of 19 cases), and bit 4 of the bank one
unit short fails calibrated_freq (7.27 MHz at ss_hot, three of five corners
over 6 MHz). These are the figures of the run of e76f98c, unchanged to the
digits given.

## 2. Phase noise

The phase-noise figure is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. The bench finds the code
nearest 2.44 GHz itself, starting from the typical ratio of the running to the
small-signal frequency, takes one steady run there (16 ns from the running
operating point with a charge kick, read in the last 4 ns), and weights the
.noise densities of the tank, of each pair device at 64 phases of the swing
and of the tail at twice the carrier by the impulse sensitivity function. It
adds two close-in terms: the tail's current noise at 1 MHz times the frequency
pushing df/dI_tail, measured from a second steady run with 0.2 mA more tail
current, as K^2 S/(2 fm^2), and the pair's noise at 1 MHz weighted by the mean
of its effective ISF. It leaves out supply noise, AM-to-PM paths other than the
pushing, and the buffer's and divider's noise beyond their load on the tank.
It steers the tail's noise into the tank as from a current source, though the
10 pF tail capacitor makes the tail node close to an RF ground, and it leaves
out the buffer's pushing through the shared reference; both are listed in
signoff/pending (phase_noise_steering).

The estimate takes the reference current as noiseless. Its noise reaches the
tail multiplied by the mirror ratio (48 at ff_cold and code 38, where the
extracted tail carries 2.41 mA from 50 uA) and the carrier through the pushing
of -11.41 MHz/mA, so a reference at the datasheet's maximum of 9.5 pA/rtHz at
1 MHz brings the estimate at ff_cold from -118.14 to -108.2 dBc/Hz. The ratio
is the extracted tail's DC current at the tail node's mean voltage in the
steady run (model and phase-noise benches at ff_cold, signoff sim on commit
8435cfc, whose phase-noise figures equal those of edae746).

The shares below come from the CI run of edae746, and doc/datasheet.rst plots
each term against offset.

| Term | tt, code 26 (dBc/Hz, share) | ff_cold, code 38 (dBc/Hz, share) |
|---|---|---|
| Tank (coil, bank, loads) | -126.9, 23% | -129.3, 8% |
| Pair, at the carrier | -132.4, 7% | -130.6, 6% |
| Tail at twice the carrier | -125.8, 30% | -126.7, 14% |
| Tail at 1 MHz through the pushing | -124.5, 40% | -119.5, 73% |
| Pair at 1 MHz through the ISF's mean | -183.6, 0% | -170.4, 0% |
| Total | -120.6 | -118.1 |
| Pushing df/dI_tail | -6.9 MHz/mA | -11.4 MHz/mA |
| Tail current noise at 1 MHz | 122 pA/rtHz | 131 pA/rtHz |

## 3. Model

model/baftank.sv is a real-number SystemVerilog model of the macro with the
macro's ports. Its frequency is f = 1 / (2 pi sqrt(L C)), with
C = C_coil + C_bank(code) + C_load + C_swing(code, I_tail) + C_offset. C_bank
is the bank with every bit off plus each set bit's capacitance, and C_load the
buffer's, divider's and wiring's load. C_swing is the pair's capacitance in
oscillation together with the loads' and bank's large-signal excess at that
swing. It runs in a line across each tail setting, from its first to its last
code, and is interpolated in tail current between settings, so the model
carries the frequency pushing at the tail steps. The amplitude is the
current-limited (2/pi) I_tail R_p, power-down stops the outputs, and they start
after the wake-up delay.

The model bench (baftank/model_bench.py), the agreement bench
(baftank/agreement.py) and the tuning bench take the parameters from block
runs at the same corner and mismatch sample (baftank/model_params.py), never
from whole-macro runs, as the table below lists.

| Parameter | Block run |
|---|---|
| Coil inductance, own capacitance and loss | .ac of the coil and its feed, 2.1 to 2.8 GHz, fitted to -1/(w L) + w C |
| Bank with every bit off, each bit | .ac of the extracted bank at 2.44 GHz, one bit at a time |
| Bank's large-signal excess | Sine drives at 0.6, 0.9 and 1.2 V peak against a 20 mV drive |
| Buffer, divider and wiring load | Sine drives at 0.6, 0.9 and 1.2 V peak, fundamental of the current |
| Bank and loads in common mode | .ac at twice the carrier, at every end code |
| Tail current at each code[5:3] | .dc of the extracted tail, 0.05 to 1.0 V at its output |
| C_swing at both ends of each setting | Pair and coil oscillating on the tail's DC curve, with the bank and loads as RC across the tank and in common mode, the tap decoupling and the bench's supply lines, 16 ns from a charge kick at 4 ps trapezoidal steps, read in the last 4 ns and refused above 50 ppm of drift |
| Wake-up delay | Tail release transient, then growth from the 50 uV seed at the pair's small-signal conductance |

The model bench lets the band-select logic calibrate the model in Icarus 76
times: once on the corner's own bank, with the target at 0.1 to 0.9 of the
trimmed steps 15/16, 31/32 and 47/48, and on the four largest ordinary steps
(one for each tail setting) at 0.1 to 0.9 and at 0.40 to 0.60 in steps of
0.02, where the count's one-count error decides between two codes.
At the placements within 1 MHz of the worst whose other code lies farther
from 2.44 GHz than the worst, the calibration is repeated with pd released
1/8 to 7/8 of a div4 period after the ref_clk edge, which moves the start of
every count against div4. cal_err_mhz is the worst of all runs, and a note
names it with its phase. A phase moves each count by at most one, so a
placement whose other code lies nearer than the worst can't raise the
figure. On the tt parameters of tests/cases/model_tt.params a scan of every
placement at 64 phases outside CI found the same worst as the bench's eight
(3.87 MHz at 52/53 and 0.58, phase 3/8). The phase shifts all six trials
together, while on silicon each trial's phase is its own; the worst over
independent phases is not computed. A denser
sweep at ss_hot outside CI, with every ordinary step at 0.40 to 0.60, found
4.37 MHz at 53/54 and 0.57, against the bench's 4.28 MHz there, so the
bench's figure can read about 0.1 MHz under the worst placement. The tuning
bench runs the same block runs and prints the model's steps at 7/8, 15/16,
31/32 and 47/48 beside the whole macro's (row model_steps). The agreement bench
compares the model with the whole macro at codes 0, 32 and 63, from steady runs
on the same step as every other frequency figure.

## 4. Band-select logic

logic/ holds the band-select logic in SystemVerilog. It counts div4 over 128
ref_clk cycles through a two-bit Johnson prescaler, one inverter deep at up to
700 MHz, and a ten-bit counter at a quarter of that rate. It runs a six-step
binary search from code[5] down and keeps the nearer of the last kept and the
last rejected trial. The logic is two blocks, each taken through the kit's
stock OpenROAD flow by `make logic` (baftank/logic_flow.py). bandsel_hold
stays powered in power-down and keeps the code, busy and cal_done, gates
ref_clk and synchronises the release. bandsel_search counts and searches from
a ground that a footer switch (circuits/logic_switch.sp) opens in power-down,
because as one block the logic leaked 3.14 uA at ff_hot. The hold block takes
the search block's requests through AND gates held by awake.

The logic_flow bench reads the routed results with one Liberty corner at a
time and a 5% derate. benches/logic_bench.sv checks the logic around the
model in 19 cases (final codes 0 and 3 modulo 4, both range ends, targets at
each tail step from both sides, pd during a search and after a finish,
cal_start with the release, reset in a count). benches/logic_reset.sv fails
on any unknown output after reset.

## 5. Layout

The core is drawn by layout/core.py with layout/tail.py and layout/bank.py,
from the kit's PCells placed one at a time; the three share the layer table,
the shape, via and substrate-tie helpers and the PCell calls of layout/kit.py. The scripts read the device sizes
and the instance lists from circuits/, so layout and schematic can't drift.
`make layout` writes build/layout/{pair,tail,bank}.gds, and `make core-plot`
regenerates the plot below (generated by layout/plot.py).

![Drawn core](doc/core_layout.png)

| Block | Matching | Area (um2) |
|---|---|---|
| pair | ABBA fingers three times, dummies at both ends, la and lb straps mirror images, ptap ring | 253 |
| tail | identical 4.5 by 1.5 um fingers in one array, reference diode at the centre, bits spread about it, dummies at the row ends | 15004 |
| bank | 10 by 10 slots, bit 5 on a checkerboard, bits 0 to 4 in pairs mirrored through the centre, dummy ring, la and lb mirror images; bit drivers, header and the bits' bias dividers in a row below | 36869 |

Each drawn block has its own configuration of kind analog (signoff/pair.toml,
signoff/tail.toml, signoff/bank.toml) with DRC, LVS and one row on the block
alone. Each bit's bias line is the tap of its own rhigh divider, driven by an
inverter from the header's gated supply. The dividers sit in one row right of
the drivers, their Thevenin resistance scaled to each bit's switch-node
capacitance, so every off line recovers within 82 ns of a release or a code
step at every corner (bank_recovery on the extracted bank; a shared 0.6 VDD
rail passed through a weak PMOS had taken about a microsecond). The bank is
simulated from Magic's netlist with the capacitance to its
static nets folded onto vss (baftank/reduce.py, every value kept), because the
unfolded netlist made a macro transient about four times slower. baftank/rules.py
measures the kit's LU.b and wide-line spacing rules on the three GDS files;
a wide line's parallel run is measured edge against facing edge along its whole
length, so it doesn't depend on how a polygon would be cut into rectangles.

## 6. Coil

The coil model is generated from tests/cases/coil_octagon.toml by
`python3 -m baftank.coil tests/cases/coil_octagon.toml -o circuits/coil.sp`.
Each segment's series resistance comes from a 2D filament solution of the
strip cross-sections, and the segments are coupled by K elements, so the model
holds for the differential mode and for the common mode through the tap. The
figures below are the generator's own, and its ngspice cross-check in
tests/test_coil.py agrees with them within 1%.

| Figure | Value |
|---|---|
| L_diff at 10 MHz | 4.082 nH |
| L_diff at 2.44 GHz, apparent | 4.173 nH |
| Q_diff at 2.44 GHz, 27 C | 10.00 (15.19 before the Q cap) |
| Q_diff at 2.44 GHz, 85 C | 8.22 |
| Series resistance factor for the Q cap of 10 | 1.536 |
| L_common, ct to la and lb tied, 10 MHz | 0.232 nH |
| Differential self-resonance | 16.4 GHz |

## 7. Set-up

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2
kit under $PDK_ROOT, KLayout's Python module (in $PYTHON_EXE) for the kit's
PCells, Magic and netgen as the sign-off command uses them, Icarus Verilog,
Yosys with its built-in read_slang, OpenROAD and the stock OpenROAD flow in
$FLOW_HOME with the platform ihp-sg13g2, Python 3.11 with numpy, scipy,
pytest, gdstk and matplotlib (requirements.txt), GNU make, and `signoff`, the
project's tested sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

The main job, the start-up bench of the whole macro at the typical corner (it
installs the Python packages, draws and extracts the core first):

    make startup

The tests:

    make test

`bash .ci/run` is what CI runs: it installs what is missing, draws and
extracts the core, takes the logic through the flow, rebuilds the coil model
and the sizing tables and checks them against the committed ones, runs the
tests, prints signoff/pending and
runs `signoff run` on each configuration in signoff/, and prints its wall and
CPU time. `make sim BENCH=tuning CORNER=ss_hot` runs one bench at one corner,
`make reltol` repeats the start-up bench with reltol tightened tenfold, `make
step-check` runs the whole macro at codes 0 and 63 on the common step and on
half of it, and `make crossings` runs the block benches at the crossings
recorded in doc/crossings.rst. `make mode-changes CASE=step_32_16
CORNER=ss_hot` runs the whole macro through a code step, a release or a
power-down re-entry and reads its frequency in 4 ns windows against the steady
run through the count window (doc/mode_changes.rst). A case takes 30
CPU-minutes or more, so these runs stay outside CI.

## 8. Run time

The run of .ci/run on a fresh clone of commit edae746, with an empty HOME on
8 cores and nothing else running, took 1958 s of wall time and printed 173.9
CPU-minutes (user 171.7, system 2.2) for itself and every child. That is over
the 150 CPU-minutes that CI's two hours allow on two cores, so ci_time is
listed in signoff/pending. The same machine ran commit 9fb76c5 in 164.8
CPU-minutes (1868 s), where another machine of this kind had printed 130.7,
so this machine runs the same work about a quarter slower. Against 9fb76c5 on
it, the bank's recovery bench added about 8 CPU-minutes and the model's phase
scan about 3, and KLU in the steady runs saved about 4. A later run on commit
4637c76, whose changes after edae746 are documents and a refactor of the
recovery bench's output, printed 170.9 CPU-minutes (1968 s) and a values.csv
identical to that of edae746.

The spec check of signoff/baftank.toml took 1126 s of wall time and its
planted faults 460 s. Each ngspice run uses one thread, so a bench's wall time
in its run folder (first command file to last output) stands near its CPU
time: the longest are tuning at 7.4 to 8.5 minutes a corner (ten codes),
pd_current at 9.3 minutes, agreement at 3.6 to 4.2, startup at 3.7 to 4.4,
the model at 2.5 to 3.2 for each corner and sample (eleven run folders), phase
noise at 1.6 to 2.2 and bank_recovery at 1.5 to 1.6. No bench takes 15 CPU-minutes
at any corner. The run was not repeated on a two-core machine.
