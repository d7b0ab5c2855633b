#!/usr/bin/env python3
"""make coverage: which manufacturing defects the self-test catches.

Each defect is put into a copy of the project's netlists (the schematic netlist
of its leaf cell and the merged extraction alike, so that the copy still
matches, or lna_top for the parts outside the drawn blocks), and the self-test
runs on the copy at tt and ss_hot. A defect is caught where pass stays low.
"""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from records import commit, parse, provenance, write_page  # noqa: E402

CONFIG = "records/long.toml"
CORNERS = ("tt", "ss_hot")
LINKED = ("venv", "model", "rtl", "layout", "lef")


class DefectError(Exception):
    pass


# Each defect: name, where it sits, and its edits. An edit is (file, action, ...):
#   cell NAME drop INSTANCE                  schematic netlist of a leaf cell
#   cell NAME net INSTANCE INDEX NET         one terminal of an instance onto NET
#   cell NAME rename NET NEW                 every terminal on NET, in that cell
#   extracted CELL drop DEVICE               DEVICE is (model, nets), None for any net
#   extracted CELL net DEVICE INDEX NET
#   extracted CELL rename NET NEW
#   top drop INSTANCE | top add LINE         spice/lna_top.spice
M1 = ("sg13_lv_nmos", ("xinput_d1_p", "xinput_g1_p", "rfin_p"))
M3 = ("sg13_lv_nmos", ("xgain_d3_p", "xgain_g3_p", "xgain_s3_p"))
CC1 = ("cap_cmim", ("xinput_g1_p", "rfin_n"))
CC2 = ("cap_cmim", ("xinput_g1_n", "rfin_p"))
CO1 = ("cap_cmim", ("o2_p", "rfout_p"))
MSW = ("sg13_lv_nmos", ("rfin_p", "loop_on", None))
C1P = ("cap_cmim", ("gd_p", None))

DEFECTS = [
    ("cc1_open", "Cc1 open (M1's gate from rfin_n)",
     [("cell", "lna_input", "drop", "XCc1"), ("extracted", "lna_core", "drop", CC1)]),
    ("cc2_open", "Cc2 open (M2's gate from rfin_p)",
     [("cell", "lna_input", "drop", "XCc2"), ("extracted", "lna_core", "drop", CC2)]),
    ("m1_drain_open", "M1's drain open",
     [("cell", "lna_input", "net", "XM1", 0, "d1_open"), ("extracted", "lna_core", "net", M1, 0, "d1_open")]),
    ("m1_source_open", "M1's source open",
     [("cell", "lna_input", "net", "XM1", 2, "s1_open"), ("extracted", "lna_core", "net", M1, 2, "s1_open")]),
    ("m1_gate_source_short", "M1's gate shorted to its source",
     [("cell", "lna_input", "net", "XM1", 1, "rfin_p"), ("extracted", "lna_core", "net", M1, 1, "=2")]),
    ("ls1_open", "Ls1 open at the rfin_p pin (off-core)", [("top", "drop", "xls1")]),
    ("ld1_open", "Ld1 open at the o1_p pin (off-core)", [("top", "drop", "xld1")]),
    ("rp1_short", "Rp1 shorted (o1_p to vdd)", [("top", "add", "rdefect o1_p vdd 0.1")]),
    ("m3_drain_open", "M3's drain open (gain stage)",
     [("cell", "lna_gain", "net", "XM3", 0, "d3_open"), ("extracted", "lna_core", "net", M3, 0, "d3_open")]),
    ("rs1_short", "Rs1 shorted (M3's degeneration)",
     [("cell", "lna_gain", "rename", "s3_p", "vss"), ("extracted", "lna_core", "rename", "xgain_s3_p", "vss")]),
    ("co1_open", "Co1 open (o2_p to rfout_p)",
     [("cell", "lna_gain", "drop", "XCo1"), ("extracted", "lna_core", "drop", CO1)]),
    ("msw_stuck_open", "Loopback switch Msw stuck open (gate on vss)",
     [("cell", "lna_loopback", "net", "XMsw", 1, "vss"), ("extracted", "lna_loopback", "net", MSW, 1, "vss")]),
    ("c1p_open", "Detector divider capacitor C1P open",
     [("cell", "lna_detector", "drop", "XC1P"), ("extracted", "lna_detector", "drop", C1P)]),
]

# why each defect that clears pass somewhere escapes the self-test, written after reading its runs
# (make coverage on commit c281f6e). At tt the high margin is about the rise less 147 mV, so a
# defect is caught there only when it takes the rise from 576 mV under about 147 mV.
TT_NEEDS = ("the self-test at tt passes while the rise stays above about 147 mV, a quarter of its "
            "576 mV, because the window must also pass ss_hot, where the sound circuit reads 219 mV")
ESCAPES = {
    "cc1_open": "the tone enters at rfin_p alone and the self-test reads only the detector's rise, so a "
                "missing boost capacitor, which sets the input match and noise, does not lower the "
                "loopback gain: the rise reads 588 mV at tt and 235 mV at ss_hot, a little above the "
                "sound circuit's",
    "cc2_open": "as Cc1: with M2's gate no longer driven from rfin_p the rise goes up, to 722 mV at tt "
                "and 286 mV at ss_hot",
    "m1_drain_open": f"{TT_NEEDS}; with M1's drain open the rise reads 424 mV at tt",
    "m1_source_open": f"{TT_NEEDS}; with M1's source open it reads 270 mV",
    "m1_gate_source_short": f"{TT_NEEDS}; with M1's gate on its source it reads 380 mV",
    "ls1_open": f"{TT_NEEDS}; with Ls1 open it reads 315 mV",
    "co1_open": f"Co lies after the detector's tap on o2_p, so only the change of the tank reaches det, "
                f"and {TT_NEEDS}; with Co1 open it reads 225 mV",
    "rs1_short": "a defect that raises the gain is caught only where the low tone then lifts det past "
                 "the threshold. With one side's degeneration shorted that happens at tt (low margin "
                 "-356 mV) but not at ss_hot, the slowest corner, where the low margin is still 68 mV "
                 "with a rise of 784 mV: the window bounds the gain from above only as widely as the "
                 "corners spread it",
    "c1p_open": "in the self-test det reads mostly the o2_n side: with C1P open the rise is 563 mV at tt "
                "and 223 mV at ss_hot, against 576 and 219 mV. The detector bench, with equal drives, "
                "reads 320 mV at tt from gd_n alone against 580 mV from both, so the gain-stage drains "
                "must swing unequally with the tone on rfin_p alone. We have not looked at the drains "
                "in the self-test to confirm that",
}


def base(node):
    return node.split("__")[0]


def terminals(fields):
    """Net positions of an instance line: up to the model name."""
    for index, field in enumerate(fields[1:], 1):
        if field.startswith(("sg13_lv_", "cap_cmim", "rppd", "lna_")) or "=" in field:
            return list(range(1, index))
    raise DefectError(f"no model on '{' '.join(fields)}'")


def find_instance(lines, name):
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise DefectError(f"{name} appears {len(found)} times")
    return found[0]


def find_device(lines, device):
    model, nets = device
    found = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 3 or not fields[0].upper().startswith("X") or model not in fields:
            continue
        places = terminals(fields)
        have = [base(fields[place]) for place in places][:len(nets)]
        orders = [have]
        if model.endswith("mos") and len(have) == 3:
            orders.append([have[2], have[1], have[0]])
        for swapped, order in enumerate(orders):
            if all(want is None or want == got for want, got in zip(nets, order)):
                found.append((index, swapped))
                break
    if len(found) != 1:
        raise DefectError(f"{model} on {nets} matches {len(found)} devices")
    return found[0]


def drop_dangling(lines):
    """Remove series resistors whose inner node no device uses any more."""
    used = {}
    for line in lines:
        for node in line.split()[1:]:
            used[node] = used.get(node, 0) + 1
    return [line for line in lines
            if not (line.startswith("Rser_") and used.get(line.split()[2], 0) == 1)]


def edit_cell(lines, action, *args):
    if action == "drop":
        del lines[find_instance(lines, args[0])]
    elif action == "net":
        index = find_instance(lines, args[0])
        fields = lines[index].split()
        fields[1 + args[1]] = args[2]
        lines[index] = " ".join(fields)
    elif action == "rename":
        count = 0
        for index, line in enumerate(lines):
            fields = line.split()
            if not fields or not fields[0].upper().startswith("X"):
                continue
            places = terminals(fields)
            count += sum(fields[place] == args[0] for place in places)
            lines[index] = " ".join(args[1] if place in places and field == args[0] else field
                                    for place, field in enumerate(fields))
        if count == 0:
            raise DefectError(f"no terminal on {args[0]}")
    else:
        raise DefectError(f"no action {action}")
    return lines


def edit_extracted(lines, action, *args):
    if action == "drop":
        index, _ = find_device(lines, args[0])
        del lines[index]
    elif action == "net":
        index, swapped = find_device(lines, args[0])
        fields = lines[index].split()
        position = args[1] if not swapped or args[1] == 1 else 2 - args[1]
        if args[2].startswith("="):
            other = int(args[2][1:])
            fields[1 + position] = fields[1 + (other if not swapped else 2 - other)]
        else:
            fields[1 + position] = args[2]
        lines[index] = " ".join(fields)
    elif action == "rename":
        text = "\n".join(lines)
        text, count = re.subn(rf"(?<=\s){re.escape(args[0])}(?=\s|$)", args[1], text)
        if count == 0:
            raise DefectError(f"no node {args[0]}")
        lines = text.split("\n")
    else:
        raise DefectError(f"no action {action}")
    return drop_dangling(lines)


def extracted_paths(config):
    """{cell: merged netlist} as the self-test's configuration names them."""
    data = tomllib.loads((ROOT / config).read_text())
    return {cell["name"]: cell["extracted"] for cell in data.get("cell", []) if "extracted" in cell}


def copy_project(folder):
    if folder.exists():
        shutil.rmtree(folder)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.split()
    for name in files:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    (folder / "build").mkdir()
    for name in LINKED:
        (folder / "build" / name).symlink_to(ROOT / "build" / name)
    for name in ("netlist", "extracted"):
        shutil.copytree(ROOT / "build" / name, folder / "build" / name)


def plant(folder, edits, merged):
    for edit in edits:
        if edit[0] == "top":
            path = folder / "spice" / "lna_top.spice"
            lines = path.read_text().splitlines()
            if edit[1] == "drop":
                del lines[find_instance(lines, edit[2])]
            else:
                lines.insert(next(i for i, line in enumerate(lines) if line.startswith(".ends")), edit[2])
        elif edit[0] == "cell":
            path = folder / "build" / "netlist" / f"{edit[1]}.spice"
            lines = edit_cell(path.read_text().splitlines(), *edit[2:])
        elif edit[1] in merged:
            path = folder / merged[edit[1]]
            lines = edit_extracted(path.read_text().splitlines(), *edit[2:])
        else:
            continue
        path.write_text("\n".join(lines) + "\n")


def run(name, edits, merged):
    folder = ROOT / "build" / "coverage" / name
    copy_project(folder)
    plant(folder, edits, merged)
    result = subprocess.run(["signoff", "sim", CONFIG, "selftest", "--corner", ",".join(CORNERS),
                             "--samples", "0", "--out", str(folder / "build" / "run")],
                            cwd=folder, capture_output=True, text=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    return read(name)


def read(name):
    """Figures at each corner and the netlist line, from the sim.log of a case's run."""
    path = ROOT / "build" / "coverage" / name / "sim.log"
    text = path.read_text() if path.exists() else ""
    printed = parse(text, ["selftest"])
    figures = {}
    for corner in CORNERS:
        values = printed.get(("selftest", corner, ()), {})
        figures[corner] = {key: values[key] for key in
                           ("pass", "done", "low_margin_mv", "high_margin_mv", "det_rise_mv")
                           if key in values}
    lines = [line for line in text.strip().splitlines() if line.startswith("Not a sign-off")]
    return figures, lines[-1] if lines else ""


def verdict(figures, defect=True):
    if "pass" not in figures or "done" not in figures:
        return "no result"
    if defect:
        word = "caught" if figures["pass"] < 0.5 else "**escapes**"
    else:
        word = "fails" if figures["pass"] < 0.5 else "passes"
    nan = float("nan")
    return (f"{word} (done {figures['done']:.0f}, rise {figures.get('det_rise_mv', nan):.0f} mV, "
            f"low margin {figures.get('low_margin_mv', nan):.0f} mV, "
            f"high margin {figures.get('high_margin_mv', nan):.0f} mV)")


def main():
    merged = extracted_paths(CONFIG)
    jobs = max(1, int(os.environ.get("JOBS", "4")) // len(CORNERS))
    cases = [("none", "no defect", [])] + DEFECTS
    ran_on = None
    if len(sys.argv) == 3 and sys.argv[1] == "--page":
        # the page again from the runs of the last make coverage, made on commit ran_on, for the
        # reasons written after reading them
        ran_on = sys.argv[2]
        results = [read(case[0]) for case in cases]
    elif sys.argv[1:]:
        sys.exit("usage: coverage.py [--page COMMIT_OF_THE_RUNS]")
    else:
        with ThreadPoolExecutor(jobs) as pool:
            results = list(pool.map(lambda case: run(case[0], case[2], merged), cases))

    rows = ["| Defect | tt | ss_hot |", "|---|---|---|"]
    rows += [f"| {where} | {verdict(figures['tt'], name != 'none')} | "
             f"{verdict(figures['ss_hot'], name != 'none')} |"
             for (name, where, _), (figures, _) in zip(cases, results)]
    missed = []
    for (name, where, _), (figures, _) in zip(cases[1:], results[1:]):
        cleared = [corner for corner in CORNERS if figures[corner].get("pass", 0) > 0.5]
        if cleared:
            missed.append(f"- {where}, pass at {' and '.join(cleared)}: "
                          f"{ESCAPES.get(name, 'no reason written yet')}")
    lost = [where for (_, where, _), (figures, _) in zip(cases, results)
            if any("pass" not in figures[corner] for corner in CORNERS)]
    drawn = ", ".join(sorted(merged))
    write_page("coverage", "Self-test defect coverage", "coverage", [
        "Each defect below was put into a copy of the netlists and the self-test was run on the copy "
        "at tt and ss_hot without mismatch. A defect is caught where pass stays low at the end of the "
        "test. Defects inside a drawn block are put into its schematic netlist and its merged "
        f"extraction alike, so that the copy still matches ({drawn} are simulated from their "
        "extraction). Ld, Ls and the short across Rp are put into lna_top, outside the drawn blocks.",
        provenance(results[0][1]) if ran_on is None else
        provenance(results[0][1]).replace(f"on commit {commit()} ", f"on commit {ran_on} ", 1)
        + f" This page was written again from those runs on commit {commit()}.",
        rows,
        "## Defects that escape",
        missed or ["None."],
        *([f"Runs that gave no result: {', '.join(lost)}."] if lost else []),
    ])
    print((ROOT / "doc" / "coverage.md").read_text())


if __name__ == "__main__":
    main()
