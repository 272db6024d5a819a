wakdet_short on-resistance and off leakage
.param dv=25m

* supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* channel inputs, 2 kOhm sources at mid-supply
vsrc_ip src_ip 0 {vdd/2+dv}
vsrc_in src_in 0 {vdd/2-dv}
vsrc_qp src_qp 0 {vdd/2+dv}
vsrc_qn src_qn 0 {vdd/2-dv}
rsrc_ip src_ip in_ip 2k
rsrc_in src_in in_in 2k
rsrc_qp src_qp in_qp 2k
rsrc_qn src_qn in_qn 2k

* ammeters into the switch
vam_i in_ip ip 0
vam_q in_qp qp 0

* short control, asserted for the first operating point
vctl ctl 0 {vdd}
xbuf ctl vss vss vdd vdd short sky130_fd_sc_hd__buf_2

xdut ip in_in qp in_qn short vdd vss wakdet_short

.control
save all
echo "reading on-resistance with short asserted"
op
let r_short_i_ohm = (v(ip) - v(in_in))/i(vam_i)
let r_short_q_ohm = (v(qp) - v(in_qn))/i(vam_q)
let r_short_ohm = max(r_short_i_ohm, r_short_q_ohm)
print r_short_i_ohm r_short_q_ohm r_short_ohm

echo "reading off leakage with short released"
alter vctl dc=0
op
let leak_na = max(abs(i(vam_i)), abs(i(vam_q)))*1e9

print leak_na
.endc
.end
