wakdet_rect_core signal-to-replica current ratio
.param ib_tt=2.4u vdrain=0.5

* bias units at 8*I_B, scaled with absolute temperature as the PTAT reference is
bbias 0 vgb i=ib_tt*(temper+273.15)/300.15

* signal and replica gates at vgb, drains held at one voltage
xdut vgb vgb vgb vgb vgb d_sig d_rep vss wakdet_rect_core
vgnd vss 0 0
vsig d_sig 0 {vdrain}
vrep d_rep 0 {vdrain}

.control
echo "solving the operating point"
op
let i_sig_ua = -i(vsig)*1e6
let i_rep_ua = -i(vrep)*1e6
let vgb_mv = v(vgb)*1e3
let ratio = i_sig_ua/i_rep_ua
print i_sig_ua i_rep_ua vgb_mv ratio
.endc
.end
