v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ccia.sym      Symbol of the chopper instrumentation amplifier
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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VINP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VINN dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=VOUTP dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=VOUTN dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=RST dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=IREF dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VINP} -75 -66 0 0 0.2 0.2 {}
T {VINN} -75 -46 0 0 0.2 0.2 {}
T {VOUTP} 75 -66 0 1 0.2 0.2 {}
T {VOUTN} 75 -46 0 1 0.2 0.2 {}
T {CLK} -75 -6 0 0 0.2 0.2 {}
T {RST} -75 14 0 0 0.2 0.2 {}
T {IREF} -75 54 0 0 0.2 0.2 {}
T {VDD} -10 -75 0 0 0.2 0.2 {}
T {VSS} -10 63 0 0 0.2 0.2 {}
T {@symname} -80 -105 0 0 0.3 0.3 {}
T {@name} 40 85 0 0 0.2 0.2 {}
