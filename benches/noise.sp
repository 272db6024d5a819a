wakdet noise bench
* detector and comparator input noise against the calibration margin

* ngspice has no periodic noise analysis, so this is an estimate from .noise.
* The channel is taken at its no-tone operating point, clock stopped with the
* StrongARM in reset, DAC at code 16 (code 12 plus margin 4). The noise of the
* detector, replica string, DAC and the comparator's continuous preamplifier is
* integrated at the preamplifier outputs from 100 Hz to 1 GHz and referred back
* to the comparator inputs by the preamplifier's gain at 1 kHz. The StrongARM
* behind the preamplifier is left out; its noise is divided by that gain.

* ngspice's noise analysis does not run under KLU, which the configuration
* selects for every simulation, so this deck takes the sparse solver back.
.option sparse

.param margin=4
.csparam margin={margin}
.param fif=1.2e6
.param vcm={vdd/2}
.include spice/wakdet_analog.sp

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* quiet inputs behind the 2 kOhm source
vip ip_s 0 dc {vcm} ac 1
vin in_s 0 {vcm}
vqp qp_s 0 {vcm}
vqn qn_s 0 {vcm}
rsip ip_s in_ip 2k
rsin in_s in_in 2k
rsqp qp_s in_qp 2k
rsqn qn_s in_qn 2k

* enabled, calibrated at code 16, clock low
xclk 0 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4
xen vdrv 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
xpre 0 0 0 vdrv vdrv precharge sky130_fd_sc_hd__buf_2
xshort 0 0 0 vdrv vdrv short sky130_fd_sc_hd__buf_2
xb0 0 0 0 vdrv vdrv b0 sky130_fd_sc_hd__buf_2
xb1 0 0 0 vdrv vdrv b1 sky130_fd_sc_hd__buf_2
xb2 0 0 0 vdrv vdrv b2 sky130_fd_sc_hd__buf_2
xb3 0 0 0 vdrv vdrv b3 sky130_fd_sc_hd__buf_2
xb4 vdrv 0 0 vdrv vdrv b4 sky130_fd_sc_hd__buf_2
xdut vdd 0 in_ip in_in in_qp in_qn clk en short precharge b0 b1 b2 b3 b4 vdet cmp wakdet_analog
cvdet vdet 0 0.5p
xlcmp cmp 0 0 vdrv vdrv cmp_l sky130_fd_sc_hd__buf_1

.option itl1=1000 itl6=1000

.control
* operating point and margin
op
print v(xdut.vgb) v(vdet) v(xdut.vth) v(xdut.tap12)
let margin_value = margin*(v(xdut.tap13) - v(xdut.tap12))
set margin_v = "$&margin_value"

* preamplifier gain from vdet minus vth to its outputs
ac lin 1 1k 1k
let gain_value = abs(v(xdut.xcomp.ap) - v(xdut.xcomp.an))/abs(v(vdet) - v(xdut.vth))
set gain = "$&gain_value"

* detector and DAC at the comparator inputs
noise v(vdet, xdut.vth) vip dec 20 100 100Meg
let det_value = onoise_total
set det_v = "$&det_value"

* everything at the preamplifier outputs
noise v(xdut.xcomp.ap, xdut.xcomp.an) vip dec 20 100 1G
let out_value = onoise_total
set out_v = "$&out_value"

let margin_v = $margin_v
let preamp_gain = $gain
let det_noise_v = $det_v
let out_noise_v = $out_v
print margin_v preamp_gain det_noise_v out_noise_v > noise.txt
.endc
.end
