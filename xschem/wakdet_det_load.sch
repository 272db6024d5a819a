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
C {lab_pin.sym} 20 -480 0 1 {name=l1 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 220 -480 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -450 0 0 {name=l6 sig_type=std_logic lab=d_sig}
C {lab_pin.sym} 220 -420 0 1 {name=l7 sig_type=std_logic lab=vl}
C {lab_pin.sym} 220 -450 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {same unit as the replica side} 160 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -450 0 0 {name=Moff_sig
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 -480 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -450 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} -180 -420 0 1 {name=l11 sig_type=std_logic lab=d_sig}
C {lab_pin.sym} -180 -450 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {holds the mirror off while en is low, small for low leakage} -240 -405 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 20 170 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l117 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} 20 230 0 1 {name=l118 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} 20 200 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {diode, 1:8 with the Mrep_out units} -40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 200 0 0 {name=Moff_rep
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 170 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 200 0 0 {name=l121 sig_type=std_logic lab=en}
C {lab_pin.sym} -180 230 0 1 {name=l122 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} -180 200 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {small, only holds the gates at vdd} -240 245 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 220 170 0 1 {name=l124 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 370 170 0 1 {name=l128 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 520 170 0 1 {name=l132 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 670 170 0 1 {name=l136 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 820 170 0 1 {name=l140 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 970 170 0 1 {name=l144 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 1120 170 0 1 {name=l148 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 1270 170 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1230 200 0 0 {name=l153 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} 1270 230 0 1 {name=l154 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 1270 200 0 1 {name=l155 sig_type=std_logic lab=vdd}
T {Each segment is 8 units in parallel (mult=8, one mismatch draw scaled by the model) carrying 8x the replica current, so tap31 sits under 30 kOhm} 0 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=Rbase0
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 0 770 0 0 {name=l156 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 0 830 0 0 {name=l157 sig_type=std_logic lab=rb1}
C {lab_pin.sym} -20 800 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 800 0 0 {name=Rbase1
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 100 770 0 0 {name=l159 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 100 830 0 0 {name=l160 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 80 800 0 0 {name=l161 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=Rbase2
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 200 770 0 0 {name=l162 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 200 830 0 0 {name=l163 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 180 800 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 800 0 0 {name=Rbase3
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 300 770 0 0 {name=l165 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 300 830 0 0 {name=l166 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 280 800 0 0 {name=l167 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=Rbase4
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 400 770 0 0 {name=l168 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 400 830 0 0 {name=l169 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 380 800 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 800 0 0 {name=Rbase5
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 500 770 0 0 {name=l171 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 500 830 0 0 {name=l172 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 480 800 0 0 {name=l173 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=Rbase6
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 600 770 0 0 {name=l174 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 600 830 0 0 {name=l175 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 580 800 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 800 0 0 {name=Rbase7
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 700 770 0 0 {name=l177 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 700 830 0 0 {name=l178 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 680 800 0 0 {name=l179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 800 0 0 {name=Rbase8
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 800 770 0 0 {name=l180 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 800 830 0 0 {name=l181 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 780 800 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 800 0 0 {name=Rbase9
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 900 770 0 0 {name=l183 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 900 830 0 0 {name=l184 sig_type=std_logic lab=rb10}
C {lab_pin.sym} 880 800 0 0 {name=l185 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 800 0 0 {name=Rbase10
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 1000 770 0 0 {name=l186 sig_type=std_logic lab=rb10}
C {lab_pin.sym} 1000 830 0 0 {name=l187 sig_type=std_logic lab=rb11}
C {lab_pin.sym} 980 800 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 800 0 0 {name=Rbase11
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 1100 770 0 0 {name=l189 sig_type=std_logic lab=rb11}
C {lab_pin.sym} 1100 830 0 0 {name=l190 sig_type=std_logic lab=rb12}
C {lab_pin.sym} 1080 800 0 0 {name=l191 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=Rbase12
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 0 930 0 0 {name=l192 sig_type=std_logic lab=rb12}
C {lab_pin.sym} 0 990 0 0 {name=l193 sig_type=std_logic lab=rb13}
C {lab_pin.sym} -20 960 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 960 0 0 {name=Rbase13
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 100 930 0 0 {name=l195 sig_type=std_logic lab=rb13}
C {lab_pin.sym} 100 990 0 0 {name=l196 sig_type=std_logic lab=rb14}
C {lab_pin.sym} 80 960 0 0 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 960 0 0 {name=Rbase14
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 200 930 0 0 {name=l198 sig_type=std_logic lab=rb14}
C {lab_pin.sym} 200 990 0 0 {name=l199 sig_type=std_logic lab=rb15}
C {lab_pin.sym} 180 960 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 960 0 0 {name=Rbase15
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 300 930 0 0 {name=l201 sig_type=std_logic lab=rb15}
C {lab_pin.sym} 300 990 0 0 {name=l202 sig_type=std_logic lab=rb16}
C {lab_pin.sym} 280 960 0 0 {name=l203 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 960 0 0 {name=Rbase16
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 400 930 0 0 {name=l204 sig_type=std_logic lab=rb16}
C {lab_pin.sym} 400 990 0 0 {name=l205 sig_type=std_logic lab=rb17}
C {lab_pin.sym} 380 960 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 960 0 0 {name=Rbase17
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 500 930 0 0 {name=l207 sig_type=std_logic lab=rb17}
C {lab_pin.sym} 500 990 0 0 {name=l208 sig_type=std_logic lab=rb18}
C {lab_pin.sym} 480 960 0 0 {name=l209 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 960 0 0 {name=Rbase18
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 600 930 0 0 {name=l210 sig_type=std_logic lab=rb18}
C {lab_pin.sym} 600 990 0 0 {name=l211 sig_type=std_logic lab=rb19}
C {lab_pin.sym} 580 960 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 960 0 0 {name=Rbase19
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 700 930 0 0 {name=l213 sig_type=std_logic lab=rb19}
C {lab_pin.sym} 700 990 0 0 {name=l214 sig_type=std_logic lab=rb20}
C {lab_pin.sym} 680 960 0 0 {name=l215 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 960 0 0 {name=Rbase20
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 800 930 0 0 {name=l216 sig_type=std_logic lab=rb20}
C {lab_pin.sym} 800 990 0 0 {name=l217 sig_type=std_logic lab=rb21}
C {lab_pin.sym} 780 960 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 960 0 0 {name=Rbase21
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 900 930 0 0 {name=l219 sig_type=std_logic lab=rb21}
C {lab_pin.sym} 900 990 0 0 {name=l220 sig_type=std_logic lab=rb22}
C {lab_pin.sym} 880 960 0 0 {name=l221 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 960 0 0 {name=Rbase22
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 1000 930 0 0 {name=l222 sig_type=std_logic lab=rb22}
C {lab_pin.sym} 1000 990 0 0 {name=l223 sig_type=std_logic lab=rb23}
C {lab_pin.sym} 980 960 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 960 0 0 {name=Rbase23
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 1100 930 0 0 {name=l225 sig_type=std_logic lab=rb23}
C {lab_pin.sym} 1100 990 0 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 960 0 0 {name=l227 sig_type=std_logic lab=vss}
T {24 segments under tap0} 0 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 450 0 0 {name=Rtap0
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 0 420 0 0 {name=l228 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 0 480 0 0 {name=l229 sig_type=std_logic lab=tap0}
C {lab_pin.sym} -20 450 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 450 0 0 {name=Rtap1
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 100 420 0 0 {name=l231 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 100 480 0 0 {name=l232 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 80 450 0 0 {name=l233 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 450 0 0 {name=Rtap2
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 200 420 0 0 {name=l234 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 200 480 0 0 {name=l235 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 180 450 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 450 0 0 {name=Rtap3
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 300 420 0 0 {name=l237 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 300 480 0 0 {name=l238 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 280 450 0 0 {name=l239 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 450 0 0 {name=Rtap4
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 400 420 0 0 {name=l240 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 400 480 0 0 {name=l241 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 380 450 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 450 0 0 {name=Rtap5
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 500 420 0 0 {name=l243 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 500 480 0 0 {name=l244 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 480 450 0 0 {name=l245 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 450 0 0 {name=Rtap6
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 600 420 0 0 {name=l246 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 600 480 0 0 {name=l247 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 580 450 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 450 0 0 {name=Rtap7
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 700 420 0 0 {name=l249 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 700 480 0 0 {name=l250 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 680 450 0 0 {name=l251 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 450 0 0 {name=Rtap8
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 800 420 0 0 {name=l252 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 800 480 0 0 {name=l253 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 780 450 0 0 {name=l254 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 450 0 0 {name=Rtap9
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 900 420 0 0 {name=l255 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 900 480 0 0 {name=l256 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 880 450 0 0 {name=l257 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 450 0 0 {name=Rtap10
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 1000 420 0 0 {name=l258 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 1000 480 0 0 {name=l259 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 980 450 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 450 0 0 {name=Rtap11
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 1100 420 0 0 {name=l261 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 1100 480 0 0 {name=l262 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 1080 450 0 0 {name=l263 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 450 0 0 {name=Rtap12
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 1200 420 0 0 {name=l264 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 1200 480 0 0 {name=l265 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 1180 450 0 0 {name=l266 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 450 0 0 {name=Rtap13
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 1300 420 0 0 {name=l267 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 1300 480 0 0 {name=l268 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 1280 450 0 0 {name=l269 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 450 0 0 {name=Rtap14
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 1400 420 0 0 {name=l270 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 1400 480 0 0 {name=l271 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 1380 450 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 450 0 0 {name=Rtap15
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 1500 420 0 0 {name=l273 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 1500 480 0 0 {name=l274 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 1480 450 0 0 {name=l275 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 610 0 0 {name=Rtap16
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 0 580 0 0 {name=l276 sig_type=std_logic lab=tap17}
C {lab_pin.sym} 0 640 0 0 {name=l277 sig_type=std_logic lab=tap16}
C {lab_pin.sym} -20 610 0 0 {name=l278 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 610 0 0 {name=Rtap17
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 100 580 0 0 {name=l279 sig_type=std_logic lab=tap18}
C {lab_pin.sym} 100 640 0 0 {name=l280 sig_type=std_logic lab=tap17}
C {lab_pin.sym} 80 610 0 0 {name=l281 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 610 0 0 {name=Rtap18
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 200 580 0 0 {name=l282 sig_type=std_logic lab=tap19}
C {lab_pin.sym} 200 640 0 0 {name=l283 sig_type=std_logic lab=tap18}
C {lab_pin.sym} 180 610 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 610 0 0 {name=Rtap19
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 300 580 0 0 {name=l285 sig_type=std_logic lab=tap20}
C {lab_pin.sym} 300 640 0 0 {name=l286 sig_type=std_logic lab=tap19}
C {lab_pin.sym} 280 610 0 0 {name=l287 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 610 0 0 {name=Rtap20
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 400 580 0 0 {name=l288 sig_type=std_logic lab=tap21}
C {lab_pin.sym} 400 640 0 0 {name=l289 sig_type=std_logic lab=tap20}
C {lab_pin.sym} 380 610 0 0 {name=l290 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 610 0 0 {name=Rtap21
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 500 580 0 0 {name=l291 sig_type=std_logic lab=tap22}
C {lab_pin.sym} 500 640 0 0 {name=l292 sig_type=std_logic lab=tap21}
C {lab_pin.sym} 480 610 0 0 {name=l293 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 610 0 0 {name=Rtap22
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 600 580 0 0 {name=l294 sig_type=std_logic lab=tap23}
C {lab_pin.sym} 600 640 0 0 {name=l295 sig_type=std_logic lab=tap22}
C {lab_pin.sym} 580 610 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 610 0 0 {name=Rtap23
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 700 580 0 0 {name=l297 sig_type=std_logic lab=tap24}
C {lab_pin.sym} 700 640 0 0 {name=l298 sig_type=std_logic lab=tap23}
C {lab_pin.sym} 680 610 0 0 {name=l299 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 610 0 0 {name=Rtap24
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 800 580 0 0 {name=l300 sig_type=std_logic lab=tap25}
C {lab_pin.sym} 800 640 0 0 {name=l301 sig_type=std_logic lab=tap24}
C {lab_pin.sym} 780 610 0 0 {name=l302 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 610 0 0 {name=Rtap25
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 900 580 0 0 {name=l303 sig_type=std_logic lab=tap26}
C {lab_pin.sym} 900 640 0 0 {name=l304 sig_type=std_logic lab=tap25}
C {lab_pin.sym} 880 610 0 0 {name=l305 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 610 0 0 {name=Rtap26
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 1000 580 0 0 {name=l306 sig_type=std_logic lab=tap27}
C {lab_pin.sym} 1000 640 0 0 {name=l307 sig_type=std_logic lab=tap26}
C {lab_pin.sym} 980 610 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 610 0 0 {name=Rtap27
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 1100 580 0 0 {name=l309 sig_type=std_logic lab=tap28}
C {lab_pin.sym} 1100 640 0 0 {name=l310 sig_type=std_logic lab=tap27}
C {lab_pin.sym} 1080 610 0 0 {name=l311 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 610 0 0 {name=Rtap28
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 1200 580 0 0 {name=l312 sig_type=std_logic lab=tap29}
C {lab_pin.sym} 1200 640 0 0 {name=l313 sig_type=std_logic lab=tap28}
C {lab_pin.sym} 1180 610 0 0 {name=l314 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 610 0 0 {name=Rtap29
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 1300 580 0 0 {name=l315 sig_type=std_logic lab=tap30}
C {lab_pin.sym} 1300 640 0 0 {name=l316 sig_type=std_logic lab=tap29}
C {lab_pin.sym} 1280 610 0 0 {name=l317 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 610 0 0 {name=Rtap30
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 1400 580 0 0 {name=l318 sig_type=std_logic lab=tap31}
C {lab_pin.sym} 1400 640 0 0 {name=l319 sig_type=std_logic lab=tap30}
C {lab_pin.sym} 1380 610 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 610 0 0 {name=Rtap31
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} 1500 580 0 0 {name=l321 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 1500 640 0 0 {name=l322 sig_type=std_logic lab=tap31}
C {lab_pin.sym} 1480 610 0 0 {name=l323 sig_type=std_logic lab=vss}
T {32 segments, tap k = (24+k)/32 * V_L} 0 380 0 0 0.25 0.25 {}
