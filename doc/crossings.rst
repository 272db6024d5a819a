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
450 s (comp), and the whole target takes about 35 minutes. You will find the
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

The circuits of commit 3a37c25 were run with ``make crossings
CROSSING_JOBS=6``: 54 runs, all with every row met, none that failed
to run. Every figure is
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
     - bias_settling met, 1.86 us
     - bias_settling met, 1.80 us
     - bias_settling met, 1.49 us
     - bias_settling met, 1.51 us
     - bias_settling met, 1.99 us
     - bias_settling met, 1.16 us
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

The tightest figures over the six crossed corners are the following.

.. list-table::
   :header-rows: 1

   * - Row
     - Least
     - Greatest
     - Limit
   * - gain_to_gate
     - 3.87
     - 4.30
     - 3.5 to 4.5
   * - range
     - 219 mV
     - 556 mV
     - at least 150 mV
   * - conversion
     - 0.98
     - 1.00
     - at least 0.8
   * - cm_stability
     - 62.7 deg
     - 84.3 deg
     - at least 45 deg
   * - startup
     - 1.15 uA
     - 2.11 uA
     - at least 0.5 uA
   * - noise_margin
     - 14.2 sigma
     - 19.1 sigma
     - at least 6 sigma

Bias settling
-------------

bias_settling holds at every crossed corner. The tightest is the fast
process, hot, at 1.98 V with the passives high (ff_hot_rc_high, 1.99 us, the
string last), so it has only 14 ns to spare; the slow process at 1.98 V reads
1.86 us and is kept as the CI row bias_settling_slow_high_supply. Before the
fourth bias attempt the row missed at all six (2.33 to 4.13 us, commit
f7c4691), from the gain stage's releases reaching vgb through C_c. On the
way to that attempt, the slow process at 1.98 V showed that the replica
loop's error amplifier, with its tail on vbn, starved at start-up (3.36 us);
its tail now takes the PTAT diode (design notes, Replica loop starved at
start-up). The bias bench's row at 1.98 V also ran at every crossing, as the
crossed configuration includes the main one: 1.47 to 1.99 us. Every other
row of these benches holds at all six corners, so no block stops working at
a crossing.
