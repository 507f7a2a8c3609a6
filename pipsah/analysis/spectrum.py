# ----------------------------------------------------------------------------
# spectrum.py : SFDR, SNDR and THD of a coherent record
# ----------------------------------------------------------------------------
import argparse
import math
import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from pipsah.analysis import hold

MIN_SAMPLES    = 8
HARMONICS      = range(2, 10)
LEAKAGE_DB     = 15.0     # over the median noise bin
LEAKAGE_DBC    = -100.0   # always accepted, as small as the reading error
MIN_NOISE_BINS = 16

Figures = namedtuple("Figures", "sfdr_db sndr_db thd_db")


class SpectrumError(Exception):
    pass


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def as_record(samples):
    record = np.asarray(samples)
    if record.ndim != 1:
        raise SpectrumError(f"record must be one row of samples, not of shape {record.shape}")
    if record.size == 0:
        raise SpectrumError("empty record")
    if record.dtype.kind not in "fiu":
        raise SpectrumError(f"record holds values that are not numbers ({record.dtype})")
    record = record.astype(float)
    bad = np.flatnonzero(~np.isfinite(record))
    if bad.size:
        raise SpectrumError(f"sample {bad[0]} is not finite ({record[bad[0]]})")
    if record.size < MIN_SAMPLES:
        raise SpectrumError(f"{record.size} samples, at least {MIN_SAMPLES} are needed")
    return record


def check_cycles(cycles, count):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise SpectrumError(f"cycles must be a whole number, not {cycles!r}")
    if not 0 < 2 * cycles < count:
        raise SpectrumError(f"{cycles} cycles is outside 1 to {(count - 1) // 2} for {count} samples")
    if math.gcd(int(cycles), count) != 1:
        raise SpectrumError(f"{cycles} cycles and {count} samples are not coprime")


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
def bin_powers(record):
    # one-sided mean-square power of each bin, DC and Nyquist counted once
    count = record.size
    power = np.abs(np.fft.rfft(record)) ** 2 / count ** 2
    power[1:(count + 1) // 2] *= 2
    return power


def harmonic_bins(cycles, count):
    # A harmonic folding onto DC or onto the fundamental is left out of THD,
    # because its power cannot be told apart from the offset or the signal.
    # Two harmonics folding onto one bin count that bin once.
    bins = set()
    for order in HARMONICS:
        turn = order * cycles % count
        folded = min(turn, count - turn)
        if folded not in (0, cycles):
            bins.add(folded)
    return sorted(bins)


def check_coherent(power, cycles, harmonics, count):
    if power[cycles] == 0:
        raise SpectrumError(f"no signal in the fundamental bin {cycles}")

    # largest bin
    largest = 1 + int(np.argmax(power[1:]))
    if largest != cycles:
        raise SpectrumError(f"not coherent: the largest bin is {largest}, not the fundamental bin {cycles}")

    # bins beside the fundamental and the noise floor
    interior = set(range(1, (count + 1) // 2))
    beside = sorted({cycles - 1, cycles + 1} & interior - set(harmonics))
    noise = sorted(interior - {cycles - 1, cycles, cycles + 1} - set(harmonics))
    if not beside or len(noise) < MIN_NOISE_BINS:
        raise SpectrumError(f"coherence cannot be tested at {cycles} cycles in {count} samples: "
                            f"{len(beside)} free bins beside the fundamental, {len(noise)} noise bins, "
                            f"at least 1 and {MIN_NOISE_BINS} needed")

    # A coherent record holds only noise beside the fundamental, which passes
    # the median noise bin by 15 dB with a chance near 1e-10 at 128 samples,
    # while a record 0.0005 bin off at 70 dB SNDR goes past it.
    leakage = power[beside].mean()
    limit = max(np.median(power[noise]) * 10 ** (LEAKAGE_DB / 10), power[cycles] * 10 ** (LEAKAGE_DBC / 10))
    if leakage > limit:
        raise SpectrumError(f"not coherent: {10 * math.log10(leakage / power[cycles]):.1f} dBc in "
                            f"bins {beside} beside the fundamental, above the "
                            f"{10 * math.log10(limit / power[cycles]):.1f} dBc allowed")


def figures(power, fundamental, harmonics):
    signal = power[fundamental]
    others = np.delete(power[1:], fundamental - 1)
    distortion = power[harmonics].sum()
    if distortion == 0:
        raise SpectrumError("no power in the harmonic bins, the figures are undefined")
    return Figures(10 * math.log10(signal / others.max()),
                   10 * math.log10(signal / others.sum()),
                   10 * math.log10(distortion / signal))


def measure(samples, cycles):
    record = as_record(samples)
    check_cycles(cycles, record.size)
    power = bin_powers(record)
    harmonics = harmonic_bins(cycles, record.size)
    check_coherent(power, cycles, harmonics, record.size)
    return figures(power, cycles, harmonics)


# ----------------------------------------------------------------------------
# Held samples from wrdata
# ----------------------------------------------------------------------------
def read_held(path):
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: sample file not found")
    samples = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise SpectrumError(f"{path}:{number}: expected an index and a sample: {line.strip()}")
        try:
            index, sample = float(words[0]), float(words[1])
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a number: {line.strip()}") from None
        if index != len(samples):
            raise SpectrumError(f"{path}:{number}: index {words[0]} where {len(samples)} was expected")
        samples.append(sample)
    return samples


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spectrum", description="SFDR, SNDR and THD of held samples")
    parser.add_argument("--cycles", type=int, required=True, help="signal cycles in the record")
    parser.add_argument("--samples", required=True, help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("--gates", help="wrdata file of both switch gates at mid-hold")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder:
            raise SpectrumError("SIGNOFF_DIR is not set, the run folder is unknown")
        samples = read_held(Path(folder) / args.samples)
        result = measure(samples, args.cycles)
        if args.gates:
            gates = hold.read_record(Path(folder) / args.gates, ["gate_p", "gate_n"])
            if gates["time"].size != len(samples):
                raise SpectrumError(f"{args.gates}: {gates['time'].size} gate readings for "
                                    f"{len(samples)} held samples")
    except (SpectrumError, hold.HoldError) as caught:
        print(f"spectrum: {caught}", file=sys.stderr)
        return 1

    for name, value in result._asdict().items():
        print(f"{name} = {value:.3f}")
    if args.gates:
        print(f"stuck_holds = {hold.stuck_holds(gates)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
