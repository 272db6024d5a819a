wakdet datasheet
================

wakdet is an I/Q energy-detection channel for the spectrum-sensing receiver of
a sensor-node chip, in SKY130 at 1.8 V. It tells you, within a few
microseconds of a tone appearing at a 1.2 MHz IF, whether the channel holds
energy above a calibrated threshold, so that the node can scan channels
quickly and return to sleep.

Every figure on this page names the run that made it, and its source: the
schematic with the rectifier core simulated from its extracted layout
("schematic, core extracted"), the real-number model ("model"), the RTL, or
the logic as routed by the OpenROAD flow with its extracted parasitics
("logic layout").

Operation
---------

Each gain stage is a pair of capacitively coupled inverter amplifiers with
resistive feedback, one for each input of a differential pair. R_in is
20 kOhm and R_f 132 kOhm, so the gain from the 2 kOhm source EMF to a
rectifier gate is about 4. A replica half and an error amplifier set vbp so
that an inverter biased from vbn and vbp sits at vdd/2, and each half has a
slow DC loop of its own through its NMOS gate bias, which holds its output at
the replica level without touching the gain at the IF.

The four gain outputs are coupled through 1 pF to four sub-threshold
nfet_01v8 devices biased at vgb. Each carries I_B*exp(v/(n*V_T)), so the
summed current is 4*I_B*I0(x) with x the gate amplitude over n*V_T. Because
I and Q are in quadrature, the terms at twice the IF cancel in the sum. Four
replica devices at vgb carry the no-signal current. The sixteen devices of
the core are drawn as a common-centroid array of 32 fingers with dummies.
PMOS mirrors fold the signal current into R_L (32 res_high_po units) and two
filter poles of about 0.8 us, and the replica current, at eight times its
value, into a string whose steps are 16 units in parallel. One DAC step is
therefore V_L/64 at every corner, the no-signal level sits near code 12, and
the threshold follows n*V_T, which the PTAT bias makes track temperature.

A comparator compares vdet with the DAC output at each rising clock edge. A
continuous preamplifier (pfet_01v8_lvt pair, res_high_po loads) keeps the
StrongARM's kickback off vdet, and a NOR latch holds the decision through
reset. The logic samples the decision on the falling edge.

Calibration sequence
--------------------

Enable is synchronised to the clock and resets the logic while it is low. The
logic has no power-on reset. Hold enable low from power-up until the supply
and the clock are running. With enable high from power-up the logic can start
in any phase, hold a wrong code and raise busy with no tone until enable
falls.

The sequence below counts cycles of the 10 MHz clock from the synchronised
enable.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Action
   * - Precharge
     - 0 to 9
     - Inputs shorted; x and the output of each gain half tied to its input,
       gate biases tied, rectifier gates tied to their bias vgb_s, which is
       joined to vgb, while the biases start
   * - Wait
     - 10 to 99
     - Inputs shorted; vgb_s is split from vgb as precharge ends; the gain
       stages' gate ties open 0.4 to 0.6 us after precharge ends, vgb_s
       rejoins vgb 0.45 to 0.75 us after it, and the rectifier gate ties
       open 1.2 to 1.8 us after it; vdet and the replica settle
   * - Search
     - 100 to 139
     - Five bits of eight cycles each find the lowest code k0 at which the
       comparator does not trip; a bit counts as tripping when at least three
       of its last five decisions trip; code[4:0] shows the code under test
   * - Hold
     - 140
     - margin[2:0] is sampled and min(k0 + margin, 31) is held and shown on
       code[4:0]; the short is released
   * - Guard
     - 141 to 150
     - The release settles; busy stays low
   * - Run
     - from 151
     - busy rises on the first decision that trips; the DAC then drops one
       step (never below k0 + 1) until 16 decisions in a row do not trip,
       and busy falls with it

Calibration ends 15.1 us after the synchronised enable. The no-signal level
sits near code 12, so offsets from -12 to +19 steps of V_L/64, less the
margin, are calibrated. The benches use margin 4. A state outside the
sequence returns the logic to precharge.

Electrical characteristics
--------------------------

All figures in the table are from the CI run of commit 3a37c25 (``bash
.ci/run`` in a clean clone on 8 cores, 4,693 s). Rows with samples give the
range over the fixed-seed mismatch samples. The flag window is 5.63 dB
(17.25 to 22.89 dBmV) against 8 dB. The flag level's noise spread,
estimated from .noise, was 0.24 to 0.31 dB (1 sigma) in the CI run of
94c7117; it was not worked out again for this run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - From
   * - Detection time
     - busy after a 20 mV tone starts, margin 4
     - 1.30 us
     - 1.00 us
     - 1.60 us
     - at most 8 us
     - schematic, core extracted
   * - Detection time, other supply end
     - at 1.62 and 1.98 V (tt), 1.98 V (ss_cold), 1.62 V (ff_hot)
     - 1.30 and 1.20 us
     - 1.10 us
     - 1.70 us
     - at most 8 us (project rows)
     - schematic, core extracted
   * - Settling time
     - vdet within 10% of its step, 20 mV
     - 3.79 us
     - 4.36 us
     - 3.35 us
     - at most 8 us
     - schematic, core extracted
   * - Settling time, model
     - the same step, parameters from block runs
     - 3.52 us
     - 4.11 us
     - 2.98 us
     - within 15% of the transistors (5.79, 5.77, 5.89%)
     - model
   * - Output rise
     - 5 to 50 mV
     - 346 mV
     - 475 mV
     - 244 mV
     - at least 150 mV
     - schematic, core extracted
   * - Least output step
     - between rising amplitudes, 5 to 50 mV
     - 2.65 mV
     - 3.23 mV
     - 2.05 mV
     - at least 0
     - schematic, core extracted
   * - Ripple
     - 2 degrees I/Q error, 20 and 50 mV, 8 samples, comparator clocked at the end
     - 0.38 to 0.90%
     - 0.26 to 0.45%
     - 0.51 to 1.90%
     - at most 3%
     - schematic, core extracted
   * - Ripple, whole channel
     - 20 mV, clocked throughout
     - 0.75%
     - 0.70%
     - 1.51%
     - at most 3% (project row)
     - schematic, core extracted
   * - Flag level
     - margin 4, 4 samples (ff at 1.62 V: 22.73 to 23.13 dBmV)
     - 20.44 to 20.73 dBmV
     - 17.25 to 18.42 dBmV
     - 22.58 to 22.89 dBmV
     - window at most 8 dB; highest at most 24 dBmV (project row)
     - schematic, core extracted
   * - Bias settling
     - every bias within 1% after enable (ss_cold at 1.98 V: 1.86 us)
     - 1.60 us
     - 1.73 us
     - 1.52 us
     - at most 2 us
     - schematic, core extracted
   * - Noise margin
     - margin over rms noise, estimate from .noise
     - 16.5 sigma
     - 14.4 sigma
     - 18.7 sigma
     - at least 6 sigma
     - schematic, core extracted
   * - Gain-stage phase margin
     - loaded by the rectifier
     - 77.7 deg
     - 76.9 deg
     - 79.9 deg
     - at least 45 deg
     - schematic, core extracted
   * - Gain-stage DC-loop phase margin
     -
     - 98.4 deg
     - 99.3 deg
     - 98.7 deg
     - at least 45 deg (project row)
     - schematic, core extracted
   * - Replica-loop phase margin
     - precharge low
     - 73.4 deg
     - 68.8 deg
     - 75.9 deg
     - at least 45 deg
     - schematic, core extracted
   * - Replica-loop phase margin
     - precharge high
     - 83.4 deg
     - 80.3 deg
     - 84.8 deg
     - at least 45 deg (project row)
     - schematic, core extracted
   * - PTAT current after start-up
     - supply ramp from zero over 100 us
     - 1.54 uA
     - 1.10 uA
     - 2.17 uA
     - at least 0.5 uA
     - schematic, core extracted
   * - Gain to the rectifier gate
     - 1.2 MHz, from the source EMF
     - 4.12
     - 4.20
     - 3.97
     - 3.5 to 4.5 (project row)
     - schematic, core extracted
   * - Input short resistance
     - at mid-supply
     - 32 Ohm
     - 141 Ohm
     - 21 Ohm
     - at most 200 Ohm (project row)
     - schematic
   * - Supply current
     - calibrated, clock running, 50 mV tone
     - 166 uA
     -
     -
     - at most 300 uA at tt
     - schematic, core extracted

Logic
~~~~~

The calibration logic is judged in the same CI run, apart from the corners of
the analog blocks.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
     - From
   * - Logic bench failures
     - 18 cases of wakdet_cal around the model, tt parameters
     - 0
     - at most 0
     - RTL and model
   * - Unknown outputs after reset
     - enable low at power-up, and high at power-up then pulsed low, in Icarus
     - 0
     - at most 0
     - RTL
   * - Worst setup slack
     - 10 MHz, slow and fast Liberty, 5% derate
     - 5.40 ns
     - at least 0
     - logic layout
   * - Worst hold slack
     - the same
     - 0.15 ns
     - at least 0
     - logic layout
   * - Detailed-route violations
     - sky130hd, stock flow
     - 0
     - at most 0
     - logic layout


Plots
-----

.. figure:: channel_tt.png

   The whole channel at tt with a 20 mV tone from 17 us. The search runs from
   10.7 to 14.7 us, the held threshold is code 17, and busy rises once, 1.3 us
   after the tone starts, as the DAC drops one step for the hysteresis.
   Schematic with the core extracted, the CI run of commit 3a37c25
   (``bash .ci/run`` in a clean clone on 8 cores, 4,693 s), channel bench at tt.

.. figure:: sweep.png

   vdet against tone amplitude at the three corners, mean over the last
   three IF periods of each 5 us step, comparator held in reset. Schematic
   with the core extracted, the same CI run, sweep bench.

.. figure:: flag_levels.png

   Flag level of each mismatch sample at the three corners and at ff with
   1.62 V, margin 4. Schematic with the core extracted, the same CI run, flag
   bench, from its spec/values.csv.

.. figure:: sweep_amplitude.png

   The model's vdet step and settling time against tone amplitude at tt, with
   the flag threshold. Model, ``make sweep-amplitude`` on a fresh clone of
   commit 94c7117, before the fourth bias attempt halved C_f, with its
   parameters from the block runs of the model bench at tt (doc/model.rst).

.. figure:: sweep_temperature.png

   The model's 20 mV step and flag threshold, and its settling time beside
   the transistors' (model bench), from -40 to 105 C at the tt process and
   1.8 V, each point with its parameters from block runs at that temperature.
   Model, ``make sweep-temperature`` on a fresh clone of commit 94c7117,
   before the fourth bias attempt.

.. figure:: rect_core_layout.png

   The rectifier core as ``make layout`` draws it: sixteen units of two
   fingers of W 15 um and L 1.2 um in a 4 x 8 common-centroid array with a
   ring of dummies and a substrate ring, 5,852 um2. ``make layout-plot``
   writes the picture.

benches/plots.py writes the channel, sweep and flag-level plots from the data
files of the run named, and benches/model_sweep.py the two model plots.

Limitations of this version
---------------------------

Bias settling meets its 2 us limit at the three corners (1.73 us at
ss_cold), but in scratch runs with mismatch at ss_cold one sample of four read
2.005 us, because the rejoin of vgb_s moves vgb by a share of the two bias
groups' mismatch; that run is not a CI row. At the six crossed corners it holds, with
14 ns to spare at the fast process, hot, 1.98 V and the passives high
(doc/crossings.rst). The model settles about
0.2 us before the transistors at every corner, because it leaves out a small
common-mode move of the rectifier gates and the load's third pole. The flag
levels at ss_cold carry the simulator's step: in the CI run of 94c7117 sample
2 read 18.42 dBmV and 18.07 to 18.29 dBmV under four tighter step controls,
because at small overdrive the comparator at ss_cold can be late to trip
(design notes, Flag trip at ss_cold decided by the step); this version was
not run under those step controls. Every open item is listed in
signoff/pending, which each CI run prints.
