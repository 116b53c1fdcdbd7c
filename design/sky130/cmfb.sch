v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* cmfb.sch      Output common-mode sense of two pMOS pairs
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Pair on OUTP} -100 -660 0 0 0.5 0.5 {}
T {Pair on OUTN} 500 -660 0 0 0.5 0.5 {}
T {Diode loads} -100 -100 0 0 0.5 0.5 {}
N 145 -560 145 -530 {lab=VDD}
N 145 -470 145 -440 {lab=SA}
N 65 -500 105 -500 {lab=VBP}
N 145 -500 185 -500 {lab=VDD}
N 745 -560 745 -530 {lab=VDD}
N 745 -470 745 -440 {lab=SB}
N 665 -500 705 -500 {lab=VBP}
N 745 -500 785 -500 {lab=VDD}
N 20 -310 20 -280 {lab=SA}
N 20 -220 20 -190 {lab=VTRIM}
N -60 -250 -20 -250 {lab=OUTP}
N 20 -250 60 -250 {lab=SA}
N 270 -310 270 -280 {lab=SA}
N 270 -220 270 -190 {lab=VZ}
N 190 -250 230 -250 {lab=VREF}
N 270 -250 310 -250 {lab=SA}
N 620 -310 620 -280 {lab=SB}
N 620 -220 620 -190 {lab=VTRIM}
N 540 -250 580 -250 {lab=OUTN}
N 620 -250 660 -250 {lab=SB}
N 870 -310 870 -280 {lab=SB}
N 870 -220 870 -190 {lab=VZ}
N 790 -250 830 -250 {lab=VREF}
N 870 -250 910 -250 {lab=SB}
N 270 -10 270 20 {lab=VTRIM}
N 270 80 270 110 {lab=VSS}
N 190 50 230 50 {lab=VTRIM}
N 270 50 310 50 {lab=VSS}
N 620 -10 620 20 {lab=VZ}
N 620 80 620 110 {lab=VSS}
N 540 50 580 50 {lab=VZ}
N 620 50 660 50 {lab=VSS}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=VTRIM}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 125 -500 0 0 {name=TA
W=8
L=8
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
C {devices/lab_pin.sym} 145 -560 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 145 -440 0 1 {name=l2 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 65 -500 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 185 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 725 -500 0 0 {name=TB
W=8
L=8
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
C {devices/lab_pin.sym} 745 -560 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 745 -440 0 1 {name=l6 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 665 -500 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 785 -500 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=A1
W=1
L=8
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
C {devices/lab_pin.sym} 20 -310 0 1 {name=l9 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l10 sig_type=std_logic lab=VTRIM}
C {devices/lab_pin.sym} -60 -250 0 0 {name=l11 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 60 -250 0 1 {name=l12 sig_type=std_logic lab=SA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -250 0 0 {name=A2
W=1
L=8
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
C {devices/lab_pin.sym} 270 -310 0 1 {name=l13 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 270 -190 0 1 {name=l14 sig_type=std_logic lab=VZ}
C {devices/lab_pin.sym} 190 -250 0 0 {name=l15 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 310 -250 0 1 {name=l16 sig_type=std_logic lab=SA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=B1
W=1
L=8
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
C {devices/lab_pin.sym} 620 -310 0 1 {name=l17 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l18 sig_type=std_logic lab=VTRIM}
C {devices/lab_pin.sym} 540 -250 0 0 {name=l19 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 660 -250 0 1 {name=l20 sig_type=std_logic lab=SB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -250 0 0 {name=B2
W=1
L=8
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
C {devices/lab_pin.sym} 870 -310 0 1 {name=l21 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 870 -190 0 1 {name=l22 sig_type=std_logic lab=VZ}
C {devices/lab_pin.sym} 790 -250 0 0 {name=l23 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 910 -250 0 1 {name=l24 sig_type=std_logic lab=SB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 50 0 0 {name=DO
W=0.5
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -10 0 1 {name=l25 sig_type=std_logic lab=VTRIM}
C {devices/lab_pin.sym} 270 110 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 190 50 0 0 {name=l27 sig_type=std_logic lab=VTRIM}
C {devices/lab_pin.sym} 310 50 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 50 0 0 {name=DR
W=0.5
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l29 sig_type=std_logic lab=VZ}
C {devices/lab_pin.sym} 620 110 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 50 0 0 {name=l31 sig_type=std_logic lab=VZ}
C {devices/lab_pin.sym} 660 50 0 1 {name=l32 sig_type=std_logic lab=VSS}
