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

echo "writing the impedances"
set wr_singlescale
set wr_vecnames
wrdata loop.txt z11 z21 z12 z22
.endc
.end
