* ccia core noise: input-referred noise with the clock held
* ----------------------------------------------------------------------------
* core_noise.sp      Unchopped noise of ccia, SKY130
* ----------------------------------------------------------------------------
* CLK is held high and RST low, so the choppers stand still in one phase and
* the whole amplifier, bias and CMFB included, is a linear circuit. The input
* noise spectrum goes to core_noise.txt for the fold of the post script.

xdut vinp vinn voutp voutn clk rst iref vdd vss ccia

VDD   vdd   0     {vdd}
VSS   vss   0     0
VCM   vcm   0     {vdd/2}
VIN   vinp  vinn  dc 0 ac 1
VREF  vinn  vcm   0
VRST  rst   0     0
VCLK  clk   0     {vdd}
IREF  0     iref  1u
CLP   voutp 0     2p
CLN   voutn 0     2p

* The DC loop through the pseudo-resistors has a second, all-off solution
* (X high, pair starved, bias lines floating) that ngspice can reach from
* the kit netlist at ff_cold; the nodeset starts it at the output common mode.
.nodeset v(voutp)={vdd/3} v(voutn)={vdd/3}

.control
noise v(voutp, voutn) vin dec 20 100 20meg
setplot noise1
wrdata core_noise.txt inoise_spectrum
.endc
.end
