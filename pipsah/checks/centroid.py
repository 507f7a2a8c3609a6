# ----------------------------------------------------------------------------
# centroid.py : common-centroid check over placement maps
# ----------------------------------------------------------------------------
import sys

from pipsah import checks, maps


def check(placement):
    # lines of the report and whether every group sits at the centre
    report, passed = [], True
    for letter, (dx, dy) in maps.centroid_offsets(placement).items():
        count = placement.count(letter)
        if dx == 0 and dy == 0:
            report.append(f"pass {placement.path}: group {letter}, {count} units, centroid at the array centre")
        else:
            passed = False
            report.append(f"FAIL {placement.path}: group {letter}, {count} units, centroid "
                          f"off the array centre by ({dx}, {dy}) grid units")
    return passed, report


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("centroid: no map given", file=sys.stderr)
        return 2
    return checks.run("centroid", paths, lambda path: check(maps.load(path)), maps.MapError, "maps")


if __name__ == "__main__":
    sys.exit(main())
