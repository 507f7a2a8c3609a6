# ----------------------------------------------------------------------------
# make_cases.py : synthetic phase records for the non-overlap tests
# ----------------------------------------------------------------------------
# Writes the .txt records beside it, in wrdata's form (each vector beside
# its own copy of the time): vddi, ph1, ph1b, ph1e, ph1eb, ph2, ph2b over
# three 100 ns cycles, every edge a 50 ps ramp centred on its instant,
# sampled every 10 ps across each edge and every 1 ns between edges.
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from pipsah.analysis.phases import LEAST_GAP  # noqa: E402

PERIOD = 100e-9
RAMP = 50e-12
STEP = 10e-12
COARSE = 1e-9
VDDI = 1.8
LEAD = 200e-12            # ph1e falls this long before ph1
MARGIN = 10e-12           # either side of the least gap


def level(time, toggles, high):
    # a phase that starts high or low and changes level at each instant
    wave = np.full(time.size, VDDI if high else 0.0)
    for instant in sorted(toggles):
        high = not high
        ramp = np.clip((time - instant) / RAMP + 0.5, 0, 1)
        wave = np.where(time >= instant - RAMP / 2, VDDI * (ramp if high else 1 - ramp), wave)
    return wave


def record(after_track, after_hold, stuck=False):
    # ph1 falls at the middle of each cycle and ph2 rises after_track later;
    # ph2 falls at the end of the cycle and ph1 rises after_hold later
    track, early, hold = [], [], []
    for cycle in range(3):
        base = cycle * PERIOD
        track += [base + PERIOD / 2, base + PERIOD + after_hold]
        early += [base + PERIOD / 2 - LEAD, base + PERIOD + after_hold]
        hold += [base + PERIOD / 2 + after_track, base + PERIOD]
    # a coarse grid, and fine steps across each edge
    time = np.arange(0, 3 * PERIOD, COARSE)
    for instant in track + early + hold:
        time = np.append(time, instant + np.arange(-10, 11) * STEP)
    time = np.unique(np.round(time / 1e-13) * 1e-13)
    ph1 = level(time, track, True)
    ph1e = level(time, early, True)
    ph2 = np.zeros(time.size) if stuck else level(time, hold, False)
    columns = [np.full(time.size, VDDI), ph1, VDDI - ph1, ph1e, VDDI - ph1e, ph2, VDDI - ph2]
    return time, columns


def write(name, time, columns):
    with open(HERE / name, "w") as stream:
        for k, instant in enumerate(time):
            stream.write(" ".join(f"{instant:.6e} {column[k]:.6e}" for column in columns) + "\n")


def main():
    wide = LEAST_GAP + 500e-12
    write("inside_track.txt", *record(LEAST_GAP + MARGIN, wide))
    write("past_track.txt", *record(LEAST_GAP - MARGIN, wide))
    write("inside_hold.txt", *record(wide, LEAST_GAP + MARGIN))
    write("past_hold.txt", *record(wide, LEAST_GAP - MARGIN))
    write("stuck.txt", *record(wide, wide, stuck=True))


if __name__ == "__main__":
    main()
