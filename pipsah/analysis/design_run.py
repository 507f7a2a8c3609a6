# ----------------------------------------------------------------------------
# design_run.py : schematic and extracted-cell design runs side by side
# ----------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

from pipsah.analysis import phases
from pipsah.sizing_report import table

# (bench, corner, figures) of each run, in the order of the table
POINTS = (
    ("fft", "ss_hot", ("sfdr_db", "sndr_db")),
    ("fft", "ff_cold", ("idd_ua",)),
    ("vgs", "tt", ("vgs_min_v", "vpair_max_v")),
    ("vgs", "ss_hot", ("vgs_min_v", "vpair_max_v")),
    ("vgs", "ff_cold", ("vgs_min_v", "vpair_max_v")),
    ("stress", "ss_hot", ("vmax_v",)),
    ("stress", "ff_cold", ("vmax_v",)),
    ("startup", "ff_cold", ("vmax_v",)),
)
PAIR_BENCHES = ("stress", "startup")
PHASE_BENCH = "stress"
UNITS = {"v": "V", "db": "dB", "ua": "uA"}
VARIANTS = (
    ("schematic", "Schematic, estimated loads"),
    ("extracted", "Extracted cells, top-level wires"),
)
# each half's copy of ph1 in a copy that branches it
SKEW = ("ph1_p", "ph1_n")
# each half's input switch: its gate and its two terminals
SWITCHES = (("gp", ("vinp", "bp")), ("gn", ("vinn", "bn")))
FIGURE_LINE = re.compile(r"^([a-z]\w*) (\w+): (.*)$")
ITEM = re.compile(r"^([a-z]\w*)=(\S+)$")
PAIR_LINE = re.compile(r"^largest pair: (\S+) (\S+) at (\S+) ns$")
MISSED = re.compile(r"^row \w+, missed on the ")


class DesignRunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise DesignRunError(f"{where}: {text!r} is not a number")
    return value


def figures(path, bench, corner, wanted):
    # the wanted figures of one bench and corner, as signoff sim printed
    # them; a value printed more than once shows as a range and is refused
    try:
        text = Path(path).read_text()
    except OSError:
        raise DesignRunError(f"{path}: no output of signoff sim") from None
    found = None
    for index, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{index}"
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        if (match.group(1), match.group(2)) != (bench, corner):
            raise DesignRunError(f"{where}: figures of {match.group(1)} {match.group(2)}, "
                                 f"not of {bench} {corner}")
        if found is not None:
            raise DesignRunError(f"{where}: a second line of {bench} {corner} figures")
        found = {}
        for item in match.group(3).split(", "):
            parts = ITEM.match(item)
            if not parts:
                raise DesignRunError(f"{where}: figure not understood: {item!r}")
            found[parts.group(1)] = parts.group(2)
    if found is None:
        raise DesignRunError(f"{path}: no figures of {bench} {corner}")

    values = {}
    for name in wanted:
        if name not in found:
            raise DesignRunError(f"{path}: {bench} {corner} printed no {name}")
        number(found[name], f"{path}: {name}")
        values[name] = found[name]
    return values


def largest_pair(path):
    # device, pair and time of the stress bench's largest pair
    try:
        text = Path(path).read_text()
    except OSError:
        raise DesignRunError(f"{path}: no log of the monitor") from None
    matches = [PAIR_LINE.match(line.strip()) for line in text.splitlines()
               if line.startswith("largest pair:")]
    if len(matches) != 1:
        raise DesignRunError(f"{path}: {len(matches)} largest-pair lines, not one")
    if matches[0] is None:
        raise DesignRunError(f"{path}: largest-pair line not understood")
    device, pair, time = matches[0].groups()
    number(time, f"{path}: time")
    return f"{device} {pair} at {time} ns"


def missed_rows(output, status):
    # signoff sim exits non-zero on a missed row as on a run that failed;
    # only the first, which it names in the output, is a design result
    try:
        code = int(Path(status).read_text().strip())
    except (OSError, ValueError):
        raise DesignRunError(f"{status}: no exit status of signoff sim") from None
    if code == 0:
        return []
    missed = [line.strip() for line in Path(output).read_text().splitlines()
              if MISSED.match(line.strip())]
    if not missed:
        raise DesignRunError(f"{output}: signoff sim exited {code} and names no missed row")
    return missed


def phase_record(folder, bench, corner, names):
    # the phases of a monitor run, from its raw file
    raw = Path(folder) / f"{bench}_{corner}" / "spec" / bench / corner / "monitor.raw"
    try:
        return phases.read_raw(raw, names)
    except phases.PhaseError as error:
        raise DesignRunError(str(error)) from None


def timing(folder, corner, branched):
    # least non-overlap with its pair, and the skew of the halves' ph1
    names = ["vddi", *phases.SENSE] + (list(SKEW) if branched else [])
    names += [net for gate, ends in SWITCHES for net in (gate, *ends)]
    record = phase_record(folder, PHASE_BENCH, corner, names)
    try:
        (first, second), (gap, _) = phases.least(phases.nonoverlap(record))
        skew = f"{phases.skew(record, *SKEW) * 1e12:.1f}" if branched else "one net"
        lead = min(phases.switch_lead(record, gate, ends) for gate, ends in SWITCHES)
    except phases.PhaseError as error:
        raise DesignRunError(f"{folder}: {PHASE_BENCH} {corner}: {error}") from None
    return {"nonoverlap": f"{gap * 1e12:.0f} ({first} to {second})", "skew": skew,
            "lead": f"{lead * 1e12:.0f}", "gap": gap, "lead_s": lead}


def variant(folder, branched=False):
    # every figure of one variant's runs, by (bench, corner, name), and the
    # rows they missed
    folder = Path(folder)
    found, missed = {}, []
    for bench, corner, wanted in POINTS:
        point = f"{bench}_{corner}"
        output = folder / f"{point}.out"
        for name, value in figures(output, bench, corner, wanted).items():
            found[bench, corner, name] = value
        if bench in PAIR_BENCHES:
            log = folder / point / "spec" / bench / corner / "command.log"
            found[bench, corner, "pair"] = largest_pair(log)
        if bench == PHASE_BENCH:
            for name, value in timing(folder, corner, branched).items():
                found[bench, corner, name] = value
            gap = found.pop((bench, corner, "gap"))
            lead = found.pop((bench, corner, "lead_s"))
            if gap < phases.LEAST_GAP:
                missed.append(f"{folder.name}, phases: least non-overlap {gap * 1e12:.0f} ps at "
                              f"{corner}, less than the {phases.LEAST_GAP * 1e12:.0f} ps the "
                              f"design needs")
            if lead < 0:
                missed.append(f"{folder.name}, phases: an input switch still conducts "
                              f"{-lead * 1e12:.0f} ps after ph2 rises at {corner}")
        missed += [f"{folder.name}, {bench}: {line}" for line in
                   missed_rows(output, folder / f"{point}.status")]
    return found, missed


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def label(bench, name):
    if name == "pair":
        return f"{bench} largest pair"
    if name == "nonoverlap":
        return "phases: least non-overlap (ps)"
    if name == "skew":
        return "phases: ph1 skew, n half after p (ps)"
    if name == "lead":
        return "phases: input switches off before ph2 (ps)"
    return f"{bench}.{name} ({UNITS[name.rsplit('_', 1)[-1]]})"


def rows(runs):
    lines = []
    for bench, corner, wanted in POINTS:
        extra = (("pair",) if bench in PAIR_BENCHES else ()) + \
            (("nonoverlap", "skew", "lead") if bench == PHASE_BENCH else ())
        for name in wanted + extra:
            lines.append([label(bench, name), corner] + [run[bench, corner, name] for run in runs])
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="design_run",
                                     description="design-run figures of the schematic and the extracted cell")
    parser.add_argument("--schematic", required=True, help="folder of the schematic's runs")
    parser.add_argument("--extracted", required=True, help="folder of the extracted cell's runs")
    args = parser.parse_args(argv)
    try:
        (schematic, missed), (extracted, also) = variant(args.schematic), \
            variant(args.extracted, branched=True)
    except DesignRunError as error:
        print(f"design_run: {error}", file=sys.stderr)
        return 1
    print(table(["Figure", "Corner"] + [title for _, title in VARIANTS], rows([schematic, extracted])))
    for line in missed + also:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
