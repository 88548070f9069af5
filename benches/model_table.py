#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_table.py: doc/model.md from the model bench at three corners
# ----------------------------------------------------------------------

import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/alcent.toml"
CORNERS = ["tt_27C_1v80", "ss_0C_1v62", "ff_70C_1v98"]
OUT = "build/model"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Figure, meaning, unit, digits
PARAMETERS = [
    ("k_dark", "1:5 mirror output per input current at 10 pA", "", 4),
    ("k_bright", "1:5 mirror output per input current at 1 nA", "", 4),
    ("n_follower", "follower slope factor, from its VGS at 10 pA and 1 nA", "", 3),
    ("n_p_dark", "pair slope factor, dark tail, fit over +-90 mV", "", 4),
    ("n_p_bright", "pair slope factor, bright tail, fit over +-10 mV", "", 4),
    ("vos_mv_worst", "largest pair offset of the seven positions", "mV", 4),
    ("i_tail_leak_fa", "pair tail-node leakage, split like the tail", "fA", 1),
    ("i_drain_leak_fa", "pair drain leakage into each line", "fA", 1),
    ("i_leak_fa", "test switch leakage drawn from an input", "fA", 1),
    ("injection", "injected current per itest", "", 4),
    ("r", "aggregator ratio, outb at the mid position", "", 5),
    ("r_slope_per_v", "change of the ratio per volt of outb", "1/V", 4),
    ("n_aggregator", "aggregator diode slope factor", "", 3),
    ("c_outa_pf", "outa node, aggregator diode, pair drains and wiring", "pF", 3),
    ("c_int_pf", "outb node, capacitor, pair drains, buffer input and wiring", "pF", 3),
    ("i_tail_amp_pa", "op-amp slew current, mean of both ways", "pA", 2),
    ("i_slew_up_pa", "op-amp output current, gate rising", "pA", 2),
    ("i_slew_down_pa", "op-amp output current, gate falling", "pA", 2),
    ("n_amp", "op-amp slope factor at balance", "", 3),
    ("c_gate_pf", "follower gate node with the op-amp's capacitor", "pF", 3),
    ("buffer_offset_mv", "buffer offset at unity gain", "mV", 3),
    ("gm_buffer_ns", "buffer transconductance at balance", "nS", 1),
    ("i_buffer_na", "buffer slew current", "nA", 2),
    ("c_vout_pf", "Vout node, 5 pF bench load, the seven fb gates and wiring", "pF", 3),
    ("r_div_mohm", "divider resistance", "Mohm", 4),
]


def simulate(corner: str) -> tuple[dict[str, float], float]:
    out = f"{OUT}/{corner}"
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", out]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log = ROOT / out / "spec" / "model" / corner / "command.log"
    if done.returncode != 0 or not log.is_file():
        sys.exit(f"model at {corner} failed:\n{done.stdout}{done.stderr}")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if "error_mv" not in found:
        sys.exit(f"the model bench printed no error_mv at {corner}:\n{log.read_text()}")
    return found, cpu


def table(columns: list[str]) -> list[str]:
    return ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]


def main() -> int:
    values, times = {}, {}
    for corner in CORNERS:
        values[corner], times[corner] = simulate(corner)

    def value(corner: str, name: str, digits: int) -> str:
        if name not in values[corner]:
            sys.exit(f"the model bench printed no {name} at {corner}")
        return f"{values[corner][name]:.{digits}f}"

    lines = [
        "# ALCENT real-number model",
        "",
        "`model/alcent.sv` is a real-number SystemVerilog model of the analog",
        "top, alcent. Each cell's 1:5 mirror copies its input current into the",
        "tail of its pair, which splits it between lines A and B by a tanh of",
        "the tap voltage less Vout. The aggregator's diode current follows line",
        "A with the lag of the outa node, r times that current is drawn from",
        "outb, outb integrates the difference, and the buffer drives Vout as",
        "one pole. Each follower gate is moved by its op-amp, whose output",
        "current saturates at the op-amp's tail current, so a cell that goes",
        "dark is under-weighted until its gate has slewed down. The model's",
        "step response is not fitted to the transistors and is much faster",
        "than theirs, so the model serves settled figures only. The model",
        "steps every 1 us and starts at the operating point of its first",
        "inputs. The defaults in the file come from an earlier fit, at",
        "tt_27C_1v80; the model bench passes the fit of its own run to the",
        "model as parameters, and its agreement figure holds for that fit.",
        "",
        "This file is generated by `make model-record` (benches/model_table.py).",
        "It runs the command bench `model` (`python3 benches/model.py`) through",
        "`signoff sim` at each corner. The bench takes every parameter from",
        "ngspice runs of the blocks on their schematics, runs the whole circuit",
        "with alcent_array extracted (C only, as in CI) and the aggregator,",
        "buffer, bias and injector on their schematics, and runs the model in",
        "Icarus with those parameters. Do not edit it by hand.",
        "",
        "## 1. Agreement",
        "",
        "The table gives each side's deviation of Vout from the ideal weighted",
        "mean of the nominal positions, with the spot on each input and the",
        "others dark, and the largest difference between the two sides.",
        "",
    ]
    columns = ["Spot on input"]
    for corner in CORNERS:
        columns += [f"{corner} transistors (mV)", f"{corner} model (mV)"]
    lines += table(columns)
    for k in range(1, 8):
        row = [str(k)]
        for corner in CORNERS:
            row += [value(corner, f"spice_dev_mv_{k}", 3), value(corner, f"model_dev_mv_{k}", 3)]
        lines.append("| " + " | ".join(row) + " |")
    row = ["largest difference"]
    for corner in CORNERS:
        row += ["", value(corner, "error_mv", 3)]
    lines.append("| " + " | ".join(row) + " |")

    lines += [
        "",
        "## 2. Parameters",
        "",
        "The model's parameters at each corner are listed below as the bench",
        "prints them. Dark and bright are the 10 pA and 1 nA input levels,",
        "and the model interpolates between them in the logarithm of the",
        "current.",
        "",
    ]
    lines += table(["Figure", "Meaning", "Unit"] + CORNERS)
    for name, meaning, unit, digits in PARAMETERS:
        row = [f"`{name}`", meaning, unit] + [value(corner, name, digits) for corner in CORNERS]
        lines.append("| " + " | ".join(row) + " |")

    lines += [
        "",
        "The divider tap (`tap_mv_K`, with the references at 355 and 445 mV)",
        "and the pair offset (`vos_mv_K`) of each position are given below.",
        "",
    ]
    lines += table(["Position"] + [f"tap, {corner} (mV)" for corner in CORNERS]
                   + [f"offset, {corner} (mV)" for corner in CORNERS])
    for k in range(1, 8):
        row = ([str(k)] + [value(corner, f"tap_mv_{k}", 4) for corner in CORNERS]
               + [value(corner, f"vos_mv_{k}", 4) for corner in CORNERS])
        lines.append("| " + " | ".join(row) + " |")

    lines += [
        "",
        "## 3. Run time",
        "",
        "The CPU time of one `signoff sim` run of the bench, its netlist",
        "preparation included, is given below.",
        "",
    ]
    lines += table(["Corner", "CPU time (s)"])
    for corner in CORNERS:
        lines.append(f"| {corner} | {times[corner]:.1f} |")

    (ROOT / "doc" / "model.md").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
