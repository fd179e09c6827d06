* mag/leaf/guard_ptap_straight.spice -- schematic of the guard-ring segment leaf: tap, li and met1 only,
* no device and no port (its net is whatever rung::wire ties the closed ring to).
.subckt guard_ptap_straight
.ends
