# Four-finger minimum-length cells in the bias rows

The Mc2 array is drawn as four cells of four 0.25 by 0.13 um fingers, two in the lower bias row and two in a short row over them. The first draw failed DRC in `signoff run signoff/bogfern_lna_core.toml`: eight Metal1 spaces of 0.17 um against the 0.18 um of M1.b, beside the outer drains of every array cell, and one Metal4 space of 0.10 um (M4.b) at the vss track.

Cause: the bias loop of the layout script puts its drain and source strips at a pitch of L + 0.38 um. That holds for every device it drew before, single fingers at 0.13 um and multi-finger devices 2 and 4 um long. The kit's generator spaces the gates of a multi-finger minimum-length device 0.57 um apart instead (read from the cell it writes), so the script's outer drain strips landed 0.12 um inside the real contacts and came within 0.17 um of the source contacts next to them. The Metal4 error came from the dummy Dr2, moved to the right of the array, whose gate drop ran 0.10 um from the link that joins the two vss tracks.

Fix: the loop uses a pitch of 0.57 um for a device with several fingers under 0.2 um long. Dr2 now sits next to M3r, where it also flanks the replicas, and Mc1 and the array follow it. The array's inner nodes (sc1 to sc4) are joined locally on Metal2 from each cell's source comb to the next cell's drain comb, so the sc1 track is gone. With commit 93105a4 the core ends SIGNOFF PASS (DRC, LVS with 68 devices a side, pex) and `make kit-rules` and `make symmetry` pass.
