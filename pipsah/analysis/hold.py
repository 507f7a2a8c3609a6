# ----------------------------------------------------------------------------
# hold.py : feedthrough, pedestal, droop and undischarged gates
# ----------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from pipsah.analysis import sinefit

POINTS_PER_CYCLE = 100
GATE_LIMIT       = 0.1    # V, a discharged input-switch gate at mid-hold


class HoldError(Exception):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def read_record(path, names):
    # a wrdata file of len(names) vectors against time: pairs of columns,
    # each pair's first column the time
    path = Path(path)
    if not path.is_file():
        raise HoldError(f"{path}: record not found")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise HoldError(f"{path}:{number}: {len(words)} columns where {2 * len(names)} were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise HoldError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise HoldError(f"{path}:{number}: a value is not finite: {line.strip()}")
        if any(values[2 * k] != values[0] for k in range(len(names))):
            raise HoldError(f"{path}:{number}: the vectors' times differ")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise HoldError(f"{path}: {len(rows)} rows, a record needs at least 2")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise HoldError(f"{path}: time runs backwards")
    return {"time": table[:, 0], **{name: table[:, k + 1] for k, name in enumerate(names)}}


def hold_phases(time, clock):
    # clk low is hold; a phase starts at a falling crossing of mid-swing and
    # ends at the next rising one or at the end of the record
    if clock.max() == clock.min():
        return []
    middle = (clock.max() + clock.min()) / 2
    low = clock < middle
    phases = []
    start = None
    for k in range(1, time.size):
        if low[k] and not low[k - 1]:
            start = crossing(time, clock, k, middle)
        elif not low[k] and low[k - 1] and start is not None:
            phases.append((start, crossing(time, clock, k, middle)))
            start = None
    if start is not None:
        phases.append((start, time[-1]))
    return phases


def crossing(time, clock, k, level):
    fraction = (level - clock[k - 1]) / (clock[k] - clock[k - 1])
    return time[k - 1] + fraction * (time[k] - time[k - 1])


def at(record, name, instant):
    return float(np.interp(instant, record["time"], record[name]))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def read_instants(record, read_at, skip):
    # the read instant of every hold phase after the first skip ones
    phases = [phase for phase in hold_phases(record["time"], record["clock"])
              if phase[1] - phase[0] > read_at][skip:]
    if not phases:
        raise HoldError(f"no hold phase that reaches {read_at * 1e9:g} ns after the first {skip}")
    return [start + read_at for start, _ in phases]


def pedestal(record, read_at, skip, name="output"):
    # mean of a held output over the read instants, in mV; the differential
    # pedestal is its magnitude
    return float(np.mean([at(record, name, instant)
                          for instant in read_instants(record, read_at, skip)])) * 1e3


def droop(record, read_at, span):
    # change of the differential output from the read instant of the
    # longest hold phase to span later, as a magnitude in mV
    phases = hold_phases(record["time"], record["clock"])
    if not phases:
        raise HoldError("no hold phase in the record")
    start, end = max(phases, key=lambda phase: phase[1] - phase[0])
    if end - start < read_at + span:
        raise HoldError(f"the longest hold phase lasts {(end - start) * 1e9:.1f} ns, "
                        f"{(read_at + span) * 1e9:g} ns are needed")
    first = at(record, "output", start + read_at)
    return abs(at(record, "output", start + read_at + span) - first) * 1e3


def feedthrough(record, start, cycles, frequency):
    # fitted amplitude of the output over that of the input, each with its
    # level and a straight trend removed, over whole cycles from start
    stop = start + cycles / frequency
    if record["time"][0] > start or record["time"][-1] < stop:
        raise HoldError(f"the record does not cover {start * 1e9:g} to {stop * 1e9:g} ns")
    grid = start + np.arange(cycles * POINTS_PER_CYCLE) / (POINTS_PER_CYCLE * frequency)
    try:
        output = sinefit.fit(np.interp(grid, record["time"], record["output"]), cycles, trend=True)
        source = sinefit.fit(np.interp(grid, record["time"], record["input"]), cycles, trend=True)
    except sinefit.FitError as error:
        raise HoldError(f"fit: {error}") from None
    if source.fundamental == 0:
        raise HoldError("the input carries no sine")
    if output.fundamental == 0:
        raise HoldError("the output's fitted sine is exactly zero")
    return 20 * math.log10(output.fundamental / source.fundamental)


def stuck_holds(record, limit=GATE_LIMIT):
    # hold phases in whose middle either input-switch gate stands above
    # the limit, so that its switch may still conduct
    return int(np.count_nonzero((record["gate_p"] > limit) | (record["gate_n"] > limit)))


# ----------------------------------------------------------------------------
# Bench posts
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="hold", description="hold-mode figures of a bench record")
    parser.add_argument("figure", choices=["feedthrough", "pedestal", "droop"])
    parser.add_argument("--record", required=True, help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("--read-at", type=float, default=45e-9, help="s after the fall of clk")
    parser.add_argument("--skip", type=int, default=1, help="start-up hold phases left out")
    parser.add_argument("--span", type=float, default=50e-9)
    parser.add_argument("--start", type=float, default=200e-9, help="s, start of the input sine")
    parser.add_argument("--cycles", type=int, default=3)
    parser.add_argument("--frequency", type=float, default=1e6)
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder:
            raise HoldError("SIGNOFF_DIR is not set, the run folder is unknown")
        path = Path(folder) / args.record
        if args.figure == "feedthrough":
            record = read_record(path, ["clock", "output", "input"])
            print(f"ft_db = {feedthrough(record, args.start, args.cycles, args.frequency):.3f}")
        elif args.figure == "pedestal":
            record = read_record(path, ["clock", "output", "common", "bottom"])
            print(f"ped_mv = {abs(pedestal(record, args.read_at, args.skip)):.6f}")
            print(f"ped_common_mv = {pedestal(record, args.read_at, args.skip, 'common'):.6f}")
        else:
            record = read_record(path, ["clock", "output"])
            print(f"droop_mv = {droop(record, args.read_at, args.span):.6f}")
    except HoldError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
