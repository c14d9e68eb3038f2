# Design notes

Each entry is a failure met while the first cut was built, with its cause and the fix.
Figures name the bench and corner that gave them; all are from schematics.

## Core and carrier

- **LO+ sagged as units turned on.** With a 9 ohm pad source, LO+ fell 8% from code 00
  to code 11, because an on unit loads the base node with about three times the
  conductance of an off one. The code-11 step came out 16% short. We gave each unit a
  twin on the complementary data whose collector goes to a dump load that copies the
  amplifier input, so the base node always sees three units on and three off. LO+ now
  moves 0.6% over the codes.
- **Neutralization left 10 degrees of phase.** The Cbc feedthrough lags LO+ by the base
  resistance, so a plain capacitor from LO- cancelled it only to 31 dB. A 150 ohm rppd
  in series with each 2.1 fF cap_cmim copies the lag; with ideal LO drives the residue
  fell from 37 uA to 8 uA.
- **The lattice balun could not carry the core's capacitance at its design point.** The
  six bases present 57 fF, more than the 33 fF shunt arm of a 50 ohm lattice. We moved
  the arm reactance to 18 ohm and swamped both outputs with a few ohms of rsil, then
  trimmed the LO- arm for the least code-00 output at tt and slow_hot together.
- **The core compressed on a high load.** Each unit that turns on adds about 0.3 mS of
  real conductance at the collectors, so into 115 ohm the code-11 level was 7% short
  of three LSB steps (tx_levels tt, ratio_raw 0.896). The amplifier input now presents
  47 ohm; ratio_raw is 0.95 at tt.
- **Vbb from two diodes overstressed the upper devices.** With the plan's network the
  upper Vce reached 1.71 V at tt and 1.74 V at fast_cold (tx_levels on that network).
  A resistor in series with the diodes lifts Vbb to about 2.05 V; the highest Vce is
  now 1.50 V at tt and 1.56 V at fast_cold.
- **Kick capacitors did not speed the units.** Capacitors from the complementary data
  into each middle node moved it the right way at each edge, but they loaded the
  drivers with 100 fF and the detected rise grew from 55 to 59 ps (det_step tt). They
  were removed; the middle-node capacitor went from 216 to 183 fF instead.
- **The unit's turn-off tail is long.** After a unit turns off its current falls as
  I/(1 + I t/(C VT)) with a time constant near 5 ps, so 2.5% of it remains 200 ps
  later. The link eye is sampled at the middle of the detected symbol, which lies the
  mean of the rise latency (118 ps) and the fall latency (67 ps) after the input's.

- **The swamped LO+ node burned the drive that slow_hot needs.** The first cut held
  LO+ at 65 mV with a 6.2 ohm swamp beside the bases. With the swamp at 25 ohm and
  the lattice arms at about 42 ohm, LO+ reaches 135 mV and RFOUT at code 11 rises by
  4.4 to 4.9 dB at every corner with the amplifier at its old bias (a transistor
  sweep of the core and amplifier at tt, slow_hot and fast_cold).
- **The bases' real part moves threefold over the corners.** A large-signal
  measurement of the LO+ node at 130 mV gave 6.5 mS at fast_cold, 14 mS at tt and
  22.5 mS at slow_hot. Unswamped, that moved both LO+ and the balun's phase, so the
  25 ohm swamp stays.
- **The code-00 leakage turned 15 degrees at slow_hot.** With the CML low level only
  0.34 V below the high level at 105 C, the off data switch leaked tens of uA, and its
  upper device fed that current by conducting at the carrier peaks. That in-phase
  current moved the leakage phasor from 108 to 123 degrees against LO+, away from what
  the neutralization cancels. 260 ohm CML loads widen the swing to 0.43 V there, and
  the leakage phase now lies within 105 to 109 degrees at every corner.
- **The lattice's LO- followed the rsil load, not the leakage.** The LO-/LO+ ratio
  that cancels the leakage stays within 6% and 4 degrees over the four corners, while
  the lattice's ratio moved from 0.70 to 1.20 of its typical value, because its LO-
  rode on a cap_cmim times a 6 ohm rsil load. A series-C, shunt-L LO+ arm and a
  series-L, shunt-C LO- arm with an rppd load move it a third as much, and code 00
  now lies 30 to 38 dB below code 11 on the extracted core at the four corners
  (core_levels).
- **The neutralization lagged 21 degrees on the extracted core.** The joint between
  each cap and its resistor carries 1.1 to 1.3 fF to ground, and with 120 ohm in
  series it lagged too much. 59 ohm, the shortest rppd, fixes it.
- **The collectors fed current back into LO- through the neutralizing caps.** At code
  00 the dump drove LO- with about 29 mS of LO+, turning 16 degrees at slow_hot. The
  smallest caps (2.2 fF) with LO- near 100 mV halve the effect.
- **LO+ and the output shared 1.1 fF of channel wiring.** A ground track now runs
  between them, and 0.32 fF remain inside the units.
- **The hardest crossed corner needs 1.36 times the typical LO-/LO+ ratio.** With ss
  transistors and bcs passives the upper devices' Cbc rises while the cap_cmim falls,
  which no passive network follows; code 00 sits 26 to 28 dB down there. An off
  npn13G2's base-collector junction in place of each cap_cmim would track it.

## Drivers and trim

- **The CML mux did not fit on 1.5 V.** A stacked select pair left no headroom under an
  output that swings down to 0.45 V. The output pair now works as a triode switch whose
  tail sits below the output low level, and the data and forced pairs share a
  preamplifier on vdd.
- **Partial steering would have shifted the high level.** An output pair driven by the
  raw 300 mV input leaves 2% of its tail in the off side, which pulls the unit current
  down by 10%. The preamplifier's 500 mV swing leaves 0.16%, and in both modes the
  output pair sees the same levels.
- **The lvl node was too slow for the trim.** A 17:1 hv PMOS mirror from 250 uA put
  4 pF on lvl, a 3.6 ns time constant. The DAC now carries 1 mA at mid code into four
  hv units, so a new code settles within the two cycles the search leaves it.
- **The forced bit crawled through the drawn driver at slow_hot.** On the extracted
  core the two inverters that drive the forced pair took 0.2 ns each to pull their
  gates and wires through a volt (2 um nmos at ss, 105 C and 1.14 V), so code 10 reached
  vdet about 0.5 ns after its edge and the level search's short runs saw no span. The
  inverters are now four times wider.
- **Fewer fingers broke the latch-up rule.** To cut the extracted core's device count
  (every finger becomes a device, and the whole-circuit runs slowed 2.5 times) we drew
  the hub, level and bias-feed mirrors with 50 um fingers, and DRC found their far
  ends more than 20 um from the only well tie (LU.a). Each tall hv PMOS now has a tie
  above its gates as well as below, with fingers of 25 to 34 um.
- **Tall nmos fingers need a substrate tie at both ends.** LU.b allows 20 um from any
  part of N+ Activ to a substrate tie. The driver's tail nmos have 32 and 40 um
  fingers, and a tie below alone leaves their upper parts out of reach. The kit's deck
  flags only a shape that no tie reaches anywhere, so it does not see this. Every MOS
  with fingers over 18 um has a tie above its gates as well as below, and a unit test
  measures each part of N+ Activ against the rule.
- **The forced pair loaded the outputs.** Two output pairs put 40 fF of drain on each
  switch base and the driver edge took 45 ps. Moving the forced pair into the
  preamplifier cut the edge to 32 ps.

## Detector and sampler

- **The sampler's follower could not take vdet.** An sg13_lv source follower needs
  about 0.8 V at its gate, while vdet sits at 0.83 V at tt and lower at other corners.
  vdet now reaches the follower through 2 pF, and during reset a clamp sets the
  follower's gate from a replica so its output sits 0.2 V above ground at code 00.
- **The sampler slowed the link.** With the clamp closed, vdet carried the restore
  node; with it open, the follower's gate. The detected rise was 73 ps and then 49 ps
  (det_step tt). A switch now disconnects the sampler whenever sel is low; the rise is
  37 ps at tt.
- **det_law was dominated by solver error at the lowest level.** Code 00 moves vdet by
  about 70 uV, and with vntol at 1e-10 the run left 13 uV of error, 0.8 dB of false law
  error (det_law tt). vntol is now 1e-12. At these tolerances loira_bias's start-up
  loop and the sampler's floating hold capacitors stop the operating point, so det_law
  feeds the detector a PTAT current scaled by the rppd sheet resistance and loads vdet
  with the idle sampler's switch capacitance.

- **The first detector's span spread 7 dB over the corners and was too small.** Its
  resistor tails made the gain pair's current follow headroom and Vbe, and the balun's
  conversion fell as 1/T. The tails are now PTAT mirrors off the bias diode, the
  balun load is half rsil, and two baseband stages with shunt peaking raise the span
  at +1 dBm from 31 to 155 mV (first cut) to 256 to 321 mV (det_block, four corners).
- **An all-rsil balun load made slow_hot slow.** It held the span within 0.6 dB, but
  its +3100 ppm/K and wcs corner put 390 ohm on the balun node at slow_hot, and the
  detector alone rose in 43 ps there (det_block). Half rppd, an Nx=1 first pair and
  1.4 nH of peaking bring slow_hot to 29 ps. A 450 ohm tap (650 ohm before) takes more
  of RFOUT and returns the conversion that the smaller pair gave up.
- **The sampler's coupling plate floated in mission mode.** That stopped Newton at the
  tight tolerances of det_law. A small switch now parks the plate at ground while
  sel and clamp are low.
- **The detector's noise grew with its gain.** det_noise (an estimate from .noise) gives
  6.4 mV rms a sample at tt against 2.4 mV before, so the logic now votes over 511
  comparisons a bit.

- **The detector's residue was marginal at slow_hot.** With the sampler switched out of
  vdet the carrier residue fell to 19.95 dB there (det_step). A 10 fF cap_cmim on the
  balun output and its replica makes the first of the two low-pass poles; the residue
  is 23.5 dB at slow_hot and the rise 41.6 ps at tt.

- Mirror tails for the detector's gain pair saturated at slow_hot (0.12 V across them),
  and their base current moved the shared bias node. The tails are resistors.
- Balun devices at low current density compressed the rectified current (-0.6 dB at
  fast_cold with Nx = 2). They are Nx = 1 at about 0.55 mA.
- Too little DC drop at the gain pair's output compressed it by 0.9 dB at fast_cold;
  a divider load keeps its Vce at 0.36 V or more.
- An Nx = 2 gain pair put enough Miller load on the balun output to slow the rise to
  30 to 38 ps in the block bench; Nx = 1 halves it.

- **vdet's output device set the detector's rise.** Its Nx = 2 base-collector
  capacitance, forward-biased by about 0.48 V and multiplied by the output stage's
  gain, loaded first_minus, so that side of stage 1 lagged the other by about 10 ps at
  tt and more at slow_hot. Stage 2 now uses Nx = 1 devices, whose emitter resistance
  takes the place of most of the bridge (37 to 12 ohm), and the peaking is retuned
  (2.2 nH on first_minus, 1.2 nH on first_plus, 1 nH at the output). The detector's
  own rise went from 22.5 to 15.9 ps at tt and from 33.6 to 20.0 ps at slow_hot at the
  same current, within 1.1 dB of the old conversion (det_block), and det_step's rise
  from 52.4 to 42.6 ps at tt and from 69.7 to 58.4 ps at slow_hot. A small current
  step into the balun output now overshoots by 5% in det_block; the transmitter's own
  edge removes it in det_step.
- **The restore charged a parked plate.** In mission mode the coupling capacitor's
  input plate was parked at ground, and the clamp in reset, 2 and 4 um switches into
  2 pF, charged it only part way in the calibrate bench's 1 ns of reset. When sel then
  joined the plate to vdet, the follower's gate rose by the rest, the comparator
  inputs sat near 0.7 V instead of 0.3 V, and the level pass cleared every bit
  (calibrate, tt, ratio_cal 0.510). sampler_offset starts with the plate on vdet and
  never saw it. A 120 kohm rhigh now holds the plate at vdet's DC level in mission
  mode. The first 5.5 ns of the sequence put the comparator inputs at 0.31 V at code
  00 (calibrate deck cut short, tt).
- **The sampler's follower had a gain of 0.63.** Its current sink sat in triode at
  0.17 V with 4.3 mS, so the held levels came out at 0.63 of vdet while vspan joined
  after the follower, and the level trip landed at 93 mV of span against a vspan of
  77 mV (sampler_offset, tt). The follower output now sits at 0.3 V, and the part of
  C00 on the span plate matches the follower's gain; the trip lands 0.4 mV below vspan.
- **The threshold carried the track switches' charge.** In the trim mode the
  threshold was held while C01 was still live, and the s00 and s11 switches left
  -7.9 mV on it. A dummy switch now takes that charge back; the trim offset is
  -0.12 mV at tt.
- **The span lift's timing set the level-mode offset.** A weak inverter on the delayed
  s00 edge lifted the plate about 0.15 ns later at the slow corners than at the fast
  ones, and its low and high switches overlapped on every edge, which pulled vspan
  down by 16 mV through the bias block's output. The comparator's resistor-loaded
  preamplifier still held the resulting step between its inputs at the strobe, so the
  level offset was -3.5 mV at slow_cold and -3.0 mV at slow_hot (sampler_offset). The
  high switch now closes on nor(s00, s00late) and s00 itself grounds the plate, so the
  switches never overlap and a 7.5 kohm resistor into 45 fF sets the delay. The level
  offset is -0.82 to +0.19 mV at the locked corners and +1.73 mV at fast_hot_low.
- **A comparator without offset storage is fast but not matched.** The lean design
  (two resistor-loaded pmos stages and an nmos StrongARM, 34 MOS) spreads about 2.7 mV
  sigma through the sampler over 16 samples, and its latch inputs near 0.63 V decide
  in 1.4 ns at slow_cold, past the compare cycle (cmp_decide wrong = 7). The first
  redesign, with offset storage on 0.94 V latch inputs, decided in 0.68 ns there but
  took 86 MOS, which with the 79 of the old sampler made two fifths of the MOS in a
  whole-circuit run.

- **No lean comparator met speed and offset together.** Two more designs of 32 and 36
  MOS decided within 0.82 ns at every corner, but without the 0.3 ns strobe delay they
  decided while the sampler's inputs and the preamplifier were still settling from the
  11 cycle, which left trim offsets of 4 to 10 mV at the slow corners. With the delay
  the slow corners decide too late. Over 16 samples the comparator, not the sampler,
  sets the spread (sampler alone 0.3 mV sigma, comparator 1.3 mV sigma at its input,
  about 2.1 mV at vdet a mV). Meeting 2 mV at 3 sigma needs either offset storage or
  about 200 um2 an input device. At slow_hot the sampler's plate lift (5 kohm into
  40 fF) still moves the level-mode input 0.45 ns after the strobe.

## Amplifier

- mu fell to about 1 below the band, because the DC block alone leaves the output
  lossless there. A pad-return inductor with 2.2 ohm to ground fixed it.
- A conjugate interstage lost about half the power, since it needs a network Q near 7
  between 400 and 8 ohm. The interstage is now low impedance.
- At peak-fT density the amplifier compressed 0.37 dB at +5 dBm. Both stages now run
  at 1.2 to 1.6 mA per emitter, giving 0.12 dB.
- Stability rested on inductor loss (mu 0.2 at 75 GHz with Q 30 at fast_cold). Kit
  resistors in the base returns take that dip. Near the band mu still rests on the
  inductors' loss, and at Q 30 fast_cold falls to 0.98 at 140 GHz (pa_sp with every
  inductor's series resistance halved, run by hand).
- **mu fell below 1 where ff transistors meet wcs passives.** At -40 C and +5% supplies
  the 10% larger MIM capacitors put the 62 fF interstage capacitor where mu fell to
  0.95 at 134 GHz at level code 31 (pa_sp, fast_cold_wcs in the crossed corners). The
  resistor corner played no part. Each loss element we tried gave about 0.3 of mu per
  dB of gain at tt, so the capacitor went to 57 fF instead, with no added loss. mu is
  1.12 there, the locked corners keep 1.24 or more, and the tt gain moves by under
  0.06 dB at every level code (pa_gain).

### Level loop

The level search on the extracted core lands the code-10 span at 70.8 mV with level
code 4 at tt, 74.0 mV with code 12 at slow_cold and 73.7 mV with code 25 at slow_hot
(tx_levels, CI run of c5cf471). At fast_cold even code 0 leaves 211 mV, almost three times
vspan, and the detector sits against its headroom. From slow_hot at code 25 to
fast_cold at code 0 the chain's gain spreads about 20 dB, against the 14 dB the plan
allowed, and five bits at the plan's largest step of 0.7 dB reach 21.7 dB at most.
Three attempts at the range, each from pa_gain:

- **Stage 1's base feed.** An exponential step on the base feed gave 21 dB at tt, but
  steps up to 0.84 dB and 2.6 dB of expansion at code 16, because at 140 GHz the
  stage's input swing goes as one over its current, so a smaller current compresses
  less. Stage 1 also could not settle within a cycle after a code change.
- **Shunts ahead of stage 1.** sg13_lv shunts at the core output and at stage 1's base
  take carrier current while both stages keep their bias, so compression stays under
  0.1 dB in the landing window at tt. A gate drive from an exponential and a linear
  part gave 18.2 dB at tt with steps of 0.15 to 0.69 dB, and 16.4 dB at slow_cold.
- **A leaner level DAC.** Driving each steering pair's high side from the 1.2 V bit and
  the low side through one hv inverter cut the DAC from 73 to 53 MOS and kept 18.3 dB at
  tt, but the range is 16.5, 16.6 and 17.2 dB at slow_cold, slow_hot and fast_cold,
  because the shunts need 14% to 27% more gate drive per code at the cold corners
  than a PTAT unit current gives.

The range and the fast_cold landing stay open. The fix we expect is a gate drive that
follows the shunts' own conductance, for instance a replica shunt held in a loop,
together with less spread in the chain itself.

- A new level code settles within 0.1% of its vlevel step in 2.0 ns (leveldac_settle,
  tt), past the 1 ns cycle. The level pass samples code 10 two cycles after the code
  changes, so its decision sees the code settled; the tail comes from the steering
  gates' charge on tails of 3 to 50 uA and from the grow mirror's 0.5 pF at 40 uA.
- At slow_hot, pa_gain's fixed tt drive into the codes where slow_hot lands (21 to 31,
  shunts off) compresses code 11 by 0.46 dB. The whole-circuit benches drive the
  amplifier from the extracted core instead; their compression is part of ratio_raw.
- **Codes found cold miss the output row hot.** The search sets the gain at the
  temperature where it runs, and the logic then holds its codes. At a fixed level code
  the chain's gain falls from cold to hot, which the search makes up with level code 25
  at slow_hot against 12 at slow_cold (tx_levels, CI run of c5cf471). With slow_cold's codes
  held (level 12, trim 9) and the chip at slow_hot, RFOUT at code 11 was -6.37 dBm
  against -6 dBm, and -5.86 dBm at level 13. That run was loira_top in mission mode
  with the extracted core, the carrier at 0 dBm and the data at 600 mVppd from 50 ohm,
  RFOUT into 50 ohm and trapezoidal integration at 0.2 ps, made by hand and not in CI.
  No circuit change is made. The datasheet asks for a new search once the temperature
  has moved.

## Reference

- At slow_cold the operating point of the whole transmitter converges only through
  ngspice's transient fallback at a reltol of 1e-4. In the start-up bench that ended
  in the reference's zero-current state and a false error of 2.5e14%; the bench runs
  at a reltol of 1e-3, which the 5% limit allows. The other benches' fallbacks end in
  the running state.

- The start-up device first fed only 4 uA, and the 5 to 10 pF of mirror gates, dragged
  up by the 1 us ramp, held the core off until the end of the ramp. A 4/2 um device
  feeding 15 to 20 uA starts the core at about 1.2 V.

## Calibration sequence

- **The strobe could not share a cycle with the next bit.** Every cycle of a bit
  writes one of the three hold capacitors, so a comparison at the start of the next
  bit's 00 cycle raced the 00 sample. The search uses a fourth, compare cycle per bit,
  with code 01 held so no sampled node moves, which makes 40 cycles for both passes.

- **One comparison a bit is far too noisy.** The det_noise run (an estimate from
  .noise) gives 2.4 mV rms a sample at tt in the band that the three samples of a bit
  do not share, while one trim code moves V01 - Vth by about 0.4 mV. The logic now
  decides each bit by majority over TRIALS comparisons, 127 by default.

- **The calibration bench stalled at its first time point.** With the level code and
  the level-at-top flag, the logic's one output vector grew to 33 bits, and ngspice's
  Icarus bridge then never left time zero. The pass codes now have a vector of their
  own, so neither passes 32 bits.

- **The trim passes land low.** With the sampler's restore mended, the calibration at
  tt lands the level code at 4 or 5, where the search gives 3 or 4, and both trim passes
  at code 10 with no end stop (calibrate, ratio_cal 0.738 with 1 ns final slots). Static mission runs want a code near 16
  (ratio_raw 0.888 at 16 and 0.784 at 10, static runs at level code 4). The held 01
  level carries the MSB units' turn-off tail from the 11 cycle before it. RFOUT at
  code 01 falls by 10% over the 01 cycle, and the held (V01 - V00)/(V11 - V00) reads
  0.135 at trim code 16 where the amplitudes give 0.098. After its switch opens, a
  unit's middle-node capacitor keeps the top device on, so its current falls as
  I/(1 + I t/(C VT)), and the detector's own tail adds to it. We expect to mend it with
  a path that discharges the middle node as the switch opens, or with a settle cycle
  ahead of the 01 cycle.
- **The level pass sees the amplifier warm up.** The kit's npn13G2 model carries
  self-heating with a thermal time constant of about 5 ns (Nx = 1), and stage 1's
  current follows its base voltage, so after a level code change the gain creeps for
  several cycles. The first bit's code-10 level rose 20% over the 1.8 ns after it was
  forced (a calibration deck cut short at 5.5 ns, tt). The static runs of the level
  search start from the operating point, which holds the thermal state of their code.

## Layout

- **Two layout builds at once could break each other.** The kit's PCell library writes
  each module it preprocesses to one fixed name in the temporary folder and deletes it
  once loaded. signoff builds the core for its two planted faults at the same time, and
  in the CI run of c6ab881 one build found rfcmim_code_pre.py already gone and failed.
  Eight KLayout starts at once with the kit's library, eight times over (run by hand),
  failed 9 times in 64 with a shared /tmp and none in 64 with a folder each. The layout
  script now gives KLayout a temporary folder inside its own build folder.

## Benches

- **The calibration bench measured unsettled levels.** It held each final code for
  0.5 ns after done, and the units' turn-off tails and the drivers' return from the
  forced path left ratio_cal at 0.704, where static runs at the same codes give 0.784.
  Each final code now holds for 1 ns.

- **Gear integration damped the carrier.** At a 0.3 ps step, gear lowered the detected
  code-10 step of the whole transmitter by 15% against 0.15 ps and left a slow creep
  that looked like self-heating, so the level search and the static runs disagreed by
  1.5 dB. Trapezoidal integration at 0.3 ps lands within 3% of the step at 0.15 ps and
  settles in 150 ps, so the whole-circuit benches now use it at 0.3 ps, at half the
  cost. At 0.45 ps it lost 12%.
- **The level search's short runs saw no span.** Its first form switched from code 00
  to code 10 within a 500 ps run, and the forced bit reached vdet only after the run
  had ended (see the forced-bit note above). Each level is now a static run of its
  own, and a run whose vdet is still moving by more than 5% of the span fails.
- **The level search ran every level twice.** At 150 ps vdet still held 5% to 11% of
  its step at tt, so every run went again for 500 ps. From three windows of three
  cycles the search now estimates what is left and adds it; at 250 ps the estimate
  lands within 0.4% of the 500 ps level (tx_levels, tt), and the search takes 1.7
  minutes at tt instead of 4.5.
- **KLU slowed the short runs.** It takes about five times the Newton iterations of
  the default solver to find the whole transmitter's operating point, which outweighs
  its 10% gain in the transient. tx_levels' static codes ran in 104 s without it and
  in more than 250 s with it (tt). Only the calibration bench, with one operating
  point and 59 ns of transient, keeps it.
- **det_law read a solver offset as law error at slow_hot.** There the detector's runs
  pass only at a reltol of 1e-5, and such a run sits 0.49 mV above the operating
  point taken at 1e-6 even with no carrier, beside a code-00 step of 0.35 mV. The
  baseline was that operating point, so the code-00 step came out 2.4 times too large
  and the law error -3.94 dB (det_law, slow_hot). The baseline is now a run at zero
  amplitude with the same reltol and window as the levels, and all of them go again
  at the next looser reltol when one fails its first time step. With the detector's
  Nx = 1 output stage, slow_hot fails at 1e-5 too and runs at 1e-4, where the law
  error is -0.04 dB (det_law, slow_hot); tt gives -0.21 dB.
- **KLU lost one mismatch sample's operating point.** In core_levels, sample 5 at code
  11 failed its operating point with KLU at the Vbb stack's diodes and ran without
  it. The core bench now uses the default solver.
- **A singular matrix on the first Newton try failed the benches.** With KLU the
  whole-circuit operating point often meets one before gmin stepping completes. The
  benches now fail on it only where no stepping completes after it.

## Open

- **The output level spread 13.6 dB over the corners before the level loop.** Code 11
  at RFOUT ran from -3.9 dBm at slow_hot to +9.8 dBm at fast_cold (tx_levels, first
  cut), because the npn13G2's fT runs from 257 to 491 GHz. A 0.5 dB input pad, 15%
  more amplifier current, 10% more unit current, a PTAT amplifier bias and a reference
  fed from vcc25 each moved it by under 2 dB. The level loop now lands RFOUT at code 11
  between -1.9 and -0.2 dBm at every corner (tx_levels), but at fast_cold only at
  level code 0 and with the span still almost three times too large (see Level loop).
- **The detected rise is slow at the corners.** det_step gives 42.6 ps at tt on the
  extracted core, but 56.5 ps at slow_cold, 58.4 ps at slow_hot and 53.3 ps at
  fast_cold, against 45 ps. With the detector's own rise down to 13 to 20 ps, the
  drivers' edge (about 35 ps 10-90% on the drawn d1 wire) and the units' turn-on
  through their middle-node capacitors take most of it, and at slow_cold the symbols
  overlap at 10 Gbaud (link step_min_mv -15 mV). The rise also follows the data's own
  edge. With 30 ps 10-90% edges in place of the benches' 20 ps 20-80% (26.7 ps
  10-90%), det_step gave 44.1 ps at tt (run by hand), so the datasheet gives the edge
  with the data.
- **The balun self-heats.** After a 00-to-11 step the detected level creeps up 7.6% over
  12 ns, because the balun devices heat from the rectified current and the replica
  does not.
- **The whole-circuit benches cost more CPU than CI allows.** Every whole-circuit run
  costs about 66 s of CPU a simulated nanosecond at a 0.3 ps step, a third of it for
  the extracted core, whose 186 MOS fingers are each a device where its schematic has
  76. The level search now takes 1.7 minutes a bench and corner instead of 4.5, and the
  static runs half their time without KLU, but the calibration bench's 60.6 ns take
  about 68 minutes against 40 in the CI run of 14d0f9f, which took 188.4 CPU minutes.
  On the same benches the runs of 1a8949b, f77898d, c5cf471 and 793d1c6 took 152,
  170.5, 176.0 and 138.3 CPU minutes, and the run of 9d72855 took 90.6 with about 27
  minutes for the calibration bench, so the whole run is over 150 on all but the
  fastest machine.
- **The calibration's trim lands low.** The closed loop works since the sampler's
  plate holds vdet's DC level, but the trim passes end six codes below what static
  runs want (see Calibration sequence).
