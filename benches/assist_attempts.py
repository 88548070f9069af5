#!/usr/bin/env python3
# ----------------------------------------------------------------------
# assist_attempts.py: gate-assist variants patched into the macro
# ----------------------------------------------------------------------
"""Run one bench on the extracted macro, then rerun its deck with one
gate-assist variant added to every cell of the extracted netlist, and
print both sets of figures.

Usage: assist_attempts.py ATTEMPT BENCH CORNER [NAME=VALUE]

The variants are what-if circuits for the recorded attempts on the step
after a 2 ms walk. They are written into a copy of the run folder under
build/attempts/BENCH/CORNER/ATTEMPT/patched, beside the run as drawn in
base, and never into the project's netlists.
"""
import re
import shutil
import subprocess
import sys

from sim_record import CONFIG, ROOT, figures

# Cell k of the extracted macro names its nets xarray_x{k}_..., and its
# sense input is the macro pin sense{k}
CELLS = range(1, 8)

SHOWN = re.compile(r"^(rise_us|settle_us|excursion_mv|overshoot_mv|in\d_at_step_mv"
                   r"|(settle_us|excursion_mv|overshoot_mv)_\w+)$")


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

def device(name: str, drain: str, gate: str, source: str, body: str, model: str,
           width: float, length: float) -> str:
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} "
            f"ad={area:.4g} pd={perimeter:.4g} as={area:.4g} ps={perimeter:.4g} "
            f"w={width:g} l={length:g}")


def units(name: str, drain: str, count: int) -> list[str]:
    """Tail or sink units of the nbias ladder, W=1 L=4."""
    return [device(f"{name}_{index}", drain, "nbias", "vss", "vss", "nfet_01v8", 1, 4)
            for index in range(count)]


def pullup(cell: str, trigger: str, reference: str | None) -> list[str]:
    """PMOS switch on trigger from feed into the gate. feed carries half a
    copy of the follower current (W=1 L=6 against the W=1 L=3 mirror
    units) and, when reference is given, a copy of that detector branch."""
    lines = [device(f"XUC_{cell}", f"{cell}feed", f"{cell}xfol_diode", "vdd", "vdd",
                    "pfet_01v8", 1, 6)]
    if reference:
        lines.append(device(f"XUR_{cell}", f"{cell}feed", reference, "vdd", "vdd",
                            "pfet_01v8", 1, 1))
    lines.append(device(f"XUS_{cell}", f"{cell}gate", trigger, f"{cell}feed", "vdd",
                        "pfet_01v8", 0.42, 1))
    return lines


def own_detector(cell: str, k: int, tail: int, prefix: str, load_length: float) -> list[str]:
    """Second pair on sense against vpd, split in two halves each side:
    trip falls 24 mV above vpd (twice the vpd half's mirror against a
    sense half), under falls 24 mV below."""
    common = f"{cell}{prefix}common"
    lines = [
        device(f"XDA1_{cell}", f"{cell}{prefix}trip", f"sense{k}", common, "vss", "nfet_01v8", 2, 1),
        device(f"XDB1_{cell}", f"{cell}{prefix}down", f"sense{k}", common, "vss", "nfet_01v8", 2, 1),
        device(f"XDA2_{cell}", f"{cell}{prefix}ref", "vpd", common, "vss", "nfet_01v8", 2, 1),
        device(f"XDB2_{cell}", f"{cell}{prefix}under", "vpd", common, "vss", "nfet_01v8", 2, 1),
        device(f"XDPA_{cell}", f"{cell}{prefix}ref", f"{cell}{prefix}ref", "vdd", "vdd",
               "pfet_01v8", 1, load_length),
        device(f"XDPB_{cell}", f"{cell}{prefix}down", f"{cell}{prefix}down", "vdd", "vdd",
               "pfet_01v8", 1, load_length),
    ]
    for index in range(2):
        lines.append(device(f"XDLA_{cell}_{index}", f"{cell}{prefix}trip", f"{cell}{prefix}ref",
                            "vdd", "vdd", "pfet_01v8", 1, load_length))
        lines.append(device(f"XDLB_{cell}_{index}", f"{cell}{prefix}under", f"{cell}{prefix}down",
                            "vdd", "vdd", "pfet_01v8", 1, load_length))
    lines += units(f"XDT_{cell}", common, tail)
    return lines


# ----------------------------------------------------------------------
# Rewrites of the slew assist's own pair
# ----------------------------------------------------------------------

def split_assist(text: str, sense_widths: dict[str, float], vpd_width: float) -> str:
    """M2 (vpd) drains into ref, the 1x1 PMOS diode that M20 and M21
    mirror, so trip falls when the sense side outruns twice the vpd side.
    The four ref units join the tail (16 units). M1 (sense) keeps trip at
    the width given; M2 keeps vpd_width."""
    out = []
    for line in text.split("\n"):
        match = re.match(r"^(X\S+) vdd vpd (xarray_x\d_xast_common) vss (.*) w=4 l=1$", line)
        if match:
            cell = match.group(2).removesuffix("xast_common")
            line = (f"{match.group(1)} {cell}xast_ref vpd {match.group(2)} vss "
                    f"{match.group(3)} w={vpd_width:g} l=1")
        match = re.match(r"^(X\S+) (xarray_x\d_xast_trip) (sense\d) (\S+) vss (.*) w=4 l=1$", line)
        if match:
            line = (f"{match.group(1)} {match.group(2)} {match.group(3)} {match.group(4)} vss "
                    f"{match.group(5)} w={sense_widths['trip']:g} l=1")
        match = re.match(r"^(X\S+) (\S+) nbias (\S+) vss (.*)$", line)
        if match and "xast_ref" in match.group(2) + match.group(3):
            line = line.replace("xast_ref", "xast_common")
        out.append(line)
    return "\n".join(out)


def clamp_gate(text: str, node: str) -> str:
    """M22, the switch to the clamp line, on another trip node."""
    return re.sub(r"^(X\S+) clamp (xarray_x(\d)_xast_trip) ",
                  lambda match: f"{match.group(1)} clamp xarray_x{match.group(3)}_{node} ",
                  text, flags=re.M)


# ----------------------------------------------------------------------
# Attempts
# ----------------------------------------------------------------------

def attempt_a1(text: str) -> tuple[str, list[str]]:
    """Pull-up alone, on a detector of its own (4 tail units); the slew
    assist and its clamp line as they are."""
    extra = []
    for k in CELLS:
        cell = f"xarray_x{k}_"
        extra += own_detector(cell, k, 4, "u", 1)
        extra += pullup(cell, f"{cell}uunder", None)
    return text, extra


def attempt_a2(text: str) -> tuple[str, list[str]]:
    """The slew assist's pair split into an active-load detector: trip at
    24 mV into the clamp line as before, under at 24 mV below vpd for the
    pull-up of A1."""
    text = split_assist(text, {"trip": 2}, 2)
    extra = []
    for k in CELLS:
        cell = f"xarray_x{k}_"
        common = f"{cell}xast_common"
        extra += [
            device(f"XSB1_{cell}", f"{cell}down", f"sense{k}", common, "vss", "nfet_01v8", 2, 1),
            device(f"XSB2_{cell}", f"{cell}under", "vpd", common, "vss", "nfet_01v8", 2, 1),
            device(f"XSPB_{cell}", f"{cell}down", f"{cell}down", "vdd", "vdd", "pfet_01v8", 1, 1),
        ]
        for index in range(2):
            extra.append(device(f"XSLB_{cell}_{index}", f"{cell}under", f"{cell}down", "vdd", "vdd",
                                "pfet_01v8", 1, 1))
        extra += pullup(cell, f"{cell}under", None)
    return text, extra


def attempt_a3(text: str) -> tuple[str, list[str]]:
    """A2 with a copy of the ref branch added to the pull-up, so that it
    rises at about 0.1 mV/us even where the follower current is small."""
    text, extra = attempt_a2(text)
    for k in CELLS:
        cell = f"xarray_x{k}_"
        extra.append(device(f"XUR_{cell}", f"{cell}feed", f"{cell}xast_ref", "vdd", "vdd",
                            "pfet_01v8", 1, 1))
    return text, extra


def attempt_a4(text: str) -> tuple[str, list[str]]:
    """A1's pull-up and a proportional pull-down: a second detector (8
    tail units, L=4 loads) switches the gate onto a replica of the
    follower (W=0.42 L=10) with its source on vpd. The slew assist and its
    clamp line stay as the floor."""
    extra = []
    for k in CELLS:
        cell = f"xarray_x{k}_"
        extra += own_detector(cell, k, 8, "n", 4)
        extra += [
            device(f"XRS_{cell}", f"{cell}nx", f"{cell}ntrip", f"{cell}gate", "vdd", "pfet_01v8", 0.42, 1),
            device(f"XRR_{cell}", f"{cell}nx", f"{cell}nx", "vpd", "vss", "nfet_01v8", 0.42, 10),
        ]
        extra += pullup(cell, f"{cell}nunder", None)
    return text, extra


def attempt_a5(text: str) -> tuple[str, list[str]]:
    """The slew assist's pair split three ways on sense: trip (half, 24 mV)
    switches the gate onto the follower replica of A4, tripf (a quarter
    against four ref units, 73 mV) takes M22 to the clamp line, and down
    (a quarter) feeds under (24 mV below vpd) for the pull-up of A3."""
    text = split_assist(text, {"trip": 2}, 2)
    text = clamp_gate(text, "tripf")
    extra = []
    for k in CELLS:
        cell = f"xarray_x{k}_"
        common = f"{cell}xast_common"
        extra += [
            device(f"XFC1_{cell}", f"{cell}tripf", f"sense{k}", common, "vss", "nfet_01v8", 1, 1),
            device(f"XFB1_{cell}", f"{cell}down", f"sense{k}", common, "vss", "nfet_01v8", 1, 1),
            device(f"XFB2_{cell}", f"{cell}under", "vpd", common, "vss", "nfet_01v8", 2, 1),
            device(f"XFPB_{cell}", f"{cell}down", f"{cell}down", "vdd", "vdd", "pfet_01v8", 1, 1),
            device(f"XRS_{cell}", f"{cell}nx", f"{cell}xast_trip", f"{cell}gate", "vdd", "pfet_01v8", 0.42, 1),
            device(f"XRR_{cell}", f"{cell}nx", f"{cell}nx", "vpd", "vss", "nfet_01v8", 0.42, 10),
        ]
        for index in range(4):
            extra.append(device(f"XFLF_{cell}_{index}", f"{cell}tripf", f"{cell}xast_ref", "vdd", "vdd",
                                "pfet_01v8", 1, 1))
            extra.append(device(f"XFLB_{cell}_{index}", f"{cell}under", f"{cell}down", "vdd", "vdd",
                                "pfet_01v8", 1, 1))
        extra += pullup(cell, f"{cell}under", f"{cell}xast_ref")
    return text, extra


ATTEMPTS = {"A1": attempt_a1, "A2": attempt_a2, "A3": attempt_a3, "A4": attempt_a4,
            "A5": attempt_a5}


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def shown(log) -> dict[str, list[float]]:
    return {name: numbers for name, numbers in figures(log).items() if SHOWN.match(name)}


def main() -> None:
    if len(sys.argv) not in (4, 5) or sys.argv[1] not in ATTEMPTS:
        sys.exit(f"usage: assist_attempts.py {{{','.join(ATTEMPTS)}}} BENCH CORNER [NAME=VALUE]")
    attempt, bench, corner = sys.argv[1:4]
    extra = ["--at", sys.argv[4]] if len(sys.argv) == 5 else []
    tag = corner + (f"_{sys.argv[4].replace('=', '')}" if extra else "")
    out = ROOT / "build/attempts" / bench / tag / attempt

    # Run as it stands; a missed row still leaves its log
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, *extra, "--out", str(out / "base")]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    runs = sorted((out / "base/spec" / bench).glob("*/run.sp"))
    if len(runs) != 1:
        sys.exit(f"{bench} at {tag}: {len(runs)} run folders, not one")
    base = runs[0].parent
    if not (base / "run.log").is_file():
        sys.exit(f"{bench} at {tag}: no run log")

    # The same deck on the patched netlist
    variant = out / "patched"
    shutil.rmtree(variant, ignore_errors=True)
    shutil.copytree(base, variant)
    shutil.copy(out / "base/spice/.spiceinit", variant / ".spiceinit")
    cells = variant / "cells.spice"
    text = cells.read_text()
    if ".ends alcent_core" not in text:
        sys.exit(f"{cells}: no extracted alcent_core")
    text, added = ATTEMPTS[attempt](text)
    end = text.rindex(".ends alcent_core")
    cells.write_text(text[:end] + "\n".join(added) + "\n" + text[end:])
    (variant / "run.log").unlink()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=variant, capture_output=True, text=True)
    (variant / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"{attempt} on {bench} at {tag}: ngspice exited {done.returncode}")

    before, after = shown(base / "run.log"), shown(variant / "run.log")
    if not before or set(before) != set(after):
        sys.exit(f"{attempt} on {bench} at {tag}: the figures differ in name or are missing")
    print(f"\n{attempt} on {bench} at {tag}, extracted macro\n")
    print(f"| Figure | As drawn | {attempt} |")
    print("|---|---|---|")
    for name in before:
        first = ", ".join(f"{value:.4g}" for value in before[name])
        second = ", ".join(f"{value:.4g}" for value in after[name])
        print(f"| {name} | {first} | {second} |")


if __name__ == "__main__":
    main()
