#!/usr/bin/env python3
"""Record S21, NF, S11 and the output 1 dB point in both gain modes at every corner."""

import sys

from records import ROOT, figure, provenance, simulate, write_page

sys.path.insert(0, str(ROOT))

from lna_measure.compression import output_p1db_dbm  # noqa: E402
from lna_measure.table import MeasureError  # noqa: E402

CONFIG = "signoff/bogfern_lna.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
PIN_DBM = list(range(-40, 3, 2))


def main():
    sparam, netlist = simulate(CONFIG, ["sparam"], CORNERS, "gain_step/sparam")
    noise, _ = simulate(CONFIG, ["noise"], CORNERS, "gain_step/noise", "--at", "low_gain=0,1")
    pins = ",".join(str(pin) for pin in PIN_DBM)
    compression, _ = simulate(CONFIG, ["compression"], CORNERS, "gain_step/compression",
                              "--at", "low_gain=0,1", "--at", f"pin_dbm={pins}")

    rows = []
    for corner in CORNERS:
        for low_gain, mode in ((0, "high"), (1, "low")):
            pout = [figure(compression, "compression", corner, "pout_dbm",
                           low_gain=low_gain, pin_dbm=pin) for pin in PIN_DBM]
            try:
                p1db = f"{output_p1db_dbm(PIN_DBM, pout):.1f}"
            except MeasureError as error:
                p1db = f"not found ({error})"
            nf = figure(noise, "noise", corner, "nf_db", low_gain=low_gain)
            if mode == "high":
                s21 = figure(sparam, "sparam", corner, "s21_db")
                s11 = figure(sparam, "sparam", corner, "s11_max_db")
                step = ""
            else:
                s21 = figure(sparam, "sparam", corner, "s21_low_db")
                s11 = figure(sparam, "sparam", corner, "s11_low_max_db")
                step = f"{figure(sparam, 'sparam', corner, 'step_db'):.2f}"
            rows.append(f"| {corner} | {mode} | {s21:.2f} | {step} | {nf:.2f} | {s11:.1f} | {p1db} |")

    write_page("gain_step", "Gain step", "gain-step", [
        "With gain_step high, lna_ctrl switches the pMOS Mst on, which puts the rppd leg Rst1, Rst2 "
        "across the first tank and lowers S21 by the step. The output 1 dB point comes from a "
        "transient sweep of the available input power from "
        f"{PIN_DBM[0]} to {PIN_DBM[-1]} dBm in 2 dB steps (compression bench), with the "
        "fundamental taken as half the peak-to-peak differential output into 100 ohm.",
        provenance(f'"{netlist}"'),
        ["| Corner | Gain | S21 (dB) | Step (dB) | NF (dB) | Worst S11, 5.0 to 5.4 GHz (dB) "
         "| Output 1 dB point (dBm) |",
         "|---|---|---|---|---|---|---|",
         *rows],
    ])


if __name__ == "__main__":
    main()
