wakdet common-mode bias loop gain

* The replica loop closes inside wakdet_cmbias (rep, Rsense, error amplifier,
* vbpi, replica PMOS). Tian's probe is applied in series with Rsense at its
* amplifier end through its Norton equivalent, as in gain_loop: one current
* injection at each end of Rsense gives the open-circuit impedances, and
* G_sense comes from the same matrix at 10 Hz.

vdd vdd 0 {vdd}
.param precharge_high=0
.include benches/gain_bias.inc

* probe injections at both ends of Rsense
iinj_rep 0 xcmbias.rep dc 0 ac 0
iinj_sense 0 xcmbias.sense dc 0 ac 0

.control
save xcmbias.rep xcmbias.sense

echo "injecting at the replica end of Rsense"
op
alter iinj_rep ac=1
ac dec 50 10 1g
let z11 = v(xcmbias.rep)
let z21 = v(xcmbias.sense)

echo "injecting at the amplifier end"
alter iinj_rep ac=0
alter iinj_sense ac=1
ac dec 50 10 1g
let z12 = v(xcmbias.rep)
let z22 = v(xcmbias.sense)
let z11 = ac1.z11
let z21 = ac1.z21

echo "combining into the Tian return ratio"
let det = z11*z22 - z12*z21
let g_sense = real(z21[0]/det[0])
let r_sense_kohm = 1e-3/g_sense
let v_fwd = g_sense*(z21 - z22)
let t_v = -(v_fwd + 1)/v_fwd
let i_ret = g_sense*(z12 - z22)
let t_i = -i_ret/(1 + i_ret)
let loop = (t_v*t_i - 1)/(t_v + t_i + 2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi

meas ac loop_ref_deg find loop_deg at=10
meas ac loop_dc_db find loop_db at=10
meas ac crossover_hz when loop_db=0 fall=last
meas ac crossover_deg find loop_deg at=crossover_hz
let branch = 360*floor(loop_ref_deg/360 + 0.5)
let phase_margin_deg = 180 + crossover_deg - branch
let crossover_mhz = crossover_hz/1e6
print r_sense_kohm loop_dc_db crossover_mhz phase_margin_deg
.endc
.end
