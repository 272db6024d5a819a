Crossed corners
===============

The locked corners pair the slow process with the low supply and cold, and
the fast process with the high supply and heat. The supply and temperature
ranges of the specification also allow the other pairings, and the
resistors and capacitors can move against the devices. Six crossed corners
cover these cases for each block's shortest bench. They are held in
``signoff/crossings/wakdet_crossings.toml``, which includes the main
configuration, so every row of a bench is judged at each of them with its
own limit. CI never runs this configuration, because it runs only the
configurations that sit directly in ``signoff/``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - res and cap
   * - ss_cold_1v98
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ss_hot_1v62
     - ss
     - 1.62 V
     - 105 C
     - high
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 105 C
     - low
   * - ff_cold_1v98
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 105 C
     - high
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low

Running the crossings
---------------------

Build the netlists and the drawn core, then run the target::

   make all
   make crossings

Each bench runs once at each crossed corner, nominal only, with
``signoff sim signoff/crossings/wakdet_crossings.toml BENCH --corner CORNER
--samples 0``, two runs at a time. A run takes from 1 s (short) to about
200 s (comp), and the whole target takes about 20 minutes. You will find the
output of each run in ``build/crossings/BENCH.CORNER.log`` and its deck,
netlists and data files in ``build/crossings/BENCH.CORNER/``. The target
then prints one line for each bench and corner, with the bench's figures
and the status of every row, and keeps these lines in
``build/crossings/summary.txt``. A line starts with ``met``, ``MISSED`` or
``FAILED``. A run that gives no figure, or leaves a row not measured,
counts as ``FAILED``, and the target exits with an error when any line is
not ``met``.

You can narrow a run while working, for example
``make crossings CROSSING_BENCHES="gain_op sweep" CROSSING_CORNERS=ff_hot_1v62``.

The benches are the following. The whole-channel benches and the ripple
bench are left out, because their runs take minutes each.

.. list-table::
   :header-rows: 1

   * - Bench
     - Block
     - Rows
   * - short
     - input short
     - short_resistance
   * - gain_op
     - gain stage
     - replica_error_high, replica_error_low, gain_to_gate, gain_bandwidth
   * - gain_loop
     - gain stage
     - gain_stability
   * - cm_loop
     - replica bias loop
     - cm_stability
   * - startup
     - PTAT reference
     - startup
   * - bias
     - bias settling
     - bias_settling
   * - sweep
     - rectifier and load
     - range, monotonic, conversion
   * - comp
     - comparator and DAC
     - comp_plus_step, comp_minus_step, comp_high_input, comp_hold
   * - noise
     - noise margin
     - noise_margin

Results
-------

The design was run at commit 41bc69c, with ``make crossings`` at commit
7d6d30d, which adds only the configuration and the target. Every figure is
from the schematic with estimated wire loads, and the rectifier core is
simulated from its extraction.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold_1v98
     - ss_hot_1v62
     - ff_hot_1v62
     - ff_cold_1v98
     - ff_hot_rc_high
     - ss_cold_rc_low
   * - short
     - all rows met
     - all rows met
     - all rows met
     - all rows met
     - all rows met
     - all rows met
   * - gain_op
     - all rows met
     - all rows met
     - all rows met
     - all rows met
     - all rows met
     - all rows met
   * - gain_loop
     - all rows met
     - all rows met
     - all rows met
     - all rows met
     - all rows met
     - all rows met
   * - cm_loop
     - all rows met
     - all rows met
     - all rows met
     - all rows met
     - all rows met
     - all rows met
   * - startup
     - all rows met
     - all rows met
     - all rows met
     - all rows met
     - all rows met
     - all rows met
   * - bias
     - bias_settling not measured
     - all rows met
     - bias_settling not measured
     - all rows met
     - all rows met
     - bias_settling not measured
   * - sweep
     - all rows met
     - all rows met
     - all rows met
     - all rows met
     - all rows met
     - all rows met
   * - comp
     - all rows met
     - all rows met
     - all rows met
     - all rows met
     - all rows met
     - all rows met
   * - noise
     - all rows met
     - all rows met
     - all rows met
     - all rows met
     - all rows met
     - all rows met

The main figures of the same runs are given below. The comparator decided
every judged cycle correctly at every crossed corner, with at most 1.35 mV
of kickback (ss_cold_rc_low), and the replica error stayed within 3.3 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_1v98
     - ss_hot_1v62
     - ff_hot_1v62
     - ff_cold_1v98
     - ff_hot_rc_high
     - ss_cold_rc_low
     - Limit
   * - gain_emf
     - 4.13
     - 4.12
     - 3.71
     - 3.72
     - 4.13
     - 3.69
     - 3.5 to 4.5
   * - bw_mhz
     - 50.7
     - 46.0
     - 64.5
     - 71.6
     - 48.7
     - 66.3
     - at least 20
   * - gain_loop phase_margin_deg
     - 74.1
     - 76.6
     - 82.8
     - 79.8
     - 76.6
     - 80.4
     - at least 45
   * - cm_loop phase_margin_deg
     - 82.8
     - 77.4
     - 71.4
     - 76.8
     - 82.3
     - 71.1
     - at least 45
   * - bias_ua
     - 1.15
     - 1.60
     - 2.11
     - 1.53
     - 1.61
     - 1.49
     - at least 0.5
   * - settle_us
     - none
     - 1.92
     - none
     - 1.91
     - 1.93
     - none
     - at most 2
   * - rise_mv
     - 498
     - 233
     - 194
     - 395
     - 259
     - 338
     - at least 150
   * - least_step_mv
     - 3.66
     - 2.09
     - 1.69
     - 2.97
     - 2.19
     - 2.48
     - at least 0
   * - conversion_20mv_ratio
     - 0.946
     - 0.954
     - 0.980
     - 0.961
     - 0.987
     - 0.972
     - at least 0.8
   * - nvt_mv
     - 34.0
     - 53.2
     - 52.8
     - 33.9
     - 55.0
     - 33.8
     - no row
   * - margin_sigma
     - 16.1
     - 20.6
     - 20.8
     - 16.3
     - 21.3
     - 15.7
     - at least 6
   * - r_short_ohm
     - 27
     - 72
     - 37
     - 16
     - 21
     - 141
     - at most 200

Note that gain_emf follows the resistor corner rather than the device
corner (3.69 to 3.72 with res low, 4.12 to 4.13 with res high), while
n*V_T follows temperature. The crossings stay inside the span of the locked
corners in n*V_T/G, which sets the flag level. It runs from 8.23 mV
(ss_cold_1v98) to 14.25 mV (ff_hot_1v62), against 7.55 mV at ss_cold and
14.34 mV at ff_hot (``signoff sim signoff/wakdet.toml sweep`` and
``gain_op`` at those corners, same commit).

Bias settling
-------------

At ss_cold_1v98, ff_hot_1v62 and ss_cold_rc_low the bias bench gives no
figure, because its measurement refuses to take a final value from the
8 us record.

.. list-table::
   :header-rows: 1

   * - Corner
     - Node refused
     - Record at 8 us
     - Limit
   * - ss_cold_1v98
     - gi_p
     - about 1.21 mV still to come, against 0.99 mV allowed
     - bias_settling at most 2 us
   * - ff_hot_1v62
     - g_ip
     - 1 us means step by 13 uV and then 26 uV
     - bias_settling at most 2 us
   * - ss_cold_rc_low
     - g_ip
     - 1 us means step by 31 uV and then 31 uV
     - bias_settling at most 2 us

In every case the gain outputs are still decaying from the step that
precharge release leaves on them, at 0.17 to 0.20 mV/us over the last 2 us
with a time constant of about 3 to 5 us, and the rectifier gates follow the
slope of that decay through the coupling capacitors and gate resistors, so
their tail does not shrink within the record. The drift is far inside the 1%
band, but the record ends before its final value can be shown within a tenth
of the band. The bias bench fails in the same way at tt, ss_cold and ff_hot
(``signoff sim signoff/wakdet.toml bias --corner tt``, and likewise at the
other two), so the failure is not particular to the crossings. A longer
record, or a gain stage whose slow mode settles before release, will give
the row its figure.

Where the bench does measure, the slowest bias settles 1.91 to 1.93 us after
enable, because the rectifier gates and gain outputs step when precharge is
released 1.9 us after enable. That leaves less than 0.1 us of margin.
