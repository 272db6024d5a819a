v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT beta-multiplier current reference} 0 -400 0 0 0.6 0.6 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=en}
C {opin.sym} -300 -270 0 0 {name=p2 lab=ibias_cm}
C {opin.sym} -300 -240 0 0 {name=p3 lab=ibias_rect}
C {opin.sym} -300 -225 0 0 {name=p6 lab=ibias_s}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MINVP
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
C {lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {local enable inverter} -60 -655 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MINVN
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
C {lab_pin.sym} 20 -530 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -500 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -470 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -500 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP1
W=2
L=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l10 sig_type=std_logic lab=pg}
C {lab_pin.sym} 420 -270 0 1 {name=l11 sig_type=std_logic lab=pg}
C {lab_pin.sym} 420 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {5 units, diode of the PMOS mirror} 340 -255 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MP2
W=2
L=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 820 -270 0 1 {name=l15 sig_type=std_logic lab=ng}
C {lab_pin.sym} 820 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {5 units, 1:1 with MP1} 740 -255 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2
W=16
L=1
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
C {lab_pin.sym} 420 -30 0 1 {name=l17 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=ng}
C {lab_pin.sym} 420 30 0 1 {name=l19 sig_type=std_logic lab=nr}
C {lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {K=8 units of MN1, sets dVgs = n VT ln 8} 340 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1
W=16
L=1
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
C {lab_pin.sym} 820 -30 0 1 {name=l21 sig_type=std_logic lab=ng}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=ng}
C {lab_pin.sym} 820 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {W/L 16 keeps weak inversion at 1.5 uA} 740 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R1
W=1
L=140
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l25 sig_type=std_logic lab=nr}
C {lab_pin.sym} 400 330 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l27 sig_type=std_logic lab=vss}
T {sets 1.5 uA at 27 C, I = n VT ln(8) / R} 340 345 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MPCM
W=2
L=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -330 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l29 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 -270 0 1 {name=l30 sig_type=std_logic lab=ibias_cm}
C {lab_pin.sym} 1220 -300 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {5 units, 1.5 uA to the cmbias diode} 1140 -255 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MPRECT
W=2
L=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -330 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l33 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1620 -270 0 1 {name=l34 sig_type=std_logic lab=ibias_rect}
C {lab_pin.sym} 1620 -300 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {8 units, 1.6 x core = 8 I_B into vgb} 1540 -255 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MPU
W=0.42
L=20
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
C {lab_pin.sym} 1220 70 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 100 0 0 {name=l37 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 130 0 1 {name=l38 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1220 100 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA at ff_hot} 1140 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MNS
W=16
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 70 0 1 {name=l40 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1580 100 0 0 {name=l41 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1620 130 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=l43 sig_type=std_logic lab=vss}
T {2 units of MN1, outsinks MPU once the core runs} 1540 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 100 0 0 {name=MS
W=0.42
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
C {lab_pin.sym} 2020 70 0 1 {name=l44 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1980 100 0 0 {name=l45 sig_type=std_logic lab=sx}
C {lab_pin.sym} 2020 130 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 100 0 1 {name=l47 sig_type=std_logic lab=vss}
T {start-up injector, pulls pg toward vss while sx is high, weak so vgb overshoots under 100 mV} 1940 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MPD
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
C {lab_pin.sym} 2020 -330 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -300 0 0 {name=l49 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 -270 0 1 {name=l50 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2020 -300 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {pulls pg to vdd when en is low} 1940 -255 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MND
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
C {lab_pin.sym} 2420 70 0 1 {name=l52 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2380 100 0 0 {name=l53 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2420 130 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 100 0 1 {name=l55 sig_type=std_logic lab=vss}
T {pulls ng to vss when en is low} 2340 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=MNX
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
C {lab_pin.sym} 2820 70 0 1 {name=l56 sig_type=std_logic lab=sx}
C {lab_pin.sym} 2780 100 0 0 {name=l57 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2820 130 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 100 0 1 {name=l59 sig_type=std_logic lab=vss}
T {holds the start-up off when en is low} 2740 145 0 0 0.25 0.25 {}
C {capa.sym} 2400 -300 0 0 {name=Cwire_pg
m=1
value=10f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 2400 -330 0 0 {name=l60 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2400 -270 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {capa.sym} 2800 -300 0 0 {name=Cwire_ng
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 2800 -330 0 0 {name=l62 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2800 -270 0 0 {name=l63 sig_type=std_logic lab=vss}
T {Cwire_* are wire-load estimates} 2300 -400 0 0 0.25 0.25 {}
T {Start-up kick and vgb boost at enable} 0 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 650 0 0 {name=Ckick model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 620 0 0 {name=lb1 sig_type=std_logic lab=en}
C {lab_pin.sym} 0 680 0 0 {name=lb2 sig_type=std_logic lab=sx}
T {0.2 pF, lifts sx to 0.9 V at enable, core up in 0.3 us} -60 695 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 650 0 0 {name=Rtimer
W=0.35
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 620 0 0 {name=lb3 sig_type=std_logic lab=en}
C {lab_pin.sym} 400 680 0 0 {name=lb4 sig_type=std_logic lab=timer}
C {lab_pin.sym} 380 650 0 0 {name=lb5 sig_type=std_logic lab=vss}
T {0.32 MOhm into 1 pF, boost ends 0.15 to 0.22 us after enable} 340 695 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 650 0 0 {name=Ctimer model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 620 0 0 {name=lb6 sig_type=std_logic lab=timer}
C {lab_pin.sym} 800 680 0 0 {name=lb7 sig_type=std_logic lab=vss}
T {1 pF timing capacitor} 740 695 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 1200 650 0 0 {name=xboost_end VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 650 0 0 {name=lb8 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1240 650 0 1 {name=lb9 sig_type=std_logic lab=boost_off}
T {squares the RC edge} 1140 695 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 650 0 0 {name=MPBSW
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 680 0 1 {name=lb10 sig_type=std_logic lab=boost_src}
C {lab_pin.sym} 1580 650 0 0 {name=lb11 sig_type=std_logic lab=boost_off}
C {lab_pin.sym} 1620 620 0 1 {name=lb12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 650 0 1 {name=lb13 sig_type=std_logic lab=vdd}
T {source switch, the floating source stacks the two off devices} 1540 695 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 650 0 0 {name=MPBOOST
W=10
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
C {lab_pin.sym} 2020 680 0 1 {name=lb14 sig_type=std_logic lab=ibias_rect}
C {lab_pin.sym} 1980 650 0 0 {name=lb15 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2020 620 0 1 {name=lb16 sig_type=std_logic lab=boost_src}
C {lab_pin.sym} 2020 650 0 1 {name=lb17 sig_type=std_logic lab=vdd}
T {W/L 20, adds 2.2 to 3.1 times ibias_rect while on} 1940 695 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=MPS
W=2
L=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 -330 0 1 {name=ls1a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -300 0 0 {name=ls1b sig_type=std_logic lab=pg}
C {lab_pin.sym} 3020 -270 0 1 {name=ls1c sig_type=std_logic lab=ibias_s}
C {lab_pin.sym} 3020 -300 0 1 {name=ls1d sig_type=std_logic lab=vdd}
T {8 units as MPRECT: vgb_s's eight diodes at the density of vgb's} 2940 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 650 0 0 {name=MPBOOST_S
W=10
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
C {lab_pin.sym} 2420 620 0 1 {name=ls2a sig_type=std_logic lab=boost_src}
C {lab_pin.sym} 2380 650 0 0 {name=ls2b sig_type=std_logic lab=pg}
C {lab_pin.sym} 2420 680 0 1 {name=ls2c sig_type=std_logic lab=ibias_s}
C {lab_pin.sym} 2420 650 0 1 {name=ls2d sig_type=std_logic lab=vdd}
T {W/L 20 as MPBOOST, so vgb_s starts with vgb} 2340 695 0 0 0.2 0.2 {}
