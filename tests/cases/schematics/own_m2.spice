* Deliberate test case: an own subcircuit instance with m=2, which the own-multiplier check must refuse
* ----------------------------------------------------------------------------
* own_m2.spice      Planted multiplier on an own subcircuit
* ----------------------------------------------------------------------------

.subckt pair_top A B VSS
x1 A B pseudo_res
x2 A B pseudo_res m=2
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=2
.ends

.subckt pseudo_res A B
XMA M A A A sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 mult=1 m=1
XMB M B B B sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 mult=1 m=1
.ends
