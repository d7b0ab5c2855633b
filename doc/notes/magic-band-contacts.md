# Magic prices a band covered in cuts as a contact

With the risers counted (note "The resistance listing stopped at the port labels"), Magic's high-end extraction put o1_p at 4.14 ohm, of which 2.1 ohm was one lumped resistor from the middle of the output band to the Ck plate and 2.1 ohm the 29 um of band from the far p half. Priced by hand, that band (Metal3 and Metal4, 1.4 um, 0.103 ohm/sq) comes to about 0.75 ohm.

Cause: the bands were drawn as via stacks, with Via3 over their whole length. Magic's resistance extraction takes such an area as a contact tile, not as two metal sheets in parallel, and prices current along it far above its metal. Removing the Via3 array along the band alone brought o1_p from 4.14 to 3.05 ohm in Magic.

Fix: the output bands are plain Metal3 and Metal4, joined by cuts only over each half and in the risers, and the risers are as tall as the cap plates above them allow. The drain plates widen past the cascode side bars for more cuts, and each stage strip widens to 0.78 um past the diffusion, where no strip of the other terminal runs. Under Co2 the o2_n riser cannot grow, so each n half of the second stage rises in place to a TopMetal1 strap into the riser. The input bands stay as they were, because the same change raised Magic's rfin and s3 figures slightly there. On commit 24cfe9c every o1 and o2 path reads 1.86 ohm or less on the larger of the two figures (`make extracted`, build/layout/lna_core_magic.txt).

What is left: rfin reads 1.36 and 1.25 ohm in Magic against its 1 ohm budget. The ten source strips of each input device alone come to about 0.8 ohm in Magic (about 7.9 ohm a strip in the diffusion contacts, the Via1 cuts on the half of the strip that keeps its Metal1, and the Metal2 strip), so the band and the port share the remaining 0.2 ohm. Meeting it needs more Via1 cuts on each strip, which the rule that keeps drain and source Metal1 from running side by side forbids. s3_n reads 2.04 ohm against 2 for the same reason. Their cost is in doc/resistance.md.
