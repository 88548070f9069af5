#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model.py: real-number model against the transistors, one corner
# ----------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
TOKEN = re.compile(r"@\w+@")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
ERROR = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|singular matrix",
                   re.IGNORECASE)

BOLTZMANN = 8.617333262e-5
I_DARK = 10e-12
I_BRIGHT = 1e-9
VREF_LO = 0.355
VREF_HI = 0.445
NOMINAL = [VREF_LO + k * 0.015 for k in range(7)]
BENCH_LOAD = 5e-12

# Fit spans of the pair curve: the bright pair sits within a few mV of
# balance, and a dark pair anywhere up to the full span from vout
BRIGHT_SPAN = 0.010
DARK_SPAN = 0.090
SWEEP_POINTS = 241

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


# ======================================================================
# Reading
# ======================================================================

def figures(text: str) -> dict[str, float]:
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise BenchError(f"unreadable figure: {line.strip()}") from error
        if not math.isfinite(value):
            raise BenchError(f"figure is not finite: {line.strip()}")
        found[match.group(1)] = value
    return found


def require(found: dict[str, float], names: list[str], source: str) -> None:
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")


def sweep(path: pathlib.Path, columns: int, rows: int) -> np.ndarray:
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (rows, columns) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds {data.shape}, expected ({rows}, {columns})")
    return data


def spice_number(text: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise BenchError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def wire_capacitance(text: str, subckt: str, net: str) -> float:
    """Capacitors of one subcircuit on a net, as the extraction writes them."""
    inside = seen = False
    total = 0.0
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1] == subckt
            seen = seen or inside
        elif head.startswith(".ends"):
            inside = False
        elif inside and head.startswith("c") and len(fields) >= 4 and net in fields[1:3]:
            total += spice_number(fields[3])
    if not seen:
        raise BenchError(f"no subcircuit {subckt}")
    return total


# ======================================================================
# Pair curve
# ======================================================================

def fit_pair(difference: np.ndarray, line_a: np.ndarray, line_b: np.ndarray,
             span: float, ut: float) -> tuple[float, float]:
    """Slope factor and offset (V) of one pair from its split.

    The model splits the tail as (1 + tanh((pos - fb - vos) / (2 n UT))) / 2
    to line B, so atanh(2 f - 1) = half the log ratio of B to A is a line in
    the gate difference fb - pos, fitted over +-span.
    """
    inside = np.abs(difference) <= span + 1e-9
    if np.count_nonzero(inside) < 3:
        raise BenchError("too few points inside the fit span")
    if np.any(line_a[inside] <= 0) or np.any(line_b[inside] <= 0):
        raise BenchError("a pair line carries no current")
    half_log = 0.5 * np.log(line_b[inside] / line_a[inside])
    slope, intercept = np.polyfit(difference[inside], half_log, 1)
    if slope >= 0:
        raise BenchError("the pair splits the wrong way")
    return -1.0 / (2.0 * slope * ut), intercept / slope


# ======================================================================
# Running
# ======================================================================

class Runner:
    def __init__(self, folder: pathlib.Path, header: str, netlist: str):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        (folder / ".spiceinit").write_text(SPICEINIT)

    def deck(self, name: str, tokens: dict[str, str], names: list[str],
             written: tuple[str, ...] = ()) -> dict[str, float]:
        for file in written:
            (self.folder / file).unlink(missing_ok=True)
        text = (MODEL / f"{name}.sp").read_text()
        tokens = {"HEADER": self.header, "NETLIST": self.netlist, **tokens}
        for key, value in tokens.items():
            text = text.replace(f"@{key}@", value)
        left = TOKEN.findall(text)
        if left:
            raise BenchError(f"{name}.sp: no value for {', '.join(sorted(set(left)))}")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                              capture_output=True, text=True)
        output = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(output)
        errors = [line for line in output.splitlines() if ERROR.match(line)]
        if done.returncode != 0 or errors:
            raise BenchError(f"ngspice failed on {name}.sp: {errors[:1] or done.returncode}")
        found = figures(output)
        require(found, names, f"{name}.sp")
        return found

    def top_level(self) -> str:
        # The top level without its includes of the cell, array and macro:
        # the netlist brings the extracted macro
        lines = (ROOT / "spice" / "alcent.spice").read_text().splitlines()
        kept = [line for line in lines if not line.lower().startswith(".include")]
        if len(kept) != len(lines) - 3:
            raise BenchError("spice/alcent.spice does not include exactly the cell, array and macro")
        path = self.folder / "alcent_top.spice"
        path.write_text("\n".join(kept) + "\n")
        return str(path)

    def model(self, parameters: dict[str, float], vdd: float, divider_ohms: float) -> dict[str, float]:
        lines = [f"`define VDD {vdd}", f"`define R_DIV {divider_ohms:.6g}"]
        pairs = [f".{name}({value:.9g})" for name, value in parameters.items()]
        lines.append("`define ALCENT_PARAMETERS " + ", ".join(pairs))
        (self.folder / "model_parameters.svh").write_text("\n".join(lines) + "\n")
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-I", str(self.folder), "-o", "alcent_tb.vvp",
             str(MODEL / "alcent.sv"), str(MODEL / "alcent_tb.sv")],
            cwd=self.folder, capture_output=True, text=True)
        if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
            (self.folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
            raise BenchError("iverilog failed on the model, see iverilog.log")
        done = subprocess.run(["vvp", "-n", "alcent_tb.vvp"], cwd=self.folder,
                              capture_output=True, text=True)
        output = done.stdout + done.stderr
        (self.folder / "vvp.log").write_text(output)
        if done.returncode != 0:
            raise BenchError(f"vvp exited with {done.returncode}")
        found = figures(output)
        names = [f"model_{kind}_mv_{k}" for kind in ("early", "vout") for k in range(1, 8)]
        require(found, names, "the model bench")
        return found


# ======================================================================
# Bench
# ======================================================================

def ideal(spot: int) -> float:
    others = sum(NOMINAL) - NOMINAL[spot]
    return (I_DARK * others + I_BRIGHT * NOMINAL[spot]) / (6 * I_DARK + I_BRIGHT)


def environment(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; run through signoff")
    return value


def bench() -> list[tuple[str, float]]:
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    runner = Runner(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    ut = BOLTZMANN * (temp + 273.15)
    printed: list[tuple[str, float]] = []

    # Divider
    taps = runner.deck("divider", {}, [f"tap_{k}" for k in range(1, 8)] + ["r_div"])
    fractions = [taps[f"tap_{k}"] for k in range(1, 8)]
    positions = [VREF_LO + fraction * (VREF_HI - VREF_LO) for fraction in fractions]
    for k, position in enumerate(positions, 1):
        printed.append((f"tap_mv_{k}", position * 1e3))
    printed.append(("r_div_mohm", taps["r_div"] * 1e-6))

    # Follower and 1:5 mirror, with the pair at mid position as its load
    tokens = {"P4": f"{positions[3]:.9g}"}
    names = [f"{name}_{level}" for level in ("dark", "bright")
             for name in ("k", "vgs", "vtail", "in_error_mv")]
    follower = runner.deck("follower", tokens, names)
    k_dark, k_bright = follower["k_dark"], follower["k_bright"]
    for level in ("dark", "bright"):
        if abs(follower[f"in_error_mv_{level}"]) > 1:
            raise BenchError(f"the follower bench did not hold its input at vpd, {level}")
    n_follower = ((follower["vgs_bright"] - follower["vgs_dark"])
                  / (ut * math.log(I_BRIGHT / I_DARK)))
    printed += [("k_dark", k_dark), ("k_bright", k_bright), ("n_follower", n_follower)]

    # Injection and leakage
    injection = runner.deck("injection", {}, ["injection", "i_leak"])
    printed += [("injection", injection["injection"]),
                ("i_leak_fa", injection["i_leak"] * 1e15)]

    # Aggregator at the line A current of a balanced loop, spot on one input
    line_a_total = 0.5 * (k_bright * I_BRIGHT + 6 * k_dark * I_DARK)
    tokens = {"IA": f"{line_a_total:.6g}", "IA_HIGH": f"{10 * line_a_total:.6g}",
              "P1": f"{positions[0]:.9g}", "P4": f"{positions[3]:.9g}",
              "P7": f"{positions[6]:.9g}"}
    names = ["r_1", "r_4", "r_7", "outa", "outa_high", "c_int", "c_outa"]
    aggregator = runner.deck("aggregator", tokens, names)
    ratio = aggregator["r_4"]
    ratio_slope = (aggregator["r_7"] - aggregator["r_1"]) / (positions[6] - positions[0])
    n_aggregator = (aggregator["outa_high"] - aggregator["outa"]) / (ut * math.log(10))
    printed += [("r", ratio), ("r_slope_per_v", ratio_slope), ("n_aggregator", n_aggregator)]

    # Pair transfer curves at each position, bright and dark tails
    tokens = {"OUTA": f"{aggregator['outa']:.6g}",
              "TAIL_BRIGHT": f"{k_bright * I_BRIGHT:.6g}",
              "TAIL_DARK": f"{k_dark * I_DARK:.6g}",
              "TAPS": " ".join(f"{position:.9g}" for position in positions),
              "P4": f"{positions[3]:.9g}", "FB_OFF": f"{positions[3] + 0.3:.9g}"}
    names = ["c_fb_bright", "c_fb_dark", "c_outa_bright", "c_outa_dark",
             "c_outb_bright", "c_outb_dark", "i_drain_leak", "i_tail_leak"]
    pair = runner.deck("pair", tokens, names, ("pair.txt",))
    drain_leak = pair["i_drain_leak"]
    curves = sweep(folder / "pair.txt", 8, 7 * SWEEP_POINTS).reshape(7, SWEEP_POINTS, 8)
    n_bright, n_dark, offsets = [], [], []
    for k in range(7):
        difference = curves[k, :, 0]
        line_a, line_b = -curves[k, :, 1] - drain_leak, curves[k, :, 3] - drain_leak
        slope, offset = fit_pair(difference, line_a, line_b, BRIGHT_SPAN, ut)
        n_bright.append(slope)
        offsets.append(offset)
        line_a, line_b = -curves[k, :, 5] - drain_leak, curves[k, :, 7] - drain_leak
        slope, _ = fit_pair(difference, line_a, line_b, DARK_SPAN, ut)
        n_dark.append(slope)
    n_pair_dark = float(np.mean(n_dark))
    n_pair_bright = float(np.mean(n_bright))
    printed += [("n_p_dark", n_pair_dark), ("n_p_bright", n_pair_bright)]
    for k, offset in enumerate(offsets, 1):
        printed.append((f"vos_mv_{k}", offset * 1e3))
    printed.append(("vos_mv_worst", max(abs(offset) for offset in offsets) * 1e3))
    printed += [("i_drain_leak_fa", drain_leak * 1e15),
                ("i_tail_leak_fa", pair["i_tail_leak"] * 1e15)]

    # Wiring on a node of the extracted macro
    netlist = pathlib.Path(runner.netlist).read_text()

    def wires(*nets: str) -> float:
        return sum(wire_capacitance(netlist, "alcent_core", net) for net in nets)

    def seven_pairs(name: str) -> float:
        return pair[f"{name}_bright"] + 6 * pair[f"{name}_dark"]

    # Op-amp slew current, its slope and the gate capacitance with the follower
    gate = 0.5 + 0.5 * (follower["vgs_dark"] + follower["vgs_bright"])
    tokens = {"VGATE": f"{gate:.6g}", "VTAIL": f"{follower['vtail_dark']:.6g}"}
    opamp = runner.deck("opamp", tokens, ["c_gate"], ("opamp.txt",))
    curve = sweep(folder / "opamp.txt", 2, 201)
    i_up, i_down = curve[0, 1], -curve[-1, 1]
    if i_up <= 0 or i_down <= 0:
        raise BenchError("the op-amp output does not slew both ways")
    i_amp = 0.5 * (i_up + i_down)
    gm_amp = float(np.max(-np.gradient(curve[:, 1], curve[:, 0])))
    if gm_amp <= 0:
        raise BenchError("the op-amp has no transconductance at balance")
    n_amp = i_amp / (2 * ut * gm_amp)
    printed += [("i_tail_amp_pa", i_amp * 1e12), ("i_slew_up_pa", i_up * 1e12),
                ("i_slew_down_pa", i_down * 1e12), ("n_amp", n_amp),
                ("c_gate_pf", opamp["c_gate"] * 1e12)]

    # Buffer
    tokens = {"P4": f"{positions[3]:.9g}"}
    buffer = runner.deck("buffer", tokens, ["buffer_offset_mv", "c_buffer_in"], ("buffer.txt",))
    curve = sweep(folder / "buffer.txt", 2, 301)
    i_buffer = 0.5 * (curve[0, 1] - curve[-1, 1])
    gm_buffer = float(np.max(-np.gradient(curve[:, 1], curve[:, 0])))
    if i_buffer <= 0 or gm_buffer <= 0:
        raise BenchError("the buffer output does not follow its input")
    printed += [("buffer_offset_mv", buffer["buffer_offset_mv"]),
                ("gm_buffer_ns", gm_buffer * 1e9), ("i_buffer_na", i_buffer * 1e9)]

    # Node capacitances: blocks, the extracted array's wiring and the core's
    c_outa = aggregator["c_outa"] + seven_pairs("c_outa") + wires("outa", "drive")
    c_int = aggregator["c_int"] + seven_pairs("c_outb") + buffer["c_buffer_in"] + wires("outb")
    c_vout = BENCH_LOAD + seven_pairs("c_fb") + wires("fb", "vout", "inn")
    printed += [("c_outa_pf", c_outa * 1e12), ("c_int_pf", c_int * 1e12),
                ("c_vout_pf", c_vout * 1e12)]

    # Whole circuit, operating point with the spot on each input
    tokens = {"TOP": runner.top_level(), "FIXTURE": str(ROOT / "benches" / "fixture.spice")}
    names = [f"vout_{k}" for k in range(1, 8)]
    circuit = runner.deck("centroid", tokens, names)
    spice = [circuit[name] for name in names]

    # Model at the same positions
    parameters = {
        "temp_c": temp,
        **{f"tap_{k}": fraction for k, fraction in enumerate(fractions, 1)},
        **{f"vos_{k}": offset for k, offset in enumerate(offsets, 1)},
        "n_pair_dark": n_pair_dark, "n_pair_bright": n_pair_bright,
        "k_dark": k_dark, "k_bright": k_bright,
        "vgs_dark": follower["vgs_dark"], "n_follower": n_follower,
        "i_leak": injection["i_leak"], "injection": injection["injection"],
        "i_tail_leak": pair["i_tail_leak"], "i_drain_leak": drain_leak,
        "i_amp": i_amp, "n_amp": n_amp, "c_gate": opamp["c_gate"],
        "ratio": ratio, "ratio_slope": ratio_slope, "n_aggregator": n_aggregator,
        "c_outa": c_outa, "c_int": c_int,
        "offset_buffer": buffer["buffer_offset_mv"] * 1e-3,
        "gm_buffer": gm_buffer, "i_buffer": i_buffer, "c_vout": c_vout,
    }
    found = runner.model(parameters, vdd, taps["r_div"])
    model = [found[f"model_vout_mv_{k}"] * 1e-3 for k in range(1, 8)]
    for k in range(1, 8):
        drift = abs(found[f"model_vout_mv_{k}"] - found[f"model_early_mv_{k}"])
        if drift > 1e-4:
            raise BenchError(f"the model at position {k} still moves by {drift:.2g} mV")

    for k in range(7):
        printed.append((f"spice_dev_mv_{k + 1}", (spice[k] - ideal(k)) * 1e3))
        printed.append((f"model_dev_mv_{k + 1}", (model[k] - ideal(k)) * 1e3))
    error = max(abs(m - s) for m, s in zip(model, spice)) * 1e3
    printed.append(("error_mv", error))
    return printed


def main() -> int:
    try:
        printed = bench()
    except (BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in printed:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
