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

.control
noise v(voutp, voutn) vin dec 20 100 20meg
setplot noise1
wrdata core_noise.txt inoise_spectrum
.endc
.end
