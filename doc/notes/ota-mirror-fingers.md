# OTA: first operating point latched at the rails

Cause: the first load copies were drawn as a few wide fingers (34 um in 4 fingers) while the
NMOS unit of the vbn line is a single 2 um finger. The kit's narrow-width behaviour made the
copies carry about 30 % more than their width ratio, so the loads sank more than the pair gave,
the first-stage outputs fell to 0.1 V and one side of the channel latched at VDDA.

Fix: every copy is built from fingers of its unit's width (`ng` = the number of units), so
the mirror ratios hold without tuning. A mis-typed finger count on one side of the first cut
gave the same latch; the two sides are now edited together.
