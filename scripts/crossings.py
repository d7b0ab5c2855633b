#!/usr/bin/env python3
"""Record each block's shortest bench at the crossing corners of the specification's ranges."""

from records import figure, provenance, simulate, write_page

CONFIG = "records/crossings.toml"
CROSSINGS = {
    "ss_cold_bcs": "ss, 1.08 V, -40 C, bcs passives, 90 uA",
    "ff_hot_low": "ff, 1.08 V, 85 C, wcs passives, 110 uA",
    "ss_hot_bcs": "ss, 1.08 V, 85 C, bcs passives, 90 uA",
    "ff_cold_wcs": "ff, 1.32 V, -40 C, wcs passives, 110 uA",
}
BALUN = {"tt": "tt, 1.2 V, 27 C, 100 uA", "ss_hot": "ss, 1.08 V, 85 C, wcs passives, 90 uA"}
SLOW_CLOCK = {"ff_cold": "ff, 1.32 V, -40 C, bcs passives, 110 uA"}
LIMITS = {"s21_db": (12, None), "nf_db": (None, 4.5), "s11_max_db": (None, -8),
          "k_min": (1, None), "delta_max": (None, 1), "settle_us": (None, 2),
          "gain_db": (12, None), "det_rise_mv": (40, None), "pass": (1, None), "done": (1, None)}


def mark(name, value):
    low, high = LIMITS[name]
    missed = (low is not None and value < low) or (high is not None and value > high)
    return f"**{value:.3g}** (missed)" if missed else f"{value:.3g}"


def h_over_t(rise_mv, high_margin_mv):
    # square law: the -15 dBm reading is 10/9 of the rise over the -25 dBm one
    high = rise_mv / 0.9
    return high / (high - high_margin_mv)


def main():
    corners = list(CROSSINGS)
    figures, netlist = simulate(CONFIG, ["sparam", "noise", "startup", "macro", "selftest"],
                                corners, "crossings/corners", "--samples", "0")
    balun, _ = simulate(CONFIG, ["selftest"], list(BALUN), "crossings/balun",
                        "--at", "antenna_ohm=50", "--samples", "0")
    slow, _ = simulate(CONFIG, ["selftest"], list(SLOW_CLOCK), "crossings/slow_clock",
                       "--at", "clk_period=200e-9", "--samples", "0")

    rows = []
    for corner in corners:
        cells = [mark(name, figure(figures, bench, corner, name)) for bench, name in (
            ("sparam", "s21_db"), ("noise", "nf_db"), ("sparam", "s11_max_db"), ("sparam", "k_min"),
            ("sparam", "delta_max"), ("startup", "settle_us"), ("macro", "gain_db"),
            ("selftest", "det_rise_mv"), ("selftest", "pass"))]
        rise = figure(figures, "selftest", corner, "det_rise_mv")
        low = figure(figures, "selftest", corner, "low_margin_mv")
        high = figure(figures, "selftest", corner, "high_margin_mv")
        rows.append(f"| {corner} | {CROSSINGS[corner]} | " + " | ".join(cells)
                    + f" | {low:.1f} | {high:.1f} | {h_over_t(rise, high):.2f} |")

    balun_rows = []
    for corner, words in BALUN.items():
        point = {"antenna_ohm": 50}
        rise = figure(balun, "selftest", corner, "det_rise_mv", **point)
        low = figure(balun, "selftest", corner, "low_margin_mv", **point)
        high = figure(balun, "selftest", corner, "high_margin_mv", **point)
        passed = figure(balun, "selftest", corner, "pass", **point)
        balun_rows.append(f"| {corner} | {words} | {mark('det_rise_mv', rise)} | "
                          f"{mark('pass', passed)} | {low:.1f} | {high:.1f} | "
                          f"{h_over_t(rise, high):.2f} |")

    slow_rows = []
    for corner, words in SLOW_CLOCK.items():
        point = {"clk_period": 200e-9}
        cells = [figure(slow, "selftest", corner, name, **point)
                 for name in ("det_rise_mv", "pass", "low_margin_mv", "high_margin_mv")]
        slow_rows.append(f"| {corner} | {words} | {mark('det_rise_mv', cells[0])} | "
                         f"{mark('pass', cells[1])} | {cells[2]:.1f} | {cells[3]:.1f} |")

    write_page("crossings", "Crossings", "crossings", [
        "The sign-off corners pair slow transistors with wcs passives and fast ones with bcs. "
        "These runs take each block's shortest bench once to the corners that the specification's "
        "ranges also allow: slow and cold with bcs passives, fast and hot at the low supply, and "
        "the passives against the transistors at both ends. The bias current follows the "
        "process as in the sign-off corners. A figure in bold misses the specification's limit.",
        provenance(f'"{netlist}"', ", nominal devices, no mismatch"),
        "H/T is the detector's reading at the -15 dBm step over the threshold, both taken from the "
        "reading with no tone, with the square law giving H as 10/9 of the rise. The window is "
        "4/3 to 20/3.",
        ["| Crossing | Conditions | S21 (dB) | NF (dB) | S11 (dB) | K | \\|delta\\| | Start-up (us) "
         "| Macro gain (dB) | Rise (mV) | Pass | Low margin (mV) | High margin (mV) | H/T |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
         *rows],
        "## Self-test with the balun left on the antenna pins",
        "A tester may leave the board's balun on the antenna pins, which then sees 50 ohm on each "
        "pin instead of an open input.",
        ["| Corner | Conditions | Rise (mV) | Pass | Low margin (mV) | High margin (mV) | H/T |",
         "|---|---|---|---|---|---|---|",
         *balun_rows],
        "## Self-test with clk at 5 MHz",
        "At ff_cold the low decision binds. With clk at 5 MHz every wait is ten times longer, so "
        "the low reading has settled fully before its capture and the low margin is the detector's "
        "settled one.",
        ["| Corner | Conditions | Rise (mV) | Pass | Low margin (mV) | High margin (mV) |",
         "|---|---|---|---|---|---|",
         *slow_rows],
    ])


if __name__ == "__main__":
    main()
