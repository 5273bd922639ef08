#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tran_profile.py : accepted time points of one job point against time
# ---------------------------------------------------------------------------
"""Runs one point of a worker job file in libngspice and prints, for every
window of simulated time, the accepted time points, the smallest step and
the wall seconds spent there.

    tools/tran_profile.py JOB.toml LABEL [--points N] [--window S]
                          [--option "option method=gear"] ... [--every S]

The run is halted by ngspice's bg_halt once it passes N accepted points.
"""

import argparse
import ctypes
import os
import sys
import threading
import time
import tomllib

# ---------------------------------------------------------------------------
# libngspice
# ---------------------------------------------------------------------------


class VecValues(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("creal", ctypes.c_double),
        ("cimag", ctypes.c_double),
        ("is_scale", ctypes.c_bool),
        ("is_complex", ctypes.c_bool),
    ]


class VecValuesAll(ctypes.Structure):
    _fields_ = [
        ("veccount", ctypes.c_int),
        ("vecindex", ctypes.c_int),
        ("vecsa", ctypes.POINTER(ctypes.POINTER(VecValues))),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(VecValuesAll), ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Run:
    def __init__(self):
        self.lock = threading.Lock()
        self.times = []
        self.walls = []
        self.ended = threading.Event()
        self.lines = []
        self.start = time.monotonic()

    def char(self, text, _id, _user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def data(self, values, count, _id, _user):
        row = values.contents
        for k in range(min(count, row.veccount)):
            value = row.vecsa[k].contents
            if value.is_scale:
                with self.lock:
                    self.times.append(value.creal)
                    self.walls.append(time.monotonic() - self.start)
        return 0

    def background(self, exited, _id, _user):
        if exited:
            self.ended.set()
        return 0


# ---------------------------------------------------------------------------
# Profile
# ---------------------------------------------------------------------------


def profile(times, walls, window):
    """Rows of window start, points, smallest step and wall seconds."""
    rows = []
    k = 0
    while k < len(times):
        start = window * int(times[k] / window)
        end = start + window
        first = k
        while k < len(times) and times[k] < end:
            k += 1
        steps = [times[j] - times[j - 1] for j in range(max(first, 1), k)]
        wall = walls[k - 1] - (walls[first - 1] if first > 0 else 0.0)
        rows.append((start, k - first, min(steps) if steps else float("nan"), wall))
    return rows


def main():
    parser = argparse.ArgumentParser(description="accepted time points of one job point")
    parser.add_argument("job")
    parser.add_argument("label")
    parser.add_argument("--points", type=int, default=200000, help="halt past this many accepted points")
    parser.add_argument("--window", type=float, default=1e-9, help="simulated seconds a row")
    parser.add_argument("--option", action="append", default=[], help="command sent before the run")
    parser.add_argument("--every", type=int, default=60, help="wall seconds between progress lines")
    parser.add_argument("--library", default=os.environ.get("OBLIQUE_TRACE_LIBNGSPICE", "libngspice.so.0"))
    args = parser.parse_args()

    with open(args.job, "rb") as f:
        job = tomllib.load(f)
    points = [p for p in job["points"] if p["label"] == args.label]
    if len(points) != 1:
        sys.exit(f"tran_profile: job {job['name']} has no point {args.label}")
    point = points[0]
    if not point["analysis"].lower().startswith("tran"):
        sys.exit(f"tran_profile: point {args.label} is no transient: {point['analysis']}")

    run = Run()
    callbacks = (
        SEND_CHAR(run.char),
        SEND_STAT(lambda *_: 0),
        EXIT(lambda *_: 0),
        SEND_DATA(run.data),
        SEND_INIT(lambda *_: 0),
        BACKGROUND(run.background),
    )
    spice = ctypes.CDLL(args.library)
    spice.ngSpice_Init(*callbacks, None)
    spice.ngSpice_Command(b"set num_threads=1")
    lines = [line.encode() for line in job["deck"].splitlines()]
    array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
    loaded = time.monotonic()
    spice.ngSpice_Circ(array)
    print(f"load {time.monotonic() - loaded:.1f} s", flush=True)
    for command in point["alters"] + args.option:
        spice.ngSpice_Command(command.encode())
    if point["saves"]:
        spice.ngSpice_Command(("save " + " ".join(point["saves"])).encode())

    run.start = time.monotonic()
    spice.ngSpice_Command(("bg_" + point["analysis"]).encode())
    halted = False
    seconds = 0
    while not run.ended.wait(1.0):
        seconds += 1
        with run.lock:
            count = len(run.times)
            reached = run.times[-1] if run.times else 0.0
        if seconds % args.every == 0:
            print(f"running: {count} accepted points, {reached:.4e} s simulated, {time.monotonic() - run.start:.0f} s wall", flush=True)
        if count > args.points and not halted:
            halted = True
            spice.ngSpice_Command(b"bg_halt")
    spice.ngSpice_Command(b"bg_halt")

    times, walls = run.times, run.walls
    print(f"point {args.label}: `{point['analysis']}`, options {args.option or 'none'}")
    print(f"{'halted' if halted else 'ended'} at {len(times)} accepted points, {times[-1]:.4e} s simulated, {walls[-1]:.1f} s wall")
    print(f"{'from (ns)':>10} {'points':>8} {'least step (ps)':>16} {'wall (s)':>9}")
    for start, count, least, wall in profile(times, walls, args.window):
        print(f"{start * 1e9:10.2f} {count:8d} {least * 1e12:16.4f} {wall:9.1f}")
    failures = [l for l in run.lines if "error" in l.lower() or "too small" in l.lower()]
    for line in failures:
        print(f"ngspice: {line}")


if __name__ == "__main__":
    main()
