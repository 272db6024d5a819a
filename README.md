# wakdet

wakdet is an I/Q energy-detection channel in SKY130 for the spectrum-sensing
receiver of a sensor-node chip. It amplifies the differential I and Q signals
of a 1.2 MHz IF, rectifies all four phases in sub-threshold nfet_01v8 devices,
sums their currents and filters the sum with a small res_high_po and
cap_mim_m3_1 filter. Because I and Q are summed, the ripple at twice the IF
cancels, so the filter can be fast. A StrongARM comparator, clocked at 10 MHz,
holds the filtered voltage vdet against a threshold from a 5-bit resistor-string
DAC with steps of V_L/64. At enable, SystemVerilog logic shorts the inputs and
searches for the lowest DAC code at which the comparator does not trip, which
removes the replica and comparator offsets, adds a margin and holds the code.
After that, busy rises once when the energy in the channel crosses the
threshold and stays high while it is there. The main figure is settling time:
busy within 8 us of a tone appearing. The rectifier core is drawn as a
common-centroid array by a Magic script and simulated from its extraction.

```
 in_ip in_in          gi_p gi_n          g_ip g_in              d_sig          vdet
 ──┬──────────►[gain I]──────────►[rect_in]──────────►[rect_core]──────►[det_load]──┬──────► vdet
   │ [short]   in_qp in_qn  gq_p gq_n   C_c, R_b  g_qp g_qn  4 signal  d_rep  mirrors, │
 ──┴──────────►[gain Q]──────────►  precharge ──────────►  4 replica ──────► R_L C_F,  │
                  ▲  vbn vbp                 ▲ vgb         8 bias       R_2 C_2, taps │
              [cmbias]◄──ibias_cm──[ptat]────┘                              │tap0..31 │
                                                                         [dac5]──vth─►[comp]──► cmp
 clk, enable, margin[2:0] ──►[wakdet_cal]──► short, precharge, dac[4:0], code[4:0], busy
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in_ip, in_in, in_qp, in_qn | analog in | I and Q, 1.2 MHz, 5 to 50 mV differential peak, common mode vdd/2, from 2 kOhm |
| clk | digital in | 10 MHz decision clock |
| enable | digital in | high runs the channel. Low resets the logic and gates the bias of every block but the comparator, which has no enable and stays biased, so the channel does not fall to leakage. Hold it low from power-up until the supply and the clock are running |
| margin[2:0] | digital in | threshold margin in DAC steps, sampled when calibration ends |
| vdet | analog out | filtered detector voltage, 0.5 pF load (the ripple and settling figures hold at 0.5 pF) |
| busy | digital out | high while the filtered energy is above the threshold, low during calibration |
| code[4:0] | digital out | DAC code under test during calibration, then the held threshold code |

## Results

The table below is spec/table.md of the CI run of commit 3a37c25 (`bash .ci/run`
in a clean clone on 8 cores, 4,693 s). Every transistor figure comes from the
schematic with estimated wire loads, except that the rectifier core is
simulated from its extracted layout in every bench of the channel; signoff
labels such mixed runs "on the schematic". The model row compares the
real-number model with those transistors. The logic rows come from the RTL in
Icarus (around the model for the logic bench) and from the logic routed by
the OpenROAD flow, timed with its extracted parasitics. The verdict of that
run is SIGNOFF PASS for wakdet.toml and for wakdet_rect_core.toml (DRC in
KLayout and Magic, LVS, extraction, and the signal-to-replica ratio over 3
corners x 8 samples). The flag window, the goal flag_window_db, is 5.63 dB
(17.25 to 22.89 dBmV) against 8 dB, with 2.37 dB to spare. The open items of
signoff/pending are project rows outside the specification's limits: bias
settling in mismatch samples, the CI time, and the step dependence of the
ss_cold flag levels. `make crossings` on the same circuits met every row at
the six crossed corners (doc/crossings.rst).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Busy flag after a 20 mV tone starts, whole channel at typical | at most 8 | 1.299 | us | tt | 1.299 | 1.299 | met on the schematic |
| Busy flag after a 20 mV tone starts, whole channel | at most 8 | 1.5987 | us | ff_hot | 0.99915 | 1.5987 | met on the schematic |
| Output within 10% of its final value after a 20 mV tone starts, core extracted | at most 8 | 4.3644 | us | ss_cold | 3.3507 | 4.3644 | met on the schematic |
| Output ripple, peak to peak, as a share of the output step, with 2 degrees of I/Q phase error | at most 3 | 1.8998 | % | ff_hot amp=0.02 sample 5 | 0.25757 | 1.8998 | met on the schematic |
| Output rise as the input goes from 5 to 50 mV | at least 150 | 244.49 | mV | ff_hot | 244.49 | 474.66 | met on the schematic |
| Least output step between rising input amplitudes from 5 to 50 mV | at least 0 | 2.0465 | mV | ff_hot | 2.0465 | 3.2341 | met on the schematic |
| Highest busy-flag level after calibration, for the flag window | at most 33.98 | 22.887 | dBmV | ff_hot sample 2 | 17.254 | 22.887 | met on the schematic (stretch) |
| Lowest busy-flag level after calibration, for the flag window | at least 13.98 | 17.254 | dBmV | ss_cold sample 3 | 17.254 | 22.887 | met on the schematic (stretch) |
| Every bias within 1% of its final value after enable | at most 2 | 1.73 | us | ss_cold | 1.5218 | 1.73 | met on the schematic |
| Supply current, calibrated, clock running, 50 mV tone | at most 300 | 165.71 | uA | tt amp=0.05 | 165.71 | 165.71 | met on the schematic |
| Threshold margin over the rms detector and comparator noise, estimated from .noise | at least 6 | 14.356 | sigma | ss_cold | 14.356 | 18.727 | met on the schematic |
| Phase margin of the resistive-feedback inverter stage, loaded by the rectifier | at least 45 | 76.917 | deg | ss_cold | 76.917 | 79.913 | met on the schematic |
| Phase margin of the replica common-mode bias loop | at least 45 | 68.786 | deg | ss_cold | 68.786 | 75.917 | met on the schematic |
| PTAT reference current after the supply ramps up from zero | at least 0.5 | 1.0989 | uA | ss_cold | 1.0989 | 2.1717 | met on the schematic |
| Settling time of the real-number model against the transistors | at most 15 | 5.8879 | % | ff_hot | 5.7651 | 5.8879 | met on the schematic |
| Self-checking bench of the calibration logic around the channel model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup slack of the routed logic at the slow and fast corners with 5% derate | at least 0 | 5.3957 | ns | tt | 5.3957 | 5.3957 | met |
| Worst hold slack of the routed logic at the slow and fast corners with 5% derate | at least 0 | 0.154 | ns | tt | 0.154 | 0.154 | met |
| Detailed-route violations of the logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Search decisions that change when the step control is tightened, unless vdet sat within a tenth of a step of the DAC output | at most 0 | 0 |  | ff_hot | 0 | 0 | met on the schematic |
| Search decisions that change when the step control is tightened, in a mismatch sample, unless vdet sat within a tenth of a step of the DAC output | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Decision is 1 with vdet one step above the DAC output | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Decision is 0 with vdet one step below the DAC output | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Decision is 1 with vdet at 1.05 V | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| cmp holds its decision through the reset phase | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Highest busy-flag level, at least 2 dB under a 20 mV tone | at most 24 | 22.887 | dBmV | ff_hot sample 2 | 17.254 | 22.887 | met on the schematic |
| Highest busy-flag level, fast and hot at 1.62 V, at least 2 dB under a 20 mV tone | at most 24 | 23.13 | dBmV | ff_hot t_quiet=0 vdd=1.62 sample 2 | 22.725 | 23.13 | met on the schematic |
| Every bias within 1% of its final value after enable, slow and cold at 1.98 V | at most 2 | 1.8638 | us | ss_cold vdd=1.98 | 1.8638 | 1.8638 | met on the schematic |
| Busy flag after a 20 mV tone starts, whole channel at typical process and temperature, each supply end | at most 8 | 1.2988 | us | tt vdd=1.62 | 1.1988 | 1.2988 | met on the schematic |
| Busy flag after a 20 mV tone starts, whole channel, slow and cold at 1.98 V | at most 8 | 1.099 | us | ss_cold vdd=1.98 | 1.099 | 1.099 | met on the schematic |
| Busy flag after a 20 mV tone starts, whole channel, fast and hot at 1.62 V | at most 8 | 1.699 | us | ff_hot vdd=1.62 | 1.699 | 1.699 | met on the schematic |
| Rising edges of busy after a 20 mV tone starts, whole channel at the other supply ends | at most 1 | 1 |  | tt vdd=1.62 | 1 | 1 | met on the schematic |
| Rising edges of busy after a 20 mV tone starts, slow and cold at 1.98 V | at most 1 | 1 |  | ss_cold vdd=1.98 | 1 | 1 | met on the schematic |
| Rising edges of busy after a 20 mV tone starts, fast and hot at 1.62 V | at most 1 | 1 |  | ff_hot vdd=1.62 | 1 | 1 | met on the schematic |
| Output ripple, peak to peak, as a share of the output step, whole channel with the comparator clocked, 20 mV | at most 3 | 1.5057 | % | ff_hot | 0.70308 | 1.5057 | met on the schematic |
| Busy after calibration with a tone present from enable, whole channel | at least 1 | 1 |  | tt amp=0.02 t_stop=1.9e-05 t_tone=0 | 1 | 1 | met on the schematic |
| Rising edges of busy after a 20 mV tone starts, whole channel | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| vdet movement between the first and the last decision of the search, no tone | at most 0.25 | 0.10779 | steps | ff_hot sample 4 | 0.0096155 | 0.10779 | met on the schematic |
| Largest vdet movement in the 20 us after calibration, no tone | at most 0.25 | 0.15759 | steps | ss_cold sample 1 | 0.020802 | 0.15759 | met on the schematic |
| Busy raised in the 20 us after calibration, no tone | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Replica output above vdd/2 | at most 30 | 5.3189 | mV | ff_hot | 4.2188 | 5.3189 | met on the schematic |
| Replica output below vdd/2 | at least -30 | 4.2188 | mV | ss_cold | 4.2188 | 5.3189 | met on the schematic |
| Gain at 1.2 MHz from the source EMF to a rectifier gate | at least 3.5, at most 4.5 | 4.1953 |  | ss_cold | 3.9678 | 4.1953 | met on the schematic |
| Closed-loop bandwidth of the gain stage into the rectifier | at least 20 | 44.334 | MHz | ss_cold | 44.334 | 67.12 | met on the schematic |
| vdet step at 20 mV over the I0 law, with n*V_T taken from the 10 mV step | at least 0.8 | 0.9831 |  | ss_cold | 0.9831 | 0.9955 | met on the schematic |
| On-resistance of each input short at mid-supply | at most 200 | 140.97 | Ohm | ss_cold | 21.204 | 140.97 | met on the schematic |
| vdet change through the search window, t_en + 10 to 14 us, no tone | at most 0.66 | 0.1454 | mV | tt sample 4 | 0.0551 | 0.1454 | met on the schematic |
| vdet change through the search window, t_en + 10 to 14 us, no tone | at most 0.48 | 0.362 | mV | ss_cold sample 4 | 0.0628 | 0.362 | met on the schematic |
| vdet change through the search window, t_en + 10 to 14 us, no tone | at most 0.88 | 0.0536 | mV | ff_hot sample 1 | 0.0051 | 0.0536 | met on the schematic |
| Largest vdet excursion from its value at t_en + 15 us over the next 20 us, no tone | at most 0.66 | 0.0102 | mV | tt sample 4 | 0.0043 | 0.0102 | met on the schematic |
| Largest vdet excursion from its value at t_en + 15 us over the next 20 us, no tone | at most 0.48 | 0.0545 | mV | ss_cold sample 4 | 0.0095 | 0.0545 | met on the schematic |
| Largest vdet excursion from its value at t_en + 15 us over the next 20 us, no tone | at most 0.88 | 0.0015 | mV | ff_hot sample 1 | 0.0003 | 0.0015 | met on the schematic |
| Least \|vds\| - \|vdsat\| of the eight gain devices of the I and Q stages at the operating point | at least 125 | 664.98 | mV | ss_cold sample 2 | 664.98 | 848.24 | met on the schematic |
| Phase margin of the DC loop of a gain half, output through Rfb and Rbn to the NMOS gate | at least 45 | 98.432 | deg | tt | 98.432 | 99.289 | met on the schematic |
| Phase margin of the replica common-mode bias loop with precharge high | at least 45 | 80.26 | deg | ss_cold precharge_high=1 | 80.26 | 84.768 | met on the schematic |

## Getting started

You need the SKY130 kit under `$PDK_ROOT` (`sky130A`), xschem, Magic, netgen,
KLayout, Icarus Verilog, Verilator and g++ (ngspice's d_cosim runs the logic as
a Verilator model), ngspice 45, Yosys and OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME` for the logic's flow, Python 3 and `signoff`, the
sign-off command that this project relies on. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, signoff/pending, which every run prints.

Two commands do the whole set-up on a fresh machine. The first runs the main
job, the whole channel at typical, and prints the detection and settling times;
it leaves a plot of vdet, busy and the tone in build/channel_tt.png.

```
make channel
```

The second installs what the checks use and runs them: it builds the netlists,
the logic and the core's layout from source, runs the measurement tests and
`signoff run` on each configuration in signoff/, prints signoff/pending and
ends with a line of passed, failed and pending checks.

```
bash .ci/run
```

`make layout` draws the rectifier core into build/gds/wakdet_rect_core.gds and
`make layout-plot` writes its picture. `make crossings` runs each block's
shortest bench at the six crossed corners of supply, temperature and passives
(doc/crossings.rst). `signoff sim signoff/wakdet.toml BENCH --corner tt` runs
one bench while you work.

The whole of `.ci/run` took 78 min 30 s on 8 cores in that run (4,693 s from
the build to the last check), well over the 30-minute aim, and about 36,100
CPU seconds of simulation, so a 2-core machine would need about five hours.
The table below gives each bench's runs in that run, made by `python3
tests/run_times.py build/signoff/wakdet` from the run folders' file times
(each run is one ngspice thread, so its seconds are CPU seconds). The flag
runs, 16 records of 53 us with the logic (33 us at ff with 1.62 V), are 43% of
the total. Most of the rise from the CI run of 94c7117 (30 min 53 s, about
13,700 CPU seconds) is the machine, not the decks: the benches without a
transient took 1.6 to 1.7 times as long (gain_op 21 to 36 s) and the flow,
which the analog changes do not touch, 242 to 424 s, and the sweep deck at
ss_cold of 3a37c25 and of the commit before it, run side by side on this
machine after the CI run, took 133 and 128 s, against 52 s in the CI run of
94c7117. Earlier runs: a89d15c 3,317 s and about 23,600 CPU seconds; 04ab73a
2,200 s and about 16,400 CPU seconds with the circuits of 94c7117.

| Bench | Runs | Seconds in all | Longest run | Longest at |
|---|---|---|---|---|
| flag | 16 | 15443 | 1177 | ss_cold_sample_4 |
| ripple | 48 | 6193 | 147 | ff_hot_amp_0.05_sample_2 |
| channel | 8 | 3982 | 552 | tt_amp_0.05 |
| converge | 3 | 3406 | 1162 | tt_sample_1 |
| comp | 3 | 2822 | 993 | ss_cold |
| channel_pre | 6 | 1926 | 346 | tt_amp_0.05_t_stop_1.9e-05_t_tone_0 |
| bias | 4 | 691 | 181 | tt |
| flow | 1 | 424 | 424 | tt |
| sweep | 3 | 390 | 137 | ss_cold |
| drift | 12 | 322 | 29 | ff_hot_sample_1 |
| model | 3 | 251 | 90 | ss_cold |
| startup | 3 | 77 | 28 | ff_hot |
| noise | 3 | 60 | 29 | ss_cold |
| gain_op | 15 | 36 | 3 | ss_cold |
| cm_loop | 6 | 22 | 5 | ss_cold |
| gain_loop | 3 | 15 | 6 | ss_cold |
| logic | 1 | 10 | 10 | tt |
| short | 3 | 2 | 1 | ff_hot |
| reset | 1 | 0 | 0 | tt |
| all | 142 | 36071 | | |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic a block |
| spice/ | wakdet_analog and wakdet, the levels above the leaves |
| layout/ | the Magic Tcl script of the rectifier core and its plot |
| rtl/ | wakdet_cal.sv, the calibration sequencer |
| benches/ | ngspice decks, the d_cosim include of the logic, the measurements, the convergence and model benches, and the logic's Icarus benches |
| signoff/ | wakdet.toml, the locked limits wakdet.limits.toml, wakdet_rect_core.toml, pending, and the crossed corners |
| tests/ | tests of the measurements, the planted faults, the check runner and the run-time table |
| model/ | wakdet_model.sv, the real-number model of the analog channel |
| flow/ | the logic's OpenROAD flow script, its settings and constraints |
| doc/ | datasheet, design review, design notes, the model's sweeps, crossed corners and plots |

The model bench (benches/model.py) takes every parameter of the model from
block simulations at the corner in hand and compares the model's settling
with the transistors'. `make sweep-amplitude` and `make sweep-temperature` run
the model over 5 to 50 mV and -40 to 105 C (doc/model.rst). The logic bench
(benches/logic_tb.sv) checks wakdet_cal around the model, the reset test
(benches/reset_tb.sv) runs it alone in Icarus, and `bash flow/run.sh` takes it
through the stock OpenROAD flow.
