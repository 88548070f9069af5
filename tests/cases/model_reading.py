#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_reading.py: known answers for the model bench's reading and fits
# ----------------------------------------------------------------------

import pathlib
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

UT = model.BOLTZMANN * 300.15
failures = []


def check(name: str, passed: bool) -> None:
    if not passed:
        failures.append(name)


def raises(name: str, call) -> None:
    try:
        call()
    except model.BenchError:
        return
    failures.append(f"{name} was accepted")


def split(difference: np.ndarray, slope: float, offset: float, tail: float):
    line_b = tail * 0.5 * (1 + np.tanh((-difference - offset) / (2 * slope * UT)))
    return tail - line_b, line_b


# Ideal pair curves give back their slope factor and offset
difference = np.linspace(-0.12, 0.12, model.SWEEP_POINTS)
for slope, offset, span in ((1.30, 0.5e-3, model.DARK_SPAN),
                            (1.97, -0.2e-3, model.BRIGHT_SPAN)):
    line_a, line_b = split(difference, slope, offset, 50e-12)
    found_slope, found_offset = model.fit_pair(difference, line_a, line_b, span, UT)
    check(f"slope {slope}", abs(found_slope - slope) < 1e-6)
    check(f"offset {offset}", abs(found_offset - offset) < 1e-9)

# Swapped lines, a dead line and an empty span are errors
line_a, line_b = split(difference, 1.3, 0.0, 50e-12)
raises("swapped lines", lambda: model.fit_pair(difference, line_b, line_a, 0.09, UT))
dead = line_a.copy()
dead[model.SWEEP_POINTS // 2] = 0.0
raises("a dead line", lambda: model.fit_pair(difference, dead, line_b, 0.09, UT))
raises("an empty span", lambda: model.fit_pair(difference + 1.0, line_a, line_b, 0.09, UT))

# Figures: ngspice's own lines pass by, a garbled or missing figure fails
log = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
k_dark = 5.0223006309e+00
  vgs_dark = 3.7049361234e-01
No. of Data Rows : 1
"""
found = model.figures(log)
check("figures read", found == {"k_dark": 5.0223006309, "vgs_dark": 0.37049361234})
raises("a garbled figure", lambda: model.figures("tap_1 = 4.48e-0x7\n"))
raises("a nan figure", lambda: model.figures("c_gate = nan\n"))
raises("a missing figure", lambda: model.require(found, ["k_dark", "k_bright"], "case"))

# An aborted analysis voids a deck even without an error line
check("an aborted op", bool(model.ERROR.search("doAnalyses: op simulation(s) aborted")))
check("a note", not model.ERROR.search("Note: Simulation executed from .control section"))

# Capacitors of one subcircuit on one net, in SPICE units
netlist = """.subckt alcent_array vdd vss outa fb
Cw1 outa vss 1.5e-14
Cw2 fb outa 2.5f
C3 vdd fb 1p
Xcap outa vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends alcent_array
.subckt other outa
C1 outa 0 1n
.ends
"""
check("wires on outa", abs(model.wire_capacitance(netlist, "alcent_array", "outa") - 17.5e-15) < 1e-21)
check("wires on fb", abs(model.wire_capacitance(netlist, "alcent_array", "fb") - 1.0025e-12) < 1e-21)
check("no wires", model.wire_capacitance(netlist, "other", "fb") == 0.0)
check("mega", model.spice_number("2.2Meg") == 2.2e6)
raises("a missing subcircuit", lambda: model.wire_capacitance(netlist, "alcent_core", "outa"))
raises("an unreadable value", lambda: model.spice_number("1.5x"))

# Sweeps must have their shape
with tempfile.TemporaryDirectory() as folder:
    path = pathlib.Path(folder) / "curve.txt"
    raises("a missing sweep", lambda: model.sweep(path, 2, 3))
    path.write_text("0 1\n1 2\n2 3\n")
    check("sweep read", model.sweep(path, 2, 3).shape == (3, 2))
    raises("a short sweep", lambda: model.sweep(path, 2, 4))
    path.write_text("0 1\n1 nan\n2 3\n")
    raises("a nan in a sweep", lambda: model.sweep(path, 2, 3))

for failure in failures:
    print(f"model_reading: {failure}")
sys.exit(1 if failures else 0)
