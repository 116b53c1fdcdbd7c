v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* clockgen.sch      Chopper phases PH1 and PH2 from CLK and RST
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {N1 = NOR(CLK, RST), PH1 = CLK or RST, PH2 = NOT PH1} -400 120 0 0 0.4 0.4 {}
N 20 -360 20 -330 {lab=VDD}
N 20 -270 20 -240 {lab=MID}
N -60 -300 -20 -300 {lab=RST}
N 20 -300 60 -300 {lab=VDD}
N 20 -210 20 -180 {lab=MID}
N 20 -120 20 -90 {lab=N1}
N -60 -150 -20 -150 {lab=CLK}
N 20 -150 60 -150 {lab=VDD}
N 20 -60 20 -30 {lab=N1}
N 20 30 20 60 {lab=VSS}
N -60 0 -20 0 {lab=CLK}
N 20 0 60 0 {lab=VSS}
N 270 -60 270 -30 {lab=N1}
N 270 30 270 60 {lab=VSS}
N 190 0 230 0 {lab=RST}
N 270 0 310 0 {lab=VSS}
N 570 -210 570 -180 {lab=VDD}
N 570 -120 570 -90 {lab=PH1}
N 490 -150 530 -150 {lab=N1}
N 570 -150 610 -150 {lab=VDD}
N 570 -60 570 -30 {lab=PH1}
N 570 30 570 60 {lab=VSS}
N 490 0 530 0 {lab=N1}
N 570 0 610 0 {lab=VSS}
N 820 -210 820 -180 {lab=VDD}
N 820 -120 820 -90 {lab=PH2}
N 740 -150 780 -150 {lab=PH1}
N 820 -150 860 -150 {lab=VDD}
N 820 -60 820 -30 {lab=PH2}
N 820 30 820 60 {lab=VSS}
N 740 0 780 0 {lab=PH1}
N 820 0 860 0 {lab=VSS}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=RST}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=PH1}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=PH2}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1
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
C {devices/lab_pin.sym} 20 -360 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l2 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l3 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP2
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
C {devices/lab_pin.sym} 20 -210 0 1 {name=l5 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l6 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -60 -150 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 60 -150 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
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
C {devices/lab_pin.sym} 20 -60 0 1 {name=l9 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 60 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 0 0 0 {name=l11 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 60 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MN2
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
C {devices/lab_pin.sym} 270 -60 0 1 {name=l13 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 270 60 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 190 0 0 0 {name=l15 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 310 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 550 -150 0 0 {name=MP3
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
C {devices/lab_pin.sym} 570 -210 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 570 -90 0 1 {name=l18 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 490 -150 0 0 {name=l19 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 610 -150 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 550 0 0 0 {name=MN3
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
C {devices/lab_pin.sym} 570 -60 0 1 {name=l21 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 570 60 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 490 0 0 0 {name=l23 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 610 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MP4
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
C {devices/lab_pin.sym} 820 -210 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l26 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 740 -150 0 0 {name=l27 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 860 -150 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN4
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
C {devices/lab_pin.sym} 820 -60 0 1 {name=l29 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 820 60 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 0 {name=l31 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 860 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
