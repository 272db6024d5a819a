wakdet gain stage operating point and closed-loop gain

vdd vdd 0 {vdd}
.include benches/gain_bias.inc

.control
save v(vdd) v(vbn) v(vbp) v(gi_p) v(gi_n) v(xcmbias.rep) v(g_ip) i(vamm_gain)

echo "operating point"
op
let stage_ua = i(vamm_gain)/2*1e6
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let out_cm_v = (v(gi_p) + v(gi_n))/2
let replica_err_mv = (v(xcmbias.rep) - v(vdd)/2)*1e3
print stage_ua vbn_v vbp_v out_cm_v replica_err_mv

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
