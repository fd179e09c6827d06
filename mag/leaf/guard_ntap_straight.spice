* mag/leaf/guard_ntap_straight.spice -- schematic of the guard-ring segment leaf: tap, li and met1 only,
* no device and no port (its net is whatever rung::wire ties the closed ring to).
.subckt guard_ntap_straight
.ends
