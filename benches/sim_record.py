# ----------------------------------------------------------------------
# sim_record.py: signoff sim runs for the generated records
# ----------------------------------------------------------------------
import csv
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/alcent.toml"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
ROW = re.compile(r"^row (\w+), (met|missed)[ :]")


def command_line(bench: str, corner: str, out: str, extra: list[str],
                 config: str = CONFIG) -> list[str]:
    return ["signoff", "sim", config, bench, "--corner", corner, *extra, "--out", out]


def simulate(bench: str, corner: str, out: str, extra: list[str] | None = None,
             config: str = CONFIG) -> dict[str, str]:
    """Run one bench and return each row's status, met or missed.

    signoff sim exits 1 when a row is missed, which a record keeps. A row
    that was not measured, or a run that names no row, stops the record.
    """
    command = command_line(bench, corner, out, extra or [], config)
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = done.stdout.splitlines()
    rows = {}
    for line in lines:
        if line.startswith("row "):
            match = ROW.match(line)
            if not match:
                sys.exit(f"{bench} at {corner}: {line}")
            rows[match.group(1)] = match.group(2)
    if not rows:
        sys.exit(f"{bench} at {corner} judged no row:\n{done.stdout}{done.stderr}")
    if done.returncode != 0 and "missed" not in rows.values():
        sys.exit(f"{bench} at {corner} failed:\n{done.stdout}{done.stderr}")
    return rows


def figures(log: pathlib.Path) -> dict[str, list[float]]:
    found: dict[str, list[float]] = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                sys.exit(f"unreadable figure in {log}: {line}")
    if not found:
        sys.exit(f"no figures in {log}")
    return found


def values(out: str) -> list[dict[str, str]]:
    table = ROOT / out / "spec/values.csv"
    with table.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"no rows in {table}")
    return rows


def netlists(out: str) -> str:
    """Schematic, or the blocks that ran extracted.

    The run keeps each block's netlist in its netlists folder, named
    CELL.schematic.spice when it came from the schematic.
    """
    folder = ROOT / out / "netlists"
    files = sorted(path.name for path in folder.glob("*.spice"))
    if not files:
        sys.exit(f"no netlists in {folder}")
    extracted = [name.removesuffix(".spice") for name in files
                 if not name.endswith(".schematic.spice")]
    kinds = {row["netlist"] for row in values(out)}
    if extracted or kinds - {"schematic"}:
        return "extracted " + ", ".join(extracted or sorted(kinds))
    return "schematic"
