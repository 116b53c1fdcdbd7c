v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* cmfb.sym      Symbol of the output common-mode sense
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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=OUTP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=OUTN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VREF dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VBP dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=VTRIM dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {OUTP} -75 -46 0 0 0.2 0.2 {}
T {OUTN} -75 -26 0 0 0.2 0.2 {}
T {VREF} -75 14 0 0 0.2 0.2 {}
T {VBP} -75 34 0 0 0.2 0.2 {}
T {VTRIM} 75 -46 0 1 0.2 0.2 {}
T {VDD} -10 -55 0 0 0.2 0.2 {}
T {VSS} -10 43 0 0 0.2 0.2 {}
T {@symname} -80 -85 0 0 0.3 0.3 {}
T {@name} 40 65 0 0 0.2 0.2 {}
