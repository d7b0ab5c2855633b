# Magic prices a band covered in cuts as a contact

With the risers counted (note "The resistance listing stopped at the port labels"), Magic's high-end extraction put o1_p at 4.14 ohm, of which 2.1 ohm was one lumped resistor from the middle of the output band to the Ck plate and 2.1 ohm the 29 um of band from the far p half. Priced by hand, that band (Metal3 and Metal4, 1.4 um, 0.103 ohm/sq) comes to about 0.75 ohm.

Cause: the bands were drawn as via stacks, with Via3 over their whole length. Magic's resistance extraction takes such an area as a contact tile, not as two metal sheets in parallel, and prices current along it far above its metal. Removing the Via3 array along the band alone brought o1_p from 4.14 to 3.05 ohm in Magic.

Fix: the output bands are plain Metal3 and Metal4, joined by cuts only over each half and in the risers, and the p risers reach 2.3 um further out along their bands. On commit 78738f2 o1 reads 2.90 and 2.59 ohm and o2 2.96 and 2.93 ohm on the larger of the two figures (`make extracted`, build/layout/lna_core_magic.txt). The input bands stay as they were, because the same change raised Magic's rfin and s3 figures slightly there. The s3 stubs now reach over every Rs head.

What is left: o1 and o2 stay over their 2 ohm budget, because the layouts that met it detuned the tanks (note on the wider output risers). rfin reads 1.44 and 1.33 ohm in Magic against 1 ohm. The ten source strips of each input device alone come to about 0.87 ohm in Magic (about 7.9 ohm a strip in the diffusion contacts, the Via1 cuts on the half of the strip that keeps its Metal1, and the 0.2 um Metal2 strip), so the band and the port share what is left. Meeting it needs more Via1 cuts on each strip, which the rule that keeps drain and source Metal1 from running side by side forbids. s3 reads 2.06 and 2.12 ohm for the same reason. With every path over budget held at its budget instead (the merged netlist rebuilt with those figures and run through a copy of records/bare.toml, `signoff sim ... sparam noise --corner tt,ss_hot` on commit 78738f2), S21 reads 17.19 dB at tt and 15.14 dB at ss_hot against 17.13 and 15.08 dB, and NF 3.09 and 3.85 dB against 3.12 and 3.88 dB.
