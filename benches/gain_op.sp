wakdet gain stage operating point and closed-loop gain

vdd vdd 0 {vdd}
.param precharge_high=0
.include benches/gain_bias.inc

.control
save v(vdd) v(vbn) v(vbp) v(gi_p) v(gi_n) v(xcmbias.rep) v(g_ip) i(vamm_gain)
save @m.xgain_i.xmn_p.msky130_fd_pr__nfet_01v8[vds] @m.xgain_i.xmn_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgain_i.xmp_p.msky130_fd_pr__pfet_01v8[vds] @m.xgain_i.xmp_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xgain_i.xmn_n.msky130_fd_pr__nfet_01v8[vds] @m.xgain_i.xmn_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgain_i.xmp_n.msky130_fd_pr__pfet_01v8[vds] @m.xgain_i.xmp_n.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xgain_q.xmn_p.msky130_fd_pr__nfet_01v8[vds] @m.xgain_q.xmn_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgain_q.xmp_p.msky130_fd_pr__pfet_01v8[vds] @m.xgain_q.xmp_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xgain_q.xmn_n.msky130_fd_pr__nfet_01v8[vds] @m.xgain_q.xmn_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgain_q.xmp_n.msky130_fd_pr__pfet_01v8[vds] @m.xgain_q.xmp_n.msky130_fd_pr__pfet_01v8[vdsat]

echo "operating point"
op
let stage_ua = i(vamm_gain)/2*1e6
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let out_cm_v = (v(gi_p) + v(gi_n))/2
let replica_err_mv = (v(xcmbias.rep) - v(vdd)/2)*1e3
print stage_ua vbn_v vbp_v out_cm_v replica_err_mv

echo "saturation margin of the eight gain devices, |vds| - |vdsat|"
let sat_margin_mv = 1e4
let sat_ip_nmos_mv = (abs(@m.xgain_i.xmn_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgain_i.xmn_p.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_margin_mv = (sat_margin_mv + sat_ip_nmos_mv - abs(sat_margin_mv - sat_ip_nmos_mv))/2
let sat_ip_pmos_mv = (abs(@m.xgain_i.xmp_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgain_i.xmp_p.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_margin_mv = (sat_margin_mv + sat_ip_pmos_mv - abs(sat_margin_mv - sat_ip_pmos_mv))/2
let sat_in_nmos_mv = (abs(@m.xgain_i.xmn_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgain_i.xmn_n.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_margin_mv = (sat_margin_mv + sat_in_nmos_mv - abs(sat_margin_mv - sat_in_nmos_mv))/2
let sat_in_pmos_mv = (abs(@m.xgain_i.xmp_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgain_i.xmp_n.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_margin_mv = (sat_margin_mv + sat_in_pmos_mv - abs(sat_margin_mv - sat_in_pmos_mv))/2
let sat_qp_nmos_mv = (abs(@m.xgain_q.xmn_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgain_q.xmn_p.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_margin_mv = (sat_margin_mv + sat_qp_nmos_mv - abs(sat_margin_mv - sat_qp_nmos_mv))/2
let sat_qp_pmos_mv = (abs(@m.xgain_q.xmp_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgain_q.xmp_p.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_margin_mv = (sat_margin_mv + sat_qp_pmos_mv - abs(sat_margin_mv - sat_qp_pmos_mv))/2
let sat_qn_nmos_mv = (abs(@m.xgain_q.xmn_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgain_q.xmn_n.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_margin_mv = (sat_margin_mv + sat_qn_nmos_mv - abs(sat_margin_mv - sat_qn_nmos_mv))/2
let sat_qn_pmos_mv = (abs(@m.xgain_q.xmp_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgain_q.xmp_n.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_margin_mv = (sat_margin_mv + sat_qn_pmos_mv - abs(sat_margin_mv - sat_qn_pmos_mv))/2
print sat_ip_nmos_mv sat_ip_pmos_mv sat_in_nmos_mv sat_in_pmos_mv
print sat_qp_nmos_mv sat_qp_pmos_mv sat_qn_nmos_mv sat_qn_pmos_mv
print sat_margin_mv

echo "closed-loop gain from the I+ source EMF"
alter vemf_ip ac=1
ac dec 50 10k 1g
let gate_db = db(v(g_ip))
let out_db = db(v(gi_p))
meas ac gain_emf find vm(g_ip) at=1.2e6
meas ac out_ref_db find out_db at=1.2e6
let out_corner_db = out_ref_db - 3
meas ac bw_hz when out_db=out_corner_db fall=last
let bw_mhz = bw_hz/1e6
print gain_emf bw_mhz
.endc
.end
