* ----------------------------------------------------------------------------
* match_pair.sp      Input offset of the common-centroid pMOS pair, SKY130
* ----------------------------------------------------------------------------
* Tail from an ideal source, drains held at ground. The offset is the
* differential input at which both drain currents are equal.

Xdut DA DB GA GB S VDD cc_pair

VDD   VDD 0  {vdd}
ITAIL VDD S  10u
VDA   DA  0  0
VDB   DB  0  0

* differential input about a fixed common mode
VCM   CM  0  0.4
VID   ID  0  0
EGA   GA  CM ID 0  0.5
EGB   GB  CM ID 0 -0.5

.control
dc VID -0.03 0.03 0.0001
let imbalance = i(VDA) - i(VDB)
meas dc vos_v when imbalance=0
let vos_mv = vos_v * 1000
echo "vos_mv = $&vos_mv"
.endc
.end
