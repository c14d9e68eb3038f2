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

Figures from the schematics (no block is drawn yet), each from the bench and corner
named, in the run of `make test` recorded below. Rows are those of the specification
as locked for this project; the project adds `vce_max` and `trim_range`.

| row | figure | limit | tt | slow_cold | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|---|---|
RESULTS_TABLE

Pending rows, with their best figures and reasons, are in signoff/pending and are
printed by every run.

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

CPU time of one run at tt, one ngspice thread, measured in the run of `make test`
recorded below.

| bench | circuit | minutes |
|---|---|---|
BENCH_TIMES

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
