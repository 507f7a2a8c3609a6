# ----------------------------------------------------------------------------
# fmcw.py : FMCW beat frequency and range
# ----------------------------------------------------------------------------
import argparse
import math

LIGHT_SPEED = 299_792_458.0     # m/s
BAND_EDGE   = 1e6               # Hz, largest beat at the track-and-hold input


# ----------------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------------
def positive(name, value, unit):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value} {unit}")


def not_negative(name, value, unit):
    if not (math.isfinite(value) and value >= 0):
        raise ValueError(f"{name} must be zero or positive and finite, got {value} {unit}")


def chirp(bandwidth, chirp_time):
    positive("chirp bandwidth", bandwidth, "Hz")
    positive("chirp time", chirp_time, "s")


# ----------------------------------------------------------------------------
# Beat frequency and range
# ----------------------------------------------------------------------------
def beat_frequency(distance, bandwidth, chirp_time):
    chirp(bandwidth, chirp_time)
    not_negative("range", distance, "m")
    return 2 * distance * bandwidth / (LIGHT_SPEED * chirp_time)


def target_range(beat, bandwidth, chirp_time):
    chirp(bandwidth, chirp_time)
    not_negative("beat frequency", beat, "Hz")
    return beat * LIGHT_SPEED * chirp_time / (2 * bandwidth)


def range_covered(bandwidth, chirp_time, largest_beat=BAND_EDGE):
    return target_range(largest_beat, bandwidth, chirp_time)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="range covered by one FMCW chirp")
    parser.add_argument("bandwidth", type=float, help="chirp bandwidth in Hz")
    parser.add_argument("chirp_time", type=float, help="chirp time in s")
    parser.add_argument("--edge", type=float, default=BAND_EDGE, help="largest beat frequency in Hz")
    args = parser.parse_args(argv)

    try:
        slope = beat_frequency(1.0, args.bandwidth, args.chirp_time)
        covered = range_covered(args.bandwidth, args.chirp_time, args.edge)
    except ValueError as error:
        parser.error(str(error))

    print(f"beat slope     {slope:.1f} Hz/m")
    print(f"range covered  {covered:.3f} m at {args.edge:.0f} Hz")


if __name__ == "__main__":
    main()
