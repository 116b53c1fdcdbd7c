v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* clockgen.sym      Symbol of the chopper clock generator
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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RST dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=PH1 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=PH2 dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {CLK} -55 -26 0 0 0.2 0.2 {}
T {RST} -55 14 0 0 0.2 0.2 {}
T {PH1} 55 -26 0 1 0.2 0.2 {}
T {PH2} 55 14 0 1 0.2 0.2 {}
T {VDD} -10 -55 0 0 0.2 0.2 {}
T {VSS} -10 43 0 0 0.2 0.2 {}
T {@symname} -60 -85 0 0 0.3 0.3 {}
T {@name} 40 65 0 0 0.2 0.2 {}
