# Calibration runs

Each row is one run of the calibrate bench at tt (transistors, schematic), appended by
`make calibrate` through benches/record_calibration.py, failures included.

| date | commit | ratio_cal | level code | level at top | final code | first pass | second pass | end stop | minutes | result |
|---|---|---|---|---|---|---|---|---|---|---|
| 2026-12-20 00:24 | 0954ce2+changes | 0.9005 | none | none | 12 | 8 | 16 | 0 | 13.5 | met |
