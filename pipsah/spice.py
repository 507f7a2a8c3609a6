# ----------------------------------------------------------------------------
# spice.py : one-thread ngspice runs of kit devices
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pipsah.limits.toml"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s+=\s+(\S+)")
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset rndseed={seed}\n"
QUOTES = "\"'"


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def corners(path=LIMITS):
    # the corners of the locked specification, in its order
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: cannot read the corners ({error})") from None
    try:
        found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                        entry.get("res", "nom"), entry.get("cap", "nom"))
                 for entry in table.get("corner", [])]
    except (KeyError, TypeError, ValueError) as error:
        raise SpiceError(f"{path}: a corner lacks or garbles {error}") from None
    if not found:
        raise SpiceError(f"{path}: no corner")
    return {corner.name: corner for corner in found}


def library():
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not root or not path.is_file():
        raise SpiceError("PDK_ROOT does not hold sky130A with its combined ngspice models")
    return path


def section(path, name):
    # the lines of one .lib section, its includes made absolute; ngspice
    # reads every section of a .lib file and its includes before it picks
    # one, about 10 s of each run, and these lines are what it keeps
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"{path}: cannot read the model library ({error})") from None
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            if inside:
                raise SpiceError(f"{path}: section {name} is not closed before .lib {words[1]}")
            inside = words[1] == name
        elif keyword == ".endl":
            if inside:
                return "\n".join(lines)
        elif inside and keyword == ".include" and len(words) == 2:
            lines.append(f".include {Path(path).parent / words[1].strip(QUOTES)}")
        elif inside and keyword == ".param":
            lines.append(line.strip())
        elif inside:
            raise SpiceError(f"{path}: section {name} holds a line that is not read: {line.strip()!r}")
    raise SpiceError(f"{path}: no closed section {name}")


def kit_lines(corner):
    # the combined library loads nominal resistors and capacitors at every
    # process corner, so the corner's parameter files follow it
    path = library()
    return "\n".join([
        section(path, corner.process),
        f".include {path.parent}/continuous/parameters_res_{corner.res}.spice",
        f".include {path.parent}/continuous/parameters_cap_{corner.cap}.spice",
        f".temp {corner.temp:g}",
    ])


def run(folder, title, body, corner, figures, seed=1):
    # runs a deck in its own folder and returns the named printed figures;
    # the seed option fixes the kit's mismatch draws, which rndseed does not
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(seed=seed))
    (folder / "deck.sp").write_text(f"{title}\n.option seed={seed}\n{kit_lines(corner)}\n{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=600)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice did not finish within 600 s") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with {done.returncode}, see run.log")
    return parse(done.stdout, figures, folder)


def parse(text, figures, source):
    # the last value printed under each name; a missing or unreadable
    # figure stops the caller
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in figures:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SpiceError(f"{source}: {match.group(1)} is {match.group(2)!r}")
            values[match.group(1)] = value
    missing = [name for name in figures if name not in values]
    if missing:
        raise SpiceError(f"{source}: ngspice printed no {', '.join(missing)}")
    return values


def bench_body(text, corner, netlist):
    # a rendered bench deck for run(): its title and .end dropped, the
    # corner's vdd and the block netlist put where the sign-off run puts them
    lines = [line for line in text.splitlines()[1:] if line.strip().lower() != ".end"]
    return "\n".join([f".param vdd={corner.vdd:g}", f".include {Path(netlist).resolve()}", *lines])
