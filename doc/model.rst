Real-number model
=================

model/wakdet_model.sv models the analog channel in real numbers for Icarus
(``iverilog -g2012``). It follows the detection law. The tone at the pins
passes the gain G and a first-order high-pass on each of I and Q, each gate
of a pair swings by half of the result, and the four rectifier units give
I_B*exp(v/(n*V_T)) each. Their sum less the replica's 4*I_B, times R_L, is
V_L/4*(sum - 4) above the no-signal level. Two filter poles follow, and the
comparator holds vdet against the tap that dac selects. The model advances
in fixed steps of 2 ns, and each pole and the high-pass take their exact
exponential decay over a step. Nothing in the model is fitted to the
transistors' settling. Every parameter comes from a block simulation.

Ports and variables
-------------------

.. list-table::
   :header-rows: 1

   * - Name
     - Kind
     - Function
   * - enable
     - input
     - low holds the quiet state: no tone in the high-pass, vdet at the no-signal level, cmp 0
   * - clk
     - input
     - the comparator decides on the rising edge and holds cmp until the next one
   * - short_inputs
     - input
     - high keeps the tone away from the gain
   * - precharge
     - input
     - high holds the coupling capacitors at their bias, so the gates carry no signal
   * - dac[4:0]
     - input
     - selects tap k, k*V_L/64 above tap 0
   * - cmp
     - output
     - 1 when vdet + offset + noise is above the selected tap
   * - amplitude
     - real, set
     - differential peak of the 1.2 MHz tone on each of I and Q, V (0: no tone)
   * - phase_error
     - real, set
     - Q phase error, degrees
   * - offset
     - real, set
     - comparator input offset, V; a positive offset trips at a lower vdet
   * - noise, seed
     - real and integer, set
     - comparator input noise sigma, V, drawn with $dist_normal from seed
   * - vdet
     - real, read
     - filtered detector voltage, V above tap 0
   * - threshold
     - real, read
     - the selected tap, V above tap 0

The tone is amplitude*sin(2*pi*f*t) on I, with t the simulation time, and Q
lags it by 90 degrees less phase_error. A bench that needs the tone in a
known phase sets amplitude at a whole number of IF periods.

Parameters
----------

Each parameter is a plusarg, and the model stops with $fatal and the name of
any that is missing.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Unit
     - Meaning
     - Block simulation in benches/model.py
   * - +gain
     - V/V
     - differential gain from the source EMF to a gate pair, above the high-pass
     - ac of gain, rect_in and core (benches/model_blocks.sp), at 1.2 MHz
   * - +hp_hz
     - Hz
     - high-pass corner
     - the same ac: the first-order corner that gives the fall to the point 3 dB below the IF
   * - +nvt
     - V
     - n*V_T of the rectifier units
     - dc sweep of the I gate pair about vgb (benches/model_rect.sp), cosh fit over 5 to 60 mV
   * - +vl
     - V
     - V_L = 4*I_B*R_L
     - the same sweep, vdet with the gates at vgb
   * - +tau1, +tau2
     - s
     - the two filter poles
     - ac of a current into d_sig beside the core, two real poles fitted from 1 to 200 kHz
   * - +rep_code
     - steps
     - no-signal level in steps of V_L/64 above tap 0
     - the same dc sweep, 64*(vdet - tap0)/V_L at rest

The model bench
---------------

benches/model.py is a command bench. At each corner it runs the two block
decks through signoff's header and netlist, fits the parameters, and then
runs gain, rectifier and load (benches/model_settle.sp, the sweep bench's
set-up with one step) to a 20 mV tone that starts 16.7 us after enable, a
whole number of IF periods. The model then runs with the fitted parameters
and the same step (benches/model_tb.sv). Both records are measured as the
channel bench measures its settling, and the bench prints the parameters, both
steps and both settling times. Its figure settle_error_pct is
100*|t_model - t_transistor|/t_transistor. Any failed simulation or fit stops
the bench with a non-zero exit. The bench takes about a minute of one thread
at each corner. You run it with

::

    signoff sim signoff/wakdet.toml model --corner tt

or at all three corners with ``make model-sim``.

The table is the model bench of the CI run of commit 134e237, which printed
the same figures as the runs made while the model was written; the CI run of
94c7117 printed them again, but for the sixth digit of two.

.. list-table:: Model bench, schematic with the extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain
     - 4.178
     - 4.230
     - 4.082
   * - hp corner, kHz
     - 195.0
     - 159.2
     - 243.7
   * - n*V_T, mV
     - 42.09
     - 33.54
     - 52.79
   * - V_L, mV
     - 176.7
     - 130.3
     - 232.9
   * - tau1, us
     - 1.106
     - 1.309
     - 0.930
   * - tau2, us
     - 0.673
     - 0.769
     - 0.571
   * - rep_code, steps
     - 12.05
     - 12.06
     - 12.05
   * - step at 20 mV, transistors, mV
     - 45.24
     - 56.50
     - 34.78
   * - step at 20 mV, model, mV
     - 44.91
     - 56.01
     - 34.54
   * - 10% settling, transistors, us
     - 3.731
     - 4.351
     - 3.156
   * - 10% settling, model, us
     - 3.524
     - 4.114
     - 2.984
   * - settle_error_pct, %
     - 5.54
     - 5.44
     - 5.44

The model settles about 0.2 us early at every corner. Replaying the
transistors' own gate voltages through the model's rectifier and poles gives
the model's time, so the gain and the high-pass are not the cause. With each
gate taken on its own instead of as half the pair's difference, the replay
settles 0.1 us later: the gates' common mode moves by -0.19 mV in the first
IF period and settles to +0.07 mV over several microseconds, and the model
leaves that out. A current step into d_sig settles 0.05 us later than the two
fitted poles, from the third pole of d_sig that the two-pole fit folds in.

Sweeps
------

The sweeps run the model bench at tt through signoff, then run the model
alone at each point with the parameters that the bench fitted. Their figures
come from the model, not from the transistors, except the transistor
settling column of the temperature sweep, which the bench measures at each
temperature. Each writes a CSV under build/ and a plot under doc/. The flag
threshold is the code that the search would hold for a comparator without
offset, the lowest tap not below the no-signal level plus margin 4.

Amplitude
~~~~~~~~~

::

    make sweep-amplitude

writes build/sweep_amplitude/sweep_amplitude.csv and doc/sweep_amplitude.png.
The table below is from that command on a fresh clone of commit 94c7117,
which took 45 CPU seconds. At tt the flag threshold is 13.66 mV over the
no-signal level, which the detection law meets at 11.24 mV. The transistor column is the sweep bench at
tt (``signoff sim signoff/wakdet.toml sweep --corner tt``), read against its
no-tone level. Its 5 us stairs have not quite settled, so it reads a few
percent low beside the model's settled step.

.. list-table:: Model over amplitude at tt
   :header-rows: 1

   * - Tone, mV
     - vdet step, model, mV
     - vdet step, sweep bench, mV
     - 10% settling, model, us
   * - 5
     - 2.65
     - 2.39
     - 3.52
   * - 7
     - 5.22
     - 5.00
     - 3.52
   * - 10
     - 10.74
     - 10.23
     - 3.52
   * - 14
     - 21.35
     - 20.32
     - 3.52
   * - 20
     - 44.91
     - 42.32
     - 3.52
   * - 28
     - 93.17
     - 86.86
     - 3.52
   * - 35
     - 155.3
     - 145.1
     - 3.52
   * - 42
     - 242.0
     - 223.6
     - 3.52
   * - 50
     - 381.4
     - 343.6
     - 3.52

The model's settling time does not depend on the amplitude, because its
envelope passes only the two linear poles after the rectifier. Above 28 mV
the model's step runs 7 to 11% over the sweep bench, more than the stairs'
settling explains, because n*V_T is fitted to gate swings up to 60 mV and a
50 mV tone swings each gate by about 100 mV.

Temperature
~~~~~~~~~~~

::

    make sweep-temperature

runs ``signoff sim CONFIG model --corner tt --at temp=-40,-15,10,27,60,85,105``.
Signoff writes the temperature as ``.temp`` into the header that every deck of
the bench includes, so the block simulations, and with them every parameter,
are taken at that temperature. The sweep writes
build/sweep_temperature/sweep_temperature.csv and doc/sweep_temperature.png.
The table below is from that command on a fresh clone of commit 94c7117,
which took about 3.6 CPU minutes, two simulations at a time.

.. list-table:: Model at 20 mV over temperature, tt, 1.8 V
   :header-rows: 1

   * - Temperature, C
     - vdet step, mV
     - Flag threshold, mV
     - Flag level, mV
     - 10% settling, model, us
     - 10% settling, transistors, us
     - settle_error_pct, %
   * - -40
     - 57.17
     - 11.01
     - 9.09
     - 3.434
     - 3.641
     - 5.68
   * - -15
     - 52.05
     - 11.96
     - 9.86
     - 3.464
     - 3.666
     - 5.50
   * - 10
     - 47.59
     - 12.96
     - 10.67
     - 3.494
     - 3.706
     - 5.71
   * - 27
     - 44.91
     - 13.66
     - 11.24
     - 3.524
     - 3.731
     - 5.54
   * - 60
     - 40.40
     - 15.05
     - 12.38
     - 3.574
     - 3.791
     - 5.72
   * - 85
     - 37.50
     - 16.13
     - 13.26
     - 3.624
     - 3.836
     - 5.52
   * - 105
     - 35.47
     - 17.01
     - 13.97
     - 3.664
     - 3.881
     - 5.58

Every point of both sweeps ran. A point that fails stays in the CSV with
the reason in its status column, and the sweep then exits non-zero.

Tests
-----

tests/test_model.py reads synthetic records of known gain, corner, n*V_T, V_L
and poles back through the fits, checks that garbled or missing records
fail, and runs the model in Icarus against the detection law, the two-pole
step and its comparator, offset, short, precharge and enable
(tests/cases/model_comparator_tb.sv).
