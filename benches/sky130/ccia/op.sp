* ccia op: operating point of the chopper amplifier at one clock phase
* ----------------------------------------------------------------------------
* op.sp      Operating point of ccia with CLK held, SKY130
* ----------------------------------------------------------------------------
* IREF is fed from ground into its pin, so the VDD current leaves it out.

.include "@HEADER@"
.include "@NETLIST@"

xdut vinp vinn voutp voutn clk rst iref vdd vss ccia

VDD   vdd   0     {vdd}
VSS   vss   0     0
VINP  vinp  0     {vdd/2}
VINN  vinn  0     {vdd/2}
VRST  rst   0     0
VCLK  clk   0     @CLK@
IREF  0     iref  1u
CLP   voutp 0     2p
CLN   voutn 0     2p

.control
op
let voutp_v  = v(voutp)
let voutn_v  = v(voutn)
let idd_a    = -i(vdd)
echo "voutp_v = $&voutp_v"
echo "voutn_v = $&voutn_v"
echo "idd_a = $&idd_a"
@PROBES@
.endc
.end
