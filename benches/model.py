#!/usr/bin/env python3
"""Parameters of model/lna.va from block benches on the transistors, and the model's own figures."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna_measure import compression, linearity, noise  # noqa: E402
from lna_measure.table import MeasureError, read_table  # noqa: E402

FREQUENCY = 5.2e9
OSDI = ROOT / "build" / "model" / "lna.osdi"

# compression fit level, near the input 1 dB point at tt
FIT_DBM = -20.0
# 26 periods of 5.2 GHz after the tanks have settled
FIT_WINDOW = (7e-9, 12e-9)

# model sweeps
SWEEP_DBM = [float(level) for level in range(-40, 1)]
TONES = (5.15e9, 5.25e9)
TONE_WINDOW = (0.0, 20e-9)
TONE_DBM = (-40.0, -35.0)
# the two levels must give the same intercept this closely
INTERCEPT_SPREAD_DB = 0.5
# a stage that does not compress at the fit level is taken as linear
LINEAR_VSAT = 100.0

FIGURE = re.compile(r"^(\w+) = ([-+\d.e]+)$")


class SimulationError(Exception):
    pass


def run(deck, text, folder):
    path = folder / deck
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / (path.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|fatal", result.stdout + result.stderr,
                                           re.MULTILINE | re.IGNORECASE):
        raise SimulationError(f"{deck} failed, see {path.stem}.log")
    return {match.group(1): float(match.group(2))
            for match in map(FIGURE.match, result.stdout.splitlines()) if match}


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{deck} printed no {', '.join(missing)}")
    return [values[name] for name in names]


# transistors

def top_without_core(folder):
    """lna_top as it is, less its include of the core's schematic, which the header replaces."""
    lines = []
    for line in (ROOT / "spice" / "lna_top.spice").read_text().splitlines():
        if re.match(r"\.include\s+lna_core\.spice", line):
            continue
        lines.append(line.replace(".include lna_inductor.spice",
                                  f".include {ROOT / 'spice' / 'lna_inductor.spice'}"))
    (folder / "lna_top.spice").write_text("\n".join(lines) + "\n")


def transistor_head(title):
    return f"""* bogfern-lna {title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include lna_top.spice

vdd vdd 0 {{vdd}}
vlow logic_lo 0 0
"""


def lna(suffix, rfin_p, rfin_n, rfout_p, rfout_n):
    return f"""iib{suffix} vdd ibias{suffix} {{ibias}}
rib{suffix} vdd ibias{suffix} 1meg noisy=0
cpad{suffix}_p {rfin_p} 0 150f
cpad{suffix}_n {rfin_n} 0 150f
xdut{suffix} {rfin_p} {rfin_n} {rfout_p} {rfout_n} tone{suffix} ibias{suffix} logic_lo logic_lo logic_lo logic_lo logic_lo logic_lo cmp{suffix} level{suffix} pass{suffix} done{suffix} vb_cg{suffix} vdd 0 lna_top
"""


def drive(name, node_p, node_n, ac, noisy=True):
    temp = " temp=-10.15" if noisy else ""
    return f"""v{name} {name} 0 dc 0 ac {ac}
e{name}_p {name}_p 0 {name} 0 0.5
e{name}_n {name}_n 0 {name} 0 -0.5
r{name}_p {name}_p {name}_feed_p 50{temp}
r{name}_n {name}_n {name}_feed_n 50{temp}
c{name}_p {name}_feed_p {node_p} 100p
c{name}_n {name}_feed_n {node_n} 100p
"""


def small_signal(folder):
    """Input and output impedance, gains to and from o1, S21 and NF at 5.2 GHz."""
    text = transistor_head("small-signal block bench at 5.2 GHz") + f"""
* driven at the antenna, mixer load
{drive("antenna", "rfin_p", "rfin_n", 1)}{lna("", "rfin_p", "rfin_n", "rfout_p", "rfout_n")}rload rfout_p rfout_n 100 noisy=0
rdc rfout_p 0 100k noisy=0

* driven at the output, antenna terminated
{drive("mixer", "back_p", "back_n", 1, noisy=False)}{lna("_back", "ant_p", "ant_n", "back_p", "back_n")}rterm ant_p ant_n 100
rdc_back_p back_p 0 100k
rdc_back_n back_n 0 100k

.control
set num_threads=1
ac lin 1 {FREQUENCY} {FREQUENCY}
let vin = v(rfin_p) - v(rfin_n)
let zin = vin/((v(antenna_p) - v(antenna_feed_p))/50)
let vo1 = v(xdut.o1_p) - v(xdut.o1_n)
let vout = v(rfout_p) - v(rfout_n)
let zout = (v(back_p) - v(back_n))/((v(mixer_p) - v(mixer_feed_p))/50)
let zin_re = real(zin)
let zin_im = imag(zin)
let zout_re = real(zout)
let zout_im = imag(zout)
let a1_mag = abs(vo1/vin)
let a2_mag = abs(vout/vo1)
let s21_mag = abs(2*vout)
print zin_re zin_im zout_re zout_im a1_mag a2_mag s21_mag

noise v(rfout_p,rfout_n) vantenna lin 1 {FREQUENCY} {FREQUENCY}
setplot noise1
print inoise_spectrum
.endc
.end
"""
    return need(run("transistors_ac.sp", text, folder),
                ["zin_re", "zin_im", "zout_re", "zout_im", "a1_mag", "a2_mag", "s21_mag",
                 "inoise_spectrum"], "transistors_ac.sp")


def large_signal(folder):
    """Amplitudes at the pins, at o1 and at the output for one tone at FIT_DBM."""
    emf = linearity.source_amplitude(FIT_DBM)
    text = transistor_head(f"one tone at {FIT_DBM:g} dBm") + f"""
vant_p emf_p 0 sin(0 {emf / 2} {FREQUENCY})
vant_n emf_n 0 sin(0 {-emf / 2} {FREQUENCY})
rsrc_p emf_p rfin_p 50
rsrc_n emf_n rfin_n 50
{lna("", "rfin_p", "rfin_n", "rfout_p", "rfout_n")}rload rfout_p rfout_n 100
rdc rfout_p 0 100k

.control
set num_threads=1
save v(rfin_p) v(rfin_n) v(xdut.o1_p) v(xdut.o1_n) v(rfout_p) v(rfout_n)
tran 2p {FIT_WINDOW[1]} 0 2p
let vin = v(rfin_p) - v(rfin_n)
let vo1 = v(xdut.o1_p) - v(xdut.o1_n)
let vout = v(rfout_p) - v(rfout_n)
set wr_singlescale
set wr_vecnames
wrdata large.txt vin vo1 vout
.endc
.end
"""
    run("transistors_tran.sp", text, folder)
    time, vin, vo1, vout = read_table(folder / "large.txt", ["time", "vin", "vo1", "vout"])
    return [linearity.tone_amplitude(time, wave, FREQUENCY, *FIT_WINDOW)
            for wave in (vin, vo1, vout)]


# model

def model_head(title, card):
    return f"""* bogfern-lna model, {title}
.options method=trap reltol=1e-7 abstol=1e-15 vntol=1e-10
{card}
"""


def model_copy(name, emf_lines, noisy=False):
    """Source lines for `name`_src_p/n, then the model into the mixer load."""
    temp = " temp=-10.15" if noisy else ""
    return f"""{emf_lines}r{name}_p {name}_src_p {name}_in_p 50{temp}
r{name}_n {name}_src_n {name}_in_n 50{temp}
n{name} {name}_in_p {name}_in_n {name}_out_p {name}_out_n lna_model
r{name}_load {name}_out_p {name}_out_n 100 noisy=0
r{name}_dc {name}_out_p 0 100k noisy=0
"""


def model_small_signal(folder, card):
    emf = """vdrive drive 0 dc 0 ac 1
esmall_p small_src_p 0 drive 0 0.5
esmall_n small_src_n 0 drive 0 -0.5
"""
    text = model_head("S21, S11 and NF at 5.2 GHz", card) + model_copy("small", emf, noisy=True) + f"""
.control
pre_osdi {OSDI}
ac lin 1 {FREQUENCY} {FREQUENCY}
let s21_mag = abs(2*(v(small_out_p) - v(small_out_n)))
let zin = (v(small_in_p) - v(small_in_n))/((v(small_src_p) - v(small_in_p))/50)
let s11_mag = abs((zin - 100)/(zin + 100))
print s21_mag s11_mag
noise v(small_out_p,small_out_n) vdrive lin 1 {FREQUENCY} {FREQUENCY}
setplot noise1
print inoise_spectrum
.endc
.end
"""
    return need(run("model_ac.sp", text, folder), ["s21_mag", "s11_mag", "inoise_spectrum"],
                "model_ac.sp")


def tone_sources(name, tones):
    """Series sine sources per leg, one for each (frequency, emf)."""
    lines = []
    for leg, sign in (("p", 1), ("n", -1)):
        node = "0"
        for index, (frequency, emf) in enumerate(tones):
            upper = f"{name}_src_{leg}" if index == len(tones) - 1 else f"{name}_{leg}{index}"
            lines.append(f"v{name}_{leg}{index} {upper} {node} sin(0 {sign * emf / 2} {frequency})")
            node = upper
    return "\n".join(lines) + "\n"


def model_tran(folder, card, deck, copies, stop, step):
    """One transient of independent copies, each given as (name, tones); returns their outputs."""
    body = "".join(model_copy(name, tone_sources(name, tones)) for name, tones in copies)
    names = [f"out_{name}" for name, _ in copies]
    lets = "\n".join(f"let out_{name} = v({name}_out_p) - v({name}_out_n)" for name, _ in copies)
    text = model_head(deck, card) + body + f"""
.control
pre_osdi {OSDI}
tran {step} {stop} 0 {step}
{lets}
set wr_singlescale
set wr_vecnames
wrdata {deck}.txt {' '.join(names)}
.endc
.end
"""
    run(f"{deck}.sp", text, folder)
    columns = read_table(folder / f"{deck}.txt", ["time", *names])
    return columns[0], dict(zip(names, columns[1:]))


def model_p1db(folder, card):
    copies = [(f"s{index}", [(FREQUENCY, linearity.source_amplitude(level))])
              for index, level in enumerate(SWEEP_DBM)]
    window = (0.0, 26 / FREQUENCY)
    time, outputs = model_tran(folder, card, "model_sweep", copies, window[1], "1p")
    pout = [linearity.dbm(linearity.tone_amplitude(time, outputs[f"out_{name}"], FREQUENCY,
                                                   *window))
            for name, _ in copies]
    return compression.output_p1db_dbm(SWEEP_DBM, pout)


def model_iip3(folder, card):
    copies = [(f"t{index}", [(frequency, linearity.source_amplitude(level)) for frequency in TONES])
              for index, level in enumerate(TONE_DBM)]
    time, outputs = model_tran(folder, card, "model_two_tone", copies, TONE_WINDOW[1], "1p")
    low, high = TONES
    intercepts = []
    for (name, _), level in zip(copies, TONE_DBM):
        wave = outputs[f"out_{name}"]
        for tone, product in ((low, 2 * low - high), (high, 2 * high - low)):
            fundamental = linearity.dbm(linearity.tone_amplitude(time, wave, tone, *TONE_WINDOW))
            third = linearity.dbm(linearity.tone_amplitude(time, wave, product, *TONE_WINDOW))
            intercepts.append(linearity.iip3_dbm(level, fundamental, third))
    if max(intercepts) - min(intercepts) > INTERCEPT_SPREAD_DB:
        raise MeasureError("two-tone intercepts at " + ", ".join(f"{value:.2f}" for value in intercepts)
                           + " dBm disagree, so the products are not third-order")
    return min(intercepts)


# fit

def fit(small, large):
    if len(small) != 8 or len(large) != 3:
        raise MeasureError(f"fit needs 8 small-signal and 3 large-signal figures, "
                           f"got {len(small)} and {len(large)}")
    zin_re, zin_im, zout_re, zout_im, a1, a2, s21, inoise_v = small
    vin, vo1, vout = large

    # vn carries all of the transistors' noise, referred to the pins
    factor = noise.noise_factor(inoise_v)
    if not factor >= 1:
        raise MeasureError(f"noise factor {factor:.4g} is below 1")
    vn = math.sqrt((factor - 1) * 4 * noise.BOLTZMANN * noise.T0 * noise.SOURCE_OHM)

    # g2 gives the measured gain from o1 into the 100 ohm mixer load
    rout = zout_re
    g2 = a2 / (rout * 100 / (rout + 100))

    vsat1 = linearity.tanh_saturation(vin, (vo1 / vin) / a1)
    vsat2 = linearity.tanh_saturation(vo1, (vout / vo1) / a2)
    parameters = {"rin": zin_re, "vn": vn, "a1": a1, "vsat1": min(vsat1, LINEAR_VSAT),
                  "g2": g2, "vsat2": min(vsat2, LINEAR_VSAT), "rout": rout}
    card = ".model lna_model lna " + " ".join(f"{name}={value:.6g}"
                                             for name, value in parameters.items())
    return parameters, card


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "model"))
    folder.mkdir(parents=True, exist_ok=True)
    if not OSDI.exists():
        raise SimulationError(f"{OSDI} is missing, run make model")

    top_without_core(folder)
    small = small_signal(folder)
    large = large_signal(folder)
    parameters, card = fit(small, large)
    (folder / "lna_model.txt").write_text(card + "\n")

    s21_model, s11_model, inoise_model = model_small_signal(folder, card)
    s21 = linearity.to_db(small[6])
    figures = {
        "s21_db": s21,
        "s21_model_db": linearity.to_db(s21_model),
        "s21_error_db": abs(linearity.to_db(s21_model) - s21),
        "s11_model_db": linearity.to_db(s11_model),
        "nf_db": 10 * math.log10(noise.noise_factor(small[7])),
        "nf_model_db": 10 * math.log10(noise.noise_factor(inoise_model)),
        "p1db_out_model_dbm": model_p1db(folder, card),
        "iip3_dbm": model_iip3(folder, card),
        "rin_ohm": parameters["rin"],
        "rout_ohm": parameters["rout"],
        "a1": parameters["a1"],
        "g2_ms": 1e3 * parameters["g2"],
        "vsat1_v": parameters["vsat1"],
        "vsat2_v": parameters["vsat2"],
        "vn_nv": 1e9 * parameters["vn"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, KeyError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
