v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* planted_m2.sch      Deliberate test case, an own cell written with m=2
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=B}
C {pseudo_res.sym} 200 0 0 0 {name=x1}
C {devices/lab_pin.sym} 120 0 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 280 0 0 1 {name=l2 sig_type=std_logic lab=B}
C {devices/code.sym} 0 120 0 0 {name=s1 only_toplevel=false value="x2 A B pseudo_res m=2"}
