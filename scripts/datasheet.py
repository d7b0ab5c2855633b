#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from doc/datasheet.template.md."""

import csv
import importlib.util
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from records import ROOT, provenance, simulate  # noqa: E402

sys.path.insert(0, str(ROOT))

from lna_measure import compression, linearity, noise, sparam  # noqa: E402
from lna_measure.table import MeasureError, read_table  # noqa: E402

CONFIG = "signoff/bogfern_lna.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
MISMATCH_CORNERS = ["tt", "ss_hot", "ff_cold"]
OFFSET_SAMPLES = 64
OUT = ROOT / "build" / "records" / "datasheet"
DOC = ROOT / "doc"
TEMPLATE = DOC / "datasheet.template.md"
TEMPLATE_LINE = "Template of doc/datasheet.md."
COLORS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}

BAND = (5.0e9, 5.4e9)
SPARAM_PLOT = (1e9, 12e9)
WINDOWS_NS = ((190, 228), (350, 388))
TWO_TONE_DBM = [float(level) for level in range(-40, -9, 2)]

# self-test cases: the corners, then the bias extremes that the specification also judges
MARGIN_CASES = [
    ("tt", "tt", {}),
    ("ss_hot", "ss_hot", {}),
    ("ss_cold", "ss_cold", {}),
    ("ff_cold", "ff_cold", {}),
    ("ss_hot, ibias 110 uA", "ss_hot", {"ibias": 110e-6}),
    ("ff_cold, ibias 90 uA", "ff_cold", {"ibias": 90e-6}),
]

# the source paper, section III, Table 2 (its own simulation)
PAPER = {"process": "0.18 um CMOS", "supply": "1.8", "s21": "17.4", "nf": "2.7",
         "s11": "-13.9", "power": "5.2"}


class Runs:
    """Figures of one `signoff sim` call; a run that printed none is reported as failed."""

    def __init__(self, out, benches, corners, *options):
        self.folder = OUT / out / "spec"
        self.figures, self.netlist = simulate(CONFIG, benches, corners, f"datasheet/{out}", *options)
        # mismatch runs leave no folder of the nominal run
        if "--samples" in options and options[options.index("--samples") + 1] != "0":
            return
        for bench in benches:
            for corner in corners:
                if (bench, corner, ()) not in self.figures and not self.run_folder(bench, corner).is_dir():
                    sys.exit(f"datasheet.py: no figure and no run folder for {bench} at {corner} in "
                             f"{self.folder}, so the output of signoff sim was not understood")

    def run_folder(self, bench, corner):
        return self.folder / bench / corner

    def ran(self, bench, corner, **point):
        return (bench, corner, key(point)) in self.figures

    def get(self, bench, corner, name, **point):
        figures = self.figures.get((bench, corner, key(point)))
        if figures is None:
            return None
        if name not in figures:
            sys.exit(f"datasheet.py: {bench} at {corner} {point} ran but printed no {name}")
        return figures[name]


def key(point):
    return tuple(sorted((name, float(value)) for name, value in point.items()))


def number(value, digits):
    return "failed" if value is None else f"{value:.{digits}f}"


# specification

def load_config():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    specs = {spec["name"]: spec for spec in limits["spec"] + config.get("spec", [])}
    return specs, limits["corner"]


def limit_text(specs, names):
    parts = []
    for name in names:
        spec = specs[name]
        low, high = spec.get("min"), spec.get("max")
        if low is not None and high is not None:
            text = f"{low:g} to {high:g}"
        elif low is not None:
            text = f"at least {low:g}"
        else:
            text = f"at most {high:g}"
        if spec.get("corners") == ["tt"]:
            text += " at tt"
        if spec.get("stretch"):
            text += " (stretch)"
        parts.append(text)
    return ", ".join(parts)


def corner_table(corners):
    rows = []
    for corner in corners:
        passives = corner.get("res", "typical")
        rows.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} "
                    f"| {passives} | {corner['params']['ibias'] * 1e6:g} |")
    return ["| Corner | MOS | vdd (V) | Temperature (C) | rppd and cap_cmim | ibias (uA) |",
            "|---|---|---|---|---|---|", *rows]


# table of figures

def figure_rows(specs, extracted, typical, schematic):
    """(label, limit, {corner: (model, schematic, extracted)}) for every row."""
    rows = []

    def add(label, limit, model=None, netlist=None, digits=2, corners=CORNERS, source=None):
        def join(runs, bench, corner, names):
            places = digits if isinstance(digits, tuple) else (digits,) * len(names)
            return ", ".join(number(runs.get(bench, corner, name), place)
                             for name, place in zip(names, places))

        cells = {}
        for corner in CORNERS:
            if corner not in corners:
                cells[corner] = ("", "", "")
                continue
            model_text = "" if model is None else join(extracted, "model", corner, model)
            sch_text, ext_text = "", ""
            if netlist is not None:
                bench, names = netlist
                ext_text = join(source or extracted, bench, corner, names)
                if bench in ("sparam", "noise"):
                    sch_text = join(schematic, bench, corner, names)
            cells[corner] = (model_text, sch_text, ext_text)
        rows.append((label, limit, cells))

    add("S21 at 5.2 GHz (dB)", limit_text(specs, ["s21"]), ["s21_model_db"], ("sparam", ["s21_db"]))
    add("NF at 5.2 GHz, source at 290 K (dB)", limit_text(specs, ["nf", "nf_typical"]),
        ["nf_model_db"], ("noise", ["nf_db"]))
    add("Worst S11, 5.0 to 5.4 GHz (dB)", limit_text(specs, ["s11"]), None,
        ("sparam", ["s11_max_db"]), 1)
    add("Least K, 0.1 to 20 GHz", limit_text(specs, ["stability_k"]), None, ("sparam", ["k_min"]), 0)
    add("Largest \\|delta\\|, 0.1 to 20 GHz", limit_text(specs, ["stability_delta"]), None,
        ("sparam", ["delta_max"]), 3)
    add("Worst S22, 5.0 to 5.4 GHz (dB)", "not a row", None, ("sparam", ["s22_max_db"]), 1)
    add("Supply power, test mode off (mW)", limit_text(specs, ["power"]), None, ("power", ["p_mw"]),
        corners=["tt"], source=typical)
    add("Whole-macro transient gain, -30 dBm (dB)", limit_text(specs, ["function"]), None,
        ("macro", ["gain_db"]))
    add("Start-up settling after the ramp (us)", limit_text(specs, ["startup"]), None,
        ("startup", ["settle_us"]))
    add("Detector rise, -25 to -15 dBm (mV)", limit_text(specs, ["loopback_rise"]), None,
        ("selftest", ["det_rise_mv"]), 0)
    add("Self-test pass, done", "1, 1", None, ("selftest", ["pass", "done"]), 0)
    add("Self-test pass, done, input unbiased", "0, 1", None, ("selftest_unbiased", ["pass", "done"]), 0)
    add("S21 step with gain_step high (dB)", limit_text(specs, ["gain_step_drop"]), None,
        ("sparam", ["step_db"]))
    add("Worst S11 with gain_step high (dB)", limit_text(specs, ["gain_step_s11"]), None,
        ("sparam", ["s11_low_max_db"]), 1)
    add("Least K, largest \\|delta\\|, gain_step high", limit_text(specs, ["gain_step_k", "gain_step_delta"]),
        None, ("sparam", ["k_low_min", "delta_low_max"]), (0, 3))
    add("Model S21 error against the extracted core (dB)", limit_text(specs, ["model_agreement"]), ["s21_error_db"])
    add("Model output 1 dB point (dBm)", "not a row", ["p1db_out_model_dbm"], digits=1)
    add("Model IIP3 (dBm)", limit_text(specs, ["iip3"]), ["iip3_dbm"], digits=1)
    return rows


def figure_table(rows):
    head = "| Row | Limit | " + " | ".join(f"{corner} model | {corner} sch. | {corner} ext."
                                           for corner in CORNERS) + " |"
    lines = [head, "|" + "---|" * (2 + 3 * len(CORNERS))]
    for label, limit, cells in rows:
        lines.append(f"| {label} | {limit} | "
                     + " | ".join(" | ".join(cells[corner]) for corner in CORNERS) + " |")
    return lines


# plots

def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path


def band(axis):
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9", zorder=0)
    axis.grid(True, color="0.85", linewidth=0.6)


def plot_sparam(extracted):
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 7.4), sharex=True)
    failed = []
    for corner in CORNERS:
        if not extracted.ran("sparam", corner):
            failed.append(corner)
            axes[0].plot([], [], color=COLORS[corner], label=f"{corner} (failed)")
            continue
        folder = extracted.run_folder("sparam", corner)
        network = sparam.differential(sparam.read_sparam(folder / "sparam.txt"))
        inside = (network.f >= SPARAM_PLOT[0]) & (network.f <= SPARAM_PLOT[1])
        frequency = network.f[inside] / 1e9
        for axis, (row, column) in zip(axes, ((1, 0), (0, 0), (1, 1))):
            axis.plot(frequency, network.s_db[inside, row, column], color=COLORS[corner], label=corner)
        if corner == "tt":
            low = sparam.differential(sparam.read_sparam(folder / "sparam_low.txt"))
            axes[0].plot(frequency, low.s_db[inside, 1, 0], color=COLORS[corner], linestyle="--",
                         label="tt, gain_step high")
    for axis, name in zip(axes, ("S21 (dB)", "S11 (dB)", "S22 (dB)")):
        band(axis)
        axis.set_ylabel(name)
    axes[0].legend(fontsize=8, ncol=2)
    axes[1].set_ylim(top=0)
    axes[2].set_ylim(top=0)
    axes[2].set_xlabel("Frequency (GHz)")
    axes[2].set_xlim(SPARAM_PLOT[0] / 1e9, SPARAM_PLOT[1] / 1e9)
    figure.suptitle("Differential S-parameters, extracted core")
    figure.tight_layout()
    save(figure, "datasheet_sparam.png")
    return failed


def s21_peaks(extracted):
    peaks = {}
    for corner in CORNERS:
        if extracted.ran("sparam", corner):
            network = sparam.differential(
                sparam.read_sparam(extracted.run_folder("sparam", corner) / "sparam.txt"))
            peaks[corner] = network.f[np.argmax(np.abs(network.s[:, 1, 0]))] / 1e9
    return peaks


def s11_at(runs, corner):
    if not runs.ran("sparam", corner):
        return None
    network = sparam.differential(sparam.read_sparam(runs.run_folder("sparam", corner) / "sparam.txt"))
    return sparam.to_db(np.interp(5.2e9, network.f, np.abs(network.s[:, 0, 0])))


def plot_nf(extracted, limit):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    failed = []
    least = {}
    for corner in CORNERS:
        if not extracted.ran("noise_sweep", corner):
            failed.append(corner)
            axis.plot([], [], color=COLORS[corner], label=f"{corner} (failed)")
            continue
        frequency, inoise, _ = noise.read_noise(
            extracted.run_folder("noise_sweep", corner) / "noise_sweep.txt")
        nf = 10 * np.log10(noise.noise_factor(inoise))
        axis.plot(frequency / 1e9, nf, color=COLORS[corner], label=corner)
        least[corner] = (float(np.min(nf)), float(frequency[np.argmin(nf)] / 1e9))
    axis.axhline(limit, color="0.3", linestyle=":", label=f"limit, {limit:g} dB")
    band(axis)
    axis.set_xlim(3, 8)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_title("Noise figure, 100 ohm source at 290 K, extracted core")
    axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "datasheet_nf.png")
    return failed, least


def plot_selftest(typical, vdd):
    if not typical.ran("selftest_trace", "tt"):
        failed_plot("datasheet_selftest.png", "self-test transient at tt failed")
        return False
    time, det, rep, level, passed, done = read_table(
        typical.run_folder("selftest_trace", "tt") / "selftest_trace.txt",
        ["time", "det", "rep", "v(level)", "v(pass)", "v(done)"])
    time = time * 1e9
    figure, (analog, logic) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True,
                                           gridspec_kw={"height_ratios": [2.2, 1]})
    analog.plot(time, det, color="tab:blue", linewidth=0.8, label="det")
    analog.plot(time, rep, color="tab:orange", linewidth=0.8, label="rep (threshold reference)")
    for axis in (analog, logic):
        for start, stop in WINDOWS_NS:
            axis.axvspan(start, stop, color="0.88", zorder=0)
    analog.text(np.mean(WINDOWS_NS[0]), 0.02, "low sample", ha="center", fontsize=8,
                transform=analog.get_xaxis_transform())
    analog.text(np.mean(WINDOWS_NS[1]), 0.02, "high sample", ha="center", fontsize=8,
                transform=analog.get_xaxis_transform())
    analog.set_ylabel("Voltage (V)")
    analog.set_title("Self-test at tt, extracted core, tone -25 then -15 dBm")
    analog.legend(fontsize=8, loc="upper left")
    analog.grid(True, color="0.85", linewidth=0.6)
    for offset, (name, trace) in enumerate((("done", done), ("pass", passed), ("level", level))):
        logic.plot(time, 1.5 * offset + (trace > vdd / 2), color="k", linewidth=0.9)
        logic.text(-4, 1.5 * offset + 0.5, name, ha="right", va="center", fontsize=9)
    logic.set_yticks([])
    logic.set_ylim(-0.3, 4.3)
    logic.set_xlim(0, time[-1])
    logic.set_xlabel("Time (ns)")
    figure.tight_layout()
    save(figure, "datasheet_selftest.png")
    return True


def failed_plot(name, text):
    figure, axis = plt.subplots(figsize=(4, 1.2))
    axis.axis("off")
    axis.text(0.5, 0.5, text, ha="center", va="center")
    save(figure, name)


# model sweeps

def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_sweeps(extracted):
    """One-tone and two-tone sweeps of the model card that the model bench fitted at tt."""
    if not extracted.ran("model", "tt"):
        return None
    card_path = extracted.run_folder("model", "tt") / "lna_model.txt"
    if not card_path.exists():
        sys.exit(f"datasheet.py: {card_path} is missing")
    card = card_path.read_text().strip()
    bench = model_bench()
    folder = OUT / "linearity"
    folder.mkdir(parents=True, exist_ok=True)

    try:
        copies = [(f"s{index}", [(bench.FREQUENCY, linearity.source_amplitude(level))])
                  for index, level in enumerate(bench.SWEEP_DBM)]
        window = (0.0, 26 / bench.FREQUENCY)
        time, outputs = bench.model_tran(folder, card, "one_tone", copies, window[1], "1p")
        one_tone = [linearity.dbm(linearity.tone_amplitude(time, outputs[f"out_{name}"],
                                                           bench.FREQUENCY, *window))
                    for name, _ in copies]

        low, high = bench.TONES
        copies = [(f"t{index}", [(tone, linearity.source_amplitude(level)) for tone in bench.TONES])
                  for index, level in enumerate(TWO_TONE_DBM)]
        time, outputs = bench.model_tran(folder, card, "two_tone", copies, bench.TONE_WINDOW[1], "1p")
    except bench.SimulationError as error:
        return {"error": str(error)}
    fundamental = [linearity.dbm(linearity.tone_amplitude(time, outputs[f"out_{name}"], low,
                                                          *bench.TONE_WINDOW)) for name, _ in copies]
    third = [linearity.dbm(linearity.tone_amplitude(time, outputs[f"out_{name}"], 2 * low - high,
                                                    *bench.TONE_WINDOW)) for name, _ in copies]
    sweeps = {"one_tone": one_tone, "fundamental": fundamental, "third": third,
              "sweep_dbm": bench.SWEEP_DBM, "tones": bench.TONES, "frequency": bench.FREQUENCY,
              "folder": folder}
    try:
        sweeps["p1db_out"] = compression.output_p1db_dbm(bench.SWEEP_DBM, one_tone)
    except MeasureError as error:
        sweeps["p1db_error"] = str(error)
    try:
        sweeps["iip3"] = linearity.iip3_dbm(TWO_TONE_DBM[0], fundamental[0], third[0])
    except MeasureError as error:
        sweeps["iip3_error"] = str(error)
    return sweeps


def plot_linearity(sweeps):
    if sweeps is None or "error" in sweeps:
        failed_plot("datasheet_linearity.png", "model runs at tt failed")
        return
    figure, (tones, single) = plt.subplots(1, 2, figsize=(8.6, 4.0))
    low, high = sweeps["tones"]
    gain = sweeps["fundamental"][0] - TWO_TONE_DBM[0]
    tones.plot(TWO_TONE_DBM, sweeps["fundamental"], "o", color="tab:blue", markersize=3,
               label=f"fundamental, {low / 1e9:.2f} GHz")
    tones.plot(TWO_TONE_DBM, sweeps["third"], "s", color="tab:red", markersize=3,
               label=f"third-order product, {(2 * low - high) / 1e9:.2f} GHz")
    if "iip3" in sweeps:
        iip3 = sweeps["iip3"]
        line = np.array([TWO_TONE_DBM[0], iip3 + 4])
        tones.plot(line, line + gain, color="tab:blue", linewidth=0.8)
        tones.plot(line, 3 * line - 2 * iip3 + gain, color="tab:red", linewidth=0.8)
        tones.plot([iip3], [iip3 + gain], "kx")
        tones.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, iip3 + gain), textcoords="offset points",
                       xytext=(-90, 6), fontsize=8)
    tones.set_xlabel("Input power per tone (dBm)")
    tones.set_ylabel("Output power (dBm)")
    tones.set_title("Two tones", fontsize=10)
    tones.legend(fontsize=7, loc="lower right")
    tones.grid(True, color="0.85", linewidth=0.6)

    sweep = np.array(sweeps["sweep_dbm"])
    pout = np.array(sweeps["one_tone"])
    single.plot(sweep, pout, color="tab:blue", label="output power")
    single.plot(sweep, sweep + pout[0] - sweep[0], color="0.5", linestyle=":", label="small-signal gain")
    if "p1db_out" in sweeps:
        p1db_in = sweeps["p1db_out"] - (pout[0] - sweep[0] - 1)
        single.plot([p1db_in], [sweeps["p1db_out"]], "kx")
        single.annotate(f"1 dB point: in {p1db_in:.1f}, out {sweeps['p1db_out']:.1f} dBm",
                        (p1db_in, sweeps["p1db_out"]), textcoords="offset points", xytext=(8, -14),
                        fontsize=8)
    single.set_xlabel("Input power (dBm)")
    single.set_ylabel("Output power (dBm)")
    single.set_title(f"One tone, {sweeps['frequency'] / 1e9:.1f} GHz", fontsize=10)
    single.legend(fontsize=7, loc="lower right")
    single.grid(True, color="0.85", linewidth=0.6)
    figure.suptitle("Verilog-A model at tt, parameters fitted to the extracted core", fontsize=11)
    figure.tight_layout()
    save(figure, "datasheet_linearity.png")


# offset sigma, as the sign-off judges it

def offset_sigmas(offset):
    path = offset.folder / "values.csv"
    if not path.exists():
        sys.exit(f"datasheet.py: {path} is missing")
    sigmas = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if not record["row"].startswith("selftest_offset"):
                continue
            match = re.fullmatch(r"(\w+)((?: \w+=\S+)*), sigma of (\d+) samples", record["where"])
            if not match:
                sys.exit(f"datasheet.py: {path}: cannot read where '{record['where']}'")
            point = {name: value for name, value in
                     (item.split("=") for item in match.group(2).split())}
            sigmas[(match.group(1), key(point))] = float(record["value"]) if record["value"] else None
    return sigmas


def selftest_block(specs, extracted, sigmas):
    margin_limit = specs["selftest_low_margin"]["min"]
    bound = specs["selftest_offset"]["max"]
    rows = []
    for label, corner, point in MARGIN_CASES:
        threshold = extracted.get("offset", corner, "trip_mv") if not point else None
        sigma = sigmas.get((corner, key(point)))
        low = extracted.get("selftest", corner, "low_margin_mv", **point)
        high = extracted.get("selftest", corner, "high_margin_mv", **point)
        passed = extracted.get("selftest", corner, "pass", **point)

        def in_sigmas(margin):
            return "" if sigma is None or margin is None else f"{margin / sigma:.1f}"

        sigma_text = "not run" if corner not in MISMATCH_CORNERS else number(sigma, 2)
        rows.append(f"| {label} | {'' if point else number(threshold, 1)} | {sigma_text} "
                    f"| {number(low, 1)} | {in_sigmas(low)} | {number(high, 1)} | {in_sigmas(high)} "
                    f"| {number(passed, 0)} |")
    return [
        f"The selftest bench on the extracted core takes the low margin as rep less det and the "
        f"high margin as det less rep, each averaged over the last 38 ns before the sample. Each "
        f"must be at least {margin_limit:g} mV, which is {margin_limit / bound:g} times the bound of "
        f"{bound:g} mV on the trip sigma. The threshold is the "
        f"rise of det over its no-tone level at which the comparator trips (trip_mv of the offset "
        f"bench, nominal devices). The sigma is that of the same trip over {OFFSET_SAMPLES} mismatch "
        f"samples (`signoff sim {CONFIG} offset --samples {OFFSET_SAMPLES}`), as the sign-off judges "
        f"it. The offset bench holds only lna_bias, from its schematic, and lna_detector and "
        f"lna_comparator, from their merged extractions. The mismatch draws follow the order of "
        f"the devices in the netlists, so a sample set from another commit's netlists differs. "
        f"All of these come from the runs named under the table of figures.",
        "",
        "| Case | Threshold (mV) | Trip sigma (mV) | Low margin (mV) | Low margin (sigma) "
        "| High margin (mV) | High margin (sigma) | Pass |",
        "|---|---|---|---|---|---|---|---|",
        *rows,
    ]


# generated blocks of the page

def quote(text):
    return f'"{text}"'


def cc_sweep_block():
    path = DOC / "cc_sweep.md"
    text = path.read_text()
    design = re.search(r"^\| \*\*schematic, ([\d.]+) um, design\*\* \| \*\*([\d.]+)\*\* \| \*\*([\d.]+)\*\* "
                       r"\| \*\*([-\d.]+)\*\* \| \*\*([-\d.]+)\*\* \| \*\*([\d.]+)\*\* \| \*\*([\d.]+)\*\* \|$",
                       text, re.MULTILINE)
    negative = re.search(r"is negative below Cc/Cgs = ([\d.]+)", text)
    run = re.search(r"Runs of ngspice on commit (\w+)", text)
    if not (design and negative and run):
        sys.exit(f"datasheet.py: {path} no longer reads as expected (design row, crossing or run)")
    plate, cc, ratio, a_sim, a_equation, gm_sim, gm_equation = design.groups()
    return (f"At the design point (Cc plates of {plate} um, {cc} fF) Cc/Cgs is {ratio}, and the "
            f"simulated A is {a_sim} against {a_equation} from the equation, with Gm,eff {gm_sim} mS "
            f"against {gm_equation} mS. The curves part because the far end of Cgs is M1's own "
            f"source, which swings against the opposite pin, so the simulated A stays below the "
            f"equation everywhere and turns negative below Cc/Cgs = {negative.group(1)}. These figures "
            f"are from the schematic of lna_input at tt, in the runs of `make cc-sweep` on commit "
            f"{run.group(1)} that doc/cc_sweep.md names.")


def comparison_block(extracted, typical, schematic):
    def ours(runs, bench, name, digits):
        return number(runs.get(bench, "tt", name), digits)

    s11_ext, s11_sch = s11_at(extracted, "tt"), s11_at(schematic, "tt")
    rows = [
        ("Process", PAPER["process"], "IHP SG13G2, sg13_lv MOS", "IHP SG13G2, sg13_lv MOS",
         "Verilog-A"),
        ("Supply (V)", PAPER["supply"], "1.2", "1.2", ""),
        ("Gain, S21 at 5.2 GHz (dB)", PAPER["s21"], ours(extracted, "sparam", "s21_db", 2),
         ours(schematic, "sparam", "s21_db", 2), ours(extracted, "model", "s21_model_db", 2)),
        ("NF at 5.2 GHz (dB)", PAPER["nf"], ours(extracted, "noise", "nf_db", 2),
         ours(schematic, "noise", "nf_db", 2), ours(extracted, "model", "nf_model_db", 2)),
        ("S11 at 5.2 GHz (dB)", PAPER["s11"], number(s11_ext, 1), number(s11_sch, 1),
         ours(extracted, "model", "s11_model_db", 1)),
        ("Supply power (mW)", PAPER["power"], ours(typical, "power", "p_mw", 2), "", ""),
    ]
    return ["| Figure | Paper | Ours, extracted core | Ours, schematic | Ours, model |",
            "|---|---|---|---|---|",
            *[f"| {' | '.join(row)} |" for row in rows]]


def gain_step_block(extracted):
    steps = [extracted.get("sparam", corner, "step_db") for corner in CORNERS]
    s11 = [extracted.get("sparam", corner, "s11_low_max_db") for corner in CORNERS]
    k = [extracted.get("sparam", corner, "k_low_min") for corner in CORNERS]
    if None in steps + s11 + k:
        return ("The sparam run failed at " + ", ".join(corner for corner, value in zip(CORNERS, steps)
                                                        if value is None) + ", see the table.")
    return (f"On the extracted core the step is {min(steps):.2f} to {max(steps):.2f} dB over the four "
            f"corners, the worst S11 from 5.0 to 5.4 GHz in low gain is {max(s11):.1f} dB and the "
            f"least K is {min(k):.0f} (sparam bench of the run above).")


def failure_note(failed, what):
    if not failed:
        return ""
    return f" The {what} run failed at {', '.join(failed)}, so its curves are missing."


def fill(template, blocks):
    out = []
    used = set()
    for line in template.splitlines():
        if line.startswith(TEMPLATE_LINE):
            out.append("Generated from doc/datasheet.template.md by scripts/datasheet.py "
                       "(`make datasheet`). Do not edit by hand.")
            used.add("template")
            continue
        marker = re.fullmatch(r"@(\w+)@", line.strip())
        if marker:
            name = marker.group(1)
            if name not in blocks:
                sys.exit(f"datasheet.py: {TEMPLATE} has the unknown marker @{name}@")
            block = blocks[name]
            out += block if isinstance(block, list) else [block]
            used.add(name)
            continue
        if "@" in line and re.search(r"@\w+@", line):
            sys.exit(f"datasheet.py: {TEMPLATE}: a marker must stand on its own line: {line}")
        out.append(line)
    missing = (set(blocks) | {"template"}) - used
    if missing:
        sys.exit(f"datasheet.py: {TEMPLATE} lacks " + ", ".join(sorted(missing)))
    return "\n".join(out) + "\n"


def main():
    if not TEMPLATE.exists():
        sys.exit(f"datasheet.py: {TEMPLATE} is missing")
    specs, corners = load_config()
    vdd = {corner["name"]: corner["vdd"] for corner in corners}

    # runs
    extracted = Runs("extracted", ["sparam", "noise", "noise_sweep", "startup", "macro", "selftest",
                                   "selftest_unbiased", "model", "offset"], CORNERS, "--samples", "0")
    typical = Runs("typical", ["power", "selftest_trace"], ["tt"], "--samples", "0")
    schematic = Runs("schematic", ["sparam", "noise"], CORNERS, "--schematic", "--samples", "0")
    offset = Runs("offset", ["offset"], MISMATCH_CORNERS, "--samples", str(OFFSET_SAMPLES))
    sigmas = offset_sigmas(offset)

    # plots
    sparam_failed = plot_sparam(extracted)
    nf_failed, nf_least = plot_nf(extracted, specs["nf"]["max"])
    selftest_plotted = plot_selftest(typical, vdd["tt"])
    sweeps = model_sweeps(extracted)
    plot_linearity(sweeps)

    # page
    run_line = provenance(
        f'{quote(extracted.netlist)} for the extracted core, {quote(typical.netlist)} for the power '
        f'and the self-test trace at tt, {quote(schematic.netlist)} for the schematic '
        f'(`--schematic`) and {quote(offset.netlist)} for the {OFFSET_SAMPLES} offset samples',
        ", all made by `make datasheet` into build/records/datasheet")
    columns = ("In each corner the ext. column simulates lna_core from its extraction with merged "
               "fingers and the series resistance of its RF paths, and the loopback, detector, "
               "comparator and lna_ctrl from their merged extractions. The sch. column simulates "
               "all five from their schematics (spice/lna_core.spice and the xschem netlists). The "
               "model column simulates model/lna.va with the parameters that the model bench fitted "
               "at that corner to the extracted core. The sequencer is simulated from its RTL in "
               "Icarus in every column. The quote for the extracted core lists lna_bias because "
               "the offset bench holds that block on its own, while the other benches use the bias "
               "inside the extracted core. A blank cell was not run, and \"failed\" marks a run "
               "that gave no figure.")
    peaks = s21_peaks(extracted)
    peak_text = ("" if not peaks else
                 f" On the extracted core S21 peaks at {peaks.get('tt', float('nan')):.2f} GHz at tt "
                 f"and between {min(peaks.values()):.2f} and {max(peaks.values()):.2f} GHz over the "
                 f"corners that ran.")
    nf_text = ("" if not nf_least else
               " The least NF over 3 to 8 GHz is " + ", ".join(
                   f"{value:.2f} dB at {frequency:.1f} GHz ({corner})"
                   for corner, (value, frequency) in nf_least.items()) + ".")

    if sweeps is None or "error" in sweeps:
        linearity_text = ("The model runs at tt failed"
                          + ("" if sweeps is None else f" ({sweeps['error']})") + ", so there is no plot.")
    else:
        iip3 = (f"{sweeps['iip3']:.1f} dBm" if "iip3" in sweeps else f"not found ({sweeps['iip3_error']})")
        p1db = (f"{sweeps['p1db_out']:.1f} dBm" if "p1db_out" in sweeps
                else f"not found ({sweeps['p1db_error']})")
        linearity_text = (
            f"The plot sweeps the model card that the model bench fitted at tt "
            f"({extracted.run_folder('model', 'tt').relative_to(ROOT)}/lna_model.txt), with ngspice "
            f"on the decks that scripts/datasheet.py writes into {sweeps['folder'].relative_to(ROOT)}. Its "
            f"lines, taken at {TWO_TONE_DBM[0]:g} dBm a tone, meet at an IIP3 of {iip3}, and the "
            f"output 1 dB point is {p1db}. The model bench itself reads "
            f"{number(extracted.get('model', 'tt', 'iip3_dbm'), 1)} dBm and "
            f"{number(extracted.get('model', 'tt', 'p1db_out_model_dbm'), 1)} dBm at tt.")

    blocks = {
        "corners": corner_table(corners),
        "figures": [*figure_table(figure_rows(specs, extracted, typical, schematic)), "", run_line,
                    "", columns],
        "sparam_plot": [f"![Differential S21, S11 and S22 of the extracted core](datasheet_sparam.png)",
                        "", "The band from 5.0 to 5.4 GHz is shaded." + peak_text
                        + failure_note(sparam_failed, "sparam")],
        "nf_plot": ["![NF of the extracted core from 3 to 8 GHz](datasheet_nf.png)", "",
                    "The noise_sweep bench runs the noise bench's circuit from 3 to 8 GHz in 51 points, "
                    "in the same run as the table." + nf_text + failure_note(nf_failed, "noise_sweep")],
        "selftest": selftest_block(specs, extracted, sigmas),
        "selftest_plot": ("![Self-test transient at tt](datasheet_selftest.png)" if selftest_plotted
                          else "The selftest_trace run at tt failed, so there is no plot."),
        "linearity": [linearity_text, "", "![Model linearity at tt](datasheet_linearity.png)"],
        "gain_step": gain_step_block(extracted),
        "cc_sweep": cc_sweep_block(),
        "comparison": comparison_block(extracted, typical, schematic),
    }
    (DOC / "datasheet.md").write_text(fill(TEMPLATE.read_text(), blocks))
    for name in ("sparam", "nf", "selftest", "linearity"):
        size = (DOC / f"datasheet_{name}.png").stat().st_size
        print(f"doc/datasheet_{name}.png: {size / 1024:.0f} kB")
    print("doc/datasheet.md written")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"datasheet.py: {error}")
