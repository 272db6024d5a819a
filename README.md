# wakdet

wakdet is an I/Q energy-detection channel in SKY130 for the spectrum-sensing
receiver of a sensor-node chip. It amplifies the differential I and Q signals
of a 1.2 MHz IF, rectifies all four phases in sub-threshold nfet_01v8 devices,
sums their currents and filters the sum with a small res_high_po and
cap_mim_m3_1 filter. Because I and Q are summed, the ripple at twice the IF
cancels, so the filter can be fast. A StrongARM comparator, clocked at 10 MHz,
holds the filtered voltage vdet against a threshold from a 5-bit resistor-string
DAC. At enable, SystemVerilog logic shorts the inputs and searches for the
lowest DAC code at which the comparator does not trip, which removes the
replica and comparator offsets, adds a margin and holds the code. After that,
busy is high while the energy in the channel is above the threshold. The
main figure is settling time: busy within 8 us of a tone appearing.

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
| enable | digital in | high runs the channel; low powers it down and resets the logic |
| margin[2:0] | digital in | threshold margin in DAC steps, sampled when calibration ends |
| vdet | analog out | filtered detector voltage, 0.5 pF load at most |
| busy | digital out | high while the filtered energy is above the threshold, low during calibration |
| code[4:0] | digital out | DAC code under test during calibration, then the held threshold code |

## Results

The table below is spec/table.md of the CI run of commit 064caa7 (`bash .ci/run` in a clean clone on 8 cores, 2,739 s). Every figure comes from the schematic with estimated wire loads; none is from an extracted layout or the model. The verdict of that run is SIGNOFF OPEN: the rows listed in signoff/pending are unmet or not built yet, and everything else is met.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Busy flag after a 20 mV tone starts, whole channel at typical | at most 8 | 1.4991 | us | tt | 1.4991 | 1.4991 | met on the schematic |
| Busy flag after a 20 mV tone starts, whole channel | at most 8 | 3.3987 | us | ff_hot | 1.2995 | 3.3987 | met on the schematic |
| Output within 10% of its final value after a 20 mV tone starts, core extracted | at most 8 | 4.5553 | us | ss_cold | 3.2506 | 4.5553 | met on the schematic |
| Output ripple, peak to peak, as a share of the output step, with 2 degrees of I/Q phase error | at most 3 | 0.76352 | % | ss_cold amp=0.02 sample 7 | 0.19343 | 0.76352 | met on the schematic |
| Output rise as the input goes from 5 to 50 mV | at least 150 | 220.47 | mV | ff_hot | 220.47 | 448.7 | met on the schematic |
| Least output step between rising input amplitudes from 5 to 50 mV | at least 0 | 1.848 | mV | ff_hot | 1.848 | 3.8875 | met on the schematic |
| Highest busy-flag level after calibration, for the flag window | at most 33.98 | 25.397 | dBmV | ff_hot sample 3 | 14.835 | 25.397 | met on the schematic (stretch) |
| Lowest busy-flag level after calibration, for the flag window | at least 13.98 | 14.835 | dBmV | ss_cold sample 1 | 14.835 | 25.397 | met on the schematic (stretch) |
| Every bias within 1% of its final value after enable | at most 2 | 2.5722 | us | ss_cold | 1.9131 | 2.5722 | missed on the schematic |
| Supply current, calibrated, clock running, 50 mV tone | at most 300 | 135.87 | uA | tt amp=0.05 | 135.87 | 135.87 | met on the schematic |
| Threshold margin over the rms detector and comparator noise, estimated from .noise | at least 6 | 15.822 | sigma | ss_cold | 15.822 | 20.945 | met on the schematic |
| Phase margin of the resistive-feedback inverter stage, loaded by the rectifier | at least 45 | 76.173 | deg | ss_cold | 76.173 | 80.522 | met on the schematic |
| Phase margin of the replica common-mode bias loop | at least 45 | 75.655 | deg | ff_hot | 75.655 | 76.622 | met on the schematic |
| PTAT reference current after the supply ramps up from zero | at least 0.5 | 1.0989 | uA | ss_cold | 1.0989 | 2.1693 | met on the schematic |
| Settling time of the real-number model against the transistors | at most 15 |  | % |  |  |  | not measured |
| Self-checking bench of the calibration logic around the channel model | at most 0 |  | failures |  |  |  | not measured |
| Outputs unknown after reset, in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Worst setup slack of the routed logic at the slow and fast corners with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic at the slow and fast corners with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Detailed-route violations of the logic | at most 0 |  | violations |  |  |  | not measured |
| Output ripple, peak to peak, as a share of the output step, whole channel with the comparator clocked, 20 mV | at most 3 | 1.6647 | % | ff_hot | 0.35724 | 1.6647 | met on the schematic |
| Busy after calibration with a tone present from enable, whole channel | at least 1 | 1 |  | tt amp=0.02 t_stop=1.9e-05 t_tone=0 | 1 | 1 | met on the schematic |
| Replica output above vdd/2 | at most 30 | 2.9864 | mV | ff_hot | 1.9186 | 2.9864 | met on the schematic |
| Replica output below vdd/2 | at least -30 | 1.9186 | mV | ss_cold | 1.9186 | 2.9864 | met on the schematic |
| Gain at 1.2 MHz from the source EMF to a rectifier gate | at least 3.5, at most 4.5 | 3.8091 |  | ff_hot | 3.8091 | 4.1097 | met on the schematic |
| Closed-loop bandwidth of the gain stage into the rectifier | at least 20 | 48.246 | MHz | ss_cold | 48.246 | 70.172 | met on the schematic |
| vdet step at 20 mV over the I0 law, with n*V_T taken from the 10 mV step | at least 0.8 | 0.83369 |  | ss_cold | 0.83369 | 1.0044 | met on the schematic |
| Decision is 1 with vdet one step above the DAC output | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Decision is 0 with vdet one step below the DAC output | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Decision is 1 with vdet at 1.05 V | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| cmp holds its decision through the reset phase | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| On-resistance of each input short at mid-supply | at most 200 | 140.97 | Ohm | ss_cold | 21.204 | 140.97 | met on the schematic |

## Getting started

You need the SKY130 kit under `$PDK_ROOT` (`sky130A`), xschem, Icarus Verilog,
ngspice 45 with d_cosim, Python 3 and `signoff`, the sign-off command that this
project relies on. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which every run prints.

Two commands do the whole set-up on a fresh machine. The first runs the main
job, the whole channel at typical, and prints the detection and settling times;
it leaves a plot of vdet, busy and the tone in build/channel_tt.png.

```
make channel
```

The second installs what the checks use and runs them: it builds the netlists
and the logic from source, runs the measurement tests and `signoff run` on each
configuration in signoff/, prints signoff/pending and ends with a line of
passed and failed checks.

```
bash .ci/run
```

The whole of `.ci/run` took 2,739 s (46 minutes) on 8 cores, above the 30-minute aim. The spec check took 2,734 s of that, about 5.9 CPU-hours of ngspice runs in all, so expect roughly three hours on a 2-core machine, which exceeds a 120-minute CI limit; the flag and ripple benches are the largest share.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic a block |
| spice/ | wakdet_analog and wakdet, the levels above the leaves |
| rtl/ | wakdet_cal.sv, the calibration sequencer |
| benches/ | ngspice decks, the d_cosim include of the logic, and the measurements |
| signoff/ | wakdet.toml, the locked limits wakdet.limits.toml, and pending |
| tests/ | tests of the measurements, and the check runner |
| doc/ | datasheet, design review, design notes and plots |

Every figure in this repository comes from the schematic with estimated wire
loads; the drawn rectifier core, the real-number model and the logic flow are
not built yet and stand in signoff/pending.
