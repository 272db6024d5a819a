Design notes
============

Each entry is a failure met while the first cut was designed, with its cause
and the fix that was kept. Figures are from the schematic, in runs of
``signoff sim`` at the corner named.

Gain stage and common-mode bias
-------------------------------

Self-biased inverter at ss_cold
   The plan's first gain stage had no headroom at 1.62 V and -40 C. The NMOS
   and PMOS gates are therefore coupled from the virtual ground through
   cap_mim_m3_1 and biased apart from vbn and vbp.

Coupling capacitors charged to the wrong voltage
   With switches only across the gate-bias resistors, the inverter ran open
   loop during precharge and its output railed. A charge error on C_n and C_p
   then decays only through the inverter's output conductance, with a time
   constant near 5 us. Low-threshold transmission gates now tie the virtual
   ground to the input and the output to the virtual ground while precharge
   is high.

Precharge switches at mid-supply
   Regular-threshold transmission gates measured 36 kOhm at ss_cold, where
   each device has only 0.81 V of gate drive. The switches are
   nfet_01v8_lvt 10/0.15 with pfet_01v8_lvt 10/0.35, about 1 kOhm.

Replica loop rang during precharge
   Precharge hangs the four PMOS coupling capacitors (1.4 pF) on vbp and moved
   the second pole below the crossover. A 21 kOhm resistor between the error
   amplifier output and the vbp pin keeps that load out of the loop.

vbn too slow
   The 1.5 uA ibias diode alone needed about 1 us to charge the NMOS coupling
   capacitors. A 3x booster mirror now drives the vbn diode.

Output common mode 20 mV off at the extremes
   The replica error was 1 mV, but the gain devices were four-finger devices
   against a one-finger replica. The gain devices are now four copies of the
   replica unit.

Gain at the rectifier gate only 2.9
   With R_f at 88 kOhm the loop gain at 1.2 MHz (about 4.5) and the 0.85
   division of rect_in left a gain of 2.9. R_f is 132 kOhm, for 3.98 at tt.

Replica loop phase margin
   Doubling the error amplifier tail for vbp slewing dropped the phase margin
   to 49 degrees. A 0.8 pF Miller capacitor with 16 kOhm in series gives 76
   degrees at every corner.

Rectifier and detector load
---------------------------

Fold mirror starved the rectifier at ss_cold
   A 10/10 pfet_01v8 diode needs 1.60 V of source-gate voltage at 8.5 uA at
   ss_cold, which left d_sig at 18 mV. The mirror units are pfet_01v8_lvt,
   which keep d_sig near 0.5 V with vdet at 1.05 V.

Slow replica node at enable
   With 10/10 mirror units the d_rep node (nine gates, about 6 pF) was pulled
   from vdd by only 4*I_B and took about 4 us. Shorter units cut the output
   range at ss_cold below 1.05 V. The units are 10/6.

Filter poles interact
   R_L*C_F and R_2*C_2 are each 0.8 us, but R_L loads C_2 and the d_sig node
   adds about 0.1 us, so the poles split to 1.16 and 0.63 us at tt and 10%
   settling is about 0.4 us slower than planned. Not changed in the first cut.

Reference and comparator
------------------------

Long resistors have no model
   A start-up pull-up of L 40 um gave "could not find a valid modelname",
   because the kit's continuous models bin L only up to 20.2 um. Longer
   devices must be series stacks.

Input short at ss_cold
   Four regular transmission gates of 5/7 um measured 557 Ohm at ss_cold. The
   short is now sixteen low-threshold devices a side, 141 Ohm at ss_cold.

Comparator kickback
   A 6 um2 PMOS pair kicked the DAC output by 15 to 19 mV and decided 1 for
   both +4.7 and -4.7 mV. A dummy PMOS on each input, with source and drain on
   the inverted clock, removes channel charge as the input device gains it.

Measurements
------------

The entries below are failures of the benches' own measurements. Each was
mended before the circuit that it judges, and the figures quoted are from the
first-cut schematic in ``signoff sim`` runs of the named bench and corner.

Final values read before the record had settled
   The bias, channel and ripple measurements took each final value as the
   mean of the last stretch of a record, so a slow tail hid inside it: a 2%
   tail with a 5 us time constant read 1.65 us of settling instead of 3.47 us.
   Every final value now comes from three windows at the end of the record,
   and the measurement fails when the tail that their steps imply is more
   than a tenth of the band. The bias bench at ss_cold then fails, because the
   rectifier gate g_ip is still moving at the end of its 8 us record, where
   the old measurement read 2.57 us.

Ripple taken with the comparator in reset and a line removed
   The ripple bench held the comparator in reset and removed a fitted line,
   so neither the kickback nor residual settling was counted. The comparator
   now runs for the last 3.5 us of the record, at code 8 through the real
   DAC, and the peak-to-peak is taken over the last three IF periods with
   nothing removed, after vdet has been shown settled. At ff_hot, 20 mV,
   nominal, the ripple reads 1.74% of the step, of which about 0.53 mV is the
   10 MHz kick. It read 0.19% to 0.45% before.

Detection read from the first edge of busy
   busy chattered near the threshold, so its first rising edge came 0.2 to
   0.4 us early. Detection is now the time after which busy stays high to the
   end of the record, and a record that ends with busy low fails. The logic
   now also gives busy hysteresis, so each whole-channel run at tt, ss_cold
   and ff_hot (and ff at 1.62 V) shows one rising edge.

Flag level read on a moving ramp
   The flag bench raised the tone by 0.5 dB/us from 5 mV and took the level
   where busy rose, with a guessed 0.9 dB of detector lag. The level read
   14.8 dBmV at ss_cold, 0.9 dB above the ramp's own floor. The bench now
   holds the channel quiet for 20 us after calibration and then steps the tone
   up in 3 dB stairs of 5 us, from a start a few dB under the lowest level
   expected at the run's temperature. The threshold is read from vdet at the
   decision that raised busy, and the level is where the static curve through
   the settled stairs, interpolated in log-log, meets it. The lag never
   enters. A two-pole detector of known level in a synthetic record reads
   back within 0.05 dB with poles of 0.5 to 1.5 us. At tt, nominal, the first
   cut reads 20.77 dBmV at held code 11.

   The staircase now has three stairs, starting 3 dB higher than the four it
   had (15, 17 and 20 dBmV at ss_cold, tt and ff_hot). In ff at 1.62 V,
   sample 1, three stairs read 22.7103 dBmV where four read 22.7119, and the
   same three stairs started 1.2 us after calibration, with no quiet record,
   read 22.7117. The runs at ff with 1.62 V judge only the flag level, so
   they start there (t_quiet 0).

   With all three stairs of 5 us, the CI run of 8d1c64c gave no flag level
   at ss_cold samples 1 and 3: their levels lie between the first and the
   second stair, and the first stair, which rises from the quiet level and so
   has the smallest rise, still had more than a tenth of its rise to come
   after 5 us. With four stairs the first was never a bound. The first stair
   now dwells 7 us, and those two samples read 17.78 and 17.30 dBmV, where
   four stairs read 17.73 and 17.29. The tone also starts 20.2 us after
   calibration instead of 21.2 us. A flag record now takes 53 us instead of
   57, and 33 us at ff with 1.62 V.

Whole channel
-------------

Logic vectors reversed in d_cosim
   d_cosim gives the first node of each list the leftmost bit of the module's
   vector, so the first run drove busy from the short output. The wrapper
   declares its vectors counting up from the left and wires buses bit by bit.

Clock edges counted twice
   The logic ran at twice the clock rate in the whole channel. A slow clock
   edge passes through the unknown band of the adc_bridge, and Icarus counts 0
   to x and x to 1 as two rising edges. The bridge now has a single threshold
   at vdd/2.

Eight precharge cycles too short
   ibias_rect alone must charge the four 1 pF coupling capacitors, and the
   replica loop settles about 1 us after enable at tt and 1.8 us at ss_cold.
   Released after 0.8 us, the gain outputs fell 0.19 V and recovered with the
   5 us time constant above, and vdet was still 1.4 steps low when the search
   started. Precharge now lasts 18 cycles.

XSPICE slows the analog solver
   With d_cosim in the deck ngspice cuts the truncation-error tolerance trtol
   from 7 to 1, which doubled the time points. The whole-channel decks set
   xtrtol=7, the value that analog runs use.

Icarus co-simulation cost a sixth of each run
   With d_cosim running the logic in Icarus (ivlng), the first 8 us of a flag
   record took 39.6 CPU seconds on one thread, and 33.1 with Verilator's model
   of the same RTL, built by ngspice's vlnggen, with the same codes and
   figures. The benches now use the Verilator model. Its wrapper packs the
   ports into one vector each way, and the build stops if vlnggen's port list
   differs from that.

KLU stops at the last time point
   With the KLU solver the sweep at ff_hot once failed with "timestep too
   small" exactly at the stop time, twice, and ran four times slower than at
   tt, so the decks kept the default sparse solver. With the present netlists
   and ngspice-45 the same sweep runs to its end with KLU at ff_hot and tt and
   prints the sparse solver's figures to the fifth digit, and the first 12 us
   of a flag record (tt sample 1) took 99.6 CPU seconds against 136.6, on the
   same 9,199 time points, with vdet within 5 nV. Every simulation now selects
   KLU through the configuration's spice options, except the noise bench:
   ngspice stops a noise analysis under KLU ("not (yet) supported"), so that
   deck takes the sparse solver back and prints the figures it printed
   before.

Kickback memory on vdet
   In the whole channel the comparator would not trip with vdet 20 mV above
   the DAC output during the search, and afterwards its decisions alternated
   cycle by cycle with vdet 4 mV from the threshold, which raised busy with no
   tone. vdet is a high-impedance node (0.8 MOhm into 1 pF), so each
   decision's kickback is not restored within a clock period, and the 10 MHz
   kickback also showed as 18 mV of ripple. The comparator bench had driven
   inp through 2 kOhm and hid it. The bench now feeds inp through the
   det_load's own output network and inn through the real DAC, and a
   continuous-time preamplifier (pfet_01v8_lvt 20/1 pair, res_high_po loads,
   gain 3.5 to 4.6) sits in front of the StrongARM. Its gates never switch, so
   the kick on vdet fell from 10 mV to 0.8 mV at tt.

Comparator bench read past its record
   The last decision's window ran 100 ns past the end of the transient, which
   ngspice reports as an index warning and signoff takes as a failed run. The
   window now stops at the last point.

Preamplifier headroom
   A pfet_01v8 preamplifier needed 1.08 V of source-gate voltage at 1 uA at tt,
   which left the tail no headroom with inputs at 0.4 V at ss_cold, and a gain
   of 2.2. The bias diode, tail and pair are pfet_01v8_lvt.

StrongARM decided from numerical residue
   With a 2/0.15 tail, xm and xp reached 1.5 V in under 1 ns with only 5 mV
   between them, and decisions at 1 mV flipped with the time step. The tail is
   0.42/2 and the pair 4/0.5, so the pair integrates at low overdrive; the
   comparator bench runs at a 0.5 ns step.

vdet drifts after enable in mismatch samples
   The inverter gain stage has no DC feedback, since its gates are coupled
   through capacitors and biased from vbn and vbp, so a half whose devices
   mismatch the replica settles to its own output level with the slow coupling
   time constant (about 5 us) after precharge releases. That drift reaches the
   rectifier gates through C_c and R_b. At ff_hot, 20 mV, vdet still rose by
   up to 0.9 mV/us 8 us after the tone in the ripple samples, which read as 5%
   of peak-to-peak ripple. The ripple measurement now removes a fitted line and
   prints the slope as drift_mv_per_us. The drift itself is not fixed in the
   first cut.

Rectifier core layout
---------------------

wakdet_rect_core is drawn by a Magic Tcl script that places the kit's own
nfet_01v8 cells and wires them. ``make layout`` writes
build/gds/wakdet_rect_core.gds and ``make layout-plot`` redraws the picture
below. Each of the sixteen units is two fingers of W 15 um and L 1.2 um. The
fingers form a 4 x 8 array inside a ring of dummies, on a 2.6 um column pitch
and a 21.6 um row pitch, with every gate vertical and every finger in the same
orientation (source on the left). The table shows the array as it is drawn,
top row first. D is a dummy, whose gate, source and drain are at vss.

===  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
Row  0     1     2     3     4     5     6     7     8     9
===  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
5    D     D     D     D     D     D     D     D     D     D
4    D     B7    B6    B5    B4    B3    B2    B1    B0    D
3    D     Q-    R3    I-    R2    Q+    R1    I+    R0    D
2    D     R0    I+    R1    Q+    R2    I-    R3    Q-    D
1    D     B0    B1    B2    B3    B4    B5    B6    B7    D
0    D     D     D     D     D     D     D     D     D     D
===  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====

I+, I-, Q+ and Q- are the signal units on g_ip, g_in, g_qp and g_qn, R0 to R3
the replica units on d_rep, and B0 to B7 the diode-connected bias units on
vgb. The two fingers of a unit sit at array positions (r, c) and
(3 - r, 7 - c), mirrored through the array centre, so every unit has its
centroid at the centre. A pair or a group is made of whole units, so its
centroid is there too, and a linear gradient across the array moves the
signal, replica and bias currents alike. Signal and replica fingers alternate
in the two inner rows, and the bias units fill the outer rows.

Each row of fingers has its metal2 tracks over its diffusion (vss and vgb, and
d_sig and d_rep in the inner rows), and each track covers the whole row. The
channel above a row carries its gate tracks. In the inner rows these are
g_ip, g_qp, vgb, g_in and g_qn from the fingers up, with the phases swapped in
the upper row, so that each gate and its opposite have the same neighbours.
The tracks end at metal3 trunks beside the array: g_ip, g_qp, vgb, g_in and
g_qn on the left, d_sig, d_rep and vss on the right. Every port is labelled
on its trunk. A p-tap ring surrounds the cell, and a p-tap strip crosses each
channel between rows.

.. figure:: rect_core_layout.png

   wakdet_rect_core as drawn, from ``make layout-plot``.

The core's configuration holds one row on the extracted core: the signal
drain current over the replica drain current, with every gate at vgb, both
drains at 0.5 V and the bias units at 2.4 uA (scaled with absolute
temperature). An error delta moves the no-signal level by delta*V_L, which
is 3.2 steps of V_L/64 at 5%. The limit of 0.95 to 1.05 therefore keeps that
level between about codes 9 and 15, and the held code at most about 19 with a
margin of 4. ``signoff run signoff/wakdet_rect_core.toml`` gave these
figures on the extracted layout, over 8 mismatch samples at each corner.

=========  =================  ====================
Corner     Least ratio        Greatest ratio
=========  =================  ====================
tt         0.9900             1.0175
ss_cold    0.9874             1.0222
ff_hot     0.9920             1.0140
=========  =================  ====================

Interior fingers too far from a tap
   Magic's full rules found 48 errors of LU.2 (n-diffusion within 15 um of a
   p-tap) with the ring alone, because the middle of the array was about
   20 um from it. A p-tap strip now crosses every channel between rows and
   joins the ring, so no diffusion is more than about 11 um from a tap.

Gate wiring lowered the gate swing
   The first drawing gave g_ip 34 fF of wiring, 7.4 fF of it to g_in. Every
   track ran the full width of the cell, every trunk its full height, opposite
   phases had neighbouring trunks and channel tracks, and the I+ and Q+ units
   sat in the outer rows, three row pitches apart. The gate swing is set by
   this load against the 1 pF coupling capacitor, so
   ``signoff sim signoff/wakdet.toml sweep --corner tt`` gave a rise of
   289.5 mV with the core extracted against 316.8 mV with ``--schematic``.
   Gate tracks now run from their trunk to their farthest finger, trunks span
   only their own tracks on a 2 um pitch, no trunk neighbours its opposite
   phase, and every signal unit sits in the inner rows. Each gate has 12.6 to
   13.9 fF, at most 0.3 fF of it to its opposite phase, and the same run gives
   307.9 mV (gate swing 39.5 mV at 20 mV, against 40.0 mV on the schematic).

Ratio row refused for its supply
   signoff refused the row because the bench never uses vdd. The core has no
   supply pin, so the row's reason says that its corners act through process
   and temperature alone.

Mismatch samples at typical only
   With samples and no corners named, the row ran its samples at tt alone.
   The row now names all three corners.

Bias start-up and threshold string
----------------------------------

At enable the reference starts from a kick on its start-up node, and for its
first 0.15 to 0.22 us a boost mirror adds 2.2 to 3.1 times ibias_rect to vgb.
An RC of res_high_po and cap_mim_m3_1 and a sky130_fd_sc_hd__buf_1 end the
boost. The detector load parks both fold mirrors at vss behind a PMOS header
while en is low. A second RC holds vl on tap12, the no-signal level, until
1.37 to 1.84 us after enable, so the R_L*C_F pole starts near its final
value.

The string carries 8 times the replica current through steps of 16 R_u in
parallel, so a step is V_L/64. The base under tap0 is 13 segments of 4 units
(52 steps), which puts the no-signal level at tap12. Tap k sits at
(52 + k)/64 of V_L, between 12.7 and 20.2 kOhm with R_u at 3.9 kOhm, and
code 16 is the no-signal level plus margin 4.

Reference started 0.5 us late at ss_cold
   The weak pull-up took 0.5 us to lift sx, and the injector then pulled pg
   into ng, which rose with it, so it had almost no gate drive. A 0.2 pF
   capacitor from en now lifts sx to about 0.9 V at the edge, and the
   injector is an nfet_01v8_lvt that pulls pg to vss. A 1/0.5 injector
   pulled pg to vss so hard that vgb overshot by 126 mV at ff_hot, so it is
   0.42/1. The core settles within 0.38 us at ss_cold.

Boost mirror slowed the reference
   Sixteen of the 2/2 mirror units added 64 um2 of gate to pg. The boost
   device is a single 10/0.5 PMOS, because its ratio need not be exact. Held
   on in a copy of the startup deck it added 2.2 (ss_cold) to 3.1 (ff_hot)
   times ibias_rect, where a 6/0.5 device gave only 1.6 at ss_cold.

Boost held for a microsecond overdrove the replica
   A boost of 0.9 to 1.2 us held vgb 60 mV high at ff_hot, so the replica and
   the string carried 3.3 times their final current, and d_rep still had to
   recover after the boost ended. Once the kick starts the core, vgb reaches
   its level within 0.2 us, so the boost now ends at 0.15 to 0.22 us.

d_rep parked at vdd
   A pull-up held the mirror gates at vdd while en was low, and 4*I_B then
   had to pull them down by 0.8 V. Both mirror gates are now pulled to vss,
   and a 20/0.15 header cuts the mirror sources off (2.4 to 3.7 mV drop when
   on). At enable each diode pulls its own gate up within 0.1 us.

vl preset released on a disturbed tap
   Released 1.0 us after enable, vl copied tap12 while the boost still held
   the string 3 times high, and R_L*C_F then needed several microseconds. The
   preset now ends after d_rep has settled. It cannot end both after tap12
   settles at ff_hot (1.6 us) and before precharge falls at ss_cold (1.9 us),
   because the RC spreads by 1.35 between those corners. A preset that ends
   2.2 us after enable at ss_cold held vl on tap12 while precharge fell and
   moved rtop out of its band.

Rectifier gates released after the gain stage
   Releasing the rectifier gates 0.2 to 0.8 us after precharge, from a local
   RC, kept the gain-output step off the gates, but the step then reached vgb
   through all four C_c at once and moved the replica and the string. vl
   settled later at ff_hot (2.75 us against 1.98 us), so the gates still
   release with precharge.

Start-up bench read integration residue
   Once the reference settles the time steps grow to microseconds, and the
   current through the ammeter on vgb drifted by up to 30% at a constant vgb,
   depending on the step. The enabled copy is now judged on vgb.

vl misses the 1% band after precharge falls
   This is not fixed. When precharge falls the gain outputs step by +3.8 mV
   (tt) and +3.0 mV (ss_cold), which moves the rectifier gates by 2.3 and
   1.3 mV. The 1% band of vl is only 0.3 to 0.5 mV of gate voltage, so vl
   leaves it and returns after 4.4 us (tt) and 5.0 us (ss_cold). Just before
   the release vl was 0.84 mV (tt), 0.06 mV (ss_cold) and 2.43 mV (ff_hot)
   above its final value, against bands of 1.76, 1.30 and 2.33 mV. At ff_hot
   the gain outputs step by only +0.5 mV and the gates move by -0.2 mV,
   which brings vl back into its band by 1.92 us.

Ripple samples at 20 mV read up to 7.8%
   This is not fixed. With the load now settled at enable, the gain-stage
   drift after precharge shows in the ripple samples as a bump of up to
   60 mV on vdet that is still decaying when the tone starts at 10 us. At
   20 mV the step then reads as little as 3.6 mV (ff_hot) and 8.9 mV (tt),
   and the ripple as 7.8% and 3.4%. In the first cut vdet was still rising
   from zero at 10 us, which read the step high (34 to 44 mV at ff_hot)
   instead. Both come from the drift, which the load does not set.

The settling figures below come from the bias bench of the CI run of
3a37c25 (schematic with the core extracted), against the last sample of the
16 us record; the other rows are from the benches named after the table,
in runs before the fourth bias attempt.
vl is not in the bias record (the search-drift rows judge it).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Reference core (pg, ng, nr), ibias_cm, us
     - 0.34
     - 0.44
     - 0.28
   * - vbn, vbp, us
     - 1.10
     - 1.10
     - 1.10
   * - vgb, us
     - 0.60
     - 0.66
     - 0.46
   * - vgb_s and the rectifier gates, us
     - 1.60
     - 1.17
     - 1.52
   * - Gain outputs, us
     - 1.60
     - 1.44
     - 1.11
   * - d_rep, us
     - 0.82
     - 0.88
     - 0.77
   * - rtop and tap12, us
     - 1.54
     - 1.45
     - 1.38
   * - d_sig, us
     - 0.65
     - 1.73
     - 0.50
   * - DAC step (V_L/64), mV
     - 2.76
     - 2.03
     - 3.63
   * - vdet minus tap12, no tone, mV
     - -0.11
     - -0.22
     - +0.30
   * - DAC output after a 15-step move, to a quarter step, ns
     - 164
     - 200
     - 134
   * - PTAT current after the supply ramp, uA
     - 1.54
     - 1.10
     - 2.17
   * - vdet rise from 5 to 50 mV, mV
     - 317
     - 447
     - 221

The comparator's bias (pbias) does not move at enable. The DAC step and move
come from ``signoff sim signoff/wakdet.toml comp``, which also met
comp_plus_step, comp_minus_step, comp_high_input and comp_hold at all three
corners. vdet minus tap12 takes vdet with no tone from the sweep bench and
tap12 from the bias bench, and the rise also comes from the sweep bench. The
PTAT current comes from the startup bench.

Gain-stage DC loop
------------------

Each gain half now has DC feedback through its own NMOS gate bias. The far
end of Rbn is a node f instead of vbn. Ra (257 kOhm) ties f to vbn and Rfb
(1.46 MOhm) ties it to the half's output, so f carries 15% of the output, and
C_f (0.63 pF to vbn) low-passes it with 0.14 us. In wakdet_cmbias the replica
NMOS and Mvbn take their gate from frep, which Ra_rep and Rfb_rep divide from
vbn and rep in the same ratio (the error amplifier's tail, first on frep as
well and then on vbn, now takes the PTAT diode; see Integration below). The replica resistors
are four times those of a half because the replica is one device unit against
four. frep is therefore the NMOS gate bias, and vbn sits below it (0.608 V
against 0.652 V at tt). A half whose output equals the replica level has its
gate exactly at frep, so the loop holds every output at the replica level
whatever its own devices would give.

Without this loop a half's output rests where its own devices put it, and any
charge left on C_n and C_p at release decays with R_b*C*(1 + loop gain), 5 to
9 us, right through the search. The DC loop has 14 dB of gain at low
frequency, crosses over at 91 to 137 kHz with 98 to 99 degrees of margin,
and is 21 to 26 dB down at 1.2 MHz (gain_loop bench at tt, ss_cold and
ff_hot, schematic, with C_f halved for the start-up; it was 24 to 32 dB
down with 1.25 pF). A residue at release therefore settles in about
1 us instead of 8 us, while the gain at the IF rose by only 2 to 5%.

The x and output ties still follow precharge, so the outputs stay at the input
level while the biases start and cannot drag vgb through C_c. The gate ties
(gn to f, gp to vbp) follow hold, which an RC of 0.7 MOhm and 1 pF and two
inverters in each cell keep high for 0.4 to 0.6 us after precharge falls. The
step of each output at release, which is the half's own offset from the input,
therefore settles in a single-pole loop with the gates tied. Half-size dummies
on both sides of the NMOS gate tie take back most of its channel charge when
hold falls.

You can rerun every figure below with ``signoff sim signoff/wakdet.toml BENCH
--corner tt,ss_cold,ff_hot`` and ``--samples 0`` for the nominal run or
``--samples 4`` for the mismatch samples (cm_loop with ``--at
precharge_high=0,1``). All figures are from the schematic. The drift before
the fix is from the same bench on the first cut, whose samples draw on a
different device list, so compare them as spreads.

.. list-table:: vdet drift with no tone, in mV
   :header-rows: 1

   * - Corner and figure
     - First cut, nominal
     - First cut, samples 1 to 4
     - Now, nominal
     - Now, samples 1 to 4
     - Row limit
   * - tt, search_drift_mv
     - 0.54
     - 3.82, 9.22, 5.08, 3.93
     - 0.41
     - 0.33, 0.25, 0.55, 0.34
     - 0.66
   * - ss_cold, search_drift_mv
     - 3.57
     - 6.83, 11.87, 8.93, 5.94
     - 2.96
     - 3.19, 2.98, 3.24, 1.78
     - 0.48
   * - ff_hot, search_drift_mv
     - 0.16
     - 2.77, 7.96, 3.86, 2.98
     - 0.092
     - 0.048, 0.003, 0.12, 0.22
     - 0.88
   * - tt, hold_excursion_mv
     - 0.33
     - 3.65, 9.42, 4.71, 4.10
     - 0.014
     - 0.013, 0.012, 0.023, 0.009
     - 0.66
   * - ss_cold, hold_excursion_mv
     - 2.71
     - 11.73, 18.31, 12.56, 4.83
     - 0.16
     - 0.17, 0.17, 0.20, 0.16
     - 0.48
   * - ff_hot, hold_excursion_mv
     - 0.23
     - 1.94, 5.89, 2.64, 2.26
     - 0.001
     - 0.001, 0.000, 0.002, 0.004
     - 0.88

Each limit is a quarter of the fine step V_L/64, which the bench reads from the
string in the same run (0.67 to 0.71 mV at tt, 0.49 to 0.53 mV at ss_cold and
0.89 to 0.93 mV at ff_hot), rounded down over the nominal run and the samples.

.. list-table:: Gain stage now, nominal and the range of samples 1 to 4
   :header-rows: 1

   * - Figure
     - tt
     - tt samples
     - ss_cold
     - ss_cold samples
     - ff_hot
     - ff_hot samples
   * - gain_op.gain_emf
     - 4.13
     - 4.10 to 4.17
     - 4.19
     - 4.14 to 4.24
     - 4.01
     - 3.99 to 4.04
   * - gain_op.bw_mhz
     - 57.0
     - 53.8 to 60.2
     - 45.9
     - 42.5 to 49.1
     - 69.3
     - 66.4 to 72.3
   * - gain_op.sat_margin_mv
     - 784
     - 732 to 781
     - 723
     - 670 to 720
     - 841
     - 789 to 838
   * - gain_loop.phase_margin_deg
     - 77.4
     - 76.1 to 79.1
     - 76.6
     - 74.7 to 79.1
     - 79.7
     - 78.7 to 80.9
   * - gain_loop.dc_phase_margin_deg
     - 93.9
     - 93.3 to 94.7
     - 94.9
     - 94.1 to 96.2
     - 94.1
     - 93.7 to 94.8
   * - cm_loop.phase_margin_deg, precharge low
     - 74.5
     - 68.3 to 77.9
     - 70.7
     - 62.6 to 74.3
     - 77.0
     - 72.4 to 79.7
   * - cm_loop.phase_margin_deg, precharge high
     - 84.2
     - 79.4 to 86.2
     - 81.4
     - 75.5 to 83.7
     - 85.6
     - 82.1 to 87.3

The first cut's gain_emf was 3.98, 4.11 and 3.81 at the three corners. The
loop benches carry no sample rows, so their sample ranges come from a copy of
the configuration with ``samples = 4`` added to those rows.

The saturation margin is the least of ``|vds| - |vdsat|`` over the eight gain
devices of the I and Q stages, read from the operating point by device
(``@m.xgain_i.xmn_p.msky130_fd_pr__nfet_01v8[vdsat]`` and so on). Its row asks
for 125 mV because a 50 mV tone swings each output by about 121 mV peak.

With the four gain outputs replaced by sources at vdd/2 (a scratch deck, not
kept), vdet still moves 0.37 to 0.40 mV at tt, 2.9 to 4.7 mV at ss_cold and
0.08 mV at ff_hot through the search window. At ss_cold that movement is vgb,
still 15 mV short when precharge falls (DR-11), so drift_search_ss_cold stays
unmet until vgb settles before release. The gain stage itself now adds at most
about 0.2 mV at tt and ff_hot.

Stage current rose from 19.2 to 22.6 uA a half at tt, because the four
dividers return about 0.8 uA into vbn on top of the booster's 4.5 uA, and the
tail doubled. The channel draws 162 uA at tt with a 50 mV tone, against 300.
In the channel bench a 20 mV tone raises busy after 1.80, 1.30 and 2.60 us at
tt, ss_cold and ff_hot, and vdet settles in 3.76, 4.35 and 3.25 us. The flag
bench reads 22.8, 21.4 and 25.3 dBmV at the three corners, and 20.0 to
21.1 dBmV in the four ss_cold samples, where the first cut read as low as
14.8 dBmV. The ripple row, at three corners, two amplitudes and eight
samples, reads 0.19 to 0.56%.

The release now happens twice, and each time the rectifier gates step by a few
mV. bias_settling therefore reads 2.65 us at tt, 3.60 us at ss_cold and
2.56 us at ff_hot (sweep and bias benches, three corners), against 1.91 to
2.57 us before. The slowest node is g_ip at every corner. A shorter hold
(0.5 MOhm, about 0.35 us) brings bias_settling to 2.28 us at tt and 2.31 us at
ff_hot, but the tt search drift then reaches 1.04 mV in a sample and the
ss_cold hold excursion 0.52 mV, so the hold stays at 0.7 us.

Failures met
~~~~~~~~~~~~

Fast divider loaded vbn
   A second divider of 235 kOhm from each input to vbn, switched onto f during
   precharge, was meant to charge C_f quickly. Its 1.3 uA a half flowed into
   vbn and doubled the stage current. It was removed, and C_f was made small
   enough (0.27 us) to settle within precharge on its own.

DC loop rang with the slow mode
   With C_f of 5 pF (5 us) the DC loop and the old 5 us slow mode formed a
   complex pair, and the outputs rang by about 0.9 V after enable at tt. With
   C_f at 0.27 us the pair decays in about 1 us.

Free outputs in precharge dragged vgb
   With the x and output ties removed, the outputs swung by up to 0.9 V while
   vbp started, and C_c pulled vgb 260 mV low at release. The ties were kept,
   and only the gate ties were moved to hold.

Replica loaded four times harder than a unit
   With the same divider on rep as on each half, the replica unit carried four
   times the divider current of a gain unit, and the outputs rested 6.5 mV
   above the replica at tt. Ra_rep and Rfb_rep are four times the half's.

Release pulse from f
   With all ties on precharge, f was still 2.3 mV short at release at tt and
   each output jumped 17 mV, which the rectifier gates carried into the
   search. The gate ties now stay on until hold falls.

Gate-tie charge at the final release
   Without dummies, the NMOS gate tie dropped gn by 0.2 mV when hold fell and
   the output rose 5 mV with a 1 us tail (1.5 mV of search drift at tt,
   sample 1). With half-size dummies on both sides of the tie, and the other
   changes above, the tt drift is 0.25 to 0.55 mV. About 1 mV is still left
   on gn and gp at ff_hot, which bias_settling shows.

Replica loop late at ss_cold
   In ss_cold sample 4 the replica loop was still 0.4 V short at release, and
   the outputs jumped 180 mV (16 mV of search drift). The tail slew of vbp
   through the precharge load set the delay. The tail is now four units.

Tried and not kept
   With part of C_f returned to x instead of vbn, so that f would follow x at
   enable, the bandwidth fell to 33 MHz at ss_cold and the drift grew.
   Gate ties driven straight from the RC ramp stayed weakly on in its tail for
   microseconds, and the hold excursion grew to 0.8 mV at ss_cold. Slow hold
   edges (long-channel inverters loaded with 0.4 to 0.8 pF) at least doubled the drift
   at tt and ff_hot. A division of 0.4 instead of 0.15 raised gain_emf to 4.18
   and left 214 mV of search drift at ss_cold, and was not pursued. C_f
   returned to vss instead of vbn loads vbn with all four C_f at enable, and
   the ss_cold search drift grew to 14 to 76 mV.

Integration
-----------

Replica loop with an inner positive loop
   With the error amplifier's tail on frep, which follows rep through the
   replica divider, a rise of rep raised the tail current, lowered vbpi and
   raised rep again. Tian's probe at the sense resistor then read a loop gain
   of -1100 at 10 Hz, with its phase rising as the gain fell, which is the
   mark of an open-loop right-half-plane pole, so a phase margin read from it
   meant nothing (the measurement now refuses a loop whose phase at its
   reference frequency is not that of negative feedback). The tail then took
   its gate from vbn, which rep moves only slightly and the other way.

Replica loop starved at start-up
   With the tail on vbn, the slow process at 1.98 V and -40 C (crossing
   ss_cold_1v98) did not start cleanly: vbn overshot to 1.17 V, then fell to
   0.14 V at 0.3 us once frep rose, which cut the tail current, so the error
   amplifier could not move vbpi, rep stayed 0.4 to 0.9 V high and frep held
   vbn 15 to 17% low until 1.3 us. Precharge ended into that state, the gain
   outputs jumped by 400 mV and the bias record took 3.36 us. The tail now
   takes its gate from the PTAT diode (ibias), five units for 12.5 I_cm (19 uA
   at tt), so its current does not depend on the loop it serves: vbn is
   within 1.2% by 0.6 us and 0.3% by 1.0 us at that crossing, in a scratch
   copy of its bias record. The phase margin is 73.4, 68.8 and 75.9 degrees at tt, ss_cold and
   ff_hot with precharge low, and 83.4, 80.3 and 84.8 degrees with it high
   (``signoff sim signoff/wakdet.toml cm_loop``, schematic).

Rectifier gates released onto a moving gain output
   In mismatch samples at ss_cold vdet dipped by up to 24 mV about 1.5 us after
   the gate ties of the gain stage opened and recovered with a tail of a few
   microseconds, so it still moved 2.4 mV (one fine step) through the search
   in sample 1 (flag and drift benches). The gain outputs step at their own
   release and settle through the DC loop in about 1 us, and the rectifier
   gates, released with precharge, took that step through C_c. The gate ties
   of wakdet_rect_in now follow a hold of their own, an RC of 2 MOhm and 1 pF
   squared by two inverters, which opens them about 1.4 us after precharge at
   tt, once the gain outputs have settled. Half-size dummies take back the
   ties' channel charge. The drift bench at ss_cold then reads 0.15 and
   0.35 mV through the search in samples 1 and 2, against 2.38 and 0.66 mV
   before (``signoff sim signoff/wakdet.toml drift --corner ss_cold --samples
   2``, schematic).

Bias settling, third attempt
   With the rectifier gate ties held past the gain outputs' release, the
   bias bench read 2.64 us at tt, 3.01 us at ss_cold and 2.63 us at ff_hot
   (``signoff run``, schematic with the core extracted, CI run of 94c7117).
   The first attempt lengthened precharge to 18 cycles (2.57 us at ss_cold),
   and the second added the vgb boost, the reference kick, the low parking of
   the load and the vl preset (2.65, 3.60 and 2.56 us once the gain stage's
   DC loop was in). A copy of vgb behind 91 kOhm and 4 pF for the gate
   network, held to vgb through precharge, gave 2.24 us at ss_cold in a
   scratch copy of that run, but its capacitor slowed vgb and the gain
   outputs were then last; it was not kept.

Bias settling, fourth attempt
   Cause, read from the ss_cold record of the CI run of 94c7117: the replica
   and the string follow exp(vgb/(n*V_T)), so their 1% band is 0.34 to
   0.53 mV of vgb, and while the rectifier gates were tied to vgb the four
   C_c put the gain outputs' releases on it. The precharge release at 1.9 us
   put the string 5.4% high at 2.0 us, and the gain stage's gate ties, which
   opened at 2.6 us, 3.3% low at 2.7 us. The gain stage could not release
   earlier, because C_f tied f to vbn at enable and f was still 20 to 44 mV
   from its equilibrium.

   Fix, in the design:

   - The rectifier gate network (the four ties and R_b) sits on vgb_s, a
     bias of its own in wakdet_rect_in: eight diode units as in the core,
     fed by an eight-unit output of the reference (vgb's current, so the
     same density) with a boost like vgb's. A switch with half-size dummies
     joins vgb_s to vgb while precharge is high, opens as precharge falls
     and closes again 0.45 to 0.75 us later, just after the gain stage's
     gate ties have opened; the rectifier gate ties open 1.2 to 1.8 us after
     precharge. In the run phase signal and replica gates therefore share
     one node, and the split leaves no gain error between them.
   - Precharge ends 1.1 us after enable (10 cycles instead of 18), and C_f is
     halved to 0.63 pF, so f starts near its equilibrium.
   - The gain stage's gate ties open 0.4 to 0.6 us after precharge (0.7 MOhm
     timer instead of 1 MOhm).
   - The error amplifier of the replica loop takes its tail bias from the
     PTAT diode (Replica loop starved at start-up, above).

   The bias bench then reads 1.60, 1.73 and 1.52 us at tt, ss_cold and
   ff_hot, and 1.86 us at ss_cold with 1.98 V (``signoff sim
   signoff/wakdet.toml bias``, schematic with the core extracted, the same
   figures as the CI run of 3a37c25). vgb_s is recorded with the other
   biases.

   Like the other hold timers, the join timer's 0.7 MOhm conducts while
   precharge is high, which includes enable low, and the gain stage's timers
   now have 0.7 MOhm instead of 1 MOhm: about 4.1 uA more at tt in that
   state (1.8 V over the resistors' nominal values, not simulated), on top of
   the enable-low current that DR-40 (Design review of the wakdet plan,
   Review of the drawn and flowed design) counts.

   Trials that failed, each in a scratch copy of the bias deck: with C_f
   kept at 1.25 pF and the same timing, the gain outputs were still 3.9% off
   0.4 us after the release and vdet moved 1.3 mV through the search window
   at ss_cold; with the gain stage's ties 0.35 us after precharge, the join
   0.5 us after and the rectifier ties 0.65 us after, the gain outputs still
   had a 0.5% tail when the rectifier gates were let go, and vdet moved
   1.0 mV through the search window at ss_cold (limit 0.48 mV); with the vl
   preset ended at 1.0 us, vdet took 7.8 us to settle at ss_cold. So the join
   and the rectifier ties wait for the gain stage, and the vl preset is
   unchanged (it ends 1.4 to 1.8 us after enable). A vgb_s of four units at
   half of vgb's current recovered from the release too slowly: joined 0.6
   to 1.0 us after precharge, it left two of four mismatch samples at
   ss_cold at 2.14 and 2.19 us, and joined 0.45 to 0.75 us after, vgb_s was
   still 0.55% low and the nominal ss_cold record took 2.17 us. With eight
   units and the earlier join those samples read 2.005 and 1.95 us, and two
   more 1.61 and 1.77 us (mismatch through ngspice's seed in a scratch copy,
   no CI row); the nominal record is not slower. The rejoin still moves vgb
   by a share of the two groups' mismatch, which the string follows ten
   times over, so ss_cold sample 2 stays 5 ns over the limit (listed in
   signoff/pending).

Flag stairs read before they settle
   At ss_cold two samples failed the flag measurement: the stair just under
   the threshold ended 0.2 mV short of the threshold it would settle above, so
   busy rose only on the next stair and the settled values did not bracket
   the threshold. The stairs are now chosen from their extrapolated settled
   values, and a stair that cannot be extrapolated within a tenth of its rise
   cannot serve as a bound. The two samples read 17.90 and 17.98 dBmV.

Ripple window before vdet settled at ss_cold
   At ss_cold the step to a 20 mV tone still had 1.8% to come when the clock
   started, 7.5 us after the tone, so 16 of the 48 ripple runs gave no value.
   The tone now starts at 8 us instead of 10 us, 9.5 us before the clock, and
   the ss_cold runs read 0.38 to 0.43% at 20 mV and 0.28 to 0.31% at 50 mV
   (samples 1 and 2).

Comparator threshold in the run differs from the search
   In tt sample 1 the search held code 17 with vdet 1.7 steps above tap12,
   yet in the run busy rose with vdet 5.3 mV under tap17, about 1.8 steps
   early, so the flag level read 15.84 dBmV against 19.1 to 20.3 dBmV in the
   other tt samples (CI run of 24cbdac). During the search the same
   comparator had not tripped with vdet 2 mV above tap13.

   Cause: the decision was the simulator's, not the circuit's. The
   StrongARM's outputs part 4.4 to 6.9 ns after the clock edge at ss_cold,
   3.8 to 6.8 ns at tt and 2.2 to 3.2 ns at ff_hot (comp bench records at a
   0.05 ns step), by which time ngspice's step had grown back to 1.6 ns or
   more, so one step could cross the whole regeneration. Search-only records
   of that sample (channel deck to 15.5 us) held code 17 with the benches'
   5 ns step limit and also with 3 and 2 ns, but 19 with 1 ns, 19 with
   xtrtol=1 and 18 with reltol=1e-4. The comp bench, at its 0.5 ns step,
   puts this sample's offset between 0.3 and 1 step, which gives 18 or 19.
   The convergence row had not seen it, because the nominal comparator at
   ff_hot is symmetric.

   A faster tail (W/L 1 and 4 instead of 0.2) was tried first, so that the
   outputs would part while the step is still short after the clock's
   breakpoint. The search-only records then held 19 at 5 ns and at 1 ns, but
   the comp bench at its 0.5 ns step gave the wrong sign at tt and ff_hot for
   most decisions one step from the DAC output. Both outputs rise together
   before the pair has parted them, and the NOR latch takes whichever
   crosses first, as the first cut's 2/0.15 tail did above, so the slow tail
   stays.

   Fix: the whole-channel benches' clock source carries points on its high
   level 2 to 7 ns after each rising edge. Each is a breakpoint, so the step
   is short through the regeneration at every corner, while the clock
   waveform is unchanged. The search-only record of that sample then holds
   code 19, for 151 CPU seconds against 134 with the plain pulse. The
   convergence bench also runs two mismatch samples at tt now.

Flag trip at ss_cold decided by the step
   In the CI run of 94c7117 ss_cold sample 2 read 18.42 dBmV, where the run
   of a89d15c read 18.17. The settled stairs agree within 0.04 mV, but busy
   rose two clock periods later, with vdet 0.48 mV higher over the quiet
   level (threshold read as 8.93 mV against 8.44). The same record rerun with
   xtrtol=1 and reltol=1e-4 (1,116 CPU seconds against about 400) puts the
   threshold at 8.45 mV and the level at 18.17 dBmV. With the benches' step
   control, the decision that should have tripped, with vdet about 0.17 step
   of V_L/64 above the threshold the tight record shows, did not. This is the
   same effect as cmp changing state at a falling edge in the comp bench at
   ss_cold under the 5 ns limit: at small overdrive the StrongARM at ss_cold
   can still be regenerating after the last breakpoint, 7 ns after the edge,
   where the step grows to several nanoseconds. The convergence rows judge
   the search only, at ff_hot and tt, so no row caught it. The flag window
   does not rest on this sample (17.30 to 23.14 dBmV), and the error is
   below the flag level's noise spread at ss_cold (0.31 dB, 1 sigma, from
   .noise), but the figure is the simulator's, so the item stays open in
   signoff/pending (flag_trip_converged).

   With the clock's breakpoints carried on, 1 ns apart, to 12 ns after the
   edge, the same record reads 18.07 dBmV: busy rises one clock period
   before the tight record, with vdet 0.06 step under the tight threshold,
   inside the tenth of a step that the convergence rows leave to noise. That
   record has 25% more time points (53,049 against 42,267). The comp bench at
   ss_cold under the 5 ns limit with those breakpoints decides every level
   right and holds cmp through every reset phase, where breakpoints to 7 ns
   let cmp change state at one falling edge. A smaller charge tolerance, so
   that the truncation error of the latch's femtofarad nodes counts, read
   18.07 dBmV with chgtol=1e-15 (21% more time points) and 18.29 dBmV with
   1e-16 (57% more). Over these five step controls the threshold in vdet
   terms lies between 8.23 and 8.93 mV, 0.35 step of V_L/64 (step 1.99 mV),
   and the level between 18.07 and 18.42 dBmV; the comparator's noise at
   ss_cold is 0.29 step (1 sigma, from .noise). None of these controls is
   kept yet: the cheapest would add about a fifth to every whole-channel run,
   against the CI's 30-minute aim, and none has been shown to converge.

Cheaper step controls that moved figures
   A 5 ns step limit in the ripple bench, instead of 2 ns, cut a run from 56
   to 32 seconds but read 0.93% of ripple where 2 ns reads 0.73% (tt, 20 mV).
   The comp bench with a 2 ns limit, with or without breakpoints on its
   clock, gave wrong decisions at 0.3 step at ss_cold that its 0.5 ns step
   does not. Both benches keep their settings. A shorter calibration wait
   was not simulated.

   Three more were tried on the first 12 us of the flag record of tt sample 1
   and on the comp bench, and dropped. Device bypass (bypass=1) cut the CPU
   time by 43% but moved vdet by 0.7 mV at 10 us and the DAC output by
   0.8 mV, a quarter step. Gear integration took 31% more time points. The
   clock's breakpoints 2 ns apart instead of 1 ns took 20% fewer time points,
   because ngspice restarts the step at a tenth of the last one after each
   breakpoint, and gave the same codes in that record; but in the comp bench
   under a 5 ns limit they gave the wrong decision in 33 of 40 decisions at
   -0.3 step at tt. With the whole-channel benches' clock (breakpoints 1 ns
   apart) under a 5 ns limit the comp bench decided every level right at the
   three corners, but at ss_cold cmp changed state at one falling clock edge
   (comp_hold 0); under a 2 ns limit it gave wrong decisions at 0.3 step at
   ss_cold and half the supply current at tt. The comp bench keeps its 0.5 ns
   step, and the convergence rows judge the whole-channel decisions.

   The ripple bench's figure falls as its step limit shrinks: 0.93% at 5 ns,
   0.73% at 2 ns, 0.64% at 1 ns and 0.60% at 0.5 ns (tt, 20 mV, with the
   step 45.4 mV throughout), so the 2 ns limit over-reads by about a fifth.
   The first 8 us, before the tone, are a third of its time points. Letting
   the truncation error set the step (trtol=1, reltol=3e-4, 20 ns limit) cut
   the tt run by a third and read 0.74%, but at ff_hot sample 8 it read
   1.86% against 1.95%, at ss_cold sample 1 0.47% against 0.43%, with hardly
   less CPU time there, so the 2 ns limit stays.

Calibration wait kept at 100 cycles
   The search starts 100 clock cycles after enable. A shorter wait would cut
   every whole-channel run, so the flag records of the CI run of a89d15c
   were read for it: the change of vdet's 100 ns mean over 4 us, in steps,
   with the window starting 10 us after enable (where the search starts),
   8 us and 7 us. At ss_cold samples 1 and 3 it is 0.26 and 0.25, 0.48 and
   0.49, and 0.59 and 0.63; at tt and ff_hot at most 0.14, 0.33 and 0.39.
   (This rough reading is not the search_drift row's measure, which met.)
   The gain stage's slow mode has not settled sooner at ss_cold, so the wait
   stays at 100 cycles.

Logic flow
----------

Run ``bash flow/run.sh`` to take rtl/wakdet_cal.sv through the stock
OpenROAD-flow-scripts for sky130hd, with the settings in flow/config.mk and
the constraints in flow/wakdet_cal.sdc. You can also run it as the command
bench flow with ``signoff sim signoff/wakdet.toml flow --corner tt``, which prints
setup_slack_ns, hold_slack_ns and route_violations, and signoff names them
flow.setup_slack_ns and so on. The script empties build/flow, runs the stages
from synthesis to the final report one at a time on one thread, and prints
each stage as it ends. It then times the routed block, with the flow's own
OpenRCX extraction, in one openroad session for each corner. Each session
loads one Liberty file, sources the SDC against the built clock tree, applies
a derate of 0.95 early and 1.05 late, and prints the worst setup and hold
slack. The script fails if a stage fails, if a loaded net has no parasitics,
if check_setup finds a problem, or if a report is missing or unreadable.
flow/figures.py reads the reports, and tests/test_flow_figures.py tests it.
A run takes about 4.5 minutes of one core.

Yosys reads the SystemVerilog through read_slang and maps the logic to 262
cells, 42 of them flip-flops, in 2,540 um2. The die is 100 x 100 um and the
core 79.6 x 78.9 um, which the placed and repaired block fills to 47%. The
flow repairs at both corners (CORNERS = slow fast) with a hold margin of
0.1 ns. It skips the repair inside clock tree synthesis, and flow/post_cts.tcl
sources the SDC again once the tree is built, so that the port budgets count
from the registers' mean clock arrival, and then repairs timing and legalises.

The port budgets of the SDC are below. The clock is 10 MHz on clk, and every
budget counts from its rising edge at the registers.

============================  =====================  ===========  =============================================
Port                          Kind                   Budget (ns)  Reason
============================  =====================  ===========  =============================================
cmp                           input, at most         25           The comparator settles within 25 ns of the rising edge, and the falling edge samples it.
cmp                           input, at least        0            The comparator starts at the rising edge.
margin[2:0]                   input, at most         10           The value is static during a run.
enable                        wire to the clears     10           The input is asynchronous and reaches only the synchroniser.
dac[4:0]                      output, at most        40           The DAC string keeps 40 ns of the 50 ns after the falling edge.
short_inputs, precharge,      output, at most        10           These drive kit buffers and pins.
code[4:0], busy
all outputs                   output, at least       0
============================  =====================  ===========  =============================================

The routed block gave these figures (``signoff sim signoff/wakdet.toml flow
--corner tt``).

======  =============================  ==================  =================
Corner  Liberty                        Worst setup slack   Worst hold slack
======  =============================  ==================  =================
slow    sky130_fd_sc_hd__ss_n40C_1v60  5.100 ns            0.389 ns
fast    sky130_fd_sc_hd__ff_n40C_1v95  8.429 ns            0.127 ns
======  =============================  ==================  =================

Detailed routing ended with no violations, after 62 in its first pass. The
worst setup path runs from the falling-edge register tripped through the
lowered-threshold subtractor to dac[3], and it takes 4.7 ns of the 10 ns that
the dac budget leaves after the falling edge. The worst hold check is the
removal of the internal reset at phase[0] at the fast corner. Before the
repair after the tree, 16 endpoints missed hold at the fast corner, and one
buffer and some resizing cleared them.

Traps met
~~~~~~~~~

Slow Liberty at 100 C is not the slow end
   The kit's usual slow corner, ss_100C_1v60, gave 5.45 ns of setup slack on
   the routed block, and ss_n40C_1v60 gave 5.10 ns. At 1.60 V the cold cells
   are slower, so the flow uses ss_n40C_1v60, which also matches the
   channel's slow and cold corner. ff_n40C_1v95 is the fast end for hold, and
   ff_100C_1v95 gave 0.006 ns more hold slack on an earlier layout.

ABC reads the SDC's period as picoseconds
   The flow takes the first -period of the SDC and hands it to ABC as
   picoseconds, so 100 ns becomes 100 ps. config.mk sets
   ABC_CLOCK_PERIOD_IN_PS to 100000. For this logic the netlist came out the
   same either way, 262 cells, but a larger block would be over-sized.

Unannotated drivers
   report_parasitic_annotation lists eight drivers without parasitics: four
   unused half-adder sums, three dummy loads of the clock tree and the spare
   side of a tie cell. None of them drives a load, so flow/report.tcl counts
   only drivers of nets with a load, and that count must be zero.

Loads set after the SPEF
   OpenSTA times a load that the SDC sets after the SPEF wrongly until the
   SPEF is read again, so flow/report.tcl reads it again after the SDC.

Pin access dominates the run time
   Pin access takes about 80 s on one thread, and the flow runs it twice,
   once before global routing and once in detailed routing. It is about 160
   of the 260 CPU seconds of a run.

Real-number model
-----------------

Block runs failed at ss_cold under the bench's own start-up file
   The model bench first wrote a .spiceinit of its own into its run folder,
   which ngspice read in place of signoff's. The block decks then failed at
   ss_cold, where the kit's model check stops on a negative Pclm in a PTAT
   pfet at -40 C, and the gain at tt read 4.06 instead of 4.18 without the
   kit's hsa behaviour. The bench now writes no start-up file, runs ngspice
   under signoff's (SPICE_USERINIT_DIR) and fails when that file is missing.

Model settles 5.5% early
   The model reaches 10% about 0.2 us before the transistors at tt, ss_cold
   and ff_hot alike, within the specification's 15%. Replaying the
   transistors' gate voltages through the model's rectifier and poles gives
   the model's time, so the gain and its high-pass are right. Taking each
   gate on its own, with the common-mode shift of the four gates after the
   tone starts (-0.19 mV, then +0.07 mV that settles over several
   microseconds), adds 0.1 us, and the third pole at d_sig, which the
   two-pole fit folds in, adds 0.05 us. Neither is modelled.

Logic bench
-----------

The logic bench runs the real rtl/wakdet_cal.sv around the real-number model
model/wakdet_model.sv in Icarus. Run it with ``python3 benches/logic.py
[PARAMETER_FILE]`` or ``signoff sim signoff/wakdet.toml logic --corner tt``.
The parameter file holds one ``name value`` line for each of gain, hp_hz, nvt,
vl, tau1, tau2, rep_code and noise_uv. The default,
tests/cases/model_params_tt.txt, is a test input typed from the channel's tt
figures until the model bench gives them. Its vl is 0.177 V, 64 steps of the
2.76 mV tap step that the tt noise bench shows between tap12 and tap16, and
its noise_uv is that bench's total_noise_uv of 690 uV, about 0.25 step.
The bench prints each case with PASS or MISS and the first failed check, and
ends with ``logic: failures = N``. A case that fails stays in the list.

Every case checks the items below, a quarter period after each falling edge.

=========================  ===================================================
Item                       Check
=========================  ===================================================
Sequence                   precharge in cycles 0 to 17, the short in cycles
                           0 to 139, code equal to dac through calibration
Busy in calibration        low until cycle 151
Search                     each bit's trial code on dac, kept when at least
                           three of the decisions of its cycles 3 to 7 trip
k0                         the level rounded up, clamped to 0 to 31, or
                           within 3 sigma of it with noise on
Held code                  min(k0 + margin, 31) on code from cycle 140 and on
                           dac in cycles 140 to 150, never another code
Run                        busy follows the previous decision, dac drops one
                           step at the falling-edge sample of a trip, never
                           below k0 + 1, and returns after 16 decisions in a
                           row that do not trip
Busy edges                 rising and falling edges counted against the case
Enable low                 short and precharge high, dac, code and busy 0
=========================  ===================================================

The cases give the no-signal level in steps of V_L/64 above tap 0 after the
comparator offset, the margin, and the tone. A burst is a 20 mV tone for
10 us from cycle 171, and busy must rise within 8 us of it and fall within
10 us of its end.

==  ===========================================  =======  ======  ==================================
#   Case                                         Level    Margin  Stimulus and extra check
==  ===========================================  =======  ======  ==================================
1   No-signal level near code 0                  0.5      4       burst
2   Below tap 0, k0 = 0, margin 0                -0.5     0       burst, dac never wraps to 31
3   Mid-range                                    15.5     4       burst
4   Near code 31, saturated                      30.5     4       burst, held code 31
5   Margin 0                                     12.05    0       burst, busy falls after it
6   Margin 1                                     12.05    1       burst
7   Margin 7                                     12.05    7       burst
8   Margin 7, saturated at 31                    26.5     7       burst, held code 31
9   Margin 4, the benches' code                  12.05    4       burst
10  Held code from the hold cycle (DR-14)        12.05    4       no tone, code traced, busy low
11  Noisy slow crossing (DR-29)                  12.05    4       tone ramped over 40 us to 2 steps
                                                                  above the held tap and back, noise
                                                                  on, one rise near the held tap and
                                                                  one fall near the lowered tap
12  Tone present at enable                       12.05    4       busy within 8 us of calibration
13  Tone arriving during the search              12.05    4       tone from cycle 115
14  Enable dropped mid-search                    12.05    4       drop in cycle 120, reset state,
                                                                  then a full calibration and burst
15  Tone near the threshold                      12.05    4       settles 0.7 step above the held
                                                                  tap, noise on, one clean rise
16  State outside the sequence in the run        12.05    4       phase register set to encoding 6
                                                                  in cycle 171: precharge, short
                                                                  and busy low from the next edge,
                                                                  then a full calibration and burst
17  State outside the sequence in the wait       12.05    4       encoding 7 in cycle 60, as 16
18  Noisy searches at a tap                      12.0     4       eight calibrations, noise on, some
                                                                  bits decided by split votes
==  ===========================================  =======  ======  ==================================

All 18 cases pass at the tt figures, in about 6 CPU seconds (``signoff sim
signoff/wakdet.toml logic``). Cases 16 and 17 put the encoding into the
register with Icarus' $deposit, as an upset would; with the restart's clear
of the cycle count taken out of the RTL (a scratch edit, not kept) both
cases fail, at precharge in cycle 18. The entries below
are the failures met while the bench was written.

Restarted search judged against the old one
   In case 14 the bench's own record of the search kept the bits found before
   enable fell, so every trial code of the new search was judged wrong. The
   record now clears at cycle 100, as the logic's search does.

Vote rule never exercised
   With the first 15 cases a search that kept a bit on two trips of five
   passed, because with the level 0.4 step from a tap the decisions of a bit
   never split 2 to 3. Case 16 puts the level on a tap with the comparator's
   noise, so that the bit at code 12 splits in each of its eight searches,
   and it fails if no bit splits.

First decisions of a bit not observable
   The model's DAC output moves at once, so a decision made one or two cycles
   after a new trial code is as good as a settled one. A vote that also
   counted the decision of a bit's cycle 2 passes the bench. The DAC's settling
   is judged in the channel benches.

The bench found no fault in rtl/wakdet_cal.sv. The planted fault
tests/faults/cal_margin_carry.patch adds k0 and the margin in five bits, so
the saturation never takes effect, and cases 4 and 8 miss with held codes 3
and 2.

The reset test, ``python3 benches/reset.py`` or ``signoff sim
signoff/wakdet.toml reset --corner tt``, powers up two copies of the logic,
one with enable low and one with enable high and then pulsed low, and counts
the output bits that are x or z from the moment the reset takes effect,
through the cycles with enable low and six cycles after it rises. It reads 0. With enable
held low from power-up the reset comes through the synchroniser at the first
clock edge, since Icarus sees no edge on enable, so every output reads x until
then. With enable high from power-up the state is unknown until enable falls.
Neither moment is judged.
