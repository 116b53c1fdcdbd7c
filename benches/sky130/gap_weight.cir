* ----------------------------------------------------------------------------
* gap_weight.cir      Island-gap weight, one and both gate ends
* ----------------------------------------------------------------------------
* Design-review case C5: four islands of one finger, 86.8 ohm poly per gap,
* 1 A in all drawn as 0.25 A into each island's gate node. Rg of the gaps is
* the mean island voltage over the total current. Channel poly is left out.

.param rgap=86.8

* one contacted end: port at island 1
Vone  a1 0 0
Ra12  a1 a2 {rgap}
Ra23  a2 a3 {rgap}
Ra34  a3 a4 {rgap}
Ia1   a1 0 0.25
Ia2   a2 0 0.25
Ia3   a3 0 0.25
Ia4   a4 0 0.25

* two contacted ends: port at islands 1 and 4
Vb1   b1 0 0
Vb4   b4 0 0
Rb12  b1 b2 {rgap}
Rb23  b2 b3 {rgap}
Rb34  b3 b4 {rgap}
Ib1   b1 0 0.25
Ib2   b2 0 0.25
Ib3   b3 0 0.25
Ib4   b4 0 0.25

.control
op
let rg_one  = -(v(a1) + v(a2) + v(a3) + v(a4)) / 4
let rg_both = -(v(b1) + v(b2) + v(b3) + v(b4)) / 4
let hand_one  = 86.8 * 14 / 16
let hand_both = 86.8 * 2 / 16
print rg_one hand_one rg_both hand_both
.endc
.end
