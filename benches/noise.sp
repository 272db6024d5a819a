wakdet noise bench
* detector and comparator input noise against the calibration margin

* ngspice has no periodic noise analysis, so this is an estimate from .noise.
* The detector, replica string and DAC are taken at their no-tone operating
* point, clock stopped, DAC at code 11 (code 8 plus margin 3), and their noise
* is integrated at the comparator inputs from 100 Hz to 100 MHz. The
* comparator's share is the thermal noise of a copy of its input pair (PMOS
* 6/1, tail 2/0.15 fully on) at the start of evaluation, integrated over
* 1/(2*t_int) with an integration time t_int of 0.5 ns, so up to 1 GHz.
.param margin=3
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

* enabled, calibrated at code 11, clock low
xclk 0 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4
xen vdrv 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
xpre 0 0 0 vdrv vdrv precharge sky130_fd_sc_hd__buf_2
xshort 0 0 0 vdrv vdrv short sky130_fd_sc_hd__buf_2
xb0 vdrv 0 0 vdrv vdrv b0 sky130_fd_sc_hd__buf_2
xb1 vdrv 0 0 vdrv vdrv b1 sky130_fd_sc_hd__buf_2
xb2 0 0 0 vdrv vdrv b2 sky130_fd_sc_hd__buf_2
xb3 vdrv 0 0 vdrv vdrv b3 sky130_fd_sc_hd__buf_2
xb4 0 0 0 vdrv vdrv b4 sky130_fd_sc_hd__buf_2
xdut vdd 0 in_ip in_in in_qp in_qn clk en short precharge b0 b1 b2 b3 b4 vdet cmp wakdet_analog
cvdet vdet 0 0.5p
xlcmp cmp 0 0 vdrv vdrv cmp_l sky130_fd_sc_hd__buf_1

* comparator input pair at the start of evaluation, gates at the DAC level
vpair_in pair_g 0 dc 0.2 ac 1
xpair_tail pair_t 0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpair_p pair_dp pair_g pair_t vdd sky130_fd_pr__pfet_01v8 l=1 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_n pair_dn pair_gn pair_t vdd sky130_fd_pr__pfet_01v8 l=1 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
vpair_gn pair_gn 0 0.2
vpair_dp pair_dp pair_sp 0
vpair_dn pair_dn pair_sn 0
rpair_p pair_sp 0 1k
rpair_n pair_sn 0 1k

.option itl1=1000 itl6=1000

.control
* detector and DAC at the comparator inputs
op
print v(xdut.vgb) v(vdet) v(xdut.vth) v(xdut.tap8)
let margin_value = margin*v(xdut.tap8)/32
set margin_v = "$&margin_value"
noise v(vdet, xdut.vth) vip dec 20 100 100Meg
let det_value = onoise_total
set det_v = "$&det_value"

* comparator pair, input-referred, over 1/(2*t_int)
noise v(pair_sp, pair_sn) vpair_in dec 20 1k 1G
let comp_value = inoise_total
set comp_v = "$&comp_value"

let det_noise_uv = $det_v*1e6
let comp_noise_uv = $comp_v*1e6
let margin_mv = $margin_v*1e3
let margin_sigma = $margin_v/sqrt($det_v^2 + $comp_v^2)
echo "det_noise_uv = $&det_noise_uv"
echo "comp_noise_uv = $&comp_noise_uv"
echo "margin_mv = $&margin_mv"
echo "margin_sigma = $&margin_sigma"
.endc
.end
