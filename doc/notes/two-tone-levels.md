# Two-tone levels that were too high

The first model bench ran its two tones at -30 and -25 dBm a tone and stopped at ss_cold, because the two intercepts (-12.8 and -12.2 dBm) were further apart than the 0.5 dB it allows. The first run of `make iip3` on the extracted core used -35 and -30 dBm a tone, and at ff_cold the two intercepts were 2.2 dB apart (-10.0 and -12.2 dBm).

Cause: at those levels the products no longer rise 3 dB a dB, because higher-order terms join in, and at ss_cold the model's IIP3 is only 13 dB above the upper level.

Fix: the model bench runs -40 and -35 dBm a tone and still checks that both give the same intercept. `make iip3` runs -40 dBm for the figure and -45 dBm as the check, where the extracted intercepts at tt and ff_cold agreed within 0.06 dB.
