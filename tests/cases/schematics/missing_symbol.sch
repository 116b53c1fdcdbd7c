v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* missing_symbol.sch      Deliberate test case naming a symbol that does not exist
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=B}
C {no_such_cell.sym} 200 0 0 0 {name=x1}
C {devices/lab_pin.sym} 120 0 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 280 0 0 1 {name=l2 sig_type=std_logic lab=B}
