#!/usr/bin/env python3
"""Sweep Cc/Cgs of lna_input at tt and set A and Gm,eff against the input's equations."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys

from records import ROOT, commit, figure, simulate, write_page

OUT = ROOT / "build" / "records" / "cc_sweep"
INPUT = ROOT / "build" / "netlist" / "lna_input.spice"
BIAS = ROOT / "build" / "netlist" / "lna_bias.spice"
INDUCTOR = ROOT / "spice" / "lna_inductor.spice"
# without the series resistances, like the extraction with the fingers apart that it is compared with
MERGED = ROOT / "build" / "extracted" / "lna_core_bare.spice"
CORE_CONFIG = "signoff/bogfern_lna_core.toml"
SPICEINIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                         "ngspice", ".spiceinit")

RATIOS = [0.5 * 16 ** (index / 10) for index in range(11)]
DESIGN_SIDE = 16.0

# cmim_core at cap_typ, only to size the plates; the table reads Cc back from ngspice
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18
GRID = 0.005

FIGURE = re.compile(r"^(\w+) = ([-+]?[\d.]+(?:e[-+]?\d+)?)$")


def positive(*values):
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise ValueError(f"expected a positive number, got {value!r}")


def gain_equation(cc, cgs):
    """A = Cc/(Cc + Cgs)."""
    positive(cc, cgs)
    return cc / (cc + cgs)


def gm_eff_equation(cc, cgs, gm):
    """Gm,eff = ((Cgs + 2 Cc)/(Cgs + Cc)) gm."""
    positive(cc, cgs, gm)
    return (cgs + 2 * cc) / (cgs + cc) * gm


def gate_divider(cc, cgs, cgate, cgd=0.0, drain=0.0):
    """A from the charge at the gate: Cc to the opposite pin, Cgs to the own source (which swings
    against the opposite pin), Cgd to a drain that swings drain times the own source, and the
    rest of the whole gate capacitance cgate to AC ground."""
    positive(cc, cgs, cgate)
    if cgd:
        positive(cgd)
    if isinstance(drain, bool) or not isinstance(drain, (int, float)) or not math.isfinite(drain):
        raise ValueError(f"expected a number, got {drain!r}")
    if cgate < cgs + cgd:
        raise ValueError(f"gate capacitance {cgate!r} is less than Cgs {cgs!r} and Cgd {cgd!r}")
    return (cc - cgs - drain * cgd) / (cc + cgate)


def cmim_side(capacitance):
    """Side in um of the square cap_cmim that comes nearest to capacitance (F), on the 5 nm grid."""
    positive(capacitance)
    side = (math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * capacitance) - 4 * CMIM_EDGE) \
        / (2 * CMIM_AREA)
    return round(side / GRID) * GRID


def zero_crossing(ratios, gains):
    """Cc/Cgs where A crosses zero, interpolated on a log scale."""
    for (low, gain_low), (high, gain_high) in zip(zip(ratios, gains), zip(ratios[1:], gains[1:])):
        if gain_low <= 0 < gain_high:
            fraction = -gain_low / (gain_high - gain_low)
            return math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))
    sys.exit("A does not cross zero within the sweep")


def header(title):
    return [f"* {title}",
            ".lib cornerMOSlv.lib mos_tt",
            ".lib cornerRES.lib res_typ",
            ".lib cornerCAP.lib cap_typ",
            ".option method=gear",
            ".temp 27",
            f".include {BIAS}",
            f".include {INDUCTOR}",
            "vdd vdd 0 1.2",
            "",
            # The cascode drains are held at vdd through 0 V sensors, as in the core bench, so the
            # sensor current is the stage's drain current and compares with the core's Gm,eff. A
            # tank at o1 would only add the o1 swing, which the cascode keeps off M1's drain.
            ".subckt input_fixture rfin_p rfin_n vb_cg vb_c1 vdd",
            "vin_p src_p 0 dc 0 ac 0.5",
            "vin_n src_n 0 dc 0 ac -0.5",
            "rsrc_p src_p in_p 50",
            "rsrc_n src_n in_n 50",
            "cblk_p in_p rfin_p 10n",
            "cblk_n in_n rfin_n 10n",
            "xls1 rfin_p 0 lna_inductor l=2.7n",
            "xls2 rfin_n 0 lna_inductor l=2.7n",
            "cpad1 rfin_p 0 150f",
            "cpad2 rfin_n 0 150f",
            "iib vdd ibias 100u",
            "xbias ibias 0 vb_cg vb_cs vb_c1 vdd vdd vdd vdd 0 lna_bias",
            ".ends",
            ""]


def input_cell(text, name, side=None, drain_sensor=False):
    """lna_input renamed, with both Cc at side x side um or with a sensor in M1's drain."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("**"):
            continue
        if fields[0] == ".subckt":
            line = line.replace(" lna_input ", f" {name} ", 1)
        elif fields[0] in ("XCc1", "XCc2") and side is not None:
            line = re.sub(r"\bw=\S+", f"w={side:.3f}u", line)
            line = re.sub(r"\bl=\S+", f"l={side:.3f}u", line)
        elif fields[0] == "XM1" and drain_sensor:
            line = line.replace("XM1 d1_p ", "XM1 d1m_p ", 1)
            lines.append("vdrain d1m_p d1_p 0")
        lines.append(line)
    return lines


def input_point(tag, cell):
    return [f"xin{tag} rfin_p{tag} rfin_n{tag} vb_cg{tag} vb_c1{tag} o1_p{tag} o1_n{tag} 0 {cell}",
            f"xfix{tag} rfin_p{tag} rfin_n{tag} vb_cg{tag} vb_c1{tag} vdd input_fixture",
            f"vsense_p{tag} o1_p{tag} vdd 0",
            f"vsense_n{tag} o1_n{tag} vdd 0",
            ""]


def measures(tag, gate, drain):
    vin = f"(v(rfin_p{tag}) - v(rfin_n{tag}))"
    return [f"let a{tag} = real({gate}/v(rfin_n{tag}))",
            f"let a_im{tag} = imag({gate}/v(rfin_n{tag}))",
            f"let drain{tag} = real({drain}/v(rfin_p{tag}))",
            f"let gm_eff{tag} = abs((i(vsense_p{tag}) - i(vsense_n{tag}))/{vin})",
            f"print a{tag} a_im{tag} drain{tag} gm_eff{tag}"]


def device_figures(tag, device):
    names = ["cgs", "cgsol", "cgd", "cgdol", "cgb", "cgg", "gm", "gmb", "gds", "ids", "rg"]
    lines = [f"let {name}{tag} = @{device}[{name}]" for name in names]
    return lines + ["print " + " ".join(f"{name}{tag}" for name in names)]


def run_deck(name, lines):
    folder = OUT / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    if not os.path.exists(SPICEINIT):
        sys.exit(f"no {SPICEINIT}: PDK_ROOT must point at the IHP kit")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600, env={**os.environ, "PDK": "ihp-sg13g2"})
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if result.returncode != 0 or errors:
        shown = errors or log.splitlines()[-20:]
        sys.exit(f"ngspice failed on {folder / 'run.sp'}:\n" + "\n".join(shown))
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def value(values, name, deck):
    if name not in values or not math.isfinite(values[name]):
        sys.exit(f"{deck} printed no {name}")
    return values[name]


def find_m1(netlist):
    """Name of the merged M1 of the p side in an extracted lna_core."""
    names = []
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] == "sg13_lv_nmos" and fields[2] == "xinput_g1_p" \
                and {fields[1], fields[3]} == {"xinput_d1_p", "rfin_p"}:
            names.append(fields[0].lower())
    if len(names) != 1:
        sys.exit(f"{netlist}: expected one merged M1 on xinput_g1_p, found {len(names)}")
    return names[0]


def gate_wiring(netlist):
    """Extracted wiring capacitance (F) of xinput_g1_p, by the net at its other end."""
    wiring = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].lower().startswith("c") and "xinput_g1_p" in fields[1:3]:
            other = fields[2] if fields[1] == "xinput_g1_p" else fields[1]
            wiring[other] = wiring.get(other, 0.0) + float(fields[3])
    return wiring


def extracted_core(source, name):
    """An extracted lna_core renamed, so that two extractions can sit in one deck."""
    text = source.read_text()
    text = re.sub(r"^\.subckt lna_core ", f".subckt {name} ", text, count=1, flags=re.M)
    return re.sub(r"^\.ends\b.*$", ".ends", text, flags=re.M).splitlines()


def core_point(tag, cell):
    # the core bench's own fixture with o1 held for AC, so Gm,eff reads as signoff's does
    return [f".subckt core_fixture{tag} rfin_p rfin_n o1_p o1_n vdd",
            "vin_p src_p 0 dc 0 ac 0.5",
            "vin_n src_n 0 dc 0 ac -0.5",
            "rsrc_p src_p in_p 50",
            "rsrc_n src_n in_n 50",
            "cblk_p in_p rfin_p 10n",
            "cblk_n in_n rfin_n 10n",
            "xls1 rfin_p 0 lna_inductor l=2.7n",
            "xls2 rfin_n 0 lna_inductor l=2.7n",
            "xld1 vdd o1_p lna_inductor l=5.2n",
            "xld2 vdd o1_n lna_inductor l=5.2n",
            "xlo1 vdd o2_p lna_inductor l=3.65n",
            "xlo2 vdd o2_n lna_inductor l=3.65n",
            "cpad1 rfin_p 0 150f",
            "cpad2 rfin_n 0 150f",
            "rload rfout_p rfout_n 100",
            "rdc1 rfout_p 0 100k",
            "iib vdd ibias 100u",
            f"xcore rfin_p rfin_n rfout_p rfout_n o1_p o1_n o2_p o2_n ibias 0 vdd vb_cg vdd vdd vdd "
            f"vdd 0 {cell}",
            ".ends",
            f"xcf{tag} rfin_p{tag} rfin_n{tag} o1s_p{tag} o1s_n{tag} vdd core_fixture{tag}",
            f"vsense_p{tag} o1s_p{tag} sink_p{tag} 0",
            f"vsense_n{tag} o1s_n{tag} sink_n{tag} 0",
            f"csink_p{tag} sink_p{tag} vdd 1",
            f"csink_n{tag} sink_n{tag} vdd 1",
            ""]


def control(body):
    return [".control", "set num_threads=1", *body, ".endc", ".end"]


def main():
    for path in (INPUT, BIAS, MERGED):
        if not path.exists():
            sys.exit(f"{path} is missing: run make all first")
    cell_text = INPUT.read_text()

    # signoff's core bench, for the extraction it simulates and its Gm,eff
    core, netlist = simulate(CORE_CONFIG, ["core"], ["tt"], "cc_sweep/core", "-j", "1")
    signoff_gm_eff = figure(core, "core", "tt", "gm_eff_ms")
    apart = OUT / "core" / "netlists" / "lna_core.spice"
    if not apart.exists():
        sys.exit(f"signoff left no netlist of lna_core in {apart.parent}")

    # design point, M1's own drain current and both extractions
    m1 = find_m1(MERGED)
    lines = header("lna_input at its design point and the extracted lna_core, tt")
    lines += input_cell(cell_text, "lna_input") + [""]
    lines += input_cell(cell_text, "lna_input_drain", drain_sensor=True) + [""]
    lines += extracted_core(MERGED, "lna_core_merged") + [""]
    lines += extracted_core(apart, "lna_core_apart") + [""]
    lines += input_point("d", "lna_input") + input_point("m", "lna_input_drain")
    lines += core_point("x", "lna_core_merged") + core_point("f", "lna_core_apart")
    lines += control(["op",
                      *device_figures("d", "n.xind.xm1.nsg13_lv_nmos"),
                      *device_figures("x", f"n.xcfx.xcore.{m1}.nsg13_lv_nmos"),
                      "let ccd = @c.xind.xcc1.c1[capacitance]",
                      "print ccd",
                      "ac lin 1 5.2e9 5.2e9",
                      *measures("d", "v(xind.g1_p)", "v(xind.d1_p)"),
                      *measures("x", "v(xcfx.xcore.xinput_g1_p)", "v(xcfx.xcore.xinput_d1_p)"),
                      *measures("f", "v(xcff.xcore.xinput_g1_p)", "v(xcff.xcore.xinput_d1_p)"),
                      "let gm_drain = 2*abs(i(v.xinm.vdrain)/(v(rfin_pm) - v(rfin_nm)))",
                      "print gm_drain"])
    design = run_deck("design", lines)

    def get(name):
        return value(design, name, "the design deck")

    cgs = get("cgsd") + get("cgsold")
    cgd = get("cgdd") + get("cgdold")
    cgate = get("cggd") + get("cgsold") + get("cgdold")
    gm = get("gmd")
    cc_design = get("ccd")

    # the extracted gate net's wiring joins Cc, Cgs, Cgd or the rest of the gate by its far end
    wiring = gate_wiring(MERGED)
    wiring_total = sum(wiring.values())
    cc_ext = cc_design + wiring.get("rfin_n", 0.0)
    cgs_ext = get("cgsx") + get("cgsolx") + wiring.get("rfin_p", 0.0)
    cgd_ext = get("cgdx") + get("cgdolx") + wiring.get("xinput_d1_p", 0.0)
    cgate_ext = get("cggx") + get("cgsolx") + get("cgdolx") + wiring_total
    gm_ext = get("gmx")

    if abs(get("gm_efff") * 1e3 - signoff_gm_eff) > 0.005 * signoff_gm_eff:
        sys.exit(f"the fixture reads Gm,eff {get('gm_efff') * 1e3:.3f} mS on signoff's extraction, "
                 f"signoff's core bench {signoff_gm_eff:.3f} mS")

    # the sweep, one fixture a point
    sides = [cmim_side(ratio * cgs) for ratio in RATIOS]
    lines = header("lna_input with Cc swept, tt")
    for index, side in enumerate(sides):
        lines += input_cell(cell_text, f"lna_input_cc{index}", side=side) + [""]
    for index in range(len(sides)):
        lines += input_point(index, f"lna_input_cc{index}")
    body = ["op"]
    body += [f"let cc{index} = @c.xin{index}.xcc1.c1[capacitance]" for index in range(len(sides))]
    body += ["print " + " ".join(f"cc{index}" for index in range(len(sides))), "ac lin 1 5.2e9 5.2e9"]
    for index in range(len(sides)):
        body += measures(index, f"v(xin{index}.g1_p)", f"v(xin{index}.d1_p)")
    sweep = run_deck("sweep", lines + control(body))

    def point(values, tag, cc, side, deck):
        names = ("a", "a_im", "drain", "gm_eff")
        return {"cc": cc, "side": side, **{name: value(values, f"{name}{tag}", deck) for name in names}}

    points = [point(sweep, index, value(sweep, f"cc{index}", "the sweep deck"), side,
                    "the sweep deck") for index, side in enumerate(sides)]
    design_point = point(design, "d", cc_design, DESIGN_SIDE, "the design deck")
    extracted = point(design, "x", cc_ext, DESIGN_SIDE, "the design deck")
    apart_point = point(design, "f", cc_ext, DESIGN_SIDE, "the design deck")
    for each in points + [design_point]:
        each["divider"] = gate_divider(each["cc"], cgs, cgate, cgd, each["drain"])
    divider_ext = gate_divider(cc_ext, cgs_ext, cgate_ext, cgd_ext, extracted["drain"])

    extracted_mark = (cc_ext / cgs_ext, extracted["a"], extracted["gm_eff"] / gm_ext)
    plot(points, design_point, extracted_mark, cgs, cgate, gm, OUT / "cc_sweep.png")
    shutil.copy(OUT / "cc_sweep.png", ROOT / "doc" / "cc_sweep.png")

    def row(label, entry, entry_cgs, entry_gm, marked=False):
        cells = [label, f"{entry['cc'] * 1e15:.1f}", f"{entry['cc'] / entry_cgs:.2f}",
                 f"{entry['a']:.3f}", f"{gain_equation(entry['cc'], entry_cgs):.3f}",
                 f"{entry['gm_eff'] * 1e3:.2f}",
                 f"{gm_eff_equation(entry['cc'], entry_cgs, entry_gm) * 1e3:.2f}"]
        if marked:
            cells = [f"**{cell}**" for cell in cells]
        return "| " + " | ".join(cells) + " |"

    schematic = sorted(points + [design_point], key=lambda each: each["cc"])
    rows = [row(f"schematic, {each['side']:.3f} um", each, cgs, gm)
            if each is not design_point else
            row(f"schematic, {each['side']:.0f} um, design", each, cgs, gm, marked=True)
            for each in schematic]
    rows.append(row("extraction, fingers merged", extracted, cgs_ext, gm_ext))
    rows.append(row("extraction, fingers apart", apart_point, cgs_ext, gm_ext))

    imaginary = max(abs(each["a_im"]) for each in schematic + [extracted, apart_point])
    divider_error = max(abs(each["a"] - each["divider"]) for each in schematic)
    still = gate_divider(cc_design, cgs, cgate)
    # the source also swings against the bulk, and against a drain that swings k times it
    boosted = [gm * (1 + each["a"]) + get("gmbd") + get("gdsd") * (1 - each["drain"])
               for each in schematic]
    gm_eff_error = max(abs(estimate - each["gm_eff"]) / each["gm_eff"]
                       for estimate, each in zip(boosted, schematic))
    crossing = zero_crossing([each["cc"] / cgs for each in schematic],
                             [each["a"] for each in schematic])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    write_page("cc_sweep", "Cc/Cgs sweep of the input stage", "cc-sweep", [
        "Each CG device of lna_input has its gate driven from the opposite pin through Cc, so the "
        "gate swings against its own source. The design equations give the inverting gain "
        "A = Cc/(Cc + Cgs) and Gm,eff = ((Cgs + 2Cc)/(Cgs + Cc)) gm. We measure both on the "
        "schematic of lna_input at tt with both Cc resized as square cap_cmim plates, together "
        "with the cell's own lna_bias, the 2.7 nH source inductors, 150 fF on each pin, a 100 ohm "
        "differential drive at 5.2 GHz and the cascode drains held at vdd through 0 V sensors.",
        "A is the real part of v(g1_p)/v(rfin_n), the gate swing over the opposite pin's swing, "
        f"whose imaginary part is at most {imaginary:.3f}. Gm,eff is the "
        "differential current at the cascode drains over the differential pin voltage, as in "
        "the core bench. Cgs is the total gate-source capacitance of M1 in the operating point "
        f"(intrinsic {get('cgsd') * 1e15:.1f} fF and overlap {get('cgsold') * 1e15:.1f} fF, so "
        f"{cgs * 1e15:.1f} fF), and gm is {gm * 1e3:.2f} mS at {get('idsd') * 1e3:.3f} mA. Cc is "
        "the capacitance that ngspice gives the kit's cap_cmim. At the design point Cc/Cgs is "
        f"{cc_design / cgs:.1f}. The whole gate capacitance Cgg, with Cgd "
        f"({cgd * 1e15:.1f} fF, mostly overlap) and Cgb, is {cgate * 1e15:.0f} fF, and Cc is "
        f"{cc_design / cgate:.1f} times that.",
        ["| Netlist, Cc plate | Cc (fF) | Cc/Cgs | A, simulated | A, equation "
         "| Gm,eff, simulated (mS) | Gm,eff, equation (mS) |",
         "|---|---|---|---|---|---|---|",
         *rows],
        "The extracted rows place lna_core in the core bench's fixture and read its gate net "
        "xinput_g1_p. Their Cgs and gm are those of the merged M1 "
        f"({cgs_ext * 1e15:.1f} fF and {gm_ext * 1e3:.2f} mS), and Cc and Cgs include the "
        f"extracted wiring from the gate to rfin_n ({wiring.get('rfin_n', 0.0) * 1e15:.1f} fF) and "
        f"to rfin_p ({wiring.get('rfin_p', 0.0) * 1e15:.1f} fF). Cgs is lower than on the "
        "schematic because the kit's transistor adds estimated finger wiring to the overlap "
        "until the layout is extracted. The extraction with the fingers apart is the one that "
        f"`signoff sim {CORE_CONFIG} core --corner tt` simulates, and that bench reads the same "
        f"Gm,eff ({signoff_gm_eff:.2f} mS).",
        "![A and Gm,eff/gm against Cc/Cgs](cc_sweep.png)",
        "## Where the equations part",
        "The simulated A lies below the equation over the whole sweep and is negative below "
        f"Cc/Cgs = {crossing:.2f}, because the far end of Cgs is M1's own source, which "
        "swings against the opposite pin, where the equation takes it as ground. The cascode "
        f"does not hold d1 still either, since d1 swings k = {design_point['drain']:.2f} times "
        "the source at the design point, so Cgd pulls the gate the same way as Cgs. Charge balance "
        "at the gate with Cgs on the source, Cgd on the simulated d1 swing and the rest of Cgg "
        f"to ground, (Cc - Cgs - k Cgd)/(Cc + Cgg), is within {divider_error:.3f} of the "
        f"simulated A at every point ({design_point['divider']:.3f} against "
        f"{design_point['a']:.3f} at the design point, and {still:.3f} with d1 held still). "
        f"Gm,eff then follows gm (1 + A) + gmb + gds (1 - k) within {gm_eff_error * 100:.0f}%, "
        f"with A and k as simulated, gmb of {get('gmbd') * 1e3:.2f} mS and gds of "
        f"{get('gdsd') * 1e3:.2f} mS.",
        f"The gate resistance of the model ({get('rgd'):.2f} ohm) is too small to matter, and "
        "the pin load and Ls drop out because both figures are referred to the pin voltage. The "
        "kit's cap_cmim model carries no plate parasitic, which the kit leaves to the "
        "extraction, so the schematic sweep has none. The extracted gate net has "
        f"{wiring_total * 1e15:.1f} fF of wiring, {wiring.get('vss', 0.0) * 1e15:.1f} fF of it to "
        f"vss, and d1 swings {extracted['drain']:.2f} times the source there. The same charge "
        f"balance with these gives {divider_ext:.3f} against {extracted['a']:.3f} simulated on "
        f"the merged extraction. M1's own drain current reads {get('gm_drain') * 1e3:.2f} mS "
        f"over the pin voltage at the design point, against {design_point['gm_eff'] * 1e3:.2f} mS "
        "at the cascode drain.",
        # records.provenance() would say that lna_core ran with merged fingers, which the core
        # configuration does not do, so the sentence is written here
        f"Runs of ngspice on commit {commit()} (with any uncommitted changes of the work tree) on "
        "the decks that this script writes into build/records/cc_sweep, from the schematics of "
        "lna_input and lna_bias, the extraction of lna_core with merged fingers (without the series "
        "resistances of the RF paths) and signoff's own "
        f"extraction with the fingers apart, and of `signoff sim {CORE_CONFIG} core --corner tt`, "
        f'which said of its netlists: "{netlist}".',
    ])
    print(f"doc/cc_sweep.md and doc/cc_sweep.png written; ngspice and signoff took "
          f"{cpu.ru_utime + cpu.ru_stime:.1f} s of CPU")


def plot(points, design_point, extracted, cgs, cgate, gm, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FormatStrFormatter, NullFormatter

    ratios = [each["cc"] / cgs for each in points]
    span = [min(ratios) * 0.95 * 1.03 ** step for step in range(200)]
    span = [ratio for ratio in span if ratio <= max(ratios) * 1.05]
    figure_, (upper, lower) = plt.subplots(2, 1, figsize=(5.2, 5.6), sharex=True, dpi=90)

    upper.plot(span, [gain_equation(ratio * cgs, cgs) for ratio in span], "k-",
               label="Cc/(Cc + Cgs)")
    upper.plot(span, [gate_divider(ratio * cgs, cgs, cgate) for ratio in span], "k:",
               label="(Cc - Cgs)/(Cc + Cgg)")
    upper.plot(ratios, [each["a"] for each in points], "o", color="tab:blue", fillstyle="none",
               markersize=8, label="simulated")
    upper.plot(ratios, [each["divider"] for each in points], "x", color="0.3", markersize=5,
               label="charge balance with the d1 swing")
    upper.plot(design_point["cc"] / cgs, design_point["a"], "*", color="tab:red", markersize=12,
               label="design point")
    upper.plot(extracted[0], extracted[1], "D", color="tab:green", markersize=7,
               label="extracted core")
    upper.set_ylabel("A")
    upper.axhline(0, color="0.7", linewidth=0.6)

    lower.plot(span, [gm_eff_equation(ratio * cgs, cgs, gm) / gm for ratio in span], "k-",
               label="(Cgs + 2Cc)/(Cgs + Cc)")
    lower.plot(ratios, [each["gm_eff"] / gm for each in points], "o", color="tab:blue",
               fillstyle="none", markersize=8, label="simulated")
    lower.plot(design_point["cc"] / cgs, design_point["gm_eff"] / gm, "*", color="tab:red",
               markersize=12, label="design point")
    lower.plot(extracted[0], extracted[2], "D", color="tab:green", markersize=7,
               label="extracted core")
    lower.set_ylabel("Gm,eff / gm")
    lower.set_xlabel("Cc/Cgs")
    lower.set_xscale("log")
    lower.set_xticks([0.5, 1, 2, 4, 8])
    lower.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    lower.xaxis.set_minor_formatter(NullFormatter())

    upper.set_ylim(-0.5, 1.4)
    upper.legend(fontsize=7, loc="upper left", ncol=2)
    lower.legend(fontsize=7, loc="lower right")
    for axes in (upper, lower):
        axes.grid(True, which="both", color="0.9")
    upper.set_title("lna_input schematic, tt, 5.2 GHz (make cc-sweep)", fontsize=9)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


if __name__ == "__main__":
    main()
