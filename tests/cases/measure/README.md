# Measurement test cases

Each folder holds a small ngspice deck and the table that ngspice 45 wrote from it with `ngspice -b` in that folder. The tables are kept exactly as ngspice wrote them, so the readers in `lna_measure` are tested against the real wrdata format. A folder can serve as `SIGNOFF_DIR` for the matching post script.

| Folder | Deck | Table | Known answer |
|---|---|---|---|
| sparam_pad | sparam.cir | sparam.txt, sparam_low.txt | balanced 6.02 dB pad (300, 37.5 + 37.5, 300 ohm) with 0.1 pF across the input, so Sdd21 = 0.5 · 2/(2 + jωC·100 ohm) and Sdd11 = -y/(2 + y); then a 12.04 dB pad (166.7, 93.75 + 93.75, 166.7 ohm) with the same capacitor for the low-gain table. Common mode sees 18.75 ohm in series between 25 ohm ports, so K is exactly 1 |
| noise_match | noise.cir | noise.txt | matched 100 ohm source at 290 K into a noiseless load, F = 1 |
| noise_pad | noise.cir | noise.txt | the same source through a 6.02 dB pad at 290 K, F = 4 |
| selftest_step | selftest.cir | selftest.txt | det at 300 mV before the level edge and 345 mV before done, rise 45 mV with SIGNOFF_VDD = 1.2 |

The noise decks run the circuit at 27 C and give their resistors `dtemp=-10.15`, which puts them at 290 K. Note that an instance `temp=16.85` on a resistor gave noise at 317 K rather than 290 K in ngspice 45, whatever `.temp` said, so the decks use `dtemp` instead. The load is made noiseless with `noisy=0`.
