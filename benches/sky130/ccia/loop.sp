* ccia loop: Middlebrook loop gain at both outputs
* ----------------------------------------------------------------------------
* loop.sp      Differential and common-mode loop gain of ccia, SKY130
* ----------------------------------------------------------------------------
* Each output is broken between the amplifier's own output devices (voutp_drv)
* and the rest of the net (voutp). VZ injects a voltage in series, IZ a current
* into the node between VZ and VA, and VZ and VA measure the currents into
* both halves. Every injection is zero at DC, so the operating point is the
* unbroken one. The bench reads the injection signs back from the results.

.include "@HEADER@"
.include "@NETLIST@"

xdut vinp vinn voutp voutn clk rst iref vdd vss voutp_drv voutn_drv ccia

VDD   vdd        0          {vdd}
VSS   vss        0          0
VINP  vinp       0          {vdd/2}
VINN  vinn       0          {vdd/2}
ERST  rst        0          vdd  0  0
VCLK  clk        0          {vdd}
IREF  0          iref       1u
CLP   voutp      0          2p
CLN   voutn      0          2p

* injection
VZP   voutp      voutp_inj  dc 0 ac 0
VZN   voutn      voutn_inj  dc 0 ac 0
VAP   voutp_inj  voutp_drv  0
VAN   voutn_inj  voutn_drv  0
IZP   0          voutp_inj  dc 0 ac 0
IZN   0          voutn_inj  dc 0 ac 0

.control
set filetype=ascii

* differential, RST low
alter @vzp[acmag]   = 1
alter @vzn[acmag]   = 1
alter @vzn[acphase] = 180
ac dec 20 1 1g
write dm_v.raw v(voutp) v(voutn) v(voutp_drv) v(voutn_drv)
alter @vzp[acmag]   = 0
alter @vzn[acmag]   = 0
alter @izp[acmag]   = 1
alter @izn[acmag]   = 1
alter @izn[acphase] = 180
ac dec 20 1 1g
write dm_i.raw i(vzp) i(vzn) i(vap) i(van)

* differential, RST high
alter erst gain     = 1
ac dec 20 1 1g
write rst_i.raw i(vzp) i(vzn) i(vap) i(van)
alter @izp[acmag]   = 0
alter @izn[acmag]   = 0
alter @vzp[acmag]   = 1
alter @vzn[acmag]   = 1
ac dec 20 1 1g
write rst_v.raw v(voutp) v(voutn) v(voutp_drv) v(voutn_drv)

* common mode, RST low
alter erst gain     = 0
alter @vzn[acphase] = 0
ac dec 20 1 1g
write cm_v.raw v(voutp) v(voutn) v(voutp_drv) v(voutn_drv)
alter @vzp[acmag]   = 0
alter @vzn[acmag]   = 0
alter @izp[acmag]   = 1
alter @izn[acmag]   = 1
alter @izn[acphase] = 0
ac dec 20 1 1g
write cm_i.raw i(vzp) i(vzn) i(vap) i(van)
.endc
.end
