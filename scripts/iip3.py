#!/usr/bin/env python3
"""Record the two-tone IIP3 of the extracted core at every corner, beside the model's, and the
output 1 dB point against the output level of the self-test's high step."""

import sys

from records import ROOT, provenance, simulate, write_page

sys.path.insert(0, str(ROOT))

from lna_measure.compression import output_p1db_dbm  # noqa: E402
from lna_measure.table import MeasureError  # noqa: E402

CONFIG = "signoff/bogfern_lna.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
TONE_DBM = [-40, -45]
PIN_DBM = list(range(-40, 3, 2))


def value(figures, bench, corner, name, **point):
    """The figure, or None where the run printed none (a failure, written down as such)."""
    key = (bench, corner, tuple(sorted((item, float(level)) for item, level in point.items())))
    return figures.get(key, {}).get(name)


def shown(number, digits=1):
    return "failed" if number is None else f"{number:.{digits}f}"


def main():
    levels = ",".join(str(level) for level in TONE_DBM)
    two_tone, netlist = simulate(CONFIG, ["two_tone"], CORNERS, "iip3/two_tone",
                                 "--at", f"tone_dbm={levels}")
    model, _ = simulate(CONFIG, ["model"], CORNERS, "iip3/model")
    selftest, _ = simulate(CONFIG, ["selftest"], CORNERS, "iip3/selftest", "--samples", "0")
    pins = ",".join(str(pin) for pin in PIN_DBM)
    compression, _ = simulate(CONFIG, ["compression"], ["tt"], "iip3/compression",
                              "--at", f"pin_dbm={pins}")

    pout = [value(compression, "compression", "tt", "pout_dbm", pin_dbm=pin) for pin in PIN_DBM]
    try:
        if None in pout:
            raise MeasureError("a run of the sweep printed no output power")
        p1db_tt = f"{output_p1db_dbm(PIN_DBM, pout):.1f} dBm"
    except MeasureError as error:
        p1db_tt = f"not found ({error})"

    intercepts, levels_rows, differences = [], [], []
    for corner in CORNERS:
        low, check = (value(two_tone, "two_tone", corner, "iip3_dbm", tone_dbm=level)
                      for level in TONE_DBM)
        if None not in (low, check):
            differences.append(abs(low - check))
        lower, upper = (value(two_tone, "two_tone", corner, name, tone_dbm=TONE_DBM[0])
                        for name in ("iip3_lower_dbm", "iip3_upper_dbm"))
        intercepts.append(
            f"| {corner} | {shown(low)} | {shown(lower)}, {shown(upper)} | {shown(check)} "
            f"| {shown(value(model, 'model', corner, 'iip3_dbm'))} |")
        p1db_model = value(model, "model", corner, "p1db_out_model_dbm")
        high = value(selftest, "selftest", corner, "rfout_high_dbm")
        margin = None if None in (p1db_model, high) else p1db_model - high
        levels_rows.append(f"| {corner} | {shown(high)} | {shown(p1db_model)} | {shown(margin)} |")

    spread = shown(max(differences), 2) if differences else "failed"
    write_page("iip3", "Two-tone IIP3 and compression", "iip3", [
        "Two tones of equal power at 5.15 and 5.25 GHz drive the antenna port from 100 ohm "
        "differential with the 150 fF pads, into the 100 ohm mixer load, on the extracted core "
        "(two_tone bench). Each run lasts 25 ns, and the tones and the third-order products at "
        "5.05 and 5.35 GHz are read over the last 20 ns, which holds a whole number of periods of "
        "each. The intercept is the available power of one tone plus half the distance between "
        "the fundamental and the product at the output, taken from the worse of the two products. "
        f"We run {TONE_DBM[0]} dBm a tone for the figure and {TONE_DBM[1]} dBm as a check that the "
        f"products fall 3 dB a dB, and the two intercepts differ by {spread} dB at most. The "
        "model's intercept comes from its own two-tone runs in the model bench, with its "
        "parameters fitted at the same corner.",
        provenance(f'"{netlist}"'),
        ["| Corner | IIP3, extracted (dBm) | Lower, upper product (dBm) "
         f"| IIP3 at {TONE_DBM[1]} dBm a tone (dBm) | IIP3, model (dBm) |",
         "|---|---|---|---|---|",
         *intercepts],
        "The specification asks for an IIP3 of at least -10 dBm at tt on the model, as a stretch "
        "row. \"failed\" marks a run that printed no figure.",
        "## Self-test high step against the 1 dB point",
        "In the self-test's high step the tester drives -15 dBm into the loopback, and the "
        "detector reads the gain-stage drains. If the LNA compressed there, the rise would be "
        "smaller than the small-signal gain predicts. The table compares the output level in the "
        "last 38 ns of the high wait (selftest bench, half the peak-to-peak into 100 ohm, so "
        "harmonics count) with the model's output 1 dB point at the same corner. "
        f"On the extracted core at tt, the output 1 dB point from a sweep of {PIN_DBM[0]} to "
        f"{PIN_DBM[-1]} dBm (compression bench) is {p1db_tt}.",
        ["| Corner | Output in the high step (dBm) | Output 1 dB point, model (dBm) "
         "| Distance (dB) |",
         "|---|---|---|---|",
         *levels_rows],
    ])


if __name__ == "__main__":
    main()
