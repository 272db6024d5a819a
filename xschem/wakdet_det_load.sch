v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wakdet detector load and threshold string} 0 -400 0 0 0.6 0.6 {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=d_sig}
C {ipin.sym} -900 -570 0 0 {name=p2 lab=d_rep}
C {opin.sym} -900 -540 0 0 {name=p3 lab=vdet}
C {opin.sym} -900 -510 0 0 {name=p4 lab=tap0}
C {opin.sym} -900 -480 0 0 {name=p5 lab=tap1}
C {opin.sym} -900 -450 0 0 {name=p6 lab=tap2}
C {opin.sym} -900 -420 0 0 {name=p7 lab=tap3}
C {opin.sym} -900 -390 0 0 {name=p8 lab=tap4}
C {opin.sym} -900 -360 0 0 {name=p9 lab=tap5}
C {opin.sym} -900 -330 0 0 {name=p10 lab=tap6}
C {opin.sym} -900 -300 0 0 {name=p11 lab=tap7}
C {opin.sym} -900 -270 0 0 {name=p12 lab=tap8}
C {opin.sym} -900 -240 0 0 {name=p13 lab=tap9}
C {opin.sym} -900 -210 0 0 {name=p14 lab=tap10}
C {opin.sym} -900 -180 0 0 {name=p15 lab=tap11}
C {opin.sym} -900 -150 0 0 {name=p16 lab=tap12}
C {opin.sym} -900 -120 0 0 {name=p17 lab=tap13}
C {opin.sym} -900 -90 0 0 {name=p18 lab=tap14}
C {opin.sym} -900 -60 0 0 {name=p19 lab=tap15}
C {opin.sym} -900 -30 0 0 {name=p20 lab=tap16}
C {opin.sym} -900 0 0 0 {name=p21 lab=tap17}
C {opin.sym} -900 30 0 0 {name=p22 lab=tap18}
C {opin.sym} -900 60 0 0 {name=p23 lab=tap19}
C {opin.sym} -900 90 0 0 {name=p24 lab=tap20}
C {opin.sym} -900 120 0 0 {name=p25 lab=tap21}
C {opin.sym} -900 150 0 0 {name=p26 lab=tap22}
C {opin.sym} -900 180 0 0 {name=p27 lab=tap23}
C {opin.sym} -900 210 0 0 {name=p28 lab=tap24}
C {opin.sym} -900 240 0 0 {name=p29 lab=tap25}
C {opin.sym} -900 270 0 0 {name=p30 lab=tap26}
C {opin.sym} -900 300 0 0 {name=p31 lab=tap27}
C {opin.sym} -900 330 0 0 {name=p32 lab=tap28}
C {opin.sym} -900 360 0 0 {name=p33 lab=tap29}
C {opin.sym} -900 390 0 0 {name=p34 lab=tap30}
C {opin.sym} -900 420 0 0 {name=p35 lab=tap31}
C {ipin.sym} -900 450 0 0 {name=p36 lab=en}
C {iopin.sym} -900 480 0 0 {name=p37 lab=vdd}
C {iopin.sym} -900 510 0 0 {name=p38 lab=vss}
T {Every resistor is the unit R_u (res_high_po 0.69 x 7.2, 3.9 kOhm), so taps track V_L = 4*I_B*R_L} 0 -660 0 0 0.3 0.3 {}
T {Mirror units are pfet_01v8_lvt 10/6: saturated up to vdet 1.05 V at ss_cold and d_sig above 0.4 V} 0 -630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=Msig_in
W=10
L=6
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
C {lab_pin.sym} 20 -480 0 1 {name=l1 sig_type=std_logic lab=vdd_load}
C {lab_pin.sym} -20 -450 0 0 {name=l2 sig_type=std_logic lab=d_sig}
C {lab_pin.sym} 20 -420 0 1 {name=l3 sig_type=std_logic lab=d_sig}
C {lab_pin.sym} 20 -450 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {diode, 1:1 with Msig_out} -40 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -450 0 0 {name=Msig_out
W=10
L=6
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
C {lab_pin.sym} 220 -480 0 1 {name=l5 sig_type=std_logic lab=vdd_load}
C {lab_pin.sym} 180 -450 0 0 {name=l6 sig_type=std_logic lab=d_sig}
C {lab_pin.sym} 220 -420 0 1 {name=l7 sig_type=std_logic lab=vl}
C {lab_pin.sym} 220 -450 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {same unit as the replica side} 160 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -450 0 0 {name=Rl0
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -480 0 0 {name=l13 sig_type=std_logic lab=vl}
C {lab_pin.sym} 400 -420 0 0 {name=l14 sig_type=std_logic lab=rl1}
C {lab_pin.sym} 380 -450 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -450 0 0 {name=Rl1
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -480 0 0 {name=l16 sig_type=std_logic lab=rl1}
C {lab_pin.sym} 500 -420 0 0 {name=l17 sig_type=std_logic lab=rl2}
C {lab_pin.sym} 480 -450 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -450 0 0 {name=Rl2
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -480 0 0 {name=l19 sig_type=std_logic lab=rl2}
C {lab_pin.sym} 600 -420 0 0 {name=l20 sig_type=std_logic lab=rl3}
C {lab_pin.sym} 580 -450 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -450 0 0 {name=Rl3
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -480 0 0 {name=l22 sig_type=std_logic lab=rl3}
C {lab_pin.sym} 700 -420 0 0 {name=l23 sig_type=std_logic lab=rl4}
C {lab_pin.sym} 680 -450 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -450 0 0 {name=Rl4
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -480 0 0 {name=l25 sig_type=std_logic lab=rl4}
C {lab_pin.sym} 800 -420 0 0 {name=l26 sig_type=std_logic lab=rl5}
C {lab_pin.sym} 780 -450 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -450 0 0 {name=Rl5
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -480 0 0 {name=l28 sig_type=std_logic lab=rl5}
C {lab_pin.sym} 900 -420 0 0 {name=l29 sig_type=std_logic lab=rl6}
C {lab_pin.sym} 880 -450 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -450 0 0 {name=Rl6
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -480 0 0 {name=l31 sig_type=std_logic lab=rl6}
C {lab_pin.sym} 1000 -420 0 0 {name=l32 sig_type=std_logic lab=rl7}
C {lab_pin.sym} 980 -450 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 -450 0 0 {name=Rl7
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 -480 0 0 {name=l34 sig_type=std_logic lab=rl7}
C {lab_pin.sym} 1100 -420 0 0 {name=l35 sig_type=std_logic lab=rl8}
C {lab_pin.sym} 1080 -450 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -450 0 0 {name=Rl8
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -480 0 0 {name=l37 sig_type=std_logic lab=rl8}
C {lab_pin.sym} 1200 -420 0 0 {name=l38 sig_type=std_logic lab=rl9}
C {lab_pin.sym} 1180 -450 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -450 0 0 {name=Rl9
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -480 0 0 {name=l40 sig_type=std_logic lab=rl9}
C {lab_pin.sym} 1300 -420 0 0 {name=l41 sig_type=std_logic lab=rl10}
C {lab_pin.sym} 1280 -450 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -450 0 0 {name=Rl10
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -480 0 0 {name=l43 sig_type=std_logic lab=rl10}
C {lab_pin.sym} 1400 -420 0 0 {name=l44 sig_type=std_logic lab=rl11}
C {lab_pin.sym} 1380 -450 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -450 0 0 {name=Rl11
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -480 0 0 {name=l46 sig_type=std_logic lab=rl11}
C {lab_pin.sym} 1500 -420 0 0 {name=l47 sig_type=std_logic lab=rl12}
C {lab_pin.sym} 1480 -450 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -450 0 0 {name=Rl12
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -480 0 0 {name=l49 sig_type=std_logic lab=rl12}
C {lab_pin.sym} 1600 -420 0 0 {name=l50 sig_type=std_logic lab=rl13}
C {lab_pin.sym} 1580 -450 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 -450 0 0 {name=Rl13
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 -480 0 0 {name=l52 sig_type=std_logic lab=rl13}
C {lab_pin.sym} 1700 -420 0 0 {name=l53 sig_type=std_logic lab=rl14}
C {lab_pin.sym} 1680 -450 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -450 0 0 {name=Rl14
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -480 0 0 {name=l55 sig_type=std_logic lab=rl14}
C {lab_pin.sym} 1800 -420 0 0 {name=l56 sig_type=std_logic lab=rl15}
C {lab_pin.sym} 1780 -450 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 -450 0 0 {name=Rl15
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 -480 0 0 {name=l58 sig_type=std_logic lab=rl15}
C {lab_pin.sym} 1900 -420 0 0 {name=l59 sig_type=std_logic lab=rl16}
C {lab_pin.sym} 1880 -450 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -290 0 0 {name=Rl16
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -320 0 0 {name=l61 sig_type=std_logic lab=rl16}
C {lab_pin.sym} 400 -260 0 0 {name=l62 sig_type=std_logic lab=rl17}
C {lab_pin.sym} 380 -290 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -290 0 0 {name=Rl17
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -320 0 0 {name=l64 sig_type=std_logic lab=rl17}
C {lab_pin.sym} 500 -260 0 0 {name=l65 sig_type=std_logic lab=rl18}
C {lab_pin.sym} 480 -290 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -290 0 0 {name=Rl18
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -320 0 0 {name=l67 sig_type=std_logic lab=rl18}
C {lab_pin.sym} 600 -260 0 0 {name=l68 sig_type=std_logic lab=rl19}
C {lab_pin.sym} 580 -290 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -290 0 0 {name=Rl19
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -320 0 0 {name=l70 sig_type=std_logic lab=rl19}
C {lab_pin.sym} 700 -260 0 0 {name=l71 sig_type=std_logic lab=rl20}
C {lab_pin.sym} 680 -290 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -290 0 0 {name=Rl20
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -320 0 0 {name=l73 sig_type=std_logic lab=rl20}
C {lab_pin.sym} 800 -260 0 0 {name=l74 sig_type=std_logic lab=rl21}
C {lab_pin.sym} 780 -290 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -290 0 0 {name=Rl21
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -320 0 0 {name=l76 sig_type=std_logic lab=rl21}
C {lab_pin.sym} 900 -260 0 0 {name=l77 sig_type=std_logic lab=rl22}
C {lab_pin.sym} 880 -290 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -290 0 0 {name=Rl22
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -320 0 0 {name=l79 sig_type=std_logic lab=rl22}
C {lab_pin.sym} 1000 -260 0 0 {name=l80 sig_type=std_logic lab=rl23}
C {lab_pin.sym} 980 -290 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 -290 0 0 {name=Rl23
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 -320 0 0 {name=l82 sig_type=std_logic lab=rl23}
C {lab_pin.sym} 1100 -260 0 0 {name=l83 sig_type=std_logic lab=rl24}
C {lab_pin.sym} 1080 -290 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -290 0 0 {name=Rl24
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -320 0 0 {name=l85 sig_type=std_logic lab=rl24}
C {lab_pin.sym} 1200 -260 0 0 {name=l86 sig_type=std_logic lab=rl25}
C {lab_pin.sym} 1180 -290 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -290 0 0 {name=Rl25
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -320 0 0 {name=l88 sig_type=std_logic lab=rl25}
C {lab_pin.sym} 1300 -260 0 0 {name=l89 sig_type=std_logic lab=rl26}
C {lab_pin.sym} 1280 -290 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -290 0 0 {name=Rl26
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -320 0 0 {name=l91 sig_type=std_logic lab=rl26}
C {lab_pin.sym} 1400 -260 0 0 {name=l92 sig_type=std_logic lab=rl27}
C {lab_pin.sym} 1380 -290 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -290 0 0 {name=Rl27
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -320 0 0 {name=l94 sig_type=std_logic lab=rl27}
C {lab_pin.sym} 1500 -260 0 0 {name=l95 sig_type=std_logic lab=rl28}
C {lab_pin.sym} 1480 -290 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -290 0 0 {name=Rl28
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -320 0 0 {name=l97 sig_type=std_logic lab=rl28}
C {lab_pin.sym} 1600 -260 0 0 {name=l98 sig_type=std_logic lab=rl29}
C {lab_pin.sym} 1580 -290 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 -290 0 0 {name=Rl29
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 -320 0 0 {name=l100 sig_type=std_logic lab=rl29}
C {lab_pin.sym} 1700 -260 0 0 {name=l101 sig_type=std_logic lab=rl30}
C {lab_pin.sym} 1680 -290 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -290 0 0 {name=Rl30
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -320 0 0 {name=l103 sig_type=std_logic lab=rl30}
C {lab_pin.sym} 1800 -260 0 0 {name=l104 sig_type=std_logic lab=rl31}
C {lab_pin.sym} 1780 -290 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 -290 0 0 {name=Rl31
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 -320 0 0 {name=l106 sig_type=std_logic lab=rl31}
C {lab_pin.sym} 1900 -260 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -290 0 0 {name=l108 sig_type=std_logic lab=vss}
T {R_L, 32 units from vl to vss} 400 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -80 0 0 {name=Cf model=cap_mim_m3_1 W=28 L=28 MF=4 spiceprefix=X}
C {lab_pin.sym} 400 -110 0 0 {name=l109 sig_type=std_logic lab=vl}
C {lab_pin.sym} 400 -50 0 0 {name=l110 sig_type=std_logic lab=vss}
T {C_F 4 x 1.6 pF, R_L*C_F 0.8 us} 360 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -80 0 0 {name=R2
W=0.35
L=805
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -110 0 0 {name=l111 sig_type=std_logic lab=vl}
C {lab_pin.sym} 600 -50 0 0 {name=l112 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 580 -80 0 0 {name=l113 sig_type=std_logic lab=vss}
T {R_2 0.8 MOhm, high against R_L to keep the poles apart} 560 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -80 0 0 {name=C2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -110 0 0 {name=l114 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 800 -50 0 0 {name=l115 sig_type=std_logic lab=vss}
T {C_2 0.5 pF plus the 0.5 pF pin load, 0.8 us} 760 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=Mrep_in
W=10
L=6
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
C {lab_pin.sym} 20 170 0 1 {name=l116 sig_type=std_logic lab=vdd_load}
C {lab_pin.sym} -20 200 0 0 {name=l117 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} 20 230 0 1 {name=l118 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} 20 200 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {diode, 1:8 with the Mrep_out units} -40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=Mrep_out0
W=10
L=6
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
C {lab_pin.sym} 220 170 0 1 {name=l124 sig_type=std_logic lab=vdd_load}
C {lab_pin.sym} 180 200 0 0 {name=l125 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} 220 230 0 1 {name=l126 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 220 200 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 200 0 0 {name=Mrep_out1
W=10
L=6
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
C {lab_pin.sym} 370 170 0 1 {name=l128 sig_type=std_logic lab=vdd_load}
C {lab_pin.sym} 330 200 0 0 {name=l129 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} 370 230 0 1 {name=l130 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 370 200 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=Mrep_out2
W=10
L=6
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
C {lab_pin.sym} 520 170 0 1 {name=l132 sig_type=std_logic lab=vdd_load}
C {lab_pin.sym} 480 200 0 0 {name=l133 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} 520 230 0 1 {name=l134 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 520 200 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 200 0 0 {name=Mrep_out3
W=10
L=6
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
C {lab_pin.sym} 670 170 0 1 {name=l136 sig_type=std_logic lab=vdd_load}
C {lab_pin.sym} 630 200 0 0 {name=l137 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} 670 230 0 1 {name=l138 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 670 200 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=Mrep_out4
W=10
L=6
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
C {lab_pin.sym} 820 170 0 1 {name=l140 sig_type=std_logic lab=vdd_load}
C {lab_pin.sym} 780 200 0 0 {name=l141 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} 820 230 0 1 {name=l142 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 820 200 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 200 0 0 {name=Mrep_out5
W=10
L=6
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
C {lab_pin.sym} 970 170 0 1 {name=l144 sig_type=std_logic lab=vdd_load}
C {lab_pin.sym} 930 200 0 0 {name=l145 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} 970 230 0 1 {name=l146 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 970 200 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 200 0 0 {name=Mrep_out6
W=10
L=6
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
C {lab_pin.sym} 1120 170 0 1 {name=l148 sig_type=std_logic lab=vdd_load}
C {lab_pin.sym} 1080 200 0 0 {name=l149 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} 1120 230 0 1 {name=l150 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 1120 200 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 200 0 0 {name=Mrep_out7
W=10
L=6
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
C {lab_pin.sym} 1270 170 0 1 {name=l152 sig_type=std_logic lab=vdd_load}
C {lab_pin.sym} 1230 200 0 0 {name=l153 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} 1270 230 0 1 {name=l154 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 1270 200 0 1 {name=l155 sig_type=std_logic lab=vdd}
T {Each step is 16 units in parallel carrying 8x the replica current: V_L/64 a step, taps 12.7 to 20.2 kOhm} 0 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 450 0 0 {name=Rtap0
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 0 420 0 0 {name=lx1 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 0 480 0 0 {name=lx2 sig_type=std_logic lab=tap1}
C {lab_pin.sym} -20 450 0 0 {name=lx3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 450 0 0 {name=Rtap1
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 100 420 0 0 {name=lx4 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 100 480 0 0 {name=lx5 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 80 450 0 0 {name=lx6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 450 0 0 {name=Rtap2
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 200 420 0 0 {name=lx7 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 200 480 0 0 {name=lx8 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 180 450 0 0 {name=lx9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 450 0 0 {name=Rtap3
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 300 420 0 0 {name=lx10 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 300 480 0 0 {name=lx11 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 280 450 0 0 {name=lx12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 450 0 0 {name=Rtap4
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 400 420 0 0 {name=lx13 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 400 480 0 0 {name=lx14 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 380 450 0 0 {name=lx15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 450 0 0 {name=Rtap5
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 500 420 0 0 {name=lx16 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 500 480 0 0 {name=lx17 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 480 450 0 0 {name=lx18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 450 0 0 {name=Rtap6
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 600 420 0 0 {name=lx19 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 600 480 0 0 {name=lx20 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 580 450 0 0 {name=lx21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 450 0 0 {name=Rtap7
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 700 420 0 0 {name=lx22 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 700 480 0 0 {name=lx23 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 680 450 0 0 {name=lx24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 450 0 0 {name=Rtap8
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 800 420 0 0 {name=lx25 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 800 480 0 0 {name=lx26 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 780 450 0 0 {name=lx27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 450 0 0 {name=Rtap9
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 900 420 0 0 {name=lx28 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 900 480 0 0 {name=lx29 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 880 450 0 0 {name=lx30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 450 0 0 {name=Rtap10
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 1000 420 0 0 {name=lx31 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 1000 480 0 0 {name=lx32 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 980 450 0 0 {name=lx33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 450 0 0 {name=Rtap11
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 1100 420 0 0 {name=lx34 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 1100 480 0 0 {name=lx35 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 1080 450 0 0 {name=lx36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 450 0 0 {name=Rtap12
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 1200 420 0 0 {name=lx37 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 1200 480 0 0 {name=lx38 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 1180 450 0 0 {name=lx39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 450 0 0 {name=Rtap13
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 1300 420 0 0 {name=lx40 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 1300 480 0 0 {name=lx41 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 1280 450 0 0 {name=lx42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 450 0 0 {name=Rtap14
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 1400 420 0 0 {name=lx43 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 1400 480 0 0 {name=lx44 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 1380 450 0 0 {name=lx45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 450 0 0 {name=Rtap15
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 1500 420 0 0 {name=lx46 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 1500 480 0 0 {name=lx47 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 1480 450 0 0 {name=lx48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 450 0 0 {name=Rtap16
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 1600 420 0 0 {name=lx49 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 1600 480 0 0 {name=lx50 sig_type=std_logic lab=tap17}
C {lab_pin.sym} 1580 450 0 0 {name=lx51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 450 0 0 {name=Rtap17
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 1700 420 0 0 {name=lx52 sig_type=std_logic lab=tap17}
C {lab_pin.sym} 1700 480 0 0 {name=lx53 sig_type=std_logic lab=tap18}
C {lab_pin.sym} 1680 450 0 0 {name=lx54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 450 0 0 {name=Rtap18
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 1800 420 0 0 {name=lx55 sig_type=std_logic lab=tap18}
C {lab_pin.sym} 1800 480 0 0 {name=lx56 sig_type=std_logic lab=tap19}
C {lab_pin.sym} 1780 450 0 0 {name=lx57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 450 0 0 {name=Rtap19
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 1900 420 0 0 {name=lx58 sig_type=std_logic lab=tap19}
C {lab_pin.sym} 1900 480 0 0 {name=lx59 sig_type=std_logic lab=tap20}
C {lab_pin.sym} 1880 450 0 0 {name=lx60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 450 0 0 {name=Rtap20
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 2000 420 0 0 {name=lx61 sig_type=std_logic lab=tap20}
C {lab_pin.sym} 2000 480 0 0 {name=lx62 sig_type=std_logic lab=tap21}
C {lab_pin.sym} 1980 450 0 0 {name=lx63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 450 0 0 {name=Rtap21
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 2100 420 0 0 {name=lx64 sig_type=std_logic lab=tap21}
C {lab_pin.sym} 2100 480 0 0 {name=lx65 sig_type=std_logic lab=tap22}
C {lab_pin.sym} 2080 450 0 0 {name=lx66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 450 0 0 {name=Rtap22
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 2200 420 0 0 {name=lx67 sig_type=std_logic lab=tap22}
C {lab_pin.sym} 2200 480 0 0 {name=lx68 sig_type=std_logic lab=tap23}
C {lab_pin.sym} 2180 450 0 0 {name=lx69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 450 0 0 {name=Rtap23
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 2300 420 0 0 {name=lx70 sig_type=std_logic lab=tap23}
C {lab_pin.sym} 2300 480 0 0 {name=lx71 sig_type=std_logic lab=tap24}
C {lab_pin.sym} 2280 450 0 0 {name=lx72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 450 0 0 {name=Rtap24
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 2400 420 0 0 {name=lx73 sig_type=std_logic lab=tap24}
C {lab_pin.sym} 2400 480 0 0 {name=lx74 sig_type=std_logic lab=tap25}
C {lab_pin.sym} 2380 450 0 0 {name=lx75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 450 0 0 {name=Rtap25
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 2500 420 0 0 {name=lx76 sig_type=std_logic lab=tap25}
C {lab_pin.sym} 2500 480 0 0 {name=lx77 sig_type=std_logic lab=tap26}
C {lab_pin.sym} 2480 450 0 0 {name=lx78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 450 0 0 {name=Rtap26
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 2600 420 0 0 {name=lx79 sig_type=std_logic lab=tap26}
C {lab_pin.sym} 2600 480 0 0 {name=lx80 sig_type=std_logic lab=tap27}
C {lab_pin.sym} 2580 450 0 0 {name=lx81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 450 0 0 {name=Rtap27
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 2700 420 0 0 {name=lx82 sig_type=std_logic lab=tap27}
C {lab_pin.sym} 2700 480 0 0 {name=lx83 sig_type=std_logic lab=tap28}
C {lab_pin.sym} 2680 450 0 0 {name=lx84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 450 0 0 {name=Rtap28
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 2800 420 0 0 {name=lx85 sig_type=std_logic lab=tap28}
C {lab_pin.sym} 2800 480 0 0 {name=lx86 sig_type=std_logic lab=tap29}
C {lab_pin.sym} 2780 450 0 0 {name=lx87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 450 0 0 {name=Rtap29
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 2900 420 0 0 {name=lx88 sig_type=std_logic lab=tap29}
C {lab_pin.sym} 2900 480 0 0 {name=lx89 sig_type=std_logic lab=tap30}
C {lab_pin.sym} 2880 450 0 0 {name=lx90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 450 0 0 {name=Rtap30
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 3000 420 0 0 {name=lx91 sig_type=std_logic lab=tap30}
C {lab_pin.sym} 3000 480 0 0 {name=lx92 sig_type=std_logic lab=tap31}
C {lab_pin.sym} 2980 450 0 0 {name=lx93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 450 0 0 {name=Rtap31
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=16}
C {lab_pin.sym} 3100 420 0 0 {name=lx94 sig_type=std_logic lab=tap31}
C {lab_pin.sym} 3100 480 0 0 {name=lx95 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 3080 450 0 0 {name=lx96 sig_type=std_logic lab=vss}
T {32 steps, tap k = (52+k)/64 * V_L} 0 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=Rbase0
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 0 770 0 0 {name=lx97 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 0 830 0 0 {name=lx98 sig_type=std_logic lab=rb1}
C {lab_pin.sym} -20 800 0 0 {name=lx99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 800 0 0 {name=Rbase1
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 100 770 0 0 {name=lx100 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 100 830 0 0 {name=lx101 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 80 800 0 0 {name=lx102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=Rbase2
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 200 770 0 0 {name=lx103 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 200 830 0 0 {name=lx104 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 180 800 0 0 {name=lx105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 800 0 0 {name=Rbase3
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 300 770 0 0 {name=lx106 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 300 830 0 0 {name=lx107 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 280 800 0 0 {name=lx108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=Rbase4
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 400 770 0 0 {name=lx109 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 400 830 0 0 {name=lx110 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 380 800 0 0 {name=lx111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 800 0 0 {name=Rbase5
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 500 770 0 0 {name=lx112 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 500 830 0 0 {name=lx113 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 480 800 0 0 {name=lx114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=Rbase6
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 600 770 0 0 {name=lx115 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 600 830 0 0 {name=lx116 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 580 800 0 0 {name=lx117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 800 0 0 {name=Rbase7
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 700 770 0 0 {name=lx118 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 700 830 0 0 {name=lx119 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 680 800 0 0 {name=lx120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 800 0 0 {name=Rbase8
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 800 770 0 0 {name=lx121 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 800 830 0 0 {name=lx122 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 780 800 0 0 {name=lx123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 800 0 0 {name=Rbase9
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 900 770 0 0 {name=lx124 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 900 830 0 0 {name=lx125 sig_type=std_logic lab=rb10}
C {lab_pin.sym} 880 800 0 0 {name=lx126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 800 0 0 {name=Rbase10
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 1000 770 0 0 {name=lx127 sig_type=std_logic lab=rb10}
C {lab_pin.sym} 1000 830 0 0 {name=lx128 sig_type=std_logic lab=rb11}
C {lab_pin.sym} 980 800 0 0 {name=lx129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 800 0 0 {name=Rbase11
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 1100 770 0 0 {name=lx130 sig_type=std_logic lab=rb11}
C {lab_pin.sym} 1100 830 0 0 {name=lx131 sig_type=std_logic lab=rb12}
C {lab_pin.sym} 1080 800 0 0 {name=lx132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=Rbase12
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 1200 770 0 0 {name=lx133 sig_type=std_logic lab=rb12}
C {lab_pin.sym} 1200 830 0 0 {name=lx134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=lx135 sig_type=std_logic lab=vss}
T {13 segments of 4 units, 52 steps under tap0, so no signal sits at tap12} 0 720 0 0 0.25 0.25 {}
T {Power-down and start at enable} 0 1100 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 0 1250 0 0 {name=xen_inv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1250 0 0 {name=lx136 sig_type=std_logic lab=en}
C {lab_pin.sym} 40 1250 0 1 {name=lx137 sig_type=std_logic lab=enb}
T {local enable inverter} -60 1295 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1250 0 0 {name=Mheader
W=20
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
C {lab_pin.sym} 420 1280 0 1 {name=lx138 sig_type=std_logic lab=vdd_load}
C {lab_pin.sym} 380 1250 0 0 {name=lx139 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 1220 0 1 {name=lx140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1250 0 1 {name=lx141 sig_type=std_logic lab=vdd}
T {cuts the mirrors off while en is low, 2.4 to 3.7 mV drop} 340 1295 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1250 0 0 {name=Mpark_sig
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
C {lab_pin.sym} 820 1220 0 1 {name=lx142 sig_type=std_logic lab=d_sig}
C {lab_pin.sym} 780 1250 0 0 {name=lx143 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 1280 0 1 {name=lx144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1250 0 1 {name=lx145 sig_type=std_logic lab=vss}
T {parks d_sig at vss while en is low} 740 1295 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=Mpark_rep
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
C {lab_pin.sym} 1220 1220 0 1 {name=lx146 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} 1180 1250 0 0 {name=lx147 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 1280 0 1 {name=lx148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1250 0 1 {name=lx149 sig_type=std_logic lab=vss}
T {parks d_rep at vss, the diode pulls it up at enable} 1140 1295 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1550 0 0 {name=Rtimer
W=0.35
L=2700
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1520 0 0 {name=lx150 sig_type=std_logic lab=en}
C {lab_pin.sym} 0 1580 0 0 {name=lx151 sig_type=std_logic lab=timer}
C {lab_pin.sym} -20 1550 0 0 {name=lx152 sig_type=std_logic lab=vss}
T {2.9 MOhm into 1 pF, preset ends 1.37 to 1.84 us after enable} -60 1595 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1550 0 0 {name=Ctimer model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1520 0 0 {name=lx153 sig_type=std_logic lab=timer}
C {lab_pin.sym} 400 1580 0 0 {name=lx154 sig_type=std_logic lab=vss}
T {1 pF timing capacitor} 340 1595 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 800 1550 0 0 {name=xstart VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 1550 0 0 {name=lx155 sig_type=std_logic lab=timer}
C {lab_pin.sym} 840 1550 0 1 {name=lx156 sig_type=std_logic lab=start}
T {high until the timer crosses} 740 1595 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1200 1550 0 0 {name=xstart_inv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 1550 0 0 {name=lx157 sig_type=std_logic lab=start}
C {lab_pin.sym} 1240 1550 0 1 {name=lx158 sig_type=std_logic lab=start_b}
T {TG drive} 1140 1595 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1550 0 0 {name=Mpre_n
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
C {lab_pin.sym} 1620 1520 0 1 {name=lx159 sig_type=std_logic lab=vl}
C {lab_pin.sym} 1580 1550 0 0 {name=lx160 sig_type=std_logic lab=start}
C {lab_pin.sym} 1620 1580 0 1 {name=lx161 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 1620 1550 0 1 {name=lx162 sig_type=std_logic lab=vss}
T {ties vl to tap12, the no-signal level} 1540 1595 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1550 0 0 {name=Mpre_p
W=4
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
C {lab_pin.sym} 2020 1580 0 1 {name=lx163 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 1980 1550 0 0 {name=lx164 sig_type=std_logic lab=start_b}
C {lab_pin.sym} 2020 1520 0 1 {name=lx165 sig_type=std_logic lab=vl}
C {lab_pin.sym} 2020 1550 0 1 {name=lx166 sig_type=std_logic lab=vdd}
T {TG with Mpre_n, well under the 16 kOhm tap} 1940 1595 0 0 0.25 0.25 {}
C {capa.sym} 2400 1250 0 0 {name=Cwire_vdd_load
m=1
value=10f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 2400 1220 0 0 {name=lx167 sig_type=std_logic lab=vdd_load}
C {lab_pin.sym} 2400 1280 0 0 {name=lx168 sig_type=std_logic lab=vss}
