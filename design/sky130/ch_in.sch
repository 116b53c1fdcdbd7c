v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ch_in.sch      Input chopper CH1 of lvt nMOS switches
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {P1 high: A-YA and B-YB conduct. P2 high: A-YB and B-YA conduct.} -400 260 0 0 0.4 0.4 {}
N 20 -60 20 -30 {lab=A}
N 20 30 20 60 {lab=YA}
N -60 0 -20 0 {lab=P1}
N 20 0 60 0 {lab=VSS}
N 270 -60 270 -30 {lab=B}
N 270 30 270 60 {lab=YB}
N 190 0 230 0 {lab=P1}
N 270 0 310 0 {lab=VSS}
N 520 -60 520 -30 {lab=A}
N 520 30 520 60 {lab=YB}
N 440 0 480 0 {lab=P2}
N 520 0 560 0 {lab=VSS}
N 770 -60 770 -30 {lab=B}
N 770 30 770 60 {lab=YA}
N 690 0 730 0 {lab=P2}
N 770 0 810 0 {lab=VSS}
C {devices/iopin.sym} -400 -60 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -20 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -400 20 0 0 {name=p3 lab=YA}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=YB}
C {devices/ipin.sym} -400 100 0 0 {name=p5 lab=P1}
C {devices/ipin.sym} -400 140 0 0 {name=p6 lab=P2}
C {devices/iopin.sym} -400 180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=8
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
C {devices/lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 0 0 0 {name=M2
W=8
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
C {devices/lab_pin.sym} 270 -60 0 1 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 270 60 0 1 {name=l6 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 190 0 0 0 {name=l7 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 310 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M3
W=8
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
C {devices/lab_pin.sym} 520 -60 0 1 {name=l9 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 520 60 0 1 {name=l10 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 440 0 0 0 {name=l11 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 560 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 0 0 0 {name=M4
W=8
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
C {devices/lab_pin.sym} 770 -60 0 1 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 770 60 0 1 {name=l14 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 690 0 0 0 {name=l15 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 810 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
