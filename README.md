# Loira

Loira is a PAM-4 RF-DAC transmitter macro in IHP SG13G2 for a 140 GHz polymer-fiber
link. Two data bits switch three stacked npn13G2 pairs (MSB two units, LSB one) under
the carrier, a two-stage common-emitter amplifier drives 50 ohm, and a loopback power
detector with an 8:1 capacitor divider, a StrongARM comparator and a SystemVerilog
start-up logic first set the amplifier's gain with a 5-bit level code, so that the
detected code-10 span meets a flat reference, and then trim the LSB so that the three
amplitude steps are equal.

```
              vcc25                      vcc15                            50 ohm
LO 140 GHz --> loira_lo --LO+/LO- --> loira_rfdac --core--> loira_pa -----------+--> RFOUT
  0 dBm        pad, LC arms           M L M units            level shunts,      |
                                      and dump twins         2 CE stages        | tap
D1 -------> loira_cml (MSB) ---d1/d1b--^    ^                   ^ vlevel        v
D0 -------> loira_cml (LSB) ---d0/d0b-------+             loira_leveldac    loira_det --> vdet
              ^ lvl        ^ lvl                            ^ l[4:0]          |
        loira_trimdac  loira_trimdac (t[4:0])               |                 v
              ^ iref        ^ iref                          |            loira_sampler <- vspan
              +--------- loira_bias (PTAT, vspan) ----------+                 |
                                                                          loira_cmp
              loira_cal (SystemVerilog) <------------------- q --------------+
```

loira_txcore holds the two drivers, the two trim DACs and the core. It is drawn
(layout/txcore.py, the kit's PCells placed one at a time) and every whole-circuit bench
simulates its extracted netlist.

![loira_txcore layout](doc/txcore_layout.png)

## Results

Figures come from the last run of `.ci/run` on a clean clone with an empty HOME, which
ran `make test` and with it `signoff run` on signoff/loira.toml and
signoff/txcore.toml (commit 1a8949b). loira.toml ended SIGNOFF OPEN, with every miss
on the pending list, and txcore.toml ended SIGNOFF PASS. loira_txcore is simulated
from its extracted layout (capacitance only) in every whole-circuit bench, marked
extracted; the other blocks are simulated from their schematics. Rows are those of the
specification as locked for this project; the project adds the rows marked own.
Pending rows, with their best figures and reasons, are in signoff/pending and are
printed by every run.

### Whole transmitter and its blocks

| row | figure | limit | tt | slow_cold | slow_hot | fast_cold | netlist | status |
|---|---|---|---|---|---|---|---|---|
| p11 | tx_levels.p11_dbm | at least -6 dBm | -1.91 | -0.78 | -0.23 | -1.15 | extracted | met |
| p11_max (own) | tx_levels.p11_dbm | at most +6 dBm | -1.91 | -0.78 | -0.23 | -1.15 | extracted | met |
| supp00 | tx_levels.supp00_db | at least 20 dB | 35.3 | 39.2 | 26.9 | 30.7 | extracted | met |
| vce_max (own) | tx_levels.vce_max_v | at most 1.6 V | 1.491 | 1.422 | 1.515 | 1.579 | extracted | met |
| trim_range (own) | tx_levels.ratio_raw | at least 0.7 | 0.889 | 0.971 | 0.992 | 0.877 | extracted | met |
| level_landing (own) | tx_levels.span10_mv | 62 to 80 mV | 70.8 | 74.0 | 73.7 | 211.5 | extracted | pending (fast_cold) |
| level_top (own) | tx_levels.level_top | 0 | 0 | 0 | 0 | 0 | extracted | met |
| eye_step | link.step_min_mv | at least 8 mV | 10.1 | -15.1 | 14.8 | -109.4 | extracted | pending (slow_cold, fast_cold) |
| power | link.power_mw | at most 140 mW, tt | 96.7 | | | | extracted | met |
| det_rise | det_step.rise_ps | at most 45 ps | 42.6 | 56.5 | 58.4 | 53.3 | extracted | pending (all but tt) |
| det_residue | det_step.residue_db | at least 20 dB | 40.3 | 45.2 | 45.9 | 41.6 | extracted | met |
| det_law | det_law.law_error_db | -0.5 to +0.5 dB | -0.21 | -0.42 | -0.04 | -1.23 | extracted | pending (fast_cold) |
| pa_stability | pa_sp.mu_min | at least 1 | 1.265 | 1.248 | 1.302 | 1.237 | schematic | met |
| pa_stability_crossed (own) | pa_crossed.mu_min | at least 1, fast_cold with wcs passives | | | | 1.121 | schematic | met |
| startup | startup.bias_error_pct | at most 5% | 0.004 | 0.080 | 0.012 | 0.001 | schematic | met |
| calibration | calibrate.ratio_cal | at least 0.75, tt | 0.739 | | | | extracted | pending |
| trim_offset (own) | sampler_offset.trim_offset_mv | -2 to +2 mV | -0.12 | -0.96 | -0.12 | -0.12 | schematic | met |
| level_offset (own) | sampler_offset.level_offset_mv | -2 to +2 mV | -0.82 | -0.79 | -0.58 | 0.19 | schematic | met |
| level_offset_hot (own) | sampler_offset.level_offset_mv | -2 to +2 mV, fast_cold at 105 C and -5% supplies | | | | 1.73 | schematic | met |
| cmp_errors (own) | cmp_decide.wrong | 0 | 0 | 7 | 7 | 0 | schematic | pending (slow corners) |
| core_supp00 | core_levels.supp00_db | at least 20 dB | 35.5 | 39.6 | 25.6 | 31.0 | extracted | met |
| core_ratio (own) | core_levels.ratio_raw | at least 0.7 | 0.869 | 0.937 | 0.947 | 0.850 | extracted | met |

The det_law figure at slow_hot comes from the run at a reltol of 1e-4 that the bench
falls back on where the detector's first time step fails at 1e-5.

The calibration bench at tt runs the whole sequence with the logic in the loop. The
level pass lands at code 5 (the search gives 4), both trim passes end at code 10 with
no end stop, and RFOUT at code 11 is -1.99 dBm, with a 00-to-11 span of 178 mV and a
code-10 span of 84.7 mV at the final codes. The trim lands about six codes lower than
static runs want, because the held 01 level carries the MSB units' turn-off tail from
the 11 cycle before it, so ratio_cal is 0.739 against 0.75 (the first cut met 0.9005,
before the level loop). The same level sampled in the first and sixth trim cycles
moves the code-11 span by 2.1% and the 01 margin by 0.99 mV (self-heating bound).

### Mismatch, 16 fixed-seed samples at tt

| row | figure | limit | least | greatest | status |
|---|---|---|---|---|---|
| core_ratio_mc (own) | core_levels.ratio_raw | at least 0.7 | 0.798 | 0.906 | met |
| trim_offset_mc (own) | sampler_offset.trim_offset_mv | -2 to +2 mV | -2.13 | +3.63 | pending |
| level_offset_mc (own) | sampler_offset.level_offset_mv | -2 to +2 mV | -3.05 | +1.98 | pending |

### Level loop

Each whole-circuit bench runs the level search on transistors at its corner first
(benches/level_search.py): five static runs at code 10 with the code forced through
sel, each bit kept while the code-10 span stays below vspan, decided on vdet with the
settling estimated from the run's last cycles. The four benches landed on the same
codes.

| corner | level code | code-10 span at the search, mV | vspan, mV | code-10 and 00-to-11 span in mission mode, mV | RFOUT at code 11, dBm |
|---|---|---|---|---|---|
| tt | 4 | 70.8 | 77.3 | 78.2 and 182.7 | -1.91 |
| slow_cold | 12 | 74.0 | 77.2 | 93.7 and 198.0 | -0.78 |
| slow_hot | 25 | 73.7 | 76.8 | 84.1 and 175.6 | -0.23 |
| fast_cold | 0 | 211.5 | 77.7 | 140.3 and 256.1 | -1.15 |

The search forces the code through sel, as the logic does, and the drivers' forced
path gives a code 10 below the mission path's, so the mission-mode spans come out 10
to 27% above the landed one. At fast_cold the chain's gain at level code 0 is still
almost three times too high (doc/design_notes.md, Level loop).

### Drawn core

loira_txcore: DRC with no violation, LVS match (138 devices and 23 ports), 0.59 mm x 0.25 mm
(144,610 um2), 1904 fF of extracted wiring. The planted layout fault
(tests/faults/layout_npn_pins_swapped.patch) is caught by LVS and the planted circuit
fault (tests/faults/lsb_middle_cap.patch) by core_ratio.

### Crossed corners

Each block's shortest bench ran once by hand at three crossings beyond the locked
corners (tests/cases/crossed.toml): fast_hot_low (ff, bcs passives, 105 C, -5%
supplies), slow_hot_bcs (ss transistors with bcs passives, 105 C, -5%) and
fast_cold_wcs (ff transistors with wcs passives, -40 C, +5%). Two blocks failed there
and were mended, and each case is now a row of signoff/loira.toml: the amplifier's
mu at fast_cold_wcs (pa_stability_crossed, from fast_cold with the passives' wcs
models) and the sampler's level-mode offset at fast_hot_low (level_offset_hot, from
fast_cold at 105 C and -5% supplies). The comparator fails at slow_hot_bcs as it does
at slow_hot (cmp_errors, pending).

| bench | fast_hot_low | slow_hot_bcs | fast_cold_wcs |
|---|---|---|---|
| bias_block vspan_mv | 76.9 | 78.5 | 76.2 |
| startup bias_error_pct | 0.0007 | 0.0027 | 0.0062 |
| det_block rise_ps, residue_db | 17.7, 43.6 | 21.1, 44.0 | 20.1, 54.0 |
| core_levels supp00_db, ratio_raw | 31.3, 0.872 | 20.05, 0.947 | 41.7, 0.948 |
| pa_sp mu_min | 1.283 | 1.283 | 1.121 (0.949 before the interstage change) |
| pa_gain level_range_db | 17.6 | 16.1 | 18.0 |
| sampler_offset trim, level, mV | -0.12, 1.73 (-0.34, 2.04 before the plate change) | -0.12, -0.35 | -0.13, 0.00 |
| cmp_decide wrong | 0 | 7 | 0 |

The det_block, bias_block, startup and pa_gain figures at the crossings are from runs
before the detector's output stage went to Nx = 1 and the interstage capacitor to
57 fF; the sampler_offset figures at slow_hot_bcs and fast_cold_wcs are from the
sampler before its plate change, and core_levels at slow_hot_bcs is from the core with
the lowered Vbb.

## Bench run times

Wall time of each run in the CI run on 8 cores, with up to 8 runs at once, one
ngspice thread a run; summed, they stand for the CPU time. Each whole-circuit bench
includes its level search, which takes about 1.7 minutes at tt.

| bench | circuit | minutes at tt | runs | minutes in all |
|---|---|---|---|---|
| tx_levels | level search, then loira_top at four static codes | 3.2 | 4 | 13.3 |
| link | level search, then loira_top, 44 symbols at 10 Gbaud | 6.0 | 4 | 24.6 |
| det_step | level search, then loira_top, step from 00 to 11 | 2.3 | 4 | 10.0 |
| det_law | level search, loira_top at 00 and 11, loira_det at a baseline and four levels | 4.6 | 4 | 18.9 |
| core_levels | extracted loira_txcore with loira_lo and the amplifier's input | 0.6 | 20 | 12.5 |
| sampler_offset | loira_sampler and loira_cmp, both searches | 0.5 | 21 | 10.5 |
| startup | loira_top, three ramp orders | 1.4 | 4 | 5.1 |
| pa_sp and pa_crossed | loira_pa, S-parameters | 0.2 | 5 | 0.9 |
| cmp_decide | loira_cmp on held inputs | 0.1 | 4 | 0.6 |
| calibrate | loira_top with loira_cal in d_cosim, 60.6 ns | 51.6 | 1 | 51.6 |

The CI run took 152 CPU minutes (user and system time of every process, as `.ci/run`
prints it) and 53 minutes of wall time on 8 cores, just over the 150 CPU minutes that
a CI run may use, and the calibration bench alone took 51.6 against 40
(doc/design_notes.md, Open). The run before took 260 and 96. The level search's
shorter runs and the static runs without KLU gave most of the cut.

## Sign-off

The project needs the `signoff` command installed on the machine (read `signoff help`).
It runs every bench at the corners of signoff/loira.limits.toml and
signoff/txcore.limits.toml, plants the faults and judges each row; its last line is
the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which every run prints.

## Use

On a fresh machine two commands do everything:

| command | what it does |
|---|---|
| `make calibrate` | installs the Python packages, draws the core, and runs the start-up search on transistors at tt, appending the result to doc/calibration_runs.md |
| `make test` | the same set-up, the measurement tests, then `signoff run` on signoff/loira.toml and signoff/txcore.toml |

`make tables` rebuilds the fT and gm/ID sizing tables in build/tables. `.ci/run`
checks the tools and calls `make test`. The crossed corners run by hand with
`signoff sim tests/cases/crossed.toml BENCH --corner NAME --samples 0`.

## Repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block |
| layout | the generator of loira_txcore's layout and its snapshot |
| rtl | the start-up logic |
| benches | ngspice decks, their post steps, the level search and the shared measurements |
| sizing | the table generators |
| signoff | the configurations, the locked limits and the pending list |
| tests | measurement tests, cases (link pattern, crossed corners) and planted faults |
| doc | design review, design notes, datasheet, layout snapshot and the calibration record |
