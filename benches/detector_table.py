#!/usr/bin/env python3
# ----------------------------------------------------------------------
# detector_table.py: trip spread and decision time of detector candidates
# ----------------------------------------------------------------------
"""Run the detector ramp bench with mismatch samples at one corner and
print, for each candidate, the trip's mean and sigma, six sigma and the
slowest decision on the 0.5 mV/us ramp."""
import math
import re
import subprocess
import sys

from sim_record import ROOT, figures

CANDIDATES = ["small", "large", "scaled"]


def main() -> None:
    if len(sys.argv) != 3:
        sys.exit("usage: detector_table.py CORNER SAMPLES")
    corner, count = sys.argv[1], int(sys.argv[2])
    out = f"build/detector_ramp/{corner}"
    command = ["signoff", "sim", "signoff/alcent.toml", "detector_ramp", "--corner", corner,
               "--samples", str(count), "--out", out]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"detector_ramp at {corner} failed:\n{done.stdout}{done.stderr}")

    # One folder a sample, each printing every candidate's figures once
    folder = ROOT / out / "spec/detector_ramp"
    pattern = re.compile(rf"^{corner}_sample_(\d+)$")
    runs = {int(m.group(1)): path for path in folder.iterdir()
            if (m := pattern.match(path.name))}
    if sorted(runs) != list(range(1, count + 1)):
        sys.exit(f"{folder}: {len(runs)} samples, not 1 to {count}")
    logs = [figures(runs[index] / "run.log") for index in sorted(runs)]

    print(f"\nDetector candidates at {corner}, {count} mismatch samples\n")
    print("| Candidate | Trip mean (mV) | Trip sigma (mV) | Six sigma (mV) | Slowest decision (us) |")
    print("|---|---|---|---|---|")
    for name in CANDIDATES:
        trips, decisions = [], []
        for log in logs:
            trip = log.get(f"trip_mv_{name}", [])
            decision = log.get(f"decision_us_{name}", [])
            if len(trip) != 1 or len(decision) != 1:
                sys.exit(f"{name}: a sample lacks its trip or decision")
            trips.append(trip[0])
            decisions.append(decision[0])
        mean = sum(trips) / len(trips)
        sigma = math.sqrt(sum((trip - mean) ** 2 for trip in trips) / (len(trips) - 1))
        print(f"| {name} | {mean:+.2f} | {sigma:.2f} | {6 * sigma:.1f} | {max(decisions):.1f} |")


if __name__ == "__main__":
    main()
