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
| enable | digital in | high runs the channel; low powers it down and resets the logic |
| margin[2:0] | digital in | threshold margin in DAC steps, sampled when calibration ends |
| vdet | analog out | filtered detector voltage, 0.5 pF load at most |
| busy | digital out | high while the filtered energy is above the threshold, low during calibration |
| code[4:0] | digital out | DAC code under test during calibration, then the held threshold code |

## Results

RESULTS_PLACEHOLDER

## Getting started

You need the SKY130 kit under `$PDK_ROOT` (`sky130A`), xschem, Magic, netgen,
KLayout, Icarus Verilog, ngspice 45 with d_cosim, Python 3 and `signoff`, the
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

TIMES_PLACEHOLDER

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic a block |
| spice/ | wakdet_analog and wakdet, the levels above the leaves |
| layout/ | the Magic Tcl script of the rectifier core and its plot |
| rtl/ | wakdet_cal.sv, the calibration sequencer |
| benches/ | ngspice decks, the d_cosim include of the logic, the measurements and the convergence bench |
| signoff/ | wakdet.toml, the locked limits wakdet.limits.toml, wakdet_rect_core.toml, pending, and the crossed corners |
| tests/ | tests of the measurements, the planted faults, the check runner and the run-time table |
| doc/ | datasheet, design review, design notes, crossed corners and plots |

The real-number model, the logic's own bench, its reset test and its flow are
not built yet and stand in signoff/pending.
