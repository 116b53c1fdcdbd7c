* ----------------------------------------------------------------------------
* match_caps.sp      Capacitance ratio error of the 1:8 MIM array, SG13G2
* ----------------------------------------------------------------------------
* The shared bottom plate is driven and both top plates are held at a
* virtual ground, as the amplifier's X node holds them, so the top plates'
* own capacitance to the substrate carries no current. Every plate sits at
* VDD / 2.

Xdut TA TB BOT 0 mim_array

VDD   VDD 0   {vdd}
EMID  MID 0   VDD 0 0.5
VBOT  BOT MID dc 0 ac 1
VTA   TA  MID 0
VTB   TB  MID 0

.control
ac lin 1 1meg 1meg
let ca_ff = abs(i(VTA)) / (2 * pi * 1e6) * 1e15
let cb_ff = abs(i(VTB)) / (2 * pi * 1e6) * 1e15
let ratio_error_pct = 100 * (cb_ff / ca_ff / 8 - 1)
echo "ca_ff = $&ca_ff"
echo "cb_ff = $&cb_ff"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
