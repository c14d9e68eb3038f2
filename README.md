# Loira

Loira is a PAM-4 RF-DAC transmitter macro in IHP SG13G2 for a 140 GHz polymer-fiber
link. Two data bits switch three stacked npn13G2 pairs (MSB two units, LSB one) under
the carrier, a two-stage common-emitter amplifier drives 50 ohm, and a loopback power
detector with an 8:1 capacitor divider, a StrongARM comparator and a SystemVerilog
start-up search trims the LSB so that the three amplitude steps are equal.

```
              vcc25                      vcc15                       50 ohm
LO 140 GHz --> loira_lo --LO+/LO- --> loira_rfdac --core--> loira_pa ------+--> RFOUT
  0 dBm        pad, lattice balun     M L M units           2 CE stages    |
                                      and their dump twins                 | tap
D1 -------> loira_cml (MSB) ---d1/d1b--^    ^                              v
D0 -------> loira_cml (LSB) ---d0/d0b-------+                   loira_det --> vdet
              ^ lvl        ^ lvl                                balun, replica,  |
        loira_trimdac  loira_trimdac (trim[4:0])                baseband gain    v
              ^ iref        ^ iref                                   loira_sampler
              +--------- loira_bias (PTAT) -------> detector          restore, 8C:1C, C01
                                                                         |
              loira_cal (SystemVerilog) <------------- q ------------ loira_cmp
```

## Results

Figures come from the schematics (no block is drawn yet), each from the bench and corner
named, in one run of `signoff run signoff/loira.toml`, the run that `make test` makes.
Rows are those of the specification as locked for this project; the project adds the
rows marked own.

| row | figure | limit | tt | slow_cold | slow_hot | fast_cold | bench | status |
|---|---|---|---|---|---|---|---|---|
| p11 | tx_levels.p11_dbm | at least -6 dBm | 4.03 | -1.11 | -3.87 | 9.75 | tx_levels | met |
| supp00 | tx_levels.supp00_db | at least 20 dB | 32.6 | 30.7 | 21.5 | 29.1 | tx_levels | met |
| calibration | calibrate.ratio_cal | at least 0.75, tt | 0.9005 |  |  |  | calibrate | met |
| eye_step | link.step_min_mv | at least 8 mV | 14.5 | 3.9 | 1.1 | 75.1 | link | pending |
| det_rise | det_step.rise_ps | at most 45 ps | 41.6 | 57.4 | 54.0 | 27.5 | det_step | pending |
| det_residue | det_step.residue_db | at least 20 dB | 32.4 | 30.1 | 23.5 | 42.5 | det_step | met |
| det_law | det_law.law_error_db | at most 0.5 dB | -0.13 | -0.07 | -0.02 | -2.42 | det_law | met as locked; see det_law_low |
| det_law_low (own) | det_law.law_error_db | at least -0.5 dB | -0.13 | -0.07 | -0.02 | -2.42 | det_law | pending |
| power | link.power_mw | at most 140 mW, tt | 81.8 |  |  |  | link | met |
| pa_stability | pa_sp.mu_min | at least 1 |  |  |  |  | pa_sp | pending (tool) |
| pa_mu (own) | pa_sp.mu_min | at least 1 | 1.265 | 1.248 | 1.302 | 1.237 | pa_sp | met |
| startup | startup.bias_error_pct | at most 5% | 0.0 | 0.0 | 0.0 | 0.0 | startup | met |
| vce_max (own) | tx_levels.vce_max_v | at most 1.6 V | 1.49 | 1.42 | 1.42 | 1.56 | tx_levels | met |
| trim_range (own) | tx_levels.ratio_raw | at least 0.7 | 0.952 | 0.973 | 0.978 | 0.838 | tx_levels | met |
| p11_stretch | tx_levels.p11_dbm | at least 0 dBm, tt | 4.03 |  |  |  | tx_levels | met (stretch) |
| supp00_stretch | tx_levels.supp00_db | at least 30 dB | 32.6 | 30.7 | 21.5 | 29.1 | tx_levels | missed (stretch) |

The calibration at tt chose code 12, from passes at 8 and 16 (no end stop). The model
rows (ratio_cal, ratio_cal_mc, model_agree), the logic's bench and flow rows, the
layout of loira_txcore and three of the four planted faults are not built yet. Pending
rows, with their best figures and reasons, are in signoff/pending and are printed by
every run. The locked det_law row bounds the signed figure from above, so the
detector's 2.4 dB of compression at fast_cold passes it; the own row det_law_low
holds the other side.

The main open fault is the spread of the output level over the corners, 13.6 dB at
code 11 from slow_hot to fast_cold, which comes from the npn13G2's fT and leaves the
detector with a 13 to 520 mV span; doc/design_notes.md has the analysis.

## Sign-off

The project needs the `signoff` command installed on the machine (read `signoff help`).
It runs every bench at the corners of signoff/loira.limits.toml, plants the faults and
judges each row; its last line is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Use

On a fresh machine two commands do everything:

| command | what it does |
|---|---|
| `make calibrate` | runs the start-up search on transistors at tt and appends the result to doc/calibration_runs.md |
| `make test` | runs the measurement tests, then `signoff run` on every configuration in signoff/ |

`make tables` rebuilds the fT and gm/ID sizing tables in build/tables. `.ci/run`
installs what the tests use and calls `make test`.

## Bench run times

CPU time of one run at tt with one ngspice thread, measured with `signoff sim` on
each bench alone.

| bench | circuit | minutes |
|---|---|---|
| tx_levels | loira_top, four static codes | 0.6 |
| link | loira_top, 46 symbols at 10 Gbaud | 3.2 |
| det_step | loira_top, step from 00 to 11 | 0.4 |
| det_law | loira_top at two codes, then loira_det at nine levels | 0.5 |
| pa_sp | loira_pa, S-parameters | under 0.1 |
| startup | loira_top, three ramp orders and the operating point | 0.2 |
| calibrate | loira_top with loira_cal in d_cosim | 13.5 |
| det_noise | loira_det, .noise | under 0.1 |

## Repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block |
| rtl | the start-up logic |
| benches | ngspice decks, their post steps and the shared measurements |
| sizing | the table generators |
| signoff | the configuration, the locked limits and the pending list |
| tests | measurement tests, cases and planted faults |
| doc | design review, design notes and the calibration record |
