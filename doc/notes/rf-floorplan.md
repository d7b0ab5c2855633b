# Long RF wires and single cuts in the first drawn core

The first drawn core placed its devices in rows from a table and joined them with a channel router, so every net took a track across its row. The RF nets ran long, and the 0.5 um nets (g1, g3, vb_c1, rfout) had one via cut a level. Priced at the kit's high-end values, g1 came to about 37 ohm and g3 to about 35 ohm, against the 2 ohm that the plan now budgets (bogfern-lna architecture, section "Resistance of the RF paths"), and the plan quotes NF of 4.89 dB at ss_hot with such resistances in series. The router also gave the p and n halves different neighbours. In the sign-off's extraction of that layout (commit c034780) d1 carried 32.9 fF on the p side and 38.2 fF on the n side, o2 14.9 and 17.8 fF, and st 8.0 and 9.9 fF, 15 to 21% apart (`scripts/resistance.py --check`).

Fix: layout/lna_core.tcl now draws an RF floorplan. Each stage is one A B B A row with its cascodes right above, so d1 and d3 are a few microns long, the Cc and Ck plates sit beside the gates they drive, and the wiring is symmetric about the vertical axis. The A B B A order puts the p halves outside and the n halves inside, so their source and drain bands run at two heights, and those were balanced against the extraction. Drains leave upwards and sources downwards on Metal2, with Metal1 kept only on the half of each finger strip that holds its vias, so a cascode's drain and source never run side by side (the cause of the instability above 17 GHz in the first extraction). The bias is in two rows underneath on its own tracks. The script records each RF wire and via stack it draws, and layout/rf_resistance.py counts the cuts that Magic wrote under each one in the GDS. d1 fell to 20 fF, and `make symmetry` holds every p and n pair within 10%.

Two things missed on the way. The first cut of the floorplan (commit 333e57f) had one poly contact on each gate finger end, which left the gates of M1 to M4 at 2.03 ohm against 2. Its rfin bands (1.07 and 1.23 ohm against 1) and its s3 plates (2.71 and 2.88 ohm against 2) were over budget too. Its TopMetal1 gate buses, run over the rows, put 39 fF on g1 and 45 fF on g3, and Gm,eff at ss_hot fell to 18.4 mS against the input stage's floor of 18 mS in the analog configuration. Each finger end now has two poly contacts, the rfin and s3 bands also run on Metal5, the Rs heads have a larger plate, and the gate buses are narrow and run at the outer edges of each row. doc/resistance.md lists every path within budget, and g1 carries 34.6 fF.
