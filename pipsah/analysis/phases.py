# ----------------------------------------------------------------------------
# phases.py : non-overlap and skew of the clock's phases
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from pipsah.analysis import hold
from pipsah.checks import block

# phase: the level that turns its switches on
SENSE = {"ph1": 1, "ph1b": -1, "ph1e": 1, "ph1eb": -1, "ph2": 1, "ph2b": -1}
TRACK = ("ph1", "ph1b", "ph1e", "ph1eb")
HOLD = ("ph2", "ph2b")
PERIOD = 100e-9

# the phases' 10 to 90% edges reach 304 ps at ss_hot in the schematic's
# design run, so 300 ps between the 50% points keeps one phase within 10%
# of its off level until the next has passed 10% of its swing
LEAST_GAP = 300e-12

# the input switch counts as off below 0.4 V of gate drive over the lower
# of its two terminals, under the kit nfet's threshold at every corner
# (0.68 to 0.76 V for one 3 um finger at 0.1 V drain-source, ngspice
# operating points at tt, ss_hot and ff_cold)
SWITCH_OFF = 0.4


class PhaseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def crossings(time, wave, level, rising):
    # instants where wave crosses level in the given sense, interpolated
    # between samples
    above = wave - level
    if rising:
        index = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0))
    else:
        index = np.flatnonzero((above[:-1] >= 0) & (above[1:] < 0))
    first, second = above[index], above[index + 1]
    return time[index] + (time[index + 1] - time[index]) * first / (first - second)


def edges(record, name, sense):
    # (on, off) instants of a phase at half of vddi
    if name not in record:
        raise PhaseError(f"no record of {name}")
    level = record["vddi"] / 2
    rises = crossings(record["time"], record[name], level, True)
    falls = crossings(record["time"], record[name], level, False)
    if not rises.size or not falls.size:
        raise PhaseError(f"{name} never switches at half of vddi")
    return (rises, falls) if sense > 0 else (falls, rises)


def gaps(off, on, window, end):
    # from each turn-off of one phase to the turn-on of the other nearest
    # it; negative where the two overlap. A turn-off in the record's last
    # window may have its turn-on past the end, and is left out.
    found = []
    for instant in off:
        nearest = on[np.argmin(np.abs(on - instant))]
        if abs(nearest - instant) > window and instant > end - window:
            continue
        if abs(nearest - instant) > window:
            raise PhaseError(f"no turn-on within {window * 1e9:g} ns of the turn-off at "
                             f"{instant * 1e9:.3f} ns")
        found.append(nearest - instant)
    return np.array(found)


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------
def nonoverlap(record, pairs=None, period=PERIOD):
    # least gap of each track and hold pair, both ways round: (first,
    # second) -> (gap, instant of the first's turn-off)
    pairs = pairs or [(first, second) for first in TRACK for second in HOLD]
    found = {}
    for first, second in pairs:
        on_first, off_first = edges(record, first, SENSE[first])
        on_second, off_second = edges(record, second, SENSE[second])
        for a, b, off, on in ((first, second, off_first, on_second),
                              (second, first, off_second, on_first)):
            values = gaps(off, on, period / 2, record["time"][-1])
            if not values.size:
                raise PhaseError(f"{a} has no turn-off with a turn-on of {b} after it")
            index = int(np.argmin(values))
            found[a, b] = (float(values[index]), float(off[index]))
    return found


def least(found):
    # the pair with the least gap
    if not found:
        raise PhaseError("no pair of phases to compare")
    pair = min(found, key=lambda key: found[key][0])
    return pair, found[pair]


def skew(record, first, second, period=PERIOD):
    # largest difference between the same edges of two copies of one phase
    worst = 0.0
    for rising in (True, False):
        level = record["vddi"] / 2
        a = crossings(record["time"], record[first], level, rising)
        b = crossings(record["time"], record[second], level, rising)
        if not a.size or not b.size:
            raise PhaseError(f"{first if not a.size else second} never switches at half of vddi")
        for instant in a:
            difference = b[np.argmin(np.abs(b - instant))] - instant
            if abs(difference) > period / 4:
                raise PhaseError(f"{second} has no edge within {period / 4 * 1e9:g} ns of "
                                 f"{first}'s at {instant * 1e9:.3f} ns")
            if abs(difference) > abs(worst):
                worst = float(difference)
    return worst


def switch_lead(record, gate, ends, phase="ph1", after="ph2", period=PERIOD):
    # least time by which the input switch is off before the readout turns
    # on: from the instant its gate falls below SWITCH_OFF over the lower of
    # its terminals, after each fall of the track phase, to the nearest rise
    # of the hold phase; negative where the two conduct together
    _, falls = edges(record, phase, SENSE[phase])
    rises, _ = edges(record, after, SENSE[after])
    drive = record[gate] - np.minimum(record[ends[0]], record[ends[1]])
    offs = crossings(record["time"], drive, np.full(drive.size, SWITCH_OFF), False)
    found = []
    for instant in falls:
        later = offs[(offs > instant) & (offs < instant + period / 2)]
        if not later.size:
            if instant > record["time"][-1] - period / 2:
                continue
            raise PhaseError(f"{gate} is still on {period / 2 * 1e9:g} ns after {phase} fell at "
                             f"{instant * 1e9:.3f} ns")
        found.append(rises[np.argmin(np.abs(rises - later[0]))] - later[0])
    if not found:
        raise PhaseError(f"{phase} never falls with {gate} to follow it")
    return float(min(found))


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def read_record(path, names):
    try:
        return hold.read_record(path, names)
    except hold.HoldError as error:
        raise PhaseError(str(error)) from None


def read_raw(path, names):
    # phases of the block from a run's raw file, named as at its top level
    from spicelib import RawRead
    path = Path(path)
    if not path.is_file():
        raise PhaseError(f"{path}: raw file not found")
    raw = RawRead(str(path))
    saved = {name.lower(): name for name in raw.get_trace_names()}
    record = {"time": np.abs(np.asarray(raw.get_axis(), dtype=float))}
    for name in names:
        node = block.bench_node(name)
        vector = saved.get(f"v({node})")
        if vector is None:
            raise PhaseError(f"{path}: no vector v({node})")
        record[name] = np.asarray(raw.get_trace(vector).get_wave(), dtype=float)
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="phases", description="non-overlap and skew of the phases")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--record", help="wrdata file of time, vddi and the phases")
    source.add_argument("--raw", help="raw file of a block run")
    parser.add_argument("--least", type=float, default=LEAST_GAP, help="least gap the design needs, s")
    parser.add_argument("--skew", nargs=2, metavar="NET", help="two copies of one phase")
    args = parser.parse_args(argv)

    names = ["vddi", *SENSE] + (args.skew or [])
    try:
        record = read_record(args.record, names) if args.record else read_raw(args.raw, names)
        found = nonoverlap(record)
        for (first, second), (gap, instant) in found.items():
            print(f"{first} off to {second} on: {gap * 1e12:.0f} ps least (at {instant * 1e9:.3f} ns)")
        (first, second), (gap, _) = least(found)
        print(f"nonoverlap_ps = {gap * 1e12:.1f} ({first} to {second})")
        if args.skew:
            print(f"skew_ps = {skew(record, *args.skew) * 1e12:.1f} ({args.skew[1]} after {args.skew[0]})")
    except PhaseError as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(gap) or gap < args.least:
        print(f"phases: {first} to {second} is {gap * 1e12:.0f} ps, less than the "
              f"{args.least * 1e12:.0f} ps the design needs")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
