#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run_cases.py: bench measurement scripts against known answers
# ----------------------------------------------------------------------
"""Run each deck in tests/cases through ngspice and compare its figures.

A case states what it expects in comment lines:
    * expect [max|min] NAME VALUE TOL
    * expect-error
    * expect-failed-measure
Without max or min the last value printed under NAME is compared. A failed
measure is an ngspice error, and only a case that expects one tolerates it.

A flow_*.txt case holds the reports of a flow run, each after a line
"=== PATH", and its expectations above the first one. They are written
to a scratch folder and read by benches/flow.py --reports.

A model_*.py case checks the model bench's reading and fits itself, and
passes when it exits 0.
"""
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^error\s*:", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
EXPECT = re.compile(r"^\* expect(?: (max|min))? (\w+) (\S+) (\S+)\s*$")


def run_deck(deck: pathlib.Path) -> tuple[int, str]:
    with tempfile.TemporaryDirectory() as folder:
        init = pathlib.Path(folder) / ".spiceinit"
        init.write_text(
            "set num_threads=1\n"
            "set ng_nomodcheck\n"
            "set norefvalue\n"
            "set numdgt=10\n"
            "set ngbehavior=hsa\n"
            f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n"
        )
        done = subprocess.run(
            ["ngspice", "-b", str(deck)],
            cwd=folder, capture_output=True, text=True,
        )
    return done.returncode, done.stdout + done.stderr


def figures(output: str) -> dict[str, list[float]]:
    found: dict[str, list[float]] = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        found.setdefault(match.group(1), []).append(value)
    return found


def judge(deck: pathlib.Path) -> list[str]:
    text = deck.read_text()
    lines = [line.strip() for line in text.splitlines()]
    wants_error = "* expect-error" in lines
    failed_measure = "* expect-failed-measure" in lines
    expects = [EXPECT.match(line) for line in text.splitlines()]
    expects = [match for match in expects if match]
    if not wants_error and not expects:
        return ["the case states no expectation"]

    status, output = run_deck(deck)
    errors = [line for line in output.splitlines() if ERROR.match(line)]
    if wants_error:
        return [] if errors or status != 0 else ["no error was reported"]
    if failed_measure:
        measures = [line for line in errors if "measure" in line]
        if not measures:
            return ["no measure failed"]
        errors = [line for line in errors if line not in measures]
    if status != 0 or errors:
        return [f"ngspice failed: {errors[:1] or status}"]

    found = figures(output)
    misses = []
    for match in expects:
        pick, name, value, tolerance = match.groups()
        if name not in found:
            misses.append(f"{name} was not printed")
            continue
        values = found[name]
        got = max(values) if pick == "max" else min(values) if pick == "min" else values[-1]
        if abs(got - float(value)) > float(tolerance):
            misses.append(f"{name} = {got:g}, expected {value} within {tolerance}")
    return misses


def run_flow_reports(case: pathlib.Path) -> tuple[int, str]:
    with tempfile.TemporaryDirectory() as folder:
        target = None
        for line in case.read_text().splitlines():
            if line.startswith("=== "):
                target = pathlib.Path(folder) / line[4:].strip()
                target.parent.mkdir(parents=True, exist_ok=True)
                target.write_text("")
            elif target is not None:
                with open(target, "a") as report:
                    report.write(line + "\n")
        done = subprocess.run(
            [sys.executable, str(ROOT / "benches" / "flow.py"), "--reports", folder],
            capture_output=True, text=True,
        )
    return done.returncode, done.stdout + done.stderr


def judge_flow(case: pathlib.Path) -> list[str]:
    text = case.read_text()
    header = text.split("\n=== ")[0]
    wants_error = "* expect-error" in header.splitlines()
    expects = [EXPECT.match(line) for line in header.splitlines()]
    expects = [match for match in expects if match]
    if not wants_error and not expects:
        return ["the case states no expectation"]

    status, output = run_flow_reports(case)
    if wants_error:
        return [] if status != 0 else ["no error was reported"]
    if status != 0:
        return [f"flow.py failed: {output.strip().splitlines()[-1:]}"]

    found = figures(output)
    misses = []
    for match in expects:
        pick, name, value, tolerance = match.groups()
        if name not in found or len(found[name]) != 1:
            misses.append(f"{name} was not printed once")
            continue
        got = found[name][0]
        if abs(got - float(value)) > float(tolerance):
            misses.append(f"{name} = {got:g}, expected {value} within {tolerance}")
    return misses


def judge_script(case: pathlib.Path) -> list[str]:
    done = subprocess.run([sys.executable, str(case)], capture_output=True, text=True)
    if done.returncode == 0:
        return []
    return (done.stdout + done.stderr).strip().splitlines()[-3:] or [f"exit {done.returncode}"]


def main() -> int:
    cases = sorted((ROOT / "tests" / "cases").glob("*.sp"))
    cases += sorted((ROOT / "tests" / "cases").glob("flow_*.txt"))
    cases += sorted((ROOT / "tests" / "cases").glob("model_*.py"))
    if not cases:
        print("no cases found")
        return 1
    passed = failed = 0
    for deck in cases:
        if deck.suffix == ".py":
            misses = judge_script(deck)
        else:
            misses = judge_flow(deck) if deck.suffix == ".txt" else judge(deck)
        if misses:
            failed += 1
            print(f"FAIL {deck.name}: {'; '.join(misses)}")
        else:
            passed += 1
            print(f"pass {deck.name}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
