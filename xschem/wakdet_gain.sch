v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wakdet gain stage, two capacitively coupled inverter halves} 0 -700 0 0 0.6 0.6 {}
C {ipin.sym} -900 -560 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -520 0 0 {name=p2 lab=inn}
C {opin.sym} -900 -480 0 0 {name=p3 lab=outp}
C {opin.sym} -900 -440 0 0 {name=p4 lab=outn}
C {ipin.sym} -900 -400 0 0 {name=p5 lab=vbn}
C {ipin.sym} -900 -360 0 0 {name=p6 lab=vbp}
C {ipin.sym} -900 -320 0 0 {name=p7 lab=precharge}
C {iopin.sym} -900 -280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -900 -240 0 0 {name=p9 lab=vss}
T {The inverter gates are biased apart and AC coupled from the virtual ground x, so the stage keeps headroom at 1.62 V and -40 C.} -900 -250 0 0 0.25 0.25 {}
T {Each NMOS gate takes its DC from f through Rbn, and f carries 15% of the output over vbn through Rfb and Ra, low-passed by C_f.} -900 -220 0 0 0.25 0.25 {}
T {That DC loop holds each output at the replica level and settles in about 1 us; at 1.2 MHz its gain is under -20 dB (C_f halved for the start-up).} -900 -190 0 0 0.25 0.25 {}
T {While precharge is high, x and the output are tied to the input. The gate ties stay on until hold falls, 0.4 to 0.6 us later,} -900 -160 0 0 0.25 0.25 {}
T {so the output step at release settles with the gates tied and only the small charge of the gate ties remains.} -900 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 350 0 0 {name=Mpre_inv_p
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
C {lab_pin.sym} -680 380 0 1 {name=l1 sig_type=std_logic lab=precharge_b}
C {lab_pin.sym} -720 350 0 0 {name=l2 sig_type=std_logic lab=precharge}
C {lab_pin.sym} -680 320 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 350 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -700 450 0 0 {name=Mpre_inv_n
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
C {lab_pin.sym} -680 420 0 1 {name=l5 sig_type=std_logic lab=precharge_b}
C {lab_pin.sym} -720 450 0 0 {name=l6 sig_type=std_logic lab=precharge}
C {lab_pin.sym} -680 480 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 450 0 1 {name=l8 sig_type=std_logic lab=vss}
T {local precharge inverter} -740 495 0 0 0.2 0.2 {}
T {half p: inp to outp} -300 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -300 0 0 0 {name=Rin_p
W=1
L=59.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 -30 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} -300 30 0 0 {name=l10 sig_type=std_logic lab=x_p}
C {lab_pin.sym} -320 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {20 kOhm, ten times the source} -340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 0 0 0 {name=Rf_p
W=1
L=406
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -100 -30 0 0 {name=l12 sig_type=std_logic lab=outp}
C {lab_pin.sym} -100 30 0 0 {name=l13 sig_type=std_logic lab=x_p}
C {lab_pin.sym} -120 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {132 kOhm: gain 4 from the EMF to the rectifier gate} -140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=Cn_p model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l15 sig_type=std_logic lab=gn_p}
C {lab_pin.sym} 100 30 0 0 {name=l16 sig_type=std_logic lab=x_p}
T {0.25 pF, 6x the NMOS gate} 60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Cp_p model=cap_mim_m3_1 W=13.2 L=13.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l17 sig_type=std_logic lab=gp_p}
C {lab_pin.sym} 300 30 0 0 {name=l18 sig_type=std_logic lab=x_p}
T {0.35 pF, 5x the PMOS gate} 260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=Rbn_p
W=0.35
L=2150
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l19 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 500 30 0 0 {name=l20 sig_type=std_logic lab=gn_p}
C {lab_pin.sym} 480 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {2 MOhm from f_p, 270 kHz coupling corner} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=Rbp_p
W=0.35
L=2150
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 700 30 0 0 {name=l23 sig_type=std_logic lab=gp_p}
C {lab_pin.sym} 680 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {2 MOhm, 190 kHz coupling corner} 660 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -50 0 0 {name=Mp_p
W=7.5
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 970 -20 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 930 -50 0 0 {name=l26 sig_type=std_logic lab=gp_p}
C {lab_pin.sym} 970 -80 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 970 -50 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {4 replica units, 22.6 uA at tt} 910 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 150 0 0 {name=Mn_p
W=5
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 970 120 0 1 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 930 150 0 0 {name=l30 sig_type=std_logic lab=gn_p}
C {lab_pin.sym} 970 180 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 150 0 1 {name=l32 sig_type=std_logic lab=vss}
T {4 replica units, gate from f} 910 195 0 0 0.2 0.2 {}
C {capa.sym} -300 200 0 0 {name=Cwire_x_p
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} -300 170 0 0 {name=l33 sig_type=std_logic lab=x_p}
C {lab_pin.sym} -300 230 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=Msbn_p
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -80 0 1 {name=l35 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 1180 -50 0 0 {name=l36 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 -20 0 1 {name=l37 sig_type=std_logic lab=gn_p}
C {lab_pin.sym} 1220 -50 0 1 {name=l38 sig_type=std_logic lab=vss}
T {ties gn_p to f_p while hold is high, 0.84 so each dummy is half of it} 1160 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=Msbp_n_p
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
C {lab_pin.sym} 1220 120 0 1 {name=l39 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 150 0 0 {name=l40 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 180 0 1 {name=l41 sig_type=std_logic lab=gp_p}
C {lab_pin.sym} 1220 150 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 150 0 0 {name=Msbp_p_p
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
C {lab_pin.sym} 1420 180 0 1 {name=l43 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 150 0 0 {name=l44 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1420 120 0 1 {name=l45 sig_type=std_logic lab=gp_p}
C {lab_pin.sym} 1420 150 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {vbp spans 0.45 to 1.1 V, so a full gate} 1360 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 -50 0 0 {name=Msin_n_p
W=10
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1670 -80 0 1 {name=l47 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1630 -50 0 0 {name=l48 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 1670 -20 0 1 {name=l49 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 1670 -50 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 -50 0 0 {name=Msin_p_p
W=10
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1870 -20 0 1 {name=l51 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1830 -50 0 0 {name=l52 sig_type=std_logic lab=precharge_b}
C {lab_pin.sym} 1870 -80 0 1 {name=l53 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 1870 -50 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {ties x to the input, about 1 kOhm at mid-supply and 1.62 V} 1810 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 150 0 0 {name=Msf_n_p
W=10
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1670 120 0 1 {name=l55 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1630 150 0 0 {name=l56 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 1670 180 0 1 {name=l57 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 1670 150 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 150 0 0 {name=Msf_p_p
W=10
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1870 180 0 1 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1830 150 0 0 {name=l60 sig_type=std_logic lab=precharge_b}
C {lab_pin.sym} 1870 120 0 1 {name=l61 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 1870 150 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {ties the output to x} 1810 195 0 0 0.2 0.2 {}
T {half n: inn to outn} -300 590 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -300 700 0 0 {name=Rin_n
W=1
L=59.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 670 0 0 {name=l63 sig_type=std_logic lab=inn}
C {lab_pin.sym} -300 730 0 0 {name=l64 sig_type=std_logic lab=x_n}
C {lab_pin.sym} -320 700 0 0 {name=l65 sig_type=std_logic lab=vss}
T {20 kOhm, ten times the source} -340 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 700 0 0 {name=Rf_n
W=1
L=406
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -100 670 0 0 {name=l66 sig_type=std_logic lab=outn}
C {lab_pin.sym} -100 730 0 0 {name=l67 sig_type=std_logic lab=x_n}
C {lab_pin.sym} -120 700 0 0 {name=l68 sig_type=std_logic lab=vss}
T {132 kOhm: gain 4 from the EMF to the rectifier gate} -140 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 700 0 0 {name=Cn_n model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 670 0 0 {name=l69 sig_type=std_logic lab=gn_n}
C {lab_pin.sym} 100 730 0 0 {name=l70 sig_type=std_logic lab=x_n}
T {0.25 pF, 6x the NMOS gate} 60 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=Cp_n model=cap_mim_m3_1 W=13.2 L=13.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l71 sig_type=std_logic lab=gp_n}
C {lab_pin.sym} 300 730 0 0 {name=l72 sig_type=std_logic lab=x_n}
T {0.35 pF, 5x the PMOS gate} 260 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 700 0 0 {name=Rbn_n
W=0.35
L=2150
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 670 0 0 {name=l73 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 500 730 0 0 {name=l74 sig_type=std_logic lab=gn_n}
C {lab_pin.sym} 480 700 0 0 {name=l75 sig_type=std_logic lab=vss}
T {2 MOhm from f_n, 270 kHz coupling corner} 460 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 700 0 0 {name=Rbp_n
W=0.35
L=2150
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 670 0 0 {name=l76 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 700 730 0 0 {name=l77 sig_type=std_logic lab=gp_n}
C {lab_pin.sym} 680 700 0 0 {name=l78 sig_type=std_logic lab=vss}
T {2 MOhm, 190 kHz coupling corner} 660 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 650 0 0 {name=Mp_n
W=7.5
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 970 680 0 1 {name=l79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 930 650 0 0 {name=l80 sig_type=std_logic lab=gp_n}
C {lab_pin.sym} 970 620 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 970 650 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {4 replica units, 22.6 uA at tt} 910 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 850 0 0 {name=Mn_n
W=5
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 970 820 0 1 {name=l83 sig_type=std_logic lab=outn}
C {lab_pin.sym} 930 850 0 0 {name=l84 sig_type=std_logic lab=gn_n}
C {lab_pin.sym} 970 880 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 850 0 1 {name=l86 sig_type=std_logic lab=vss}
T {4 replica units, gate from f} 910 895 0 0 0.2 0.2 {}
C {capa.sym} -300 900 0 0 {name=Cwire_x_n
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} -300 870 0 0 {name=l87 sig_type=std_logic lab=x_n}
C {lab_pin.sym} -300 930 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 650 0 0 {name=Msbn_n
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 620 0 1 {name=l89 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 1180 650 0 0 {name=l90 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 680 0 1 {name=l91 sig_type=std_logic lab=gn_n}
C {lab_pin.sym} 1220 650 0 1 {name=l92 sig_type=std_logic lab=vss}
T {ties gn_n to f_n while hold is high, 0.84 so each dummy is half of it} 1160 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 850 0 0 {name=Msbp_n_n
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
C {lab_pin.sym} 1220 820 0 1 {name=l93 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 850 0 0 {name=l94 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 880 0 1 {name=l95 sig_type=std_logic lab=gp_n}
C {lab_pin.sym} 1220 850 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 850 0 0 {name=Msbp_p_n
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
C {lab_pin.sym} 1420 880 0 1 {name=l97 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 850 0 0 {name=l98 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1420 820 0 1 {name=l99 sig_type=std_logic lab=gp_n}
C {lab_pin.sym} 1420 850 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {vbp spans 0.45 to 1.1 V, so a full gate} 1360 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 650 0 0 {name=Msin_n_n
W=10
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1670 620 0 1 {name=l101 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1630 650 0 0 {name=l102 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 1670 680 0 1 {name=l103 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1670 650 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 650 0 0 {name=Msin_p_n
W=10
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1870 680 0 1 {name=l105 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1830 650 0 0 {name=l106 sig_type=std_logic lab=precharge_b}
C {lab_pin.sym} 1870 620 0 1 {name=l107 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1870 650 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {ties x to the input, about 1 kOhm at mid-supply and 1.62 V} 1810 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 850 0 0 {name=Msf_n_n
W=10
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1670 820 0 1 {name=l109 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1630 850 0 0 {name=l110 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 1670 880 0 1 {name=l111 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1670 850 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 850 0 0 {name=Msf_p_n
W=10
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1870 880 0 1 {name=l113 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1830 850 0 0 {name=l114 sig_type=std_logic lab=precharge_b}
C {lab_pin.sym} 1870 820 0 1 {name=l115 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1870 850 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {ties the output to x} 1810 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=Rfb_p
W=0.35
L=1464
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l200 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 2100 30 0 0 {name=l201 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 0 0 0 {name=l202 sig_type=std_logic lab=vss}
T {1.46 MOhm, Ra/(Ra+Rfb) = 0.15} 2060 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2350 0 0 0 {name=Ra_p
W=0.35
L=258
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2350 -30 0 0 {name=l203 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2350 30 0 0 {name=l204 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 2330 0 0 0 {name=l205 sig_type=std_logic lab=vss}
T {257 kOhm. f equals the replica gate when the output is at the replica} 2310 75 0 0 0.2 0.2 {}
T {level, so vbn sits 15% of (replica - vbn) below the gate} 2310 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 200 0 0 {name=Cf_p model=cap_mim_m3_1 W=17.7 L=17.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2350 170 0 0 {name=l206 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 2350 230 0 0 {name=l207 sig_type=std_logic lab=vbn}
T {0.63 pF to vbn, 0.14 us with 218 kOhm: f is near equilibrium} 2310 245 0 0 0.2 0.2 {}
T {when precharge falls 1.1 us after enable} 2310 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=Mdum_p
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
C {lab_pin.sym} 2820 -30 0 1 {name=l208 sig_type=std_logic lab=gn_p}
C {lab_pin.sym} 2780 0 0 0 {name=l209 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 2820 30 0 1 {name=l210 sig_type=std_logic lab=gn_p}
C {lab_pin.sym} 2820 0 0 1 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=Mdumf_p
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
C {lab_pin.sym} 3020 -30 0 1 {name=l212 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 2980 0 0 0 {name=l213 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 3020 30 0 1 {name=l214 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 3020 0 0 1 {name=l215 sig_type=std_logic lab=vss}
T {half-size dummies on both sides of Msbn take back its channel charge when hold falls} 2740 45 0 0 0.2 0.2 {}
C {capa.sym} 3300 0 0 0 {name=Cwire_f_p
m=1
value=3f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 3300 -30 0 0 {name=l216 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 3300 30 0 0 {name=l217 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 700 0 0 {name=Rfb_n
W=0.35
L=1464
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 670 0 0 {name=l218 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 2100 730 0 0 {name=l219 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2080 700 0 0 {name=l220 sig_type=std_logic lab=vss}
T {1.46 MOhm, Ra/(Ra+Rfb) = 0.15} 2060 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2350 700 0 0 {name=Ra_n
W=0.35
L=258
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2350 670 0 0 {name=l221 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2350 730 0 0 {name=l222 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 2330 700 0 0 {name=l223 sig_type=std_logic lab=vss}
T {257 kOhm. f equals the replica gate when the output is at the replica} 2310 775 0 0 0.2 0.2 {}
T {level, so vbn sits 15% of (replica - vbn) below the gate} 2310 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 900 0 0 {name=Cf_n model=cap_mim_m3_1 W=17.7 L=17.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2350 870 0 0 {name=l224 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 2350 930 0 0 {name=l225 sig_type=std_logic lab=vbn}
T {0.63 pF to vbn, 0.14 us with 218 kOhm: f is near equilibrium} 2310 945 0 0 0.2 0.2 {}
T {when precharge falls 1.1 us after enable} 2310 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=Mdum_n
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
C {lab_pin.sym} 2820 670 0 1 {name=l226 sig_type=std_logic lab=gn_n}
C {lab_pin.sym} 2780 700 0 0 {name=l227 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 2820 730 0 1 {name=l228 sig_type=std_logic lab=gn_n}
C {lab_pin.sym} 2820 700 0 1 {name=l229 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 700 0 0 {name=Mdumf_n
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
C {lab_pin.sym} 3020 670 0 1 {name=l230 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 2980 700 0 0 {name=l231 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 3020 730 0 1 {name=l232 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 3020 700 0 1 {name=l233 sig_type=std_logic lab=vss}
T {half-size dummies on both sides of Msbn take back its channel charge when hold falls} 2740 745 0 0 0.2 0.2 {}
C {capa.sym} 3300 700 0 0 {name=Cwire_f_n
m=1
value=3f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 3300 670 0 0 {name=l234 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 3300 730 0 0 {name=l235 sig_type=std_logic lab=vss}
T {hold generator} -300 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 400 0 0 {name=Mhold_up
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
C {lab_pin.sym} -280 370 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 400 0 0 {name=l237 sig_type=std_logic lab=precharge_b}
C {lab_pin.sym} -280 430 0 1 {name=l238 sig_type=std_logic lab=slow}
C {lab_pin.sym} -280 400 0 1 {name=l239 sig_type=std_logic lab=vdd}
T {charges slow to vdd during precharge} -340 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -50 400 0 0 {name=Rhold
W=0.35
L=700
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -50 370 0 0 {name=l240 sig_type=std_logic lab=slow}
C {lab_pin.sym} -50 430 0 0 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} -70 400 0 0 {name=l242 sig_type=std_logic lab=vss}
T {0.7 MOhm, 2.6 uA only while precharge is high} -90 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 400 0 0 {name=Chold model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 370 0 0 {name=l243 sig_type=std_logic lab=slow}
C {lab_pin.sym} 150 430 0 0 {name=l244 sig_type=std_logic lab=vss}
T {1 pF: hold falls 0.4 to 0.6 us after precharge} 110 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 360 0 0 {name=Mhold_inv1_p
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
C {lab_pin.sym} 420 330 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 360 0 0 {name=l246 sig_type=std_logic lab=slow}
C {lab_pin.sym} 420 390 0 1 {name=l247 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 420 360 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=Mhold_inv1_n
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
C {lab_pin.sym} 420 430 0 1 {name=l249 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 380 460 0 0 {name=l250 sig_type=std_logic lab=slow}
C {lab_pin.sym} 420 490 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 460 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 650 360 0 0 {name=Mhold_inv2_p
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
C {lab_pin.sym} 670 330 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 630 360 0 0 {name=l254 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 670 390 0 1 {name=l255 sig_type=std_logic lab=hold}
C {lab_pin.sym} 670 360 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 650 460 0 0 {name=Mhold_inv2_n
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
C {lab_pin.sym} 670 430 0 1 {name=l257 sig_type=std_logic lab=hold}
C {lab_pin.sym} 630 460 0 0 {name=l258 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 670 490 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 460 0 1 {name=l260 sig_type=std_logic lab=vss}
T {two inverters square the RC ramp} 360 505 0 0 0.2 0.2 {}
C {capa.sym} 900 400 0 0 {name=Cwire_hold
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 900 370 0 0 {name=l261 sig_type=std_logic lab=hold}
C {lab_pin.sym} 900 430 0 0 {name=l262 sig_type=std_logic lab=vss}
