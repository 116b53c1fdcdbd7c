v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* pseudo_res.sym      Symbol of the pMOS pseudo-resistor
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
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 -80 0 -40 0 {}
L 4 40 0 80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
T {A} -35 -6 0 0 0.2 0.2 {}
T {B} 35 -6 0 1 0.2 0.2 {}
T {@symname} -40 -45 0 0 0.3 0.3 {}
T {@name} 20 25 0 0 0.2 0.2 {}
