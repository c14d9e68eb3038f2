# Loira datasheet

Loira is a PAM-4 RF-DAC transmitter macro for 140 GHz in IHP SG13G2. It takes a
0 dBm carrier and two CML data bits and drives four amplitude levels into 50 ohm.
At start-up it first sets its amplifier's gain so that the detected span meets a
reference, then trims its LSB level so that the three amplitude steps are equal.

## Supplies and conditions

| supply | nominal | use |
|---|---|---|
| vcc25 | 2.5 V +-5% | stacked core and its Vbb network |
| vcc15 | 1.5 V +-5% | drivers, reference, amplifier, detector |
| vdd | 1.2 V +-5% | trim DACs, drivers' preamplifiers, sampler, comparator, logic |

Temperature -40 to 105 C. Figures are in the README, with the bench and corner of each.

## Ports of loira_top

| port | direction | level |
|---|---|---|
| lo | in | carrier, 0 dBm at 140 GHz from 50 ohm |
| d1p, d1n, d0p, d0n | in | CML data, 600 mVppd at 1.2 V common mode with 20 ps 20-80% edges, 50 ohm to vdd on chip |
| sel | in | 1 while the start-up logic forces codes and uses the sampler |
| frc1, frc0 | in | forced code while sel is 1 |
| clamp | in | restores the sampler's DC level; high during reset |
| s00, s11, s01 | in | sampler track controls for codes 00 and 11; the sampler leaves s01 unused and tracks code 01 on C01 whenever neither s00 nor s11 is high |
| swp | in | swaps the comparator inputs in the second pass |
| lvl | in | high through the level pass: the comparator sees held code 10 against held code 00 plus vspan |
| cclk | in | comparator strobe, high for one cycle |
| l4 to l0 | in | amplifier level code, 1.2 V CMOS; each code raises the gain by up to 0.7 dB |
| t4 to t0 | in | LSB trim code, 1.2 V CMOS |
| q | out | comparator decision, held by an SR latch |
| rfout | out | 50 ohm single-ended, DC blocked |
| vdet | out | detector output for test |
| vcc25, vcc15, vdd, gnd | supply | |

The start-up logic, loira_cal, drives sel to cclk, the level code and the trim, and reads q.

## Start-up logic

| port | direction | meaning |
|---|---|---|
| clk | in | up to 1 GHz |
| rst_n | in | asynchronous reset, active low |
| cmp | in | q of the comparator |
| sel, frc1, frc0, clamp, s00, s11, s01, swp, lvl, cclk | out | as above |
| level[4:0] | out | 16 at reset, the code under trial in the level pass, then frozen |
| trim[4:0] | out | 16 at the start of each trim pass and the final mean afterwards |
| done | out | the search has finished |
| endstop | out | a trim pass ended at code 0 or 31, so the swap no longer cancels the offset |
| level_top | out | the level pass ended at code 31, so the span is out of the loop's reach |
| code_first[4:0], code_second[4:0] | out | the code each trim pass found |

The level pass comes first. Each of its five bits, MSB first, takes three cycles: code
00 while s00 tracks, code 10 while s11 tracks, and a compare cycle with lvl high, in
which the bit is cleared if held V10 is above held V00 plus vspan. Code 10 is the MSB
alone, which the trim never moves, and vspan is 4/9 of the wanted 00-to-11 span, since
code 11 is 1.5 times code 10 in amplitude once trimmed. The level code is then frozen.

Each trim bit takes four cycles: code 00 while s00 tracks, code 11 while s11 tracks,
code 01 while C01 tracks, and a compare cycle with code 01 held while cclk strobes.
The second pass repeats the search with swp high and the decision inverted, and the
final code is the rounded mean of both. The sequence takes 55 cycles a trial. The
parameter TRIALS repeats each comparison and decides by majority. It is 511 by
default, from the detector's noise in det_noise, which makes the search about 28 us
long at 1 GHz; the noiseless transistor runs use 1.

The codes are held until the next search, so the output level follows the
amplifier's gain over temperature. Codes found at slow_cold can leave RFOUT at code
11 below the specification's -6 dBm at slow_hot. Take rst_n low to run the search
again after the temperature has moved.
