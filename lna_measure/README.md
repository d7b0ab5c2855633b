# lna_measure

This package turns the tables that our ngspice benches write into the figures that the sign-off rows judge. The post scripts in `benches/` call it after each run of their deck. They read the table from `$SIGNOFF_DIR`, print one `name = number` line per figure and exit with 1 and a message on stderr when anything is missing or garbled.

## What the decks must write

Every table is written by `wrdata` with `set wr_singlescale` and `set wr_vecnames`, into the run folder under the name below. The header line must read exactly as given (case does not matter), every row must hold that many numbers, and the scale (first column) must rise strictly. A nan or inf anywhere fails.

| Bench | File | wrdata vectors | Header |
|---|---|---|---|
| sparam | sparam.txt, and sparam_low.txt with gain_step high | `S_1_1 S_1_2 ... S_4_4`, all sixteen in row order | `frequency` then each name twice (real, imaginary), 33 columns |
| noise | noise.txt | `inoise_spectrum onoise_spectrum` (after `setplot noise1`) | `frequency inoise_spectrum onoise_spectrum` |
| selftest | selftest.txt | `v(det) v(level) v(done)` | `time v(det) v(level) v(done)`, with `det` also taken for `v(det)` |

The sparam deck puts its ports in the order 1 rfin_p, 2 rfin_n, 3 rfout_p, 4 rfout_n, each a vsource with `portnum` and `z0=50`. The sweep must reach from 0.1 to 20 GHz.

The noise deck drives the LNA from one independent source through 100 ohm in total (for example 50 ohm in each leg), and those resistors must be the only noise of the source and sit at 290 K. The load must be noiseless (`noisy=0`). The sweep must include 5.2 GHz. In ngspice 45 an instance `temp=X` on a resistor gives noise at X plus TNOM (27 C) in kelvin, whatever `.temp` says, so `temp=16.85` gives 317 K. The noise bench therefore sets `temp=-10.15`, which is 290 K at every corner. `dtemp=-10.15` also gives 290 K, but only at a circuit temperature of 27 C. The test decks in `tests/cases/measure` show both points.

The selftest run must start with level low, raise it through half the supply once and raise done after that. The supply is read from `SIGNOFF_VDD`.

## Figures

| Figure | Bench | How it is taken |
|---|---|---|
| s21_db | sparam | differential S21 at 5.2 GHz, \|S21\| interpolated linearly between points |
| s11_max_db | sparam | largest differential S11 from 5.0 to 5.4 GHz, the band edges interpolated |
| k_min | sparam | least differential-mode Rollett K over the points from 0.1 to 20 GHz |
| delta_max | sparam | largest differential-mode \|delta\| over the same points |
| s22_max_db | sparam | largest differential S22 from 5.0 to 5.4 GHz, as s11_max_db |
| k_cm_min, delta_cm_max | sparam | K and \|delta\| of the common-mode two-port (25 ohm), 0.1 to 20 GHz |
| s21_low_db, s11_low_max_db, k_low_min, delta_low_max | sparam | the same figures from sparam_low.txt |
| step_db | sparam | s21_db less s21_low_db |
| nf_db | noise | 10 log F at 5.2 GHz with F = inoise² / (4 k 290 K · 100 ohm), F interpolated linearly |
| det_rise_mv | selftest | mean det over the last quarter of the high window minus that of the low window |
| det_slope_mv_per_db | selftest | det_rise_mv over the 10 dB tone step |

The mixed-mode conversion uses scikit-rf's `se2gmm` with pairs (1, 2) and (3, 4) and a 100 ohm differential reference. The low window runs from the start of the run to the level edge, and the high window from the level edge to the done edge (or the end of the run if done never rises), both edges taken at half the supply. The means are weighted by time, because ngspice steps are uneven. A falling detector gives a negative rise.

The make target gain-step also takes the output 1 dB compression point from a sweep of input power (`lna_measure.compression`). The gain of the first point is the small-signal gain, and the first two points must agree within 0.1 dB. The output power where the gain has fallen 1 dB below it is interpolated linearly in gain against input power.

A figure fails rather than being guessed when the data do not cover its frequency or band, when level never rises, when done is already high at the level edge, or when the result is not finite.
