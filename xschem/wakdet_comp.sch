v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with preamplifier and NOR latch} 0 -400 0 0 0.6 0.6 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=clk}
C {opin.sym} -300 -210 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1500 -900 0 0 {name=MBIAS
W=8.0
L=2.0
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
C {lab_pin.sym} -1480 -930 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1520 -900 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -1480 -870 0 1 {name=l3 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -1480 -900 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {lvt, W/L 4: the tail keeps 0.45 V with inputs at 0.4 V at ss_cold} -1560 -855 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -1480 -700 0 0 {name=RBIAS
W=0.35
L=700.0
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -1480 -730 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -1480 -670 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1500 -700 0 0 {name=l7 sig_type=std_logic lab=vss}
T {about 1.7 uA at tt, 1.2 to 2.2 uA over the corners} -1540 -655 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -900 0 0 {name=MPTAIL
W=16.0
L=2.0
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
C {lab_pin.sym} -980 -930 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1020 -900 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -980 -870 0 1 {name=l10 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -980 -900 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {twice the bias current} -1060 -855 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -600 0 0 {name=MPAP
W=20.0
L=1.0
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
C {lab_pin.sym} -1180 -630 0 1 {name=l12 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -1220 -600 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} -1180 -570 0 1 {name=l14 sig_type=std_logic lab=an}
C {lab_pin.sym} -1180 -600 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {lvt, 20 um2 a side sets the offset. Gates never switch, so vdet and the DAC see a fixed load} -1260 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -600 0 0 {name=MPAN
W=20.0
L=1.0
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
C {lab_pin.sym} -780 -630 0 1 {name=l16 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -820 -600 0 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} -780 -570 0 1 {name=l18 sig_type=std_logic lab=ap}
C {lab_pin.sym} -780 -600 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -1180 -300 0 0 {name=RLOADN
W=0.35
L=150.0
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -1180 -330 0 0 {name=l20 sig_type=std_logic lab=an}
C {lab_pin.sym} -1180 -270 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1200 -300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {0.19 to 0.36 V drop keeps the pair saturated down to 0.1 V in. Gain 3.5 to 4.6, kicks settle in a few ns} -1240 -255 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -780 -300 0 0 {name=RLOADP
W=0.35
L=150.0
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -780 -330 0 0 {name=l23 sig_type=std_logic lab=ap}
C {lab_pin.sym} -780 -270 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -800 -300 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=MCKP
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
C {lab_pin.sym} 20 -1230 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -1200 0 0 {name=l27 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -1170 0 1 {name=l28 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 20 -1200 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {local clock inverter} -60 -1155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1200 0 0 {name=MCKN
W=0.5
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
C {lab_pin.sym} 320 -1230 0 1 {name=l30 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 280 -1200 0 0 {name=l31 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 -1170 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -1200 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -900 0 0 {name=MTAIL
W=0.42
L=2.0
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
C {lab_pin.sym} 620 -930 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -900 0 0 {name=l35 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 620 -870 0 1 {name=l36 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -900 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {tail, on while clk is high. W/L 0.2 slows the integration, so the pair decides at low overdrive} 540 -855 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MINP
W=4.0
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
C {lab_pin.sym} 420 -630 0 1 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -600 0 0 {name=l39 sig_type=std_logic lab=ap}
C {lab_pin.sym} 420 -570 0 1 {name=l40 sig_type=std_logic lab=xm}
C {lab_pin.sym} 420 -600 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {2 um2: the preamplifier divides its offset, and its kickback lands on the resistive loads} 340 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MINN
W=4.0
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
C {lab_pin.sym} 820 -630 0 1 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 -600 0 0 {name=l43 sig_type=std_logic lab=an}
C {lab_pin.sym} 820 -570 0 1 {name=l44 sig_type=std_logic lab=xp}
C {lab_pin.sym} 820 -600 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MLPM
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
C {lab_pin.sym} 420 -330 0 1 {name=l46 sig_type=std_logic lab=xm}
C {lab_pin.sym} 380 -300 0 0 {name=l47 sig_type=std_logic lab=op}
C {lab_pin.sym} 420 -270 0 1 {name=l48 sig_type=std_logic lab=om}
C {lab_pin.sym} 420 -300 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {latch PMOS} 340 -255 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MLPP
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
C {lab_pin.sym} 820 -330 0 1 {name=l50 sig_type=std_logic lab=xp}
C {lab_pin.sym} 780 -300 0 0 {name=l51 sig_type=std_logic lab=om}
C {lab_pin.sym} 820 -270 0 1 {name=l52 sig_type=std_logic lab=op}
C {lab_pin.sym} 820 -300 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MLNM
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
C {lab_pin.sym} 420 -30 0 1 {name=l54 sig_type=std_logic lab=om}
C {lab_pin.sym} 380 0 0 0 {name=l55 sig_type=std_logic lab=op}
C {lab_pin.sym} 420 30 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l57 sig_type=std_logic lab=vss}
T {latch NMOS} 340 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MLNP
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
C {lab_pin.sym} 820 -30 0 1 {name=l58 sig_type=std_logic lab=op}
C {lab_pin.sym} 780 0 0 0 {name=l59 sig_type=std_logic lab=om}
C {lab_pin.sym} 820 30 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MRXM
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
C {lab_pin.sym} 1220 -330 0 1 {name=l62 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1180 -300 0 0 {name=l63 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1220 -270 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -300 0 1 {name=l65 sig_type=std_logic lab=vss}
T {reset to vss while clk is low} 1140 -255 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MRXP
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
C {lab_pin.sym} 1520 -330 0 1 {name=l66 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1480 -300 0 0 {name=l67 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1520 -270 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -300 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MROM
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
C {lab_pin.sym} 1820 -330 0 1 {name=l70 sig_type=std_logic lab=om}
C {lab_pin.sym} 1780 -300 0 0 {name=l71 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1820 -270 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -300 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=MROP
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
C {lab_pin.sym} 2120 -330 0 1 {name=l74 sig_type=std_logic lab=op}
C {lab_pin.sym} 2080 -300 0 0 {name=l75 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 2120 -270 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -300 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPQA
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
C {lab_pin.sym} 420 270 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l79 sig_type=std_logic lab=om}
C {lab_pin.sym} 420 330 0 1 {name=l80 sig_type=std_logic lab=sq}
C {lab_pin.sym} 420 300 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {NOR latch holds the decision through reset} 340 345 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MPQB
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
C {lab_pin.sym} 420 470 0 1 {name=l82 sig_type=std_logic lab=sq}
C {lab_pin.sym} 380 500 0 0 {name=l83 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 420 530 0 1 {name=l84 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 500 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MNQA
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
C {lab_pin.sym} 720 470 0 1 {name=l86 sig_type=std_logic lab=q}
C {lab_pin.sym} 680 500 0 0 {name=l87 sig_type=std_logic lab=om}
C {lab_pin.sym} 720 530 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 500 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MNQB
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
C {lab_pin.sym} 1020 470 0 1 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 500 0 0 {name=l91 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1020 530 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 500 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MPQBA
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
C {lab_pin.sym} 420 770 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l95 sig_type=std_logic lab=op}
C {lab_pin.sym} 420 830 0 1 {name=l96 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 420 800 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPQBB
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
C {lab_pin.sym} 420 970 0 1 {name=l98 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 380 1000 0 0 {name=l99 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 1030 0 1 {name=l100 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 420 1000 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=MNQBA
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
C {lab_pin.sym} 720 970 0 1 {name=l102 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 680 1000 0 0 {name=l103 sig_type=std_logic lab=op}
C {lab_pin.sym} 720 1030 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1000 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MNQBB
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
C {lab_pin.sym} 1020 970 0 1 {name=l106 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 980 1000 0 0 {name=l107 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 1030 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1000 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MB1P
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
C {lab_pin.sym} 1620 270 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l111 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 330 0 1 {name=l112 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1620 300 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {output buffer} 1540 345 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MB1N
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
C {lab_pin.sym} 1620 470 0 1 {name=l114 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1580 500 0 0 {name=l115 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 530 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 500 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=MB2P
W=1.68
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
C {lab_pin.sym} 1920 270 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 300 0 0 {name=l119 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1920 330 0 1 {name=l120 sig_type=std_logic lab=out}
C {lab_pin.sym} 1920 300 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 500 0 0 {name=MB2N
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
C {lab_pin.sym} 1920 470 0 1 {name=l122 sig_type=std_logic lab=out}
C {lab_pin.sym} 1880 500 0 0 {name=l123 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1920 530 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 500 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MDP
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
C {lab_pin.sym} 1620 770 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l127 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1620 830 0 1 {name=l128 sig_type=std_logic lab=q_bn}
C {lab_pin.sym} 1620 800 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {dummy, balances the latch load} 1540 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MDN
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
C {lab_pin.sym} 1620 970 0 1 {name=l130 sig_type=std_logic lab=q_bn}
C {lab_pin.sym} 1580 1000 0 0 {name=l131 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1620 1030 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l133 sig_type=std_logic lab=vss}
C {capa.sym} 2400 -300 0 0 {name=Cwire_ap
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 2400 -330 0 0 {name=l134 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2400 -270 0 0 {name=l135 sig_type=std_logic lab=vss}
C {capa.sym} 2600 -300 0 0 {name=Cwire_an
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 2600 -330 0 0 {name=l136 sig_type=std_logic lab=an}
C {lab_pin.sym} 2600 -270 0 0 {name=l137 sig_type=std_logic lab=vss}
C {capa.sym} 2800 -300 0 0 {name=Cwire_xm
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 2800 -330 0 0 {name=l138 sig_type=std_logic lab=xm}
C {lab_pin.sym} 2800 -270 0 0 {name=l139 sig_type=std_logic lab=vss}
C {capa.sym} 3000 -300 0 0 {name=Cwire_xp
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 3000 -330 0 0 {name=l140 sig_type=std_logic lab=xp}
C {lab_pin.sym} 3000 -270 0 0 {name=l141 sig_type=std_logic lab=vss}
C {capa.sym} 3200 -300 0 0 {name=Cwire_om
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 3200 -330 0 0 {name=l142 sig_type=std_logic lab=om}
C {lab_pin.sym} 3200 -270 0 0 {name=l143 sig_type=std_logic lab=vss}
C {capa.sym} 3400 -300 0 0 {name=Cwire_op
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 3400 -330 0 0 {name=l144 sig_type=std_logic lab=op}
C {lab_pin.sym} 3400 -270 0 0 {name=l145 sig_type=std_logic lab=vss}
T {Cwire_* are wire-load estimates} 2400 -400 0 0 0.25 0.25 {}
