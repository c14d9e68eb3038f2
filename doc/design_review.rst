Design review
=============

The plan was reviewed before design began, and again by a second reading once the
first cut was drawn up. Each fault below was shown by a failing case worked by hand;
the table keeps the case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the data switch on, the middle node sees only a few fF, so the upper
       device is a cascode at 140 GHz. At tt a 1 mA unit gives 59 to 254 uA of
       carrier at code 11 against 76 uA at code 00.
     - high
     - Every middle node is AC-grounded by a cap_cmim of about 2 gm/omega
       (216 fF at 1.75 mA), so the upper device is a common-emitter
       transconductor and the amplitude follows the unit current.
     - tx_levels (p11, supp00) at every corner; link shows the turn-off tail.
   * - DR2
     - Without neutralization the Cbc feedthrough leaves code 00 only about
       20 dB down at slow_hot, 30 to 60 degrees off the wanted phasor.
     - high
     - A lattice LC balun gives LO-, and each unit has a 2.1 fF cap_cmim with
       150 ohm in series from LO- to its collector; the resistor copies the lag of
       the base resistance. Units are Nx = 1 at 1.75 mA.
     - tx_levels supp00 at four corners; model leakage phasor (not built yet).
   * - DR3
     - An emitter follower after the balun does not fit on vcc15: 2 mA in
       400 ohm leaves its base at 0.7 V at tt, and at slow_cold its Vbe caps vdet
       at 0.49 V.
     - high
     - No emitter follower on vcc15. The sampler buffers vdet with an sg13_lv
       source follower on vdd, whose offset and gain are common to all three
       levels.
     - det_step and det_law at slow_cold.
   * - DR4
     - With a fixed tap and fixed bias the detected span is 48 mV at slow_hot
       (smallest step 5.3 mV) while the law error at fast_cold is 0.53 dB.
     - high
     - PTAT unit current from a delta-Vbe reference with start-up (loira_bias);
       tap sized for x at most 1.2 at fast_cold; baseband gain between balun and
       replica.
     - det_law at fast_cold, link at slow_hot, startup at every corner.
   * - DR5
     - Each balun device carries about 2/x more carrier than step, plus the
       second harmonic, so the residue at slow_hot was 11.6 to 19.7 dB.
     - high
     - Two low-pass poles with omega tau near 5 at 140 GHz after at least 10 dB
       of balun cancellation; the 01 level is held on its own capacitor.
     - det_step residue_db at every corner.
   * - DR6
     - The level-spacing budget was taken on powers and left out code 00; on
       amplitudes, leakage and law error cost two to three times more.
     - medium
     - Budget on amplitudes with the phasor equations; supp00 designed to 30 dB,
       compression to 0.2 dB, det_law prints the sign of the law error.
     - model bench at every corner and over 16 mismatch samples (not built yet).
   * - DR7
     - With a 40 ps chain rise about 3% of the previous symbol remains at
       mid-symbol, and a 00 after an 11 shrinks the 00 to 01 opening to 9 mV.
     - medium
     - Span of at least 140 mV at slow_hot; the 40-symbol pattern holds all
       twelve transitions.
     - link step_min_mv at every corner.
   * - DR8
     - V11 is resampled at every trial code, so V01 - Vth travels two thirds of
       the 01 travel; with a 1 mV offset at slow_hot the passes end at codes 0
       and 12.
     - medium
     - Trim spans +-30% of the LSB in 5 bits; comparator input devices of
       12 um2; the logic flags a pass that ends at code 0 or 31.
     - calibrate prints both pass codes and the end-stop flag; comparator
       offset run with mismatch (not built yet).
   * - DR9
     - Charge injection, kickback and the shared node's parasitics move Vth the
       same way in both passes, which the swap cannot cancel.
     - medium
     - Track switches scaled with their capacitors so each level takes the same
       injected voltage; the model adds the measured threshold shift.
     - model threshold_shift (not built yet); calibrate at tt.
   * - Second review, 1
     - The detector's noise makes single-shot trim decisions several times worse
       than budgeted. The det_noise run gives 1.9 to 3.1 mV rms a sample over the
       corners (2.4 mV at tt) in the 0.25 to 1.6 GHz band that the samples of one
       bit do not share, against about 0.4 mV of V01 - Vth a trim code at tt.
     - medium
     - The logic decides each bit by majority over TRIALS comparisons, 127 by
       default from that run, which takes the search to about 5 us; the
       noiseless transistor run uses 1. The model is to print its worst ratio
       over many noise seeds.
     - det_noise (estimate from .noise); model noise seeds (not built yet).
   * - Second review, 2
     - With Vbb at 1.6 V the upper devices see 1.8 V Vce at code 11, above the
       card's 1.6 V, at every corner.
     - high
     - A resistor in series with the two Vbb diodes lifts Vbb to about 2.05 V.
     - tx_levels prints vce_max_v, held to 1.6 V by the project's own row.
   * - DR10
     - The first cut's RFOUT at code 11 ran from -3.9 dBm at slow_hot to +9.8 dBm
       at fast_cold, because the amplifier's gain follows the npn13G2's fT, so no
       fixed tap gave eye_step at slow_hot and det_law at fast_cold.
     - high
     - An output level loop: at start-up the logic sets the amplifier's gain with
       a 5-bit level code until the detected code-10 span meets a reference, then
       trims the LSB.
     - tx_levels, link, det_step and det_law run the level search on transistors
       at their corner first; own rows level_landing and level_top.
   * - DR11
     - A stage bias raises the gain only a little at slow_hot, where the stages
       already run near peak fT, so the search would stop at the top code.
     - high
     - The drive is built in and the code only lowers the gain. The carrier
       network gives the units more swing (LO+ from 65 to 135 mV), stage 1 is
       neutralized, and the level code acts through sg13_lv shunts at the core
       output and at stage 1's base, which take carrier current ahead of the
       amplifier while both stages keep their bias.
     - level_top at every corner in tx_levels, with the code printed beside it;
       pa_gain level_range_db.
   * - DR12
     - Lowering the output stage's bias compresses code 11.
     - high
     - The output stage keeps a fixed bias; only the drive into stage 1 moves.
     - pa_gain prints the compression at the codes where the loop lands (0.06 dB
       at tt), run by hand at the four corners and not in CI; p11 and supp00 in
       tx_levels on the whole circuit at every corner.
   * - DR13
     - A PTAT span reference leaves the slow corners short of eye_step.
     - high
     - vspan is flat over temperature, from a PTAT and a Vbe-derived current in
       one rppd.
     - level_landing at every corner; link step_min_mv at every corner; bias_block
       prints vspan_mv.
   * - DR14
     - The trim moves code 11, so a level set on code 11 before the trim lands
       off after it.
     - medium
     - The level pass runs on code 10, the MSB alone, against 4/9 of the wanted
       00-to-11 span; the sampler holds V10 on s11 and adds vspan on C00's plate.
     - calibrate prints the span at the final codes beside the level code; own
       rows level_offset and level_offset_mc bound the sampler's level-mode offset.
   * - DR15
     - A level DAC linear in current gives steps of several dB at the bottom.
     - medium
     - loira_leveldac drives the shunts' gates with an exponential and a linear
       part, so the gain moves by a near constant ratio a code.
     - pa_gain prints level_range_db and level_step_max_db (18.1 dB and 0.67 dB at
       tt), run by hand at the four corners and not in CI; the range falls to 16.5
       to 17.2 dB at the other corners, which leaves fast_cold out of reach
       (level_landing, pending).
   * - DR16
     - Codes found at slow_cold (level 12) and held at slow_hot give RFOUT at code
       11 of -6.37 dBm.
     - medium
     - The datasheet asks for a new search after the temperature moves.
     - loira_top in mission mode at slow_hot, run by hand.
