v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ccia.sch      Capacitively coupled chopper instrumentation amplifier
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Clock phases} -80 -860 0 0 0.5 0.5 {}
T {Bias} -80 -500 0 0 0.5 0.5 {}
T {Input chopper} 380 130 0 0 0.5 0.5 {}
T {Input capacitors, 100 units a side} 830 130 0 0 0.5 0.5 {}
T {Feedback capacitors} 830 -420 0 0 0.5 0.5 {}
T {Feedback chopper} 1450 -420 0 0 0.5 0.5 {}
T {Pseudo-resistors} 830 -800 0 0 0.5 0.5 {}
T {RST switches, body on X} 1450 -800 0 0 0.5 0.5 {}
T {OTA} 1500 80 0 0 0.5 0.5 {}
T {Common-mode sense} 2050 80 0 0 0.5 0.5 {}
N -20 -720 20 -720 {lab=CLK}
N -20 -680 20 -680 {lab=RST}
N 180 -720 220 -720 {lab=PH1}
N 180 -680 220 -680 {lab=PH2}
N 100 -820 100 -780 {lab=VDD}
N 100 -620 100 -580 {lab=VSS}
N -40 -360 0 -360 {lab=IREF}
N 200 -360 240 -360 {lab=VBP}
N 200 -340 240 -340 {lab=VBN}
N 200 -320 240 -320 {lab=VCN}
N 200 -300 240 -300 {lab=VCP}
N 200 -280 240 -280 {lab=VBL}
N 200 -260 240 -260 {lab=VCM}
N 100 -440 100 -400 {lab=VDD}
N 100 -200 100 -160 {lab=VSS}
N 430 260 470 260 {lab=VINP}
N 430 280 470 280 {lab=VINN}
N 630 260 670 260 {lab=IP}
N 630 280 670 280 {lab=IN}
N 430 320 470 320 {lab=PH1}
N 430 340 470 340 {lab=PH2}
N 550 380 550 420 {lab=VSS}
N 950 240 950 270 {lab=XP}
N 950 330 950 360 {lab=IP}
N 1200 240 1200 270 {lab=XN}
N 1200 330 1200 360 {lab=IN}
N 950 -360 950 -330 {lab=XP}
N 950 -270 950 -240 {lab=FBP}
N 1200 -360 1200 -330 {lab=XN}
N 1200 -270 1200 -240 {lab=FBN}
N 1530 -290 1570 -290 {lab=VOUTN}
N 1530 -270 1570 -270 {lab=VOUTP}
N 1730 -290 1770 -290 {lab=FBP}
N 1730 -270 1770 -270 {lab=FBN}
N 1530 -230 1570 -230 {lab=PH1}
N 1530 -210 1570 -210 {lab=PH2}
N 1650 -170 1650 -130 {lab=VSS}
N 880 -700 920 -700 {lab=XP}
N 1080 -700 1120 -700 {lab=FBP}
N 880 -580 920 -580 {lab=XN}
N 1080 -580 1120 -580 {lab=FBN}
N 1570 -710 1570 -680 {lab=XP}
N 1570 -620 1570 -590 {lab=FBP}
N 1490 -650 1530 -650 {lab=RST}
N 1570 -650 1610 -650 {lab=XP}
N 1820 -710 1820 -680 {lab=XN}
N 1820 -620 1820 -590 {lab=FBN}
N 1740 -650 1780 -650 {lab=RST}
N 1820 -650 1860 -650 {lab=XN}
N 1560 180 1600 180 {lab=XP}
N 1560 200 1600 200 {lab=XN}
N 1800 180 1840 180 {lab=VOUTP}
N 1800 200 1840 200 {lab=VOUTN}
N 1560 240 1600 240 {lab=PH1}
N 1560 260 1600 260 {lab=PH2}
N 1560 300 1600 300 {lab=VBP}
N 1560 320 1600 320 {lab=VCP}
N 1560 340 1600 340 {lab=VCN}
N 1560 360 1600 360 {lab=VBN}
N 1560 400 1600 400 {lab=VTRIM}
N 1560 420 1600 420 {lab=VBL}
N 1700 100 1700 140 {lab=VDD}
N 1700 460 1700 500 {lab=VSS}
N 2110 210 2150 210 {lab=VOUTP}
N 2110 230 2150 230 {lab=VOUTN}
N 2110 270 2150 270 {lab=VCM}
N 2110 290 2150 290 {lab=VBP}
N 2350 210 2390 210 {lab=VTRIM}
N 2250 130 2250 170 {lab=VDD}
N 2250 330 2250 370 {lab=VSS}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=VINP}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=VINN}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=VOUTP}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=VOUTN}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=CLK}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=RST}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=IREF}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 120 0 0 {name=p9 lab=VSS}
C {clockgen.sym} 100 -700 0 0 {name=xclk}
C {devices/lab_pin.sym} -20 -720 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -20 -680 0 0 {name=l2 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 220 -720 0 1 {name=l3 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 220 -680 0 1 {name=l4 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 100 -820 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -580 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {bias.sym} 100 -300 0 0 {name=xbias}
C {devices/lab_pin.sym} -40 -360 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 240 -360 0 1 {name=l8 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 240 -340 0 1 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 240 -320 0 1 {name=l10 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 240 -300 0 1 {name=l11 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 240 -280 0 1 {name=l12 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 240 -260 0 1 {name=l13 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 100 -440 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -160 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {ch_in.sym} 550 300 0 0 {name=xch1}
C {devices/lab_pin.sym} 430 260 0 0 {name=l16 sig_type=std_logic lab=VINP}
C {devices/lab_pin.sym} 430 280 0 0 {name=l17 sig_type=std_logic lab=VINN}
C {devices/lab_pin.sym} 670 260 0 1 {name=l18 sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} 670 280 0 1 {name=l19 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 430 320 0 0 {name=l20 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 430 340 0 0 {name=l21 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 550 420 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 300 0 0 {name=CIP[99:0]
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 950 240 0 1 {name=l23 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 950 360 0 1 {name=l24 sig_type=std_logic lab=IP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CIN[99:0]
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 240 0 1 {name=l25 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1200 360 0 1 {name=l26 sig_type=std_logic lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -300 0 0 {name=CF1
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 950 -360 0 1 {name=l27 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 950 -240 0 1 {name=l28 sig_type=std_logic lab=FBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=CF2
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -360 0 1 {name=l29 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1200 -240 0 1 {name=l30 sig_type=std_logic lab=FBN}
C {ch_fb.sym} 1650 -250 0 0 {name=xch3}
C {devices/lab_pin.sym} 1530 -290 0 0 {name=l31 sig_type=std_logic lab=VOUTN}
C {devices/lab_pin.sym} 1530 -270 0 0 {name=l32 sig_type=std_logic lab=VOUTP}
C {devices/lab_pin.sym} 1770 -290 0 1 {name=l33 sig_type=std_logic lab=FBP}
C {devices/lab_pin.sym} 1770 -270 0 1 {name=l34 sig_type=std_logic lab=FBN}
C {devices/lab_pin.sym} 1530 -230 0 0 {name=l35 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 1530 -210 0 0 {name=l36 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1650 -130 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {pseudo_res.sym} 1000 -700 0 0 {name=xpr1}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l38 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l39 sig_type=std_logic lab=FBP}
C {pseudo_res.sym} 1000 -580 0 0 {name=xpr2}
C {devices/lab_pin.sym} 880 -580 0 0 {name=l40 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1120 -580 0 1 {name=l41 sig_type=std_logic lab=FBN}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -650 0 0 {name=SR1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1570 -710 0 1 {name=l42 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1570 -590 0 1 {name=l43 sig_type=std_logic lab=FBP}
C {devices/lab_pin.sym} 1490 -650 0 0 {name=l44 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1610 -650 0 1 {name=l45 sig_type=std_logic lab=XP}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -650 0 0 {name=SR2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -710 0 1 {name=l46 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1820 -590 0 1 {name=l47 sig_type=std_logic lab=FBN}
C {devices/lab_pin.sym} 1740 -650 0 0 {name=l48 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1860 -650 0 1 {name=l49 sig_type=std_logic lab=XN}
C {ota.sym} 1700 300 0 0 {name=xota}
C {devices/lab_pin.sym} 1560 180 0 0 {name=l50 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1560 200 0 0 {name=l51 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1840 180 0 1 {name=l52 sig_type=std_logic lab=VOUTP}
C {devices/lab_pin.sym} 1840 200 0 1 {name=l53 sig_type=std_logic lab=VOUTN}
C {devices/lab_pin.sym} 1560 240 0 0 {name=l54 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 1560 260 0 0 {name=l55 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1560 300 0 0 {name=l56 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1560 320 0 0 {name=l57 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1560 340 0 0 {name=l58 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1560 360 0 0 {name=l59 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1560 400 0 0 {name=l60 sig_type=std_logic lab=VTRIM}
C {devices/lab_pin.sym} 1560 420 0 0 {name=l61 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1700 100 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 500 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {cmfb.sym} 2250 250 0 0 {name=xcmfb}
C {devices/lab_pin.sym} 2110 210 0 0 {name=l64 sig_type=std_logic lab=VOUTP}
C {devices/lab_pin.sym} 2110 230 0 0 {name=l65 sig_type=std_logic lab=VOUTN}
C {devices/lab_pin.sym} 2110 270 0 0 {name=l66 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2110 290 0 0 {name=l67 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2390 210 0 1 {name=l68 sig_type=std_logic lab=VTRIM}
C {devices/lab_pin.sym} 2250 130 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2250 370 0 1 {name=l70 sig_type=std_logic lab=VSS}
