v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ch_in.sym      Symbol of the input chopper CH1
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
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=B dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=YA dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=YB dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=P1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=P2 dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {A} -55 -46 0 0 0.2 0.2 {}
T {B} -55 -26 0 0 0.2 0.2 {}
T {YA} 55 -46 0 1 0.2 0.2 {}
T {YB} 55 -26 0 1 0.2 0.2 {}
T {P1} -55 14 0 0 0.2 0.2 {}
T {P2} -55 34 0 0 0.2 0.2 {}
T {VSS} -10 43 0 0 0.2 0.2 {}
T {@symname} -60 -85 0 0 0.3 0.3 {}
T {@name} 40 65 0 0 0.2 0.2 {}
