v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wakdet common-mode bias} 0 -700 0 0 0.6 0.6 {}
C {opin.sym} -900 -560 0 0 {name=p1 lab=vbn}
C {opin.sym} -900 -520 0 0 {name=p2 lab=vbp}
C {iopin.sym} -900 -480 0 0 {name=p3 lab=ibias}
C {ipin.sym} -900 -440 0 0 {name=p4 lab=en}
C {iopin.sym} -900 -400 0 0 {name=p5 lab=vdd}
C {iopin.sym} -900 -360 0 0 {name=p6 lab=vss}
T {The booster mirrors ibias at 3x into Mvbn, whose gate is frep. frep divides vbn and rep as each gain half divides vbn and its output,} -900 -250 0 0 0.25 0.25 {}
T {so frep is the gain NMOS gate bias and vbn sits below it. The replica half and the error amplifier form a two-stage loop} -900 -220 0 0 0.25 0.25 {}
T {with Miller compensation from vbpi to rep. Riso keeps the precharge load on vbp out of that loop.} -900 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 350 0 0 {name=Men_inv_p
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
C {lab_pin.sym} -680 380 0 1 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -720 350 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} -680 320 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 350 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -700 450 0 0 {name=Men_inv_n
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
C {lab_pin.sym} -680 420 0 1 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -720 450 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} -680 480 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 450 0 1 {name=l8 sig_type=std_logic lab=vss}
T {local enable inverter} -740 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=Mdiode
W=2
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
C {lab_pin.sym} -280 -30 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -320 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -280 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {ibias diode, W/L 4 for 1.5 uA} -340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=Mboost
W=5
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
C {lab_pin.sym} -80 -30 0 1 {name=l13 sig_type=std_logic lab=boost}
C {lab_pin.sym} -120 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -80 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {3x ibias into the PMOS mirror} -140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=Mboost_d
W=4
L=1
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
C {lab_pin.sym} 120 -70 0 1 {name=l17 sig_type=std_logic lab=boost}
C {lab_pin.sym} 80 -100 0 0 {name=l18 sig_type=std_logic lab=boost}
C {lab_pin.sym} 120 -130 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=Mboost_m
W=4
L=1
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
C {lab_pin.sym} 320 -70 0 1 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 -100 0 0 {name=l22 sig_type=std_logic lab=boost}
C {lab_pin.sym} 320 -130 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {1:1, L 1 for matching} 260 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=Mvbn
W=5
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
C {lab_pin.sym} 320 70 0 1 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 100 0 0 {name=l26 sig_type=std_logic lab=frep}
C {lab_pin.sym} 320 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {one gain NMOS unit, 5.4 uA at tt with the current the dividers return, gate on frep} 260 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=Mrep_p
W=7.5
L=0.5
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
C {lab_pin.sym} 620 -70 0 1 {name=l29 sig_type=std_logic lab=rep}
C {lab_pin.sym} 580 -100 0 0 {name=l30 sig_type=std_logic lab=vbpi}
C {lab_pin.sym} 620 -130 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {one gain PMOS unit} 560 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mrep_n
W=5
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
C {lab_pin.sym} 620 70 0 1 {name=l33 sig_type=std_logic lab=rep}
C {lab_pin.sym} 580 100 0 0 {name=l34 sig_type=std_logic lab=frep}
C {lab_pin.sym} 620 130 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {one gain NMOS unit on frep, 5.6 uA at tt} 560 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=Rsense
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l37 sig_type=std_logic lab=rep}
C {lab_pin.sym} 800 30 0 0 {name=l38 sig_type=std_logic lab=sense}
C {lab_pin.sym} 780 0 0 0 {name=l39 sig_type=std_logic lab=vss}
T {10 kOhm into a gate, the loop-gain probe point} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -100 0 0 {name=Rdiv_top
W=0.35
L=388
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -130 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -70 0 0 {name=l41 sig_type=std_logic lab=mid}
C {lab_pin.sym} 980 -100 0 0 {name=l42 sig_type=std_logic lab=vss}
T {two 360 kOhm, 2.5 uA} 960 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 100 0 0 {name=Rdiv_bottom
W=0.35
L=388
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 70 0 0 {name=l43 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1000 130 0 0 {name=l44 sig_type=std_logic lab=div_off}
C {lab_pin.sym} 980 100 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=Mdiv_en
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
C {lab_pin.sym} 1020 270 0 1 {name=l46 sig_type=std_logic lab=div_off}
C {lab_pin.sym} 980 300 0 0 {name=l47 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 330 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l49 sig_type=std_logic lab=vss}
T {under 1 kOhm, under 1 mV on mid} 960 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=Mtail
W=5
L=0.5
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 270 0 1 {name=l50 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 300 0 0 {name=l51 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 330 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l53 sig_type=std_logic lab=vss}
T {five units on the PTAT diode, 12.5 I_cm (19 uA at tt): on vbn a low vbn starved the tail at start-up, on frep it formed a positive inner loop} 1260 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=Min_rep
W=4
L=1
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
C {lab_pin.sym} 1220 70 0 1 {name=l54 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1180 100 0 0 {name=l55 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1220 130 0 1 {name=l56 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 100 0 1 {name=l57 sig_type=std_logic lab=vss}
T {LVT pair keeps the tail above 0.2 V at 1.62 V} 1160 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 100 0 0 {name=Min_mid
W=4
L=1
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
C {lab_pin.sym} 1420 70 0 1 {name=l58 sig_type=std_logic lab=vbpi}
C {lab_pin.sym} 1380 100 0 0 {name=l59 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1420 130 0 1 {name=l60 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 100 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=Mload_d
W=4
L=1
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
C {lab_pin.sym} 1220 -70 0 1 {name=l62 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1180 -100 0 0 {name=l63 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 -130 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -100 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=Mload_m
W=4
L=1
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
C {lab_pin.sym} 1420 -70 0 1 {name=l66 sig_type=std_logic lab=vbpi}
C {lab_pin.sym} 1380 -100 0 0 {name=l67 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 -130 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -100 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {mirror load, output vbpi} 1360 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -100 0 0 {name=Cmiller model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 0 {name=l70 sig_type=std_logic lab=vbpi}
C {lab_pin.sym} 1700 -70 0 0 {name=l71 sig_type=std_logic lab=zero}
T {0.8 pF Miller, vbpi to rep} 1660 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 100 0 0 {name=Rzero
W=1
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 70 0 0 {name=l72 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1700 130 0 0 {name=l73 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1680 100 0 0 {name=l74 sig_type=std_logic lab=vss}
T {16 kOhm moves the zero into the left half-plane} 1660 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 0 0 0 {name=Riso
W=0.35
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l75 sig_type=std_logic lab=vbpi}
C {lab_pin.sym} 1900 30 0 0 {name=l76 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1880 0 0 0 {name=l77 sig_type=std_logic lab=vss}
T {21 kOhm, isolates the 1.4 pF precharge load} 1860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=Moff_ibias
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
C {lab_pin.sym} -280 270 0 1 {name=l78 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -320 300 0 0 {name=l79 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -280 330 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 300 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=Moff_boost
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 330 0 1 {name=l82 sig_type=std_logic lab=boost}
C {lab_pin.sym} 80 300 0 0 {name=l83 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 270 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 300 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Moff_vbn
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
C {lab_pin.sym} 320 270 0 1 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 300 0 0 {name=l87 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 320 330 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l89 sig_type=std_logic lab=vss}
T {en low: vbn to vss, frep follows} 260 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=Moff_vbpi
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 330 0 1 {name=l90 sig_type=std_logic lab=vbpi}
C {lab_pin.sym} 1680 300 0 0 {name=l91 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 270 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 300 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=Moff_vbp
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 330 0 1 {name=l94 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1880 300 0 0 {name=l95 sig_type=std_logic lab=en}
C {lab_pin.sym} 1920 270 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 300 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {en low: vbp to vdd} 1860 345 0 0 0.2 0.2 {}
C {capa.sym} 600 500 0 0 {name=Cwire_rep
m=1
value=3f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 600 470 0 0 {name=l98 sig_type=std_logic lab=rep}
C {lab_pin.sym} 600 530 0 0 {name=l99 sig_type=std_logic lab=vss}
C {capa.sym} 800 500 0 0 {name=Cwire_vbpi
m=1
value=3f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 800 470 0 0 {name=l100 sig_type=std_logic lab=vbpi}
C {lab_pin.sym} 800 530 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=Rfb_rep
W=0.35
L=5856
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l200 sig_type=std_logic lab=rep}
C {lab_pin.sym} 400 630 0 0 {name=l201 sig_type=std_logic lab=frep}
C {lab_pin.sym} 380 600 0 0 {name=l202 sig_type=std_logic lab=vss}
T {5.8 MOhm, four times Rfb of a gain half, as the replica is one unit against four} 360 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=Ra_rep
W=0.35
L=1032
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 770 0 0 {name=l203 sig_type=std_logic lab=frep}
C {lab_pin.sym} 400 830 0 0 {name=l204 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 800 0 0 {name=l205 sig_type=std_logic lab=vss}
T {1.03 MOhm, four times Ra: the same 0.15 division, so frep matches f of a half at the replica level} 360 845 0 0 0.2 0.2 {}
C {capa.sym} 800 700 0 0 {name=Cwire_frep
m=1
value=3f
device="wire load estimate"}
C {lab_pin.sym} 800 670 0 0 {name=l206 sig_type=std_logic lab=frep}
C {lab_pin.sym} 800 730 0 0 {name=l207 sig_type=std_logic lab=vss}
