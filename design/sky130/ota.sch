v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ota.sch      Two-stage chopper OTA with folded-cascode first stage
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Tail and input pair} -100 -760 0 0 0.5 0.5 {}
T {Sinks and trim} -100 -160 0 0 0.5 0.5 {}
T {start-up} 420 90 0 0 0.3 0.3 {}
T {Cascodes} 700 -500 0 0 0.5 0.5 {}
T {Top sources} 700 -760 0 0 0.5 0.5 {}
T {Output chopper} 1380 -540 0 0 0.5 0.5 {}
T {Second stage} 1800 -760 0 0 0.5 0.5 {}
T {Compensation} 2350 -760 0 0 0.5 0.5 {}
N 270 -660 270 -630 {lab=VDD}
N 270 -570 270 -540 {lab=TAIL}
N 190 -600 230 -600 {lab=VBP}
N 270 -600 310 -600 {lab=VDD}
N 120 -410 120 -380 {lab=TAIL}
N 120 -320 120 -290 {lab=FP}
N 40 -350 80 -350 {lab=INP}
N 120 -350 160 -350 {lab=TAIL}
N 420 -410 420 -380 {lab=TAIL}
N 420 -320 420 -290 {lab=FN}
N 340 -350 380 -350 {lab=INN}
N 420 -350 460 -350 {lab=TAIL}
N 20 -60 20 -30 {lab=FP}
N 20 30 20 60 {lab=SS}
N -60 0 -20 0 {lab=VBN}
N 20 0 60 0 {lab=VSS}
N 270 -60 270 -30 {lab=FN}
N 270 30 270 60 {lab=SS}
N 190 0 230 0 {lab=VBN}
N 270 0 310 0 {lab=VSS}
N 20 190 20 220 {lab=FP}
N 20 280 20 310 {lab=VSS}
N -60 250 -20 250 {lab=VTRIM}
N 20 250 60 250 {lab=VSS}
N 270 190 270 220 {lab=FN}
N 270 280 270 310 {lab=VSS}
N 190 250 230 250 {lab=VTRIM}
N 270 250 310 250 {lab=VSS}
N 520 -60 520 -30 {lab=SS}
N 520 30 520 60 {lab=VSS}
N 440 0 480 0 {lab=VTRIM}
N 520 0 560 0 {lab=VSS}
N 820 -160 820 -130 {lab=O1N}
N 820 -70 820 -40 {lab=FP}
N 740 -100 780 -100 {lab=VCN}
N 820 -100 860 -100 {lab=VSS}
N 1070 -160 1070 -130 {lab=O1P}
N 1070 -70 1070 -40 {lab=FN}
N 990 -100 1030 -100 {lab=VCN}
N 1070 -100 1110 -100 {lab=VSS}
N 820 -410 820 -380 {lab=TP}
N 820 -320 820 -290 {lab=O1N}
N 740 -350 780 -350 {lab=VCP}
N 820 -350 860 -350 {lab=VDD}
N 1070 -410 1070 -380 {lab=TN}
N 1070 -320 1070 -290 {lab=O1P}
N 990 -350 1030 -350 {lab=VCP}
N 1070 -350 1110 -350 {lab=VDD}
N 820 -660 820 -630 {lab=VDD}
N 820 -570 820 -540 {lab=TP}
N 740 -600 780 -600 {lab=VBP}
N 820 -600 860 -600 {lab=VDD}
N 1070 -660 1070 -630 {lab=VDD}
N 1070 -570 1070 -540 {lab=TN}
N 990 -600 1030 -600 {lab=VBP}
N 1070 -600 1110 -600 {lab=VDD}
N 1430 -390 1470 -390 {lab=O1N}
N 1430 -370 1470 -370 {lab=O1P}
N 1630 -390 1670 -390 {lab=G2N}
N 1630 -370 1670 -370 {lab=G2P}
N 1430 -330 1470 -330 {lab=PH1}
N 1430 -310 1470 -310 {lab=PH2}
N 1550 -470 1550 -430 {lab=VDD}
N 1920 -660 1920 -630 {lab=VDD}
N 1920 -570 1920 -540 {lab=OUTP}
N 1840 -600 1880 -600 {lab=G2N}
N 1920 -600 1960 -600 {lab=VDD}
N 2170 -660 2170 -630 {lab=VDD}
N 2170 -570 2170 -540 {lab=OUTN}
N 2090 -600 2130 -600 {lab=G2P}
N 2170 -600 2210 -600 {lab=VDD}
N 1920 -410 1920 -380 {lab=OUTP}
N 1920 -320 1920 -290 {lab=VSS}
N 1840 -350 1880 -350 {lab=VBL}
N 1920 -350 1960 -350 {lab=VSS}
N 2170 -410 2170 -380 {lab=OUTN}
N 2170 -320 2170 -290 {lab=VSS}
N 2090 -350 2130 -350 {lab=VBL}
N 2170 -350 2210 -350 {lab=VSS}
N 2450 -660 2450 -630 {lab=G2N}
N 2450 -570 2450 -540 {lab=ZP}
N 2750 -660 2750 -630 {lab=G2P}
N 2750 -570 2750 -540 {lab=ZN}
N 2450 -410 2450 -380 {lab=ZP}
N 2450 -320 2450 -290 {lab=OUTP}
N 2470 -350 2510 -350 {lab=VSS}
N 2750 -410 2750 -380 {lab=ZN}
N 2750 -320 2750 -290 {lab=OUTN}
N 2770 -350 2810 -350 {lab=VSS}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=PH1}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=PH2}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=VBP}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=VCP}
C {devices/ipin.sym} -400 120 0 0 {name=p9 lab=VCN}
C {devices/ipin.sym} -400 160 0 0 {name=p10 lab=VBN}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=VTRIM}
C {devices/ipin.sym} -400 240 0 0 {name=p12 lab=VBL}
C {devices/iopin.sym} -400 280 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} -400 320 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 -600 0 0 {name=MT
W=8
L=8
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -660 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 270 -540 0 1 {name=l2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 190 -600 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 310 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -350 0 0 {name=M1
W=20
L=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l6 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 40 -350 0 0 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 160 -350 0 1 {name=l8 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -350 0 0 {name=M2
W=20
L=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l10 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 340 -350 0 0 {name=l11 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 460 -350 0 1 {name=l12 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS1
W=1
L=20
nf=1
mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l13 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 20 60 0 1 {name=l14 sig_type=std_logic lab=SS}
C {devices/lab_pin.sym} -60 0 0 0 {name=l15 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 60 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MS2
W=1
L=20
nf=1
mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -60 0 1 {name=l17 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 270 60 0 1 {name=l18 sig_type=std_logic lab=SS}
C {devices/lab_pin.sym} 190 0 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 310 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MR1
W=0.5
L=8
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 0 1 {name=l21 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 20 310 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 250 0 0 {name=l23 sig_type=std_logic lab=VTRIM}
C {devices/lab_pin.sym} 60 250 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 250 0 0 {name=MR2
W=0.5
L=8
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 270 190 0 1 {name=l25 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 270 310 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 190 250 0 0 {name=l27 sig_type=std_logic lab=VTRIM}
C {devices/lab_pin.sym} 310 250 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MZ
W=8
L=0.5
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
C {devices/lab_pin.sym} 520 -60 0 1 {name=l29 sig_type=std_logic lab=SS}
C {devices/lab_pin.sym} 520 60 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l31 sig_type=std_logic lab=VTRIM}
C {devices/lab_pin.sym} 560 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=MC1
W=10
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
C {devices/lab_pin.sym} 820 -160 0 1 {name=l33 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l34 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 740 -100 0 0 {name=l35 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 -100 0 0 {name=MC2
W=10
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
C {devices/lab_pin.sym} 1070 -160 0 1 {name=l37 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 1070 -40 0 1 {name=l38 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 990 -100 0 0 {name=l39 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1110 -100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -350 0 0 {name=MP1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l41 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l42 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 740 -350 0 0 {name=l43 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 860 -350 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -350 0 0 {name=MP2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -410 0 1 {name=l45 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1070 -290 0 1 {name=l46 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 990 -350 0 0 {name=l47 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1110 -350 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MU1
W=8
L=8
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -660 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -540 0 1 {name=l50 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 740 -600 0 0 {name=l51 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 860 -600 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -600 0 0 {name=MU2
W=8
L=8
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -660 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1070 -540 0 1 {name=l54 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 990 -600 0 0 {name=l55 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1110 -600 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {ch_out.sym} 1550 -350 0 0 {name=xch2}
C {devices/lab_pin.sym} 1430 -390 0 0 {name=l57 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 1430 -370 0 0 {name=l58 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 1670 -390 0 1 {name=l59 sig_type=std_logic lab=G2N}
C {devices/lab_pin.sym} 1670 -370 0 1 {name=l60 sig_type=std_logic lab=G2P}
C {devices/lab_pin.sym} 1430 -330 0 0 {name=l61 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 1430 -310 0 0 {name=l62 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1550 -470 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -600 0 0 {name=M5
W=8
L=1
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
C {devices/lab_pin.sym} 1920 -660 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -540 0 1 {name=l65 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1840 -600 0 0 {name=l66 sig_type=std_logic lab=G2N}
C {devices/lab_pin.sym} 1960 -600 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 -600 0 0 {name=M6
W=8
L=1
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
C {devices/lab_pin.sym} 2170 -660 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2170 -540 0 1 {name=l69 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2090 -600 0 0 {name=l70 sig_type=std_logic lab=G2P}
C {devices/lab_pin.sym} 2210 -600 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -350 0 0 {name=ML1
W=1
L=4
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
C {devices/lab_pin.sym} 1920 -410 0 1 {name=l72 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1920 -290 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 -350 0 0 {name=l74 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1960 -350 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -350 0 0 {name=ML2
W=1
L=4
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
C {devices/lab_pin.sym} 2170 -410 0 1 {name=l76 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2170 -290 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2090 -350 0 0 {name=l78 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 2210 -350 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 -600 0 0 {name=CC1
model=cap_mim_m3_1
W=30
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2450 -660 0 1 {name=l80 sig_type=std_logic lab=G2N}
C {devices/lab_pin.sym} 2450 -540 0 1 {name=l81 sig_type=std_logic lab=ZP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 -600 0 0 {name=CC2
model=cap_mim_m3_1
W=30
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2750 -660 0 1 {name=l82 sig_type=std_logic lab=G2P}
C {devices/lab_pin.sym} 2750 -540 0 1 {name=l83 sig_type=std_logic lab=ZN}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2450 -350 2 0 {name=RZ1
L=20
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2450 -410 0 1 {name=l84 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 2450 -290 0 1 {name=l85 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2510 -350 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2750 -350 2 0 {name=RZ2
L=20
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2750 -410 0 1 {name=l87 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 2750 -290 0 1 {name=l88 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2810 -350 0 1 {name=l89 sig_type=std_logic lab=VSS}
