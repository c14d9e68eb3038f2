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
ran `make test` and with it `signoff run` on signoff/loira.toml. That run ended SIGNOFF
FAIL: the calibration bench gave a ratio of 0.510 (see below), and one core_levels
mismatch sample lost its operating point under KLU, since fixed and rerun alone (16
values from 0.798 to 0.906). The loira_txcore rows come from `signoff run
signoff/txcore.toml` on the commit after that fix, which ended SIGNOFF PASS.
loira_txcore is simulated from its extracted layout (capacitance only) in every
whole-circuit bench, marked extracted; the other blocks are simulated from their
schematics. Rows are those of the specification as locked for this project; the
project adds the rows marked own. Pending rows, with their best figures and reasons,
are in signoff/pending and are printed by every run.

### Whole transmitter and its blocks

| row | figure | limit | tt | slow_cold | slow_hot | fast_cold | netlist | status |
|---|---|---|---|---|---|---|---|---|
| p11 | tx_levels.p11_dbm | at least -6 dBm | -1.97 | -1.44 | -0.75 | -0.62 | extracted | met |
| p11_max (own) | tx_levels.p11_dbm | at most +6 dBm | -1.97 | -1.44 | -0.75 | -0.62 | extracted | met |
| supp00 | tx_levels.supp00_db | at least 20 dB | 35.3 | 39.2 | 27.0 | 30.7 | extracted | met |
| vce_max (own) | tx_levels.vce_max_v | at most 1.6 V | 1.491 | 1.422 | 1.515 | 1.579 | extracted | met |
| trim_range (own) | tx_levels.ratio_raw | at least 0.7 | 0.888 | 0.969 | 0.994 | 0.877 | extracted | met |
| level_landing (own) | tx_levels.span10_mv | 62 to 80 mV | 77.0 | 73.7 | 74.0 | 241.6 | extracted | pending (fast_cold) |
| level_top (own) | tx_levels.level_top | 0 | 0 | 0 | 0 | 0 | extracted | met |
| eye_step | link.step_min_mv | at least 8 mV | 10.7 | -16.3 | 11.5 | -120.4 | extracted | pending (slow_cold, fast_cold) |
| power | link.power_mw | at most 140 mW, tt | 96.7 | | | | extracted | met |
| det_rise | det_step.rise_ps | at most 45 ps | 49.8 | 62.7 | 68.4 | 54.5 | extracted | pending |
| det_residue | det_step.residue_db | at least 20 dB | 41.7 | 46.2 | 47.1 | 46.0 | extracted | met |
| det_law | det_law.law_error_db | -0.5 to +0.5 dB | -0.33 | -0.41 | -3.99 | -1.63 | extracted | pending (slow_hot, fast_cold) |
| pa_stability | pa_sp.mu_min | at least 1 | 1.265 | 1.248 | 1.302 | 1.237 | schematic | met |
| startup | startup.bias_error_pct | at most 5% | 0.004 | 0.080 | 0.012 | 0.001 | schematic | met |
| calibration | calibrate.ratio_cal | at least 0.75, tt | 0.510 | | | | extracted | pending |
| trim_offset (own) | sampler_offset.trim_offset_mv | -2 to +2 mV | -0.12 | -1.08 | -0.12 | -0.38 | schematic | met |
| level_offset (own) | sampler_offset.level_offset_mv | -2 to +2 mV | -0.04 | -3.62 | -3.07 | 1.26 | schematic | pending (slow corners) |
| cmp_errors (own) | cmp_decide.wrong | 0 | 0 | 7 | 7 | 0 | schematic | pending (slow corners) |
| core_supp00 | core_levels.supp00_db | at least 20 dB | 35.5 | 39.6 | 25.6 | 31.0 | extracted | met |
| core_ratio (own) | core_levels.ratio_raw | at least 0.7 | 0.870 | 0.937 | 0.948 | 0.850 | extracted | met |

The calibration bench at tt ended with level code 0, where the code-10 span is 47 mV
against vspan's 77 mV, and with both trim passes at an end stop (codes 0 and 1). In a rerun
of the first 11 ns the comparator inputs sat near 0.7 V, against 0.3 V in
sampler_offset, and held V10 stayed 54 to 80 mV above held V00 plus vspan at every
level code, so the comparator cleared every bit. The sampler's restore in the closed
loop is the open fault; the first cut's calibration met 0.9005.

### Mismatch, 16 fixed-seed samples at tt

| row | figure | limit | least | greatest | status |
|---|---|---|---|---|---|
| core_ratio_mc (own) | core_levels.ratio_raw | at least 0.7 | 0.798 | 0.906 | met |
| trim_offset_mc (own) | sampler_offset.trim_offset_mv | -2 to +2 mV | -6.24 | +4.37 | pending |
| level_offset_mc (own) | sampler_offset.level_offset_mv | -2 to +2 mV | -4.90 | +3.49 | pending |

### Level loop

Each whole-circuit bench runs the level search on transistors at its corner first
(benches/level_search.py): five static runs at code 10 with the code forced through
sel, each bit kept while the code-10 span stays below vspan, decided on vdet. The
four benches landed on the same codes.

| corner | level code | code-10 span at the search, mV | vspan, mV | code-10 and 00-to-11 span in mission mode, mV | RFOUT at code 11, dBm |
|---|---|---|---|---|---|
| tt | 4 | 77.0 | 77.3 | 85.3 and 198.4 | -1.97 |
| slow_cold | 11 | 73.7 | 77.2 | 93.5 and 198.4 | -1.44 |
| slow_hot | 24 | 74.0 | 76.8 | 85.4 and 179.3 | -0.75 |
| fast_cold | 0 | 241.6 | 77.7 | 165.7 and 277.3 | -0.62 |

The search forces the code through sel, as the logic does, and the drivers' forced
path gives a code 10 about 0.6 dB below the mission path's, so the mission-mode spans
come out 11 to 27% above the landed one. At fast_cold the chain's gain at level code 0
is still three times too high (doc/design_notes.md, Level loop).

### Drawn core

loira_txcore: DRC with no violation, LVS match (138 devices and 23 ports), 0.59 mm x 0.25 mm
(144,610 um2), 1904 fF of extracted wiring. The planted layout fault
(tests/faults/layout_npn_pins_swapped.patch) is caught by LVS and the planted circuit
fault (tests/faults/lsb_middle_cap.patch) by core_ratio.

### Crossed corners

Each block's shortest bench ran once by hand at three crossings beyond the locked
corners (tests/cases/crossed.toml): fast_hot_low (ff, bcs passives, 105 C, -5%
supplies), slow_hot_bcs (ss transistors with bcs passives, 105 C, -5%) and
fast_cold_wcs (ff transistors with wcs passives, -40 C, +5%).

| bench | fast_hot_low | slow_hot_bcs | fast_cold_wcs |
|---|---|---|---|
| bias_block vspan_mv | 76.9 | 78.5 | 76.2 |
| startup bias_error_pct | 0.0007 | 0.0027 | 0.0062 |
| det_block rise_ps, residue_db | 17.7, 43.6 | 21.1, 44.0 | 20.1, 54.0 |
| core_levels supp00_db, ratio_raw | 31.3, 0.872 | 20.0, 0.949 | 41.7, 0.948 |
| pa_sp mu_min | 1.283 | 1.283 | 0.949 at 134 GHz, code 31 |
| pa_gain level_range_db | 17.6 | 16.1 | 18.0 |
| sampler_offset trim, level, mV | -0.11, 2.10 | -0.12, -0.35 | -0.12, -0.06 |
| cmp_decide wrong | 0 | 7 | 0 |

The amplifier's mu below 1 at fast_cold_wcs and the level-mode offset at fast_hot_low
are listed in signoff/pending; the comparator at slow_hot_bcs fails as at slow_hot.
core_supp00 at slow_hot_bcs sits at its 20 dB limit. The core_levels runs at the
crossings used the core before Vbb was lowered by about 70 mV.

## Bench run times

Wall time of each run in the final CI run on 8 cores, with up to 8 runs at once, one
ngspice thread a run; summed, they stand for the CPU time. Each whole-circuit bench
includes its level search.

| bench | circuit | minutes at tt | runs | minutes in all |
|---|---|---|---|---|
| tx_levels | level search, then loira_top at four static codes | 8.0 | 4 | 31.6 |
| link | level search, then loira_top, 44 symbols at 10 Gbaud | 10.4 | 4 | 42.5 |
| det_step | level search, then loira_top, step from 00 to 11 | 6.0 | 4 | 24.3 |
| det_law | level search, loira_top at 00 and 11, loira_det at four levels | 8.6 | 4 | 33.5 |
| core_levels | extracted loira_txcore with loira_lo and the amplifier's input | 0.9 | 16 | 15.0 |
| sampler_offset | loira_sampler and loira_cmp, both searches | 0.5 | 20 | 11.4 |
| startup | loira_top, three ramp orders | 1.5 | 4 | 6.2 |
| pa_sp | loira_pa, S-parameters | 0.2 | 4 | 0.9 |
| cmp_decide | loira_cmp on held inputs | 0.2 | 4 | 0.6 |
| calibrate | loira_top with loira_cal in d_cosim, 59 ns | 96 | 1 | 96 |

The final CI run took 260 CPU minutes and 96 minutes of wall time on 8 cores, well over
the 150 CPU minutes that a CI run may use, and the calibration bench alone 96 against
40 (doc/design_notes.md, Open).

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
