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

Review of the first cut and of the revised plan
-----------------------------------------------

The first transistor-level cut, the plan as revised after it, and the
threshold plan were each reviewed by reading, calculation and runs outside
the benches. The rows below give each finding with the fix that the design
now carries and its result. Results are from the CI run of commit 94c7117
(``bash .ci/run`` in a clean clone on 8 cores, 1,848 s), on the schematic with
the rectifier core simulated from its extracted layout, unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 22 20 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR-10
     - A gain half has no DC feedback, so after precharge it drifts to its own level (about 120 mV sigma from the replica at ss_cold) with a 5 to 9 us slow mode, through the search and after it.
     - fatal
     - Each half's NMOS gate takes its DC from a node f that divides its own output and vbn (15%), low-passed by C_f, so a DC loop of 14 dB holds every output at the replica level and settles in about 1 us while staying 21 to 26 dB down at the IF (C_f halved for the start-up). The gate ties stay on 0.4 to 0.6 us past precharge.
     - Project rows search_drift and quiet_drift (flag bench, whole channel, no tone, 3 corners x 4 samples, at most a quarter of the measured DAC step), drift rows of the drift bench (gain, rectifier and load alone, 3 corners x 4 samples), gain_saturation (least vds - vdsat of the eight gain devices, at least 125 mV, 4 samples) and gain_dc_stability (DC loop phase margin).
     - Met (CI run of 3a37c25). Whole channel, no tone, 3 corners x 4 samples: search_drift at most 0.11 steps, quiet_drift at most 0.16 steps. Drift bench: search 0.005 to 0.36 mV, hold 0.0003 to 0.055 mV, each under a quarter step. gain_saturation at least 665 mV; DC-loop phase margin 98.4 degrees at worst.
   * - DR-11
     - vgb is still charging the coupling and gate capacitance when precharge releases at ss_cold, so the rectifier gates start 9 mV short and the search starts low.
     - serious
     - A boost mirror adds 2.2 to 3.1 times ibias_rect to vgb for the first 0.15 to 0.22 us after enable, timed by an RC of kit parts and a kit buffer, and the reference starts from a kick on its start-up node. The rectifier gate network sits on its own bias vgb_s, split from vgb while the gain stage releases and joined to it again 0.45 to 0.75 us after precharge; the rectifier gate ties open 1.2 to 1.8 us after precharge, once the gain outputs have settled.
     - Locked row bias_settling (bias bench); the channel bench prints vdet minus the code-12 tap just before the search; search_drift.
     - Met as bias_settling (see DR-12). vdet minus tap12 just before the search: -0.12, -0.09 and -0.16 mV at tt, ss_cold and ff_hot (nominal, channel bench, CI run of 3a37c25), under a tenth of a step.
   * - DR-12
     - The bias bench missed d_rep, d_sig, the string top and the comparator's bias, and read each final value as the mean of the last 0.5 us of an 8 us record, so a slow tail read early. d_rep was parked at vdd.
     - serious
     - The bench probes 19 bias nodes over 16 us and the measurement takes each final value from three windows at the end, failing when the implied tail exceeds a tenth of the band. d_sig and d_rep are parked at vss behind a header, and vl is preset to tap12 at enable.
     - Locked row bias_settling; unit tests with a slow tail that must fail.
     - Met in the fourth attempt (design notes): 1.60, 1.73 and 1.52 us at tt, ss_cold and ff_hot, and 1.86 us at ss_cold with 1.98 V (project row bias_settling_slow_high_supply), CI run of 3a37c25. In scratch runs with mismatch at ss_cold one sample of four read 2.005 us (signoff/pending, bias_settling_mismatch).
   * - DR-13
     - The flag-window budget assumed n*V_T of 27 and 41 mV; the first cut has 32 and 50 mV, so one step of calibration error reached 8 dB.
     - serious
     - DAC steps of V_L/64 (16 units in parallel a step at 8 times the replica current), the no-signal level at tap12 and margin 4.
     - Flag rows at 3 corners x 4 samples and flag_window_db.
     - flag_window_db 5.84 dB (17.30 to 23.14 dBmV), met against 8 dB with 2.16 dB to spare. The 7.30 dB of an earlier run came from comparator decisions that the simulator's step made in one sample (design notes, Comparator threshold in the run differs from the search).
   * - DR-14
     - dac and code read 0 for the hold cycle, and stray phase encodings had no way out.
     - minor
     - dac and code show the saturated sum from the hold cycle on; any other encoding restarts at precharge.
     - Code traces of the channel bench (no cycle at 0 after the search); the logic bench's cases for the held code from the hold cycle and for encodings 6 and 7 put into the phase register.
     - Met: no cycle at code 0 in the channel records or in the logic bench; with encoding 6 in the run and 7 in the wait, precharge and the short rise at the next edge and a full calibration follows (logic bench cases 16 and 17).
   * - DR-15
     - The ripple bench held the comparator in reset and removed a fitted line, and the channel's final value came from the last three IF periods, so neither the kickback nor a slow tail was judged.
     - serious
     - The ripple bench clocks the comparator through the real DAC at code 16 for the last 3.5 us, after vdet is shown settled, and takes the peak-to-peak with nothing removed. Every final value comes from the settled-tail test.
     - Locked row ripple (3 corners x 2 amplitudes x 8 samples); channel settling; unit tests with a slow tail and a known ripple.
     - Met: ripple at most 1.95% over 48 runs with the comparator clocked; settling 4.36 us at worst with the final value shown settled.
   * - DR-16
     - The flag ramp started at 5 mV, vdet had not settled, and the detector's lag was a guessed constant.
     - serious
     - After 20 quiet microseconds the tone steps up in three 3 dB stairs (7, 5 and 5 us) from 2 to 3 dB under the corner's lowest expected level. The threshold is read from vdet at the deciding evaluation and the level from the static curve through the settled stairs, so the lag does not enter.
     - Unit test with a two-pole detector of known level (read back within 0.05 dB); flag rows.
     - Met: the unit tests read the known levels back within 0.05 dB; flag levels 17.30 to 23.14 dBmV over 3 corners x 4 samples.
   * - DR-17
     - CI took 2,739 s on 8 cores before the layout, model, flow and faults.
     - serious
     - A per-run time table; the quiet rows share the flag record; the ripple is clocked only for its last 3.5 us; faults aimed at short rows.
     - The wall time of .ci/run in the README.
     - Not met: 30 min 53 s on 8 cores and about 13,700 CPU seconds (README's time table); in signoff/pending (ci_time).
   * - DR-18
     - Clocking all 48 ripple runs would take about 8,500 CPU seconds.
     - serious
     - The comparator runs only for the last 3.5 us of each unclocked ripple run, in the same run and sample, so the kick is measured on the real vdet rather than bounded.
     - Locked row ripple; the per-run time table.
     - Met: a ripple run costs 53 s of CPU on average and 73 s at most (README time table).
   * - DR-19
     - Steps of R_u/2 at the replica current bring back taps of 108 to 167 kOhm.
     - serious
     - The string stays at 8 times the replica current with 16 R_u in parallel a step, taps 12.7 to 20.2 kOhm.
     - comp bench at code 16: decisions at plus and minus one and one third of a step, and the DAC's 15-step move to a quarter step.
     - Met: comp_plus_step, comp_minus_step, comp_high_input and comp_hold at every corner, kick 0.63 to 1.14 mV, 15-step move to a quarter step within 131 to 200 ns.
   * - DR-20
     - Margin 3 with V_L/64 steps tolerates only 0.82 step of error.
     - serious
     - Margin 4 in the channel, flag and noise benches.
     - Flag rows, flag_window_db, flag_level_below_20mv; noise_margin at code 16.
     - Met: highest flag level 23.15 dBmV; noise_margin at least 14.0 sigma at code 16.
   * - DR-21
     - Mirroring each signal unit's replica through the centre of a 4 x 4 array cannot put the signal group's centroid at the centre.
     - serious
     - Each unit is two fingers of W 15 um at positions mirrored through the centre of a 4 x 8 array, with a ring of dummies; the placement table is in the design notes.
     - signoff/wakdet_rect_core.toml: DRC (KLayout and Magic), LVS, extraction, and the signal-to-replica ratio row (3 corners x 8 samples).
     - Met: wakdet_rect_core.toml SIGNOFF PASS, signal-to-replica ratio 0.987 to 1.022 over 24 extracted runs.
   * - DR-22
     - With precharge high the floating outputs load vbp with about 5 pF, and holding vbn and vbp within 0.1 mV still leaves mV on the gain outputs.
     - minor
     - The replica loop's margin is shown with precharge high; the gate ties open after the outputs settle.
     - Project row cm_stability_precharge; search_drift.
     - Met: cm_stability_precharge at least 79.9 degrees; cm_stability at least 68.0 degrees.
   * - DR-23
     - A circuit fault aimed at model_agreement cannot fail it, because the model takes its parameters from the same circuit.
     - serious
     - The model-moving fault is aimed at a row with a fixed limit: both gain-stage feedback resistors drawn at half length (tests/faults/gain_feedback_half_length.patch).
     - The [[fault]] entry with fails = "spec:gain_to_gate".
     - Met: the faulty netlist gives a gain of 2.12 at tt, and the faults check passes.
   * - DR-24
     - busy chattered near the threshold, so its first rising edge read 0.2 to 0.4 us early, and at ff with 1.62 V busy was low at the end of the tone.
     - serious
     - Detection is the time after which busy stays high to the end of the tone, and a record that ends low fails. The logic lowers the DAC one step on the falling-edge sample that trips, releases it after 16 decisions that do not trip, and never drops below k0 + 1.
     - Project rows busy_single_rise (every corner and both supply ends); unit tests with a chattering record.
     - Met: one rising edge of busy at every corner and at the other supply end of each.
   * - DR-25
     - When hot the threshold in input terms grows with n*V_T, so a 20 mV tone settled only 2 to 3 mV above it.
     - fatal
     - The finer steps and margin 4 keep the highest flag level under 24 dBmV.
     - Project rows flag_level_below_20mv (3 corners x 4 samples) and flag_level_below_20mv_low_supply (ff, 1.62 V, 4 samples); whole-channel rows at the other supply end of every corner.
     - Met: flag_level_below_20mv at most 23.14 dBmV, and 23.27 dBmV at ff with 1.62 V.
   * - DR-26
     - The channel bench's step control decided comparator outcomes: tightened, the held code at the hot corner moved.
     - serious
     - The converge bench runs the search twice, at the channel bench's control and at xtrtol 1 with reltol 1e-4, and counts a differing decision unless vdet sat within a tenth of a step of its DAC output there.
     - Project rows search_converged at ff_hot and search_converged_mismatch in two samples at tt.
     - Met in all three runs. In tt sample 1 the held code had moved from 17 to 19 with a 1 ns step limit, because one step could cross the comparator's regeneration; the whole-channel clock now carries breakpoints 2 to 7 ns after each rising edge (design notes).
   * - DR-27
     - The hot end of the flag window is ff at 1.62 V, not ff_hot.
     - serious
     - The highest-flag-level row also runs at ff with 1.62 V.
     - flag_level_below_20mv_low_supply; gain_to_gate at the crossed corners (make crossings).
     - Met: ff at 1.62 V flags at most 23.27 dBmV, 0.13 dB over ff_hot's 23.14 dBmV and 0.73 dB under the 24 dBmV row. gain_to_gate holds at every crossed corner (make crossings).
   * - DR-28
     - Comparator noise alone can take half a fine step in 19% of calibrations, and no transient shows it.
     - serious
     - The search keeps a bit when at least three of its five settled decisions trip; the noise bench prints the flag level's spread estimated from .noise.
     - noise bench: margin_sigma (locked row noise_margin) and flag_noise_db.
     - Estimate from .noise: the flag level's 1-sigma spread is 0.31 dB at worst. No transient shows noise, so the vote is not exercised by noise in CI.
   * - DR-29
     - One step of hysteresis a cycle late does not give one edge; with margin 0 one trip latches busy, and at k0 = 0 the code wraps.
     - serious
     - The DAC drops from the falling-edge sample that trips, busy falls after 16 quiet decisions, and the drop never goes below k0 + 1, in 6-bit arithmetic.
     - busy_single_rise rows; the logic bench's cases for margins 0, 1 and 7, k0 = 0 and a noisy slow crossing.
     - Met for the flag and channel runs (one edge each) and in every case of the logic bench (logic_bench, 0 failures).
   * - DR-30
     - The bench table with the crossing rows passes the 14,400 CPU seconds of 30 minutes on 8 cores.
     - serious
     - Per-run time table in the README; the quiet rows share the flag records; a flag window per corner; the convergence check as one search-only command bench.
     - The per-run table and the wall time in the README.
     - The per-run time table is in the README: 13,700 CPU seconds and 30 min 53 s in the CI run of 94c7117; 36,100 CPU seconds and 78 min 30 s in the CI run of 3a37c25, most of the rise from a slower machine (README); in signoff/pending as ci_time.
   * - DR-31
     - The drift went on after calibration, so at ss_cold two samples raised busy with a 3.5 mV tone.
     - fatal
     - The DC loop of DR-10 and the late release of the rectifier gates.
     - Project rows quiet_busy and quiet_drift (no tone, 20 us after calibration, 3 corners x 4 samples).
     - Met: quiet_busy is 0 and quiet_drift at most 0.16 steps in all 12 runs.
   * - Crossed corners
     - The locked corners never pair the slow process with 1.98 V or 105 C, the fast process with 1.62 V or -40 C, or the passives against the devices, so a block could fail at a crossing unseen.
     - serious
     - Six crossed corners in signoff/crossings/wakdet_crossings.toml, which includes the main configuration, so every row of a bench is judged there; the whole-channel rows at the other supply ends (ss_cold at 1.98 V, ff_hot at 1.62 V, tt at both) are project rows in CI.
     - ``make crossings`` (short, gain_op, gain_loop, cm_loop, startup, bias, sweep, comp and noise at each crossed corner, nominal), doc/crossings.rst; the supply-end rows in CI.
     - ``make crossings`` on the circuits of 3a37c25: every row of the nine benches holds at all six crossed corners; bias_settling reads 1.16 to 1.99 us. Before the fourth bias attempt every row held except bias_settling (2.33 to 4.13 us), which missed at the locked corners too. At ss_cold with 1.98 V the replica loop then starved at start-up (design notes); the fix is kept as the project row bias_settling_slow_high_supply, 1.86 us in the CI run of 3a37c25, where the supply-end rows are also met (detection 1.10 to 1.70 us, one rise of busy).
   * - User documents
     - The README called enable low a power-down and allowed an unloaded vdet, and no document required enable low at power-up.
     - serious
     - Both now state the power-up rule, the biased comparator and the 0.5 pF load.
     - None
     - Documents only.
