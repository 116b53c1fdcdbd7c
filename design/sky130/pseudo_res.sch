v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* pseudo_res.sch      Pseudo-resistor of two pMOS in series
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 20 -60 20 -30 {lab=A}
N 20 30 20 60 {lab=M}
N -60 0 -20 0 {lab=A}
N 20 0 60 0 {lab=A}
N 270 -60 270 -30 {lab=B}
N 270 30 270 60 {lab=M}
N 190 0 230 0 {lab=B}
N 270 0 310 0 {lab=B}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MA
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 0 0 0 {name=MB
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -60 0 1 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 270 60 0 1 {name=l6 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 190 0 0 0 {name=l7 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 310 0 0 1 {name=l8 sig_type=std_logic lab=B}
