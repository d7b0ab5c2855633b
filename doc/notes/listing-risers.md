# The resistance listing stopped at the port labels

On the redrawn core (commit 655841c) the listing put o1 at 1.50 and 1.36 ohm and o2 at 1.57 and 1.43 ohm, within the 2 ohm budget. Magic's own resistance extraction of the same layout in the kit's high-end style, reduced with the current shared equally among the fingers (scripts/magic_resistance.py), read 4.14 and 2.81 ohm for o1 and 4.19 and 3.17 ohm for o2 from the drains to the Ck and Co plates.

Cause: the o1 and o2 paths ended at the port labels in the middle of the output bands, but the RF current goes on to the Ck or Co plate at one side, through the band and a via stack up to TopMetal1. The layout script wrote cut records for those risers under names of their own (o1_p_Ck, o2_p_Co and the n ones), no path line took them, and layout/rf_resistance.py dropped them without a word. The band lengths were typed into the script as the distance from each half to the label.

Fix: every path line now names where its current comes from (the port, the next capacitor's plate, the Rs heads or the neighbouring device), and Magic's figure is taken between the same two ends. The riser cuts belong to o1 and o2, and the band lengths are worked out from the riser positions in the script. rf_resistance.py stops with an error on any record whose path has no path line, and `make layout` deletes the GDS when that step fails, so that the next make cannot go on with a stale listing. tests/test_rf_resistance.py covers the check.
