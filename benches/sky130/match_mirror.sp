* ----------------------------------------------------------------------------
* match_mirror.sp      Current ratio error of the 1:4 nMOS mirror, SKY130
* ----------------------------------------------------------------------------
* The output drain follows the reference drain, so both devices see the
* same VDS and only mismatch and layout move the ratio.

Xdut DR DO 0 0 cc_mirror

VDD   VDD 0   {vdd}
IREF  VDD DR  10u
EOUT  OUT 0   DR 0 1
VOUT  OUT DO  0

* start near the operating point; all off at 0 V is a singular start
.nodeset V(DR)=0.7

.control
op
let ratio_error_pct = 100 * (i(VOUT) / (4 * 10e-6) - 1)
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
