* ----------------------------------------------------------------------------
* match_pair.sp      Input offset of the common-centroid nMOS pair, SG13G2
* ----------------------------------------------------------------------------
* Tail from an ideal sink, drains held at VDD. The offset is the
* differential input at which both drain currents are equal.

Xdut DA DB GA GB S 0 cc_pair

VDD   VDD 0  {vdd}
ITAIL S   0  10u
VDA   VDD DA 0
VDB   VDD DB 0

* differential input about a fixed common mode
VCM   CM  0  0.7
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
