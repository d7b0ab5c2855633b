# Metal1 area and Metal2 notches in the first self-test drawings

The first run of layout/lna_loopback.tcl failed the kit's M1.d rule (Metal1 area at least 0.09 um²) twice, at the inner gate contacts of Msh and Mshd. The first run of layout/lna_ctrl.tcl failed M2.b (Metal2 space or notch at least 0.21 um) in 14 places along the output track.

Cause: a one-finger device from the kit's generator gets a gate contact bar only as long as its finger pitch, 0.51 by 0.16 um, which is 0.08 um². Msw's bars are long enough, and Msh's outer bar is joined to the loop_off riser, but its inner bar was left alone. In lna_ctrl the via stacks on the output track (the gate links and the output risers) were 0.5 um tall on a 0.4 um track, so each stood 0.05 um proud of it beside a 0.2 um output stub of the same net, which leaves a notch narrower than the rule.

Fix: the inner bar of Msh and Mshd is extended by 0.26 um away from the diffusion. The output track in lna_ctrl is 0.5 um tall, the same as the stacks on it. Both cells pass drc, lvs and pex in `signoff run signoff/bogfern_lna_selftest.toml --only drc,lvs,pex`.

## lna_detector

The first run of layout/lna_detector.tcl failed seven rules: NW.c and NW.f at the array's substrate ring, M2.d and M3.d (42 and 34 places) at the gate stubs of the lower row, M4.d at the dsum and rsum drops, M4.b at the left replica spine, MIM.h at all six 1.2 um capacitors, and TM1.a (8 places) around the small capacitors.

Cause: the substrate ring's sides were drawn on the n-well edge, 0 um from it against the 0.31 um that NW.c asks. The via pads that take the lower row's gates up to Metal4 and the dsum and rsum drops to Metal5 were a single cut's size, 0.26 by 0.36 um, under the 0.144 um² area of Metal2 to Metal4. The left replica spine started 0.4 um above its via, so it left a notch. For the capacitors, Magic cuts Vmim only where a 0.42 um square fits 0.36 um inside the contact area, and the kit's generator draws that area 0.8 um wide in a 1.2 um capacitor, so no Vmim was written. Painting a 0.42 um square of contact over it changes nothing, because it merges with what is already there. TopMetal1 must be 1.64 um wide, and a TopVia1 stack drawn over a 0.8 um box gives only 1.44 um.

Fix: the ring sides sit 0.34 um outside the n-well. The upward gate pads are 0.56 um tall and the drop pads 0.4 um square. The spine starts 0.2 um below its track on both sides. The 1.2 um capacitor cell gets contact over its whole 1.2 um plate, which leaves room for one 0.42 um cut with 0.39 um of MIM around it (MIM.d asks for 0.36 um). Every TopVia1 box is 1 um and every TopMetal1 strap 1.64 um wide. The cell then passes drc, lvs and pex in `signoff run signoff/bogfern_lna_selftest.toml --only drc,lvs,pex`.
