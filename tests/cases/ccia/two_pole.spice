* ----------------------------------------------------------------------------
* two_pole.spice      Behavioural two-pole ccia loop, outputs already split
* ----------------------------------------------------------------------------
* Differential loop gain 2 G1 G2 Z1 Z2, common-mode loop gain GC G2 Z1 Z2,
* with Z1 = R1 || C1 and Z2 = RO || 2 pF of the bench load. RST high puts
* 100 kohm across each output. Values as in test_ccia_loop.py.
* The reset is a conductance scaled by v(rst), because an S switch keeps
* its off state in an AC run whatever its control.

.subckt ccia vinp vinn voutp voutn clk rst iref vdd vss voutp_drv voutn_drv
G1P   0          ap     voutp  voutn  50u
G1N   0          an     voutn  voutp  50u
ECM1  cmx        0      voutp  0      0.5
ECM2  cm         cmx    voutn  0      0.5
GCP   0          ap     cm     0      30u
GCN   0          an     cm     0      30u
R1P   ap         0      1meg
R1N   an         0      1meg
C1P   ap         0      160p
C1N   an         0      160p
G2P   voutp_drv  0      ap     0      100u
G2N   voutn_drv  0      an     0      100u
ROP   voutp_drv  0      100k
RON   voutn_drv  0      100k
BRP   voutp      0      i = v(voutp) * v(rst) / ({vdd} * 100k)
BRN   voutn      0      i = v(voutn) * v(rst) / ({vdd} * 100k)
RIREF iref       0      1k
.ends
