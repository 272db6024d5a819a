v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wakdet rectifier core} 0 -400 0 0 0.6 0.6 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=g_ip}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=g_in}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=g_qp}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=g_qn}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vgb}
C {opin.sym} -250 -300 0 0 {name=p6 lab=d_sig}
C {opin.sym} -250 -260 0 0 {name=p7 lab=d_rep}
C {iopin.sym} -250 -220 0 0 {name=p8 lab=vss}
T {Sixteen identical units, W/L 25 and 36 um2: weak inversion up to ff_hot; drawn as two fingers each in a 4 x 8 common-centroid array} 0 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=Msig_ip
W=30
L=1.2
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
C {lab_pin.sym} 20 -180 0 1 {name=l1 sig_type=std_logic lab=d_sig}
C {lab_pin.sym} -20 -150 0 0 {name=l2 sig_type=std_logic lab=g_ip}
C {lab_pin.sym} 20 -120 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=Msig_in
W=30
L=1.2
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
C {lab_pin.sym} 220 -180 0 1 {name=l5 sig_type=std_logic lab=d_sig}
C {lab_pin.sym} 180 -150 0 0 {name=l6 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 220 -120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=Msig_qp
W=30
L=1.2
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
C {lab_pin.sym} 420 -180 0 1 {name=l9 sig_type=std_logic lab=d_sig}
C {lab_pin.sym} 380 -150 0 0 {name=l10 sig_type=std_logic lab=g_qp}
C {lab_pin.sym} 420 -120 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -150 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=Msig_qn
W=30
L=1.2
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
C {lab_pin.sym} 620 -180 0 1 {name=l13 sig_type=std_logic lab=d_sig}
C {lab_pin.sym} 580 -150 0 0 {name=l14 sig_type=std_logic lab=g_qn}
C {lab_pin.sym} 620 -120 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -150 0 1 {name=l16 sig_type=std_logic lab=vss}
T {signal units, rectify I and Q} 0 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mrep0
W=30
L=1.2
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
C {lab_pin.sym} 20 70 0 1 {name=l17 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} -20 100 0 0 {name=l18 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 20 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=Mrep1
W=30
L=1.2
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
C {lab_pin.sym} 220 70 0 1 {name=l21 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} 180 100 0 0 {name=l22 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 220 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Mrep2
W=30
L=1.2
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
C {lab_pin.sym} 420 70 0 1 {name=l25 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} 380 100 0 0 {name=l26 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 420 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mrep3
W=30
L=1.2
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
C {lab_pin.sym} 620 70 0 1 {name=l29 sig_type=std_logic lab=d_rep}
C {lab_pin.sym} 580 100 0 0 {name=l30 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 620 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {replica units, no-signal current} 0 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=Mbias0
W=30
L=1.2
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
C {lab_pin.sym} 20 320 0 1 {name=l33 sig_type=std_logic lab=vgb}
C {lab_pin.sym} -20 350 0 0 {name=l34 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 20 380 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 350 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=Mbias1
W=30
L=1.2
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
C {lab_pin.sym} 220 320 0 1 {name=l37 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 180 350 0 0 {name=l38 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 220 380 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 350 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=Mbias2
W=30
L=1.2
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
C {lab_pin.sym} 420 320 0 1 {name=l41 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 380 350 0 0 {name=l42 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 420 380 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 350 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=Mbias3
W=30
L=1.2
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
C {lab_pin.sym} 620 320 0 1 {name=l45 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 580 350 0 0 {name=l46 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 620 380 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 350 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=Mbias4
W=30
L=1.2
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
C {lab_pin.sym} 20 520 0 1 {name=l49 sig_type=std_logic lab=vgb}
C {lab_pin.sym} -20 550 0 0 {name=l50 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 20 580 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 550 0 0 {name=Mbias5
W=30
L=1.2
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
C {lab_pin.sym} 220 520 0 1 {name=l53 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 180 550 0 0 {name=l54 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 220 580 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 550 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=Mbias6
W=30
L=1.2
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
C {lab_pin.sym} 420 520 0 1 {name=l57 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 380 550 0 0 {name=l58 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 420 580 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 550 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=Mbias7
W=30
L=1.2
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
C {lab_pin.sym} 620 520 0 1 {name=l61 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 580 550 0 0 {name=l62 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 620 580 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 550 0 1 {name=l64 sig_type=std_logic lab=vss}
T {bias units, sink ibias_rect = 8*I_B and hold vgb low-impedance} 0 270 0 0 0.25 0.25 {}
