v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wakdet rectifier gate coupling} 0 -400 0 0 0.6 0.6 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=gi_p}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=gi_n}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=gq_p}
C {ipin.sym} -500 -180 0 0 {name=p4 lab=gq_n}
C {opin.sym} -500 -140 0 0 {name=p5 lab=g_ip}
C {opin.sym} -500 -100 0 0 {name=p6 lab=g_in}
C {opin.sym} -500 -60 0 0 {name=p7 lab=g_qp}
C {opin.sym} -500 -20 0 0 {name=p8 lab=g_qn}
C {iopin.sym} -500 20 0 0 {name=p9 lab=vgb}
C {iopin.sym} -500 40 0 0 {name=p13 lab=vgb_s}
C {ipin.sym} -500 60 0 0 {name=p10 lab=precharge}
C {iopin.sym} -500 100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -500 140 0 0 {name=p12 lab=vss}
T {C_c 1 pF with R_b 0.93 MOhm and the 0.15 pF rectifier gate: high-pass corner near 150 kHz} 0 -330 0 0 0.3 0.3 {}
T {Bottom plate (c1) on the driven side, top plate on the gate} 0 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=Cc_ip model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 0 {name=l1 sig_type=std_logic lab=g_ip}
C {lab_pin.sym} 0 -120 0 0 {name=l2 sig_type=std_logic lab=gi_p}
T {1.0 pF, 13% loss to the gate} -40 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 50 0 0 {name=Rb_ip
W=0.35
L=940
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 20 0 0 {name=l3 sig_type=std_logic lab=vgb_s}
C {lab_pin.sym} 0 80 0 0 {name=l4 sig_type=std_logic lab=g_ip}
C {lab_pin.sym} -20 50 0 0 {name=l5 sig_type=std_logic lab=vss}
T {0.93 MOhm, sets the 150 kHz corner} -40 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 50 0 0 {name=Mpre_ip
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 140 20 0 1 {name=l6 sig_type=std_logic lab=vgb_s}
C {lab_pin.sym} 100 50 0 0 {name=l7 sig_type=std_logic lab=hold_r}
C {lab_pin.sym} 140 80 0 1 {name=l8 sig_type=std_logic lab=g_ip}
C {lab_pin.sym} 140 50 0 1 {name=l9 sig_type=std_logic lab=vss}
T {bypasses R_b, 1 pF charges in 20 ns} 80 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -150 0 0 {name=Cc_in model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l10 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 300 -120 0 0 {name=l11 sig_type=std_logic lab=gi_n}
C {sky130_fd_pr/res_high_po.sym} 300 50 0 0 {name=Rb_in
W=0.35
L=940
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 20 0 0 {name=l12 sig_type=std_logic lab=vgb_s}
C {lab_pin.sym} 300 80 0 0 {name=l13 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 280 50 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 50 0 0 {name=Mpre_in
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 20 0 1 {name=l15 sig_type=std_logic lab=vgb_s}
C {lab_pin.sym} 400 50 0 0 {name=l16 sig_type=std_logic lab=hold_r}
C {lab_pin.sym} 440 80 0 1 {name=l17 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 440 50 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -150 0 0 {name=Cc_qp model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l19 sig_type=std_logic lab=g_qp}
C {lab_pin.sym} 600 -120 0 0 {name=l20 sig_type=std_logic lab=gq_p}
C {sky130_fd_pr/res_high_po.sym} 600 50 0 0 {name=Rb_qp
W=0.35
L=940
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 20 0 0 {name=l21 sig_type=std_logic lab=vgb_s}
C {lab_pin.sym} 600 80 0 0 {name=l22 sig_type=std_logic lab=g_qp}
C {lab_pin.sym} 580 50 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 50 0 0 {name=Mpre_qp
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 20 0 1 {name=l24 sig_type=std_logic lab=vgb_s}
C {lab_pin.sym} 700 50 0 0 {name=l25 sig_type=std_logic lab=hold_r}
C {lab_pin.sym} 740 80 0 1 {name=l26 sig_type=std_logic lab=g_qp}
C {lab_pin.sym} 740 50 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -150 0 0 {name=Cc_qn model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -180 0 0 {name=l28 sig_type=std_logic lab=g_qn}
C {lab_pin.sym} 900 -120 0 0 {name=l29 sig_type=std_logic lab=gq_n}
C {sky130_fd_pr/res_high_po.sym} 900 50 0 0 {name=Rb_qn
W=0.35
L=940
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 20 0 0 {name=l30 sig_type=std_logic lab=vgb_s}
C {lab_pin.sym} 900 80 0 0 {name=l31 sig_type=std_logic lab=g_qn}
C {lab_pin.sym} 880 50 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 50 0 0 {name=Mpre_qn
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 20 0 1 {name=l33 sig_type=std_logic lab=vgb_s}
C {lab_pin.sym} 1000 50 0 0 {name=l34 sig_type=std_logic lab=hold_r}
C {lab_pin.sym} 1040 80 0 1 {name=l35 sig_type=std_logic lab=g_qn}
C {lab_pin.sym} 1040 50 0 1 {name=l36 sig_type=std_logic lab=vss}
T {gate-tie hold: the ties open about 1.4 us after precharge falls at tt, once the gain outputs have settled} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=Mpre_inv_p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 390 0 1 {name=lh1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 420 0 0 {name=lh2 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 20 450 0 1 {name=lh3 sig_type=std_logic lab=precharge_b}
C {lab_pin.sym} 20 420 0 1 {name=lh4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mpre_inv_n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=lh5 sig_type=std_logic lab=precharge_b}
C {lab_pin.sym} -20 520 0 0 {name=lh6 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 20 550 0 1 {name=lh7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=lh8 sig_type=std_logic lab=vss}
T {precharge inverter} -60 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 420 0 0 {name=Mhold_up
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 270 390 0 1 {name=lh9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 420 0 0 {name=lh10 sig_type=std_logic lab=precharge_b}
C {lab_pin.sym} 270 450 0 1 {name=lh11 sig_type=std_logic lab=slow}
C {lab_pin.sym} 270 420 0 1 {name=lh12 sig_type=std_logic lab=vdd}
T {charges slow to vdd during precharge} 190 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 420 0 0 {name=Rhold
W=0.35
L=2000
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 450 390 0 0 {name=lh13 sig_type=std_logic lab=slow}
C {lab_pin.sym} 450 450 0 0 {name=lh14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 420 0 0 {name=lh15 sig_type=std_logic lab=vss}
T {2 MOhm, 0.9 uA only while precharge is high} 390 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 420 0 0 {name=Chold model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 390 0 0 {name=lh16 sig_type=std_logic lab=slow}
C {lab_pin.sym} 650 450 0 0 {name=lh17 sig_type=std_logic lab=vss}
T {1 pF: hold_r falls about 1.4 us after precharge at tt} 590 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 420 0 0 {name=Mhold_inv1_p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 870 390 0 1 {name=lh18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 420 0 0 {name=lh19 sig_type=std_logic lab=slow}
C {lab_pin.sym} 870 450 0 1 {name=lh20 sig_type=std_logic lab=hold_r_b}
C {lab_pin.sym} 870 420 0 1 {name=lh21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 850 520 0 0 {name=Mhold_inv1_n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 870 490 0 1 {name=lh22 sig_type=std_logic lab=hold_r_b}
C {lab_pin.sym} 830 520 0 0 {name=lh23 sig_type=std_logic lab=slow}
C {lab_pin.sym} 870 550 0 1 {name=lh24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 520 0 1 {name=lh25 sig_type=std_logic lab=vss}
T {two inverters square the RC ramp} 790 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 420 0 0 {name=Mhold_inv2_p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 390 0 1 {name=lh26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 420 0 0 {name=lh27 sig_type=std_logic lab=hold_r_b}
C {lab_pin.sym} 1120 450 0 1 {name=lh28 sig_type=std_logic lab=hold_r}
C {lab_pin.sym} 1120 420 0 1 {name=lh29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 520 0 0 {name=Mhold_inv2_n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 490 0 1 {name=lh30 sig_type=std_logic lab=hold_r}
C {lab_pin.sym} 1080 520 0 0 {name=lh31 sig_type=std_logic lab=hold_r_b}
C {lab_pin.sym} 1120 550 0 1 {name=lh32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 520 0 1 {name=lh33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 720 0 0 {name=Mdum_ip
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 170 690 0 1 {name=lh34 sig_type=std_logic lab=g_ip}
C {lab_pin.sym} 130 720 0 0 {name=lh35 sig_type=std_logic lab=hold_r_b}
C {lab_pin.sym} 170 750 0 1 {name=lh36 sig_type=std_logic lab=g_ip}
C {lab_pin.sym} 170 720 0 1 {name=lh37 sig_type=std_logic lab=vss}
T {half-size dummy takes back the tie charge} 90 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=Mdum_in
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 690 0 1 {name=lh38 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 380 720 0 0 {name=lh39 sig_type=std_logic lab=hold_r_b}
C {lab_pin.sym} 420 750 0 1 {name=lh40 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 420 720 0 1 {name=lh41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 720 0 0 {name=Mdum_qp
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 670 690 0 1 {name=lh42 sig_type=std_logic lab=g_qp}
C {lab_pin.sym} 630 720 0 0 {name=lh43 sig_type=std_logic lab=hold_r_b}
C {lab_pin.sym} 670 750 0 1 {name=lh44 sig_type=std_logic lab=g_qp}
C {lab_pin.sym} 670 720 0 1 {name=lh45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=Mdum_qn
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 690 0 1 {name=lh46 sig_type=std_logic lab=g_qn}
C {lab_pin.sym} 880 720 0 0 {name=lh47 sig_type=std_logic lab=hold_r_b}
C {lab_pin.sym} 920 750 0 1 {name=lh48 sig_type=std_logic lab=g_qn}
C {lab_pin.sym} 920 720 0 1 {name=lh49 sig_type=std_logic lab=vss}
C {capa.sym} 1300 420 0 0 {name=Cwire_hold_r
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 1300 390 0 0 {name=lh50 sig_type=std_logic lab=hold_r}
C {lab_pin.sym} 1300 450 0 0 {name=lh51 sig_type=std_logic lab=vss}
T {start-up bias vgb_s for the gate network, split from vgb while the gain stage releases} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Msb
W=30
L=1.2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=ls1a sig_type=std_logic lab=vgb_s}
C {lab_pin.sym} -20 1000 0 0 {name=ls1b sig_type=std_logic lab=vgb_s}
C {lab_pin.sym} 20 1030 0 1 {name=ls1c sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=ls1d sig_type=std_logic lab=vss}
T {8 units as in the core, fed vgb's current: same density, so vgb_s meets vgb within the mirrors' mismatch; about 70 uS against 7.5 pF at tt, 0.11 us} -60 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=Mjoin
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 970 0 1 {name=ls2a sig_type=std_logic lab=vgb}
C {lab_pin.sym} 380 1000 0 0 {name=ls2b sig_type=std_logic lab=join}
C {lab_pin.sym} 420 1030 0 1 {name=ls2c sig_type=std_logic lab=vgb_s}
C {lab_pin.sym} 420 1000 0 1 {name=ls2d sig_type=std_logic lab=vss}
T {under 1 kOhm on, against about 14 kOhm (1/gm) of either diode group at tt} 340 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=Mjdum_a
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 970 0 1 {name=ls3a sig_type=std_logic lab=vgb}
C {lab_pin.sym} 680 1000 0 0 {name=ls3b sig_type=std_logic lab=join_b}
C {lab_pin.sym} 720 1030 0 1 {name=ls3c sig_type=std_logic lab=vgb}
C {lab_pin.sym} 720 1000 0 1 {name=ls3d sig_type=std_logic lab=vss}
T {half-size dummy on vgb} 640 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=Mjdum_b
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 970 0 1 {name=ls4a sig_type=std_logic lab=vgb_s}
C {lab_pin.sym} 980 1000 0 0 {name=ls4b sig_type=std_logic lab=join_b}
C {lab_pin.sym} 1020 1030 0 1 {name=ls4c sig_type=std_logic lab=vgb_s}
C {lab_pin.sym} 1020 1000 0 1 {name=ls4d sig_type=std_logic lab=vss}
T {half-size dummy on vgb_s} 940 1045 0 0 0.2 0.2 {}
T {join timer: vgb_s is joined to vgb while precharge is high and again from 0.45 to 0.75 us after it falls} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=Mj_up
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 1 {name=ls5a sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=ls5b sig_type=std_logic lab=precharge_b}
C {lab_pin.sym} 20 1330 0 1 {name=ls5c sig_type=std_logic lab=slow_j}
C {lab_pin.sym} 20 1300 0 1 {name=ls5d sig_type=std_logic lab=vdd}
T {charges slow_j to vdd during precharge} -60 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1300 0 0 {name=Rj
W=0.35
L=700
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 1270 0 0 {name=ls6a sig_type=std_logic lab=slow_j}
C {lab_pin.sym} 300 1330 0 0 {name=ls6b sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1300 0 0 {name=ls6c sig_type=std_logic lab=vss}
T {0.7 MOhm: with 1 pF the join returns 0.45 to 0.75 us after precharge, just after the gain stage's gate ties} 240 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=Cj model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=ls7a sig_type=std_logic lab=slow_j}
C {lab_pin.sym} 600 1330 0 0 {name=ls7b sig_type=std_logic lab=vss}
T {1 pF timing capacitor} 540 1345 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 1300 0 0 {name=xj1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 1300 0 0 {name=ls8a sig_type=std_logic lab=slow_j}
C {lab_pin.sym} 840 1300 0 1 {name=ls8b sig_type=std_logic lab=wait_b}
C {sky130_stdcells/inv_1.sym} 1000 1300 0 0 {name=xj2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 1300 0 0 {name=ls9a sig_type=std_logic lab=wait_b}
C {lab_pin.sym} 1040 1300 0 1 {name=ls9b sig_type=std_logic lab=wait}
T {two inverters square the RC ramp} 760 1345 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1250 1300 0 0 {name=xj3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1190 1280 0 0 {name=ls10a sig_type=std_logic lab=wait}
C {lab_pin.sym} 1190 1320 0 0 {name=ls10b sig_type=std_logic lab=precharge_b}
C {lab_pin.sym} 1310 1300 0 1 {name=ls10c sig_type=std_logic lab=join}
T {join low only between precharge and the timer} 1190 1345 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1500 1300 0 0 {name=xj4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 1300 0 0 {name=ls11a sig_type=std_logic lab=join}
C {lab_pin.sym} 1540 1300 0 1 {name=ls11b sig_type=std_logic lab=join_b}
T {dummy drive} 1460 1345 0 0 0.2 0.2 {}
C {capa.sym} 1800 1300 0 0 {name=Cwire_vgb_s
m=1
value=15f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 1800 1270 0 0 {name=ls12a sig_type=std_logic lab=vgb_s}
C {lab_pin.sym} 1800 1330 0 0 {name=ls12b sig_type=std_logic lab=vss}
