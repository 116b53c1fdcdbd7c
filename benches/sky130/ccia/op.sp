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

* The DC loop through the pseudo-resistors has a second, all-off solution
* (X high, pair starved, bias lines floating) that ngspice can reach from
* the kit netlist at ff_cold; the nodeset starts it at the output common mode.
.nodeset v(voutp)={vdd/3} v(voutn)={vdd/3}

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
