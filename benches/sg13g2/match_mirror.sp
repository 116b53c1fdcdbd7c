* ----------------------------------------------------------------------------
* match_mirror.sp      Current ratio error of the 1:4 pMOS mirror, SG13G2
* ----------------------------------------------------------------------------
* The output drain follows the reference drain, so both devices see the
* same VSD and only mismatch and layout move the ratio.

Xdut DR DO VDD VDD cc_mirror

VDD   VDD 0   {vdd}
IREF  DR  0   10u
EOUT  OUT 0   DR 0 1
VOUT  DO  OUT 0

* start near the operating point; all off at 0 V is a singular start
.nodeset V(DR)=0.5

.control
op
let ratio_error_pct = 100 * (i(VOUT) / (4 * 10e-6) - 1)
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
