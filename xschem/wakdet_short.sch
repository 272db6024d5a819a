v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Calibration input short} 0 -400 0 0 0.6 0.6 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=ip}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=in}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=qp}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=qn}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=short}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MINVP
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
C {lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=short}
C {lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=short_b}
C {lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {local inverter for the PMOS gates} -60 -655 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MINVN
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
C {lab_pin.sym} 20 -530 0 1 {name=l5 sig_type=std_logic lab=short_b}
C {lab_pin.sym} -20 -500 0 0 {name=l6 sig_type=std_logic lab=short}
C {lab_pin.sym} 20 -470 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -500 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=MN_ip
W=5.0
L=0.15
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 1 {name=l9 sig_type=std_logic lab=ip}
C {lab_pin.sym} 380 -300 0 0 {name=l10 sig_type=std_logic lab=short}
C {lab_pin.sym} 420 -270 0 1 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {lvt, 16 x 5 um: 141 Ohm at ss_cold, where 0.81 V of drive leaves a regular Vt barely on} 340 -255 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP_ip
W=7.0
L=0.35
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l13 sig_type=std_logic lab=ip}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=short_b}
C {lab_pin.sym} 420 30 0 1 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {lvt (Lmin 0.35) in parallel with the NMOS at mid-supply} 340 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=MN_qp
W=5.0
L=0.15
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -330 0 1 {name=l17 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1180 -300 0 0 {name=l18 sig_type=std_logic lab=short}
C {lab_pin.sym} 1220 -270 0 1 {name=l19 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1220 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {lvt, 16 x 5 um: 141 Ohm at ss_cold, where 0.81 V of drive leaves a regular Vt barely on} 1140 -255 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP_qp
W=7.0
L=0.35
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=short_b}
C {lab_pin.sym} 1220 30 0 1 {name=l23 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {lvt (Lmin 0.35) in parallel with the NMOS at mid-supply} 1140 45 0 0 0.25 0.25 {}
