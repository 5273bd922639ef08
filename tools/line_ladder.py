#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# line_ladder.py : far-end edge of a lossless net, ladder and line
# ---------------------------------------------------------------------------
"""Runs one point of the playback bench's transistor job and of its staged
model job twice in ngspice, once with the net's LC ladder as the bench
writes it and once with the ladder replaced by ngspice's T element, and
prints the far end's 20 to 80% time of each run and far_slew_rise_ratio
(or its falling form) of the ladder and of the line.

    tools/line_ladder.py TRANSISTOR_JOB.toml MODEL_JOB.toml NET EDGE

TRANSISTOR_JOB.toml is the bench's job verify_CORNER_gpio_strong_nets and
MODEL_JOB.toml its job playback_CORNER_FILE_gpio_strong_EDGE_staged, from
build/signoff/gpio/spec/playback/CORNER/runs; NET names a lossless line of
config/nets.toml and EDGE is rise or fall. The swing runs from the first
sample to the last, and the transistor's run is timed from OUT's 50%
crossing, as the bench times it; a run that gives no value fails.
"""

import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy


def line_text(deck, net, delay, z0):
    """The deck with the net's ladder replaced by a T element."""
    kept, placed = [], False
    start = f"{net}_s" if re.search(rf"^RS_{net} ", deck, re.M) else f"{net}_0"
    far = None
    for line in deck.split("\n"):
        found = re.match(rf"^([LC]){net}_(\d+) ", line)
        if found:
            far = max(far or 0, int(found.group(2)))
            if not placed:
                kept.append("@T@")
                placed = True
            continue
        kept.append(line)
    if not placed:
        sys.exit(f"line_ladder: net {net} has no ladder in the deck")
    return "\n".join(kept).replace("@T@", f"T_{net} {start} 0 {net}_{far} 0 Z0={z0} TD={delay}")


def run(deck, point, saves, folder, name):
    """Time, first save and far end of one point, by ngspice in batch mode."""
    data = Path(folder) / f"{name}.txt"
    control = "\n".join([".control", *point["alters"], point["analysis"], f"wrdata {data} {' '.join(saves)}", ".endc", ".end", ""])
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck.replace("\n.end\n", "\n") + "\n" + control)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if result.returncode != 0 or not data.exists():
        sys.exit(f"line_ladder: ngspice gave no data for {name}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    values = numpy.loadtxt(data)
    return values[:, 0], values[:, 1], values[:, -1]


def crossing(time, wave, level, after, rising):
    """First crossing of level after a time, by linear interpolation."""
    for k in range(len(time) - 1):
        if time[k] < after:
            continue
        a, b = wave[k] - level, wave[k + 1] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            return time[k] + (time[k + 1] - time[k]) * a / (a - b)
    sys.exit(f"line_ladder: no crossing of {level} V after {after} s")


def slew(time, first, far, rising, transistor):
    """The far end's 20 to 80% time from OUT's 50% crossing, or from zero."""
    start = 0.0
    if transistor:
        high = first.max()
        start = crossing(time, first, 0.5 * high, 0.0, first[0] < 0.5 * high)
    swing = far[-1] - far[0]
    return crossing(time, far, far[0] + 0.8 * swing, start, rising) - crossing(time, far, far[0] + 0.2 * swing, start, rising)


def main():
    if len(sys.argv) != 5 or sys.argv[4] not in ("rise", "fall"):
        sys.exit(__doc__)
    transistor_job, model_job, net, edge = sys.argv[1:]
    rising = edge == "rise"
    with open("config/nets.toml", "rb") as handle:
        found = [n for n in tomllib.load(handle)["net"] if n["name"] == net and n["kind"] == "lossless_line"]
    if not found:
        sys.exit(f"line_ladder: {net} is not a lossless line of config/nets.toml")
    delay, z0 = found[0]["delay"], found[0]["z0"]
    label = f"gpio_strong/{net}_{edge}"
    times = {}
    with tempfile.TemporaryDirectory() as folder:
        for kind, job in (("transistor", transistor_job), ("model", model_job)):
            with open(job, "rb") as handle:
                data = tomllib.load(handle)
            points = [p for p in data["points"] if p["label"] == label]
            if not points:
                sys.exit(f"line_ladder: {job} has no point {label}")
            far = [s for s in points[0]["saves"] if s.startswith(f"v({net}_")]
            saves = ["v(out)" if kind == "transistor" else "v(pad)", far[0]]
            for form, deck in (("ladder", data["deck"]), ("line", line_text(data["deck"], net, delay, z0))):
                time, first, far_end = run(deck, points[0], saves, folder, f"{kind}_{form}")
                times[(kind, form)] = slew(time, first, far_end, rising, kind == "transistor")
    for form in ("ladder", "line"):
        spice, model = times[("transistor", form)], times[("model", form)]
        ratio = abs(model - spice) / max(0.05 * spice, 2e-12)
        print(f"{net} {edge} as {form:6}: transistor {spice * 1e12:8.1f} ps, model {model * 1e12:8.1f} ps, ratio {ratio:.3f}")


if __name__ == "__main__":
    main()
