# ----------------------------------------------------------------------------
# study.py : trnoise runs that stop on and off the noise grid
# ----------------------------------------------------------------------------
import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pipsah import spice
from pipsah.analysis import noise

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "build" / "netlist" / "pipsah_tha.spice"
SIZES = ROOT / "build" / "sizes.json"
NOISE = ROOT / "build" / "noise.json"
PERIOD = 100e-9
POINTS = 200
STOPS = {"on the grid": (POINTS + 2) * PERIOD, "half a step off": (POINTS + 2.5) * PERIOD}


def draw(folder, corner, values, vgs, stop):
    # one run of the static track deck; a run that stops gives its reason
    body = noise.track_transient_deck(BLOCK, corner, values[f"noise_gain_{corner.name}"],
                                      values[f"fft_sampled_{corner.name}"], vgs, POINTS, stop, PERIOD)
    try:
        spice.run(folder, "pipsah trnoise grid study", body, corner, ["held_p_1"])
        return ""
    except spice.SpiceError as error:
        log = Path(folder) / "run.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        lines = [line for line in text.splitlines() if "too small" in line or "error" in line.lower()]
        return lines[0].strip() if lines else str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trnoise runs on and off the noise grid")
    parser.add_argument("--runs", default="build/studies/trnoise_grid")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--draws", type=int, default=20)
    args = parser.parse_args(argv)
    corner = spice.corners()[args.corner]
    values = json.loads(NOISE.read_text())["values"]
    vgs = json.loads(SIZES.read_text())["values"][f"vgs_{corner.name}"]
    cases = [(name, index) for name in STOPS for index in range(args.draws)]

    def one(case):
        name, index = case
        folder = Path(args.runs) / f"{name.replace(' ', '_')}_{index}"
        return draw(folder, corner, values, vgs, STOPS[name])

    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        reasons = dict(zip(cases, pool.map(one, cases)))

    print(f"{'stop':<16} {'time (us)':>10} {'finished':>9}  reasons")
    for name, stop in STOPS.items():
        stopped = [reasons[name, index] for index in range(args.draws) if reasons[name, index]]
        print(f"{name:<16} {stop * 1e6:>10.3f} {args.draws - len(stopped):>5} of {args.draws}  "
              f"{'; '.join(sorted(set(stopped)))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
