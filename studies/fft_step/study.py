# ----------------------------------------------------------------------------
# study.py : largest time step of the fft deck at ss_hot
# ----------------------------------------------------------------------------
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from pipsah import schematic, spice, tech as techfile
from pipsah.analysis import spectrum

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "fft.sp.j2"
SIZES = [ROOT / "build" / "sizes.json", ROOT / "build" / "noise.json"]
BLOCK = ROOT / "build" / "netlist" / "pipsah_tha.spice"
PAIRS = [(500e-12, 50e-12), (200e-12, 20e-12)]
SFDR_AGREE = 0.5          # dB
SAMPLE_AGREE = 20e-6      # V


def deck(step, corner):
    # the fft deck with its noise sources at zero, since trnoise does not
    # repeat from run to run and the two steps must see the same input
    text = schematic.render(TEMPLATE, SIZES, [], techfile.load(None), {"step": step, "noise": 0})
    return spice.bench_body(text, corner, BLOCK)


def run(folder, step, corner, reuse):
    held = folder / "held.txt"
    if not (reuse and held.is_file()):
        spice.run(folder, f"pipsah fft step study {step:g}", deck(step, corner), corner,
                  ["idd_ua", "clk_ua"])
    return numpy.loadtxt(held)[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="time-step study of the fft deck")
    parser.add_argument("--runs", default="build/studies/fft_step")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--reuse", action="store_true", help="read the runs already made")
    args = parser.parse_args(argv)
    corner = spice.corners()[args.corner]
    steps = sorted({step for pair in PAIRS for step in pair}, reverse=True)
    folders = {step: Path(args.runs) / f"{args.corner}_{step * 1e12:.0f}ps" for step in steps}
    with ThreadPoolExecutor(max_workers=len(steps)) as pool:
        held = dict(zip(steps, pool.map(lambda step: run(folders[step], step, corner, args.reuse),
                                        steps)))

    status = 0
    print(f"{'step':>8} {'finer':>8} {'sfdr (dB)':>10} {'finer (dB)':>11} {'samples (uV)':>13}  verdict")
    for coarse, fine in PAIRS:
        sfdr = spectrum.measure(held[coarse], 13).sfdr_db
        sfdr_fine = spectrum.measure(held[fine], 13).sfdr_db
        worst = float(numpy.max(numpy.abs(held[coarse] - held[fine])))
        agree = abs(sfdr - sfdr_fine) <= SFDR_AGREE and worst <= SAMPLE_AGREE
        status |= 0 if agree else 1
        print(f"{coarse * 1e12:>6.0f}ps {fine * 1e12:>6.0f}ps {sfdr:>10.2f} {sfdr_fine:>11.2f} "
              f"{worst * 1e6:>13.2f}  {'agree' if agree else 'differ'}")
    return status


if __name__ == "__main__":
    sys.exit(main())
