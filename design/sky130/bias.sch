v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* bias.sch      Bias voltages of the OTA from IREF
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {IREF and VBP} -100 -410 0 0 0.5 0.5 {}
T {VBN} 420 -410 0 0 0.5 0.5 {}
T {VBL} 670 -410 0 0 0.5 0.5 {}
T {VCN} 920 -410 0 0 0.5 0.5 {}
T {VCP} 1170 -410 0 0 0.5 0.5 {}
T {VREF} 1420 -410 0 0 0.5 0.5 {}
N 20 -60 20 -30 {lab=IREF}
N 20 30 20 60 {lab=VSS}
N -60 0 -20 0 {lab=IREF}
N 20 0 60 0 {lab=VSS}
N 270 -60 270 -30 {lab=VBP}
N 270 30 270 60 {lab=VSS}
N 190 0 230 0 {lab=IREF}
N 270 0 310 0 {lab=VSS}
N 270 -310 270 -280 {lab=VDD}
N 270 -220 270 -190 {lab=VBP}
N 190 -250 230 -250 {lab=VBP}
N 270 -250 310 -250 {lab=VDD}
N 520 -310 520 -280 {lab=VDD}
N 520 -220 520 -190 {lab=VBN}
N 440 -250 480 -250 {lab=VBP}
N 520 -250 560 -250 {lab=VDD}
N 520 -60 520 -30 {lab=VBN}
N 520 30 520 60 {lab=VSS}
N 440 0 480 0 {lab=VBN}
N 520 0 560 0 {lab=VSS}
N 770 -310 770 -280 {lab=VDD}
N 770 -220 770 -190 {lab=VBL}
N 690 -250 730 -250 {lab=VBP}
N 770 -250 810 -250 {lab=VDD}
N 770 -60 770 -30 {lab=VBL}
N 770 30 770 60 {lab=VSS}
N 690 0 730 0 {lab=VBL}
N 770 0 810 0 {lab=VSS}
N 1020 -310 1020 -280 {lab=VDD}
N 1020 -220 1020 -190 {lab=VCN}
N 940 -250 980 -250 {lab=VBP}
N 1020 -250 1060 -250 {lab=VDD}
N 1020 -60 1020 -30 {lab=VCN}
N 1020 30 1020 60 {lab=VSS}
N 940 0 980 0 {lab=VCN}
N 1020 0 1060 0 {lab=VSS}
N 1270 -60 1270 -30 {lab=VCP}
N 1270 30 1270 60 {lab=VSS}
N 1190 0 1230 0 {lab=VBN}
N 1270 0 1310 0 {lab=VSS}
N 1270 -310 1270 -280 {lab=VDD}
N 1270 -220 1270 -190 {lab=VCP}
N 1190 -250 1230 -250 {lab=VCP}
N 1270 -250 1310 -250 {lab=VDD}
N 1520 -310 1520 -280 {lab=VDD}
N 1520 -220 1520 -190 {lab=VREF}
N 1440 -250 1480 -250 {lab=VBP}
N 1520 -250 1560 -250 {lab=VDD}
N 1520 -60 1520 -30 {lab=VREF}
N 1520 30 1520 60 {lab=VSS}
N 1440 0 1480 0 {lab=VREF}
N 1520 0 1560 0 {lab=VSS}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=VBP}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=VCN}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=VCP}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=VBL}
C {devices/opin.sym} -400 40 0 0 {name=p7 lab=VREF}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 120 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=DN
W=0.5
L=20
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
C {devices/lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=N1
W=0.5
L=20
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
C {devices/lab_pin.sym} 270 -60 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 270 60 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 190 0 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 310 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 -250 0 0 {name=DP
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
C {devices/lab_pin.sym} 270 -310 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 270 -190 0 1 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 190 -250 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 310 -250 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -250 0 0 {name=P1
W=4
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
C {devices/lab_pin.sym} 520 -310 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 440 -250 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 560 -250 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=DS
W=0.5
L=20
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
C {devices/lab_pin.sym} 520 -60 0 1 {name=l17 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 520 60 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 560 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 -250 0 0 {name=P2
W=4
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
C {devices/lab_pin.sym} 770 -310 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 770 -190 0 1 {name=l22 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 690 -250 0 0 {name=l23 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 810 -250 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=DL
W=1
L=4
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
C {devices/lab_pin.sym} 770 -60 0 1 {name=l25 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 770 60 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 690 0 0 0 {name=l27 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 810 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -250 0 0 {name=P3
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
C {devices/lab_pin.sym} 1020 -310 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l30 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 940 -250 0 0 {name=l31 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1060 -250 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=DC
W=0.5
L=20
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
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l33 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 0 0 0 {name=l35 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=N4
W=0.5
L=20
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
C {devices/lab_pin.sym} 1270 -60 0 1 {name=l37 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1270 60 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1190 0 0 0 {name=l39 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1310 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -250 0 0 {name=DPC
W=0.5
L=4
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
C {devices/lab_pin.sym} 1270 -310 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1270 -190 0 1 {name=l42 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1190 -250 0 0 {name=l43 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1310 -250 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -250 0 0 {name=P5
W=4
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
C {devices/lab_pin.sym} 1520 -310 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -190 0 1 {name=l46 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1440 -250 0 0 {name=l47 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1560 -250 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=DV
W=1
L=2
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
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l49 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l51 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
