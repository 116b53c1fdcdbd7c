* ----------------------------------------------------------------------------
* small_ccia.spice      Stand-in ccia on SKY130 devices for the benches
* ----------------------------------------------------------------------------
* A resistive-feedback differential pair with a resistive common-mode sense
* at its pMOS load gates. CLK adds a second tail leg, RST shorts the feedback
* resistors. Written as xschem writes a hierarchical netlist.

.subckt ccia VINP VINN VOUTP VOUTN CLK RST IREF VDD VSS
*.ipin VINP
*.ipin VINN
*.opin VOUTP
*.opin VOUTN
xbias IREF VDD VSS bias
xota XP XN VOUTP VOUTN IREF CLK VDD VSS ota
XR1 VINP XP VSS sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1
XR2 VINN XN VSS sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1
XR3 VOUTN XP VSS sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1
XR4 VOUTP XN VSS sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1
XC1 VOUTN XP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XC2 XN VOUTP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XM8 VOUTN RST XP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 mult=1 m=1
XM9 XN RST VOUTP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 mult=1 m=1
.ends

.subckt ota XP XN OUTP OUTN NB CLK VDD VSS
XM1 OUTN XP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XM2 TAIL XN OUTP VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XM5 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=10 m=10
XM6[1] TAIL2 NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 m=1
XM6[0] TAIL2 NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 m=1
XM7 TAIL CLK TAIL2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XM3 OUTN CMS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 mult=1 m=1
xm4 outp cms vdd vdd SKY130_FD_PR__PFET_01V8_LVT l=1 w=4 nf=1 mult=1 m=1
XR1 OUTP CMS VSS sky130_fd_pr__res_xhigh_po_0p35 L=87.5 mult=1 m=1
XR2 OUTN CMS VSS sky130_fd_pr__res_xhigh_po_0p35 L=87.5 mult=1 m=1
.ends

.subckt bias IREF VDD VSS
XM1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 m=1
XR1 VDD VCM VSS sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XR2 VCM VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
.ends
.end
