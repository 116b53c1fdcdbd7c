v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ota.sym      Symbol of the two-stage chopper OTA
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=INP dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=INN dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=OUTP dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=OUTN dir=out}
B 5 -102.5 -62.5 -97.5 -57.5 {name=PH1 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PH2 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VCP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VCN dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VBN dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=VTRIM dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=VBL dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {INP} -75 -126 0 0 0.2 0.2 {}
T {INN} -75 -106 0 0 0.2 0.2 {}
T {OUTP} 75 -126 0 1 0.2 0.2 {}
T {OUTN} 75 -106 0 1 0.2 0.2 {}
T {PH1} -75 -66 0 0 0.2 0.2 {}
T {PH2} -75 -46 0 0 0.2 0.2 {}
T {VBP} -75 -6 0 0 0.2 0.2 {}
T {VCP} -75 14 0 0 0.2 0.2 {}
T {VCN} -75 34 0 0 0.2 0.2 {}
T {VBN} -75 54 0 0 0.2 0.2 {}
T {VTRIM} -75 94 0 0 0.2 0.2 {}
T {VBL} -75 114 0 0 0.2 0.2 {}
T {VDD} -10 -135 0 0 0.2 0.2 {}
T {VSS} -10 123 0 0 0.2 0.2 {}
T {@symname} -80 -165 0 0 0.3 0.3 {}
T {@name} 40 145 0 0 0.2 0.2 {}
