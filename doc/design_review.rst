Design review
=============

The plan of the channel was reviewed by reading and calculation before any
circuit was drawn, and a second reading of the plan and the specification
added one case. Each row below gives the failing case that the review worked
through, its severity, the fix that the design carries (or the reason for
none), the test or run that covers it, and its result now. A project row is a
``[[spec]]`` entry of signoff/wakdet.toml that is not in the locked limits.
Every result is from the schematic with estimated wire loads, in the CI run
named under the table.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 22 20 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR-1
     - At 1.62 V and -40 C a self-biased inverter has no headroom: the slow pfet_01v8 threshold leaves no room for 20 uA at mid-supply, so the stage's trip point leaves vdd/2 and its gain collapses.
     - fatal
     - NMOS and PMOS gates coupled through cap_mim_m3_1 and biased apart from vbn and vbp; a replica half and an error amplifier set vbp so the replica sits at vdd/2.
     - gain_op bench (.op of cmbias and one gain half), project rows replica_error_high and replica_error_low; gain_loop bench, locked row gain_stability; range and function rows at ss_cold.
     - Met. At ss_cold a half carries 13.4 uA, vbp is 0.468 V, the output sits at 0.811 V and the replica is 1.9 mV from vdd/2; phase margin 76 degrees.
   * - DR-2
     - Current mismatch inside an I or Q pair leaves a term at the IF itself, which I/Q summing does not cancel; with 16 um2 units and one 1 us pole the worst of eight samples at ff_hot, 20 mV, was near 6% against 3%.
     - fatal
     - Two filter poles of about 0.8 us and rectifier units of 36 um2 (W 30, L 1.2).
     - ripple bench, locked row ripple (8 samples, 3 corners, 20 and 50 mV), with the IF, 2xIF and 4xIF lines of vdet printed beside it; project row ripple_clocked in the channel bench.
     - Met. Worst of 48 runs 0.76% (ss_cold, 20 mV); at ff_hot, 20 mV, the IF line is at most 0.10% of the step after the fitted line is removed. Clocked ripple in the channel bench at most 1.66% (ff_hot).
   * - DR-3
     - vgb came from one unit at I_B, which had to recharge four 1 pF coupling capacitors at enable: several microseconds of slewing, so the biases miss 2 us and the search starts on a low vdet.
     - fatal
     - Eight bias units at 8*I_B drive vgb; precharge switches bypass every gate resistor; precharge lasts 18 cycles (the plan's 8 proved too short) and the search starts at cycle 100.
     - bias bench from the enable-low state, probing vgb, the four rectifier gates, vbn, vbp and the four gain outputs, locked row bias_settling; the channel bench prints vdet minus the code-8 tap just before the search.
     - Not met at ss_cold: 2.57 us (1.91 us at ff_hot), in signoff/pending. vdet minus the code-8 tap before the search: -0.6 mV at tt, -6.2 mV (1.5 steps) at ss_cold, +0.5 mV at ff_hot.
   * - DR-4
     - A large input pair kicks about 100 fC per decision onto a DAC output of under 0.6 pF behind a 124 kOhm tap: the search ends at code 0.
     - fatal
     - 1 pF on the DAC output, taps under 40 kOhm (27 to 29 kOhm), eight cycles a search bit, and a continuous preamplifier in front of the StrongARM so that the kick lands on its load resistors instead of vdet.
     - comp bench with inp behind the det_load's own output network and inn through the real DAC: project rows comp_plus_step, comp_minus_step and comp_high_input, kickback printed; the channel bench prints the five search codes.
     - Met: decisions right at +1, -1, +0.3 and -0.3 step and with vdet at 1.05 V, at tt, ss_cold and ff_hot; kick on vdet 0.80, 0.62 and 1.10 mV per decision.Search codes 15, 7, 11, 9, 8 at every corner, held codes 11, 11 and 12 (tt, ss_cold, ff_hot).
   * - DR-5
     - A PMOS-input StrongARM pulls both outputs low in reset, which a NAND latch reads as both inputs set: cmp is then fixed whatever the decision.
     - fatal
     - SR latch of NOR gates; the logic samples cmp on the falling clock edge.
     - comp bench at 10 MHz, project row comp_hold (cmp keeps its value through the whole reset phase).
     - Met: held is 1 at tt, ss_cold and ff_hot.
   * - DR-6
     - The 2 kOhm source against res_high_po R_in and R_f, the high-pass corner, the signal-to-replica ratio and the loop gain all move the flag level the same way as V_T, for a window of 7.1 to 8.4 dB.
     - serious
     - R_in of 20 kOhm, a high-pass corner near 150 kHz, large strong-inversion fold mirrors.
     - gain_op bench, ac gain from the source EMF to a rectifier gate at three corners (project row gain_to_gate); flag bench, 3 corners x 4 samples, and the goal flag_window_db.
     - Gain 3.98, 4.11 and 3.81 (tt, ss_cold, ff_hot), 0.66 dB apart. Flag window not met: 10.6 dB (14.8 dBmV at ss_cold to 25.4 dBmV at ff_hot), in signoff/pending; within tt alone the four samples spread over 4.4 dB because the gain stage drifts after precharge (design notes).
   * - DR-7
     - A rectifier unit of W/L near 1 at ff_hot sits near moderate inversion, where conversion falls to about 0.3 of the I0 law and a 20 mV tone nears the flag level.
     - serious
     - Units of W/L 25 and 36 um2; margin code 3 in the channel, flag and noise benches.
     - sweep bench, project row conversion: the 20 mV step against the I0 law, with n*V_T taken from the 10 mV step; function row at ff_hot.
     - Met: 0.98 at tt, 0.83 at ss_cold, 1.00 at ff_hot; the function row holds at ff_hot (busy after 3.4 us).
   * - DR-8
     - The bench table summed to about 5,800 CPU seconds before the planted faults, which would have added 2,300 s or a 36-minute lane of their own.
     - serious
     - Faults are to be aimed at short rows (none is planted yet). The ripple and sweep benches hold the comparator in reset, which cut a ripple run from about four minutes to one; the clocked ripple is judged once a corner in the channel bench.
     - Wall time of the whole CI run, recorded in the README, with an estimate for 2 cores.
     - The whole CI run took 2,739 s on 8 cores, over the 30-minute aim; about 5.9 CPU-hours of simulation, so about three hours on 2 cores, over the 120-minute limit. The flag bench (12 runs of 43 us with the logic) and the ripple bench (48 runs) dominate. Not met.
   * - DR-9
     - With R_in near 2 kOhm a 200 Ohm short leaves 7 to 9% of a tone present during calibration, and a 50 mV tone at ss_cold raised the zero by about 0.9 step until the next enable.
     - minor
     - R_in of 20 kOhm.
     - channel_pre bench (the channel bench with the tone present from enable), project row tone_at_enable at 20 and 50 mV; held code compared with the channel bench, which calibrates with no tone.
     - Met: busy high after the guard at every corner and amplitude. Held codes with the tone present: 11 and 11 at tt, 10 and 11 at ss_cold, 12 and 12 at ff_hot (20 and 50 mV), against 11, 11 and 12 with no tone.
   * - R2-1
     - At ss_cold the input short's regular transmission gates have 0.81 V of gate drive against slow thresholds near 0.9 to 1 V, so they barely conduct. With a 15 mV tone present at enable the search then holds a code about 10 steps too high and busy never rises on an occupied channel, while both whole-channel benches applied their tones after calibration.
     - fatal
     - The short is sixteen nfet_01v8_lvt 5/0.15 and pfet_01v8_lvt 7/0.35 devices a side.
     - short bench, project row short_resistance (at most 200 Ohm at every corner); channel_pre bench, project row tone_at_enable (busy high after the guard with a 20 or 50 mV tone present from enable, every corner).
     - Met: 32, 141 and 21 Ohm (tt, ss_cold, ff_hot); busy rises after calibration with the tone present at every corner.

Results are from the CI run of commit 064caa7 (``bash .ci/run`` in a clean clone on 8 cores, 2,739 s).

