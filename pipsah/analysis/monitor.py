# ----------------------------------------------------------------------------
# monitor.py : every terminal pair of every kit device, every instant
# ----------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
from itertools import combinations
from pathlib import Path

import numpy as np
from spicelib import RawRead

from pipsah.analysis import reduce
from pipsah.checks import block

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "build" / "netlist" / "pipsah_tha.spice"
INSTANCE = "xdut"
GROUND = ("0", "gnd")
TERMINALS = {
    "nfet": ("drain", "gate", "source", "bulk"),
    "pfet": ("drain", "gate", "source", "bulk"),
    "capacitor": ("top", "bottom"),
    "resistor": ("end", "far end", "body"),
}
LSB = 1.6 / 2 ** 12


class MonitorError(Exception):
    pass


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def devices(path):
    # kit devices of the block, their nodes named as the bench's vectors
    try:
        subckts = block.parse(path, skip_passives=True)
        found = block.leaves(subckts) if block.TOP in subckts else []
    except block.BlockError as error:
        raise MonitorError(str(error)) from None
    ports = subckts[block.TOP].ports if found else []
    named = []
    for leaf in found:
        nodes = [node if node in ports or node in GROUND else f"{INSTANCE}.{node}" for node in leaf.nodes]
        named.append(block.Leaf(f"{INSTANCE}.{leaf.name}", leaf.kind, nodes, leaf.where))
    return named


def top_nets(path):
    # the block's own nets, named as the bench's vectors, so that a run
    # keeps the nets between cells as well as every device terminal
    try:
        subckts = block.parse(path, skip_passives=True)
        ports = subckts[block.TOP].ports if block.TOP in subckts else []
        nets = block.top_nets(subckts) if ports else set()
    except block.BlockError as error:
        raise MonitorError(str(error)) from None
    return {net if net in ports or net in GROUND else f"{INSTANCE}.{net}" for net in nets}


def mos_count(path):
    return sum(leaf.kind in ("nfet", "pfet") for leaf in devices(path))


def pairs(leaf):
    # every pair of a device's terminals, no channel excused
    names = TERMINALS[leaf.kind]
    return [(f"{names[a]}-{names[b]}", leaf.nodes[a], leaf.nodes[b])
            for a, b in combinations(range(len(names)), 2)]


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def deck(bench, header, netlist, nets):
    # the bench's .tran card runs from a control block that saves the
    # terminal nets alone, since the run would otherwise write every device
    # current as well
    body = [line for line in Path(bench).read_text().splitlines() if line.strip().lower() != ".end"]
    tran = [line for line in body if line.strip().lower().startswith(".tran")]
    if len(tran) != 1:
        raise MonitorError(f"{bench}: {len(tran)} .tran cards, the monitor runs exactly one")
    body.remove(tran[0])
    saves = " ".join(f"v({net})" for net in sorted(nets))
    return "\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:],
                      ".control", "set num_threads=1", "unset savecurrents", f"save {saves}",
                      tran[0].strip()[1:], "write monitor.raw", ".endc", ".end", ""])


def simulate(folder, text):
    folder = Path(folder)
    (folder / "monitor.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "monitor.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "monitor.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "simulation(s) aborted" in done.stdout + done.stderr:
        raise MonitorError(f"{folder}: ngspice did not finish, see monitor.log")
    if not (folder / "monitor.raw").is_file():
        raise MonitorError(f"{folder}: ngspice wrote no raw file, see monitor.log")
    return RawRead(str(folder / "monitor.raw"))


def waves(raw, nets):
    # every terminal net's voltage against time; a net without a vector fails
    saved = {name.lower(): name for name in raw.get_trace_names()}
    time = np.abs(np.asarray(raw.get_axis(), dtype=float))
    found = {}
    for net in nets:
        if net in GROUND:
            found[net] = np.zeros(time.size)
            continue
        name = saved.get(f"v({net})") or saved.get(net)
        if name is None:
            raise MonitorError(f"terminal net {net} has no saved vector")
        found[net] = np.asarray(raw.get_trace(name).get_wave(), dtype=float)
    return time, found


def largest(leaves, time, voltages):
    table = {(leaf.name, name): (time, voltages[a] - voltages[b])
             for leaf in leaves for name, a, b in pairs(leaf)}
    try:
        return reduce.largest_pair(table)
    except reduce.ReduceError as error:
        raise MonitorError(str(error)) from None


def settle_cycles(time, voltages, period, read_at):
    # cycles until the held output stays within half an LSB of its last read
    output = voltages["voutp"] - voltages["voutn"]
    reads = np.interp(np.arange(1, int(time[-1] // period)) * period + read_at, time, output)
    if reads.size < 3:
        raise MonitorError(f"{reads.size} read instants, too few to see the output settle")
    outside = np.flatnonzero(np.abs(reads - reads[-1]) > LSB / 2)
    return int(outside[-1]) + 2 if outside.size else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="monitor", description="largest terminal-pair voltage")
    parser.add_argument("--bench", required=True, help="rendered stimulus deck")
    parser.add_argument("--settle", action="store_true", help="print settle_cycles too")
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="netlist whose MOS count is the least")
    parser.add_argument("--period", type=float, default=100e-9)
    parser.add_argument("--read-at", type=float, default=45e-9)
    args = parser.parse_args(argv)

    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(name)]
        if missing:
            raise MonitorError(f"{', '.join(missing)} not set")
        netlist = os.environ["SIGNOFF_NETLIST"]
        leaves = devices(netlist)
        needed = mos_count(args.schematic)
        found = sum(leaf.kind in ("nfet", "pfet") for leaf in leaves)
        if found < needed:
            raise MonitorError(f"{netlist}: {found} MOS devices, the schematic holds {needed}")
        nets = {node for leaf in leaves for node in leaf.nodes} | {"voutp", "voutn", "vss"}
        nets |= top_nets(netlist)
        raw = simulate(os.environ["SIGNOFF_DIR"],
                       deck(args.bench, os.environ["SIGNOFF_HEADER"], netlist, nets - set(GROUND)))
        time, voltages = waves(raw, nets)
        worst = largest(leaves, time, voltages)
        print(f"largest pair: {worst.device} {worst.pair} at {worst.time * 1e9:.3f} ns")
        print(f"vmax_v = {worst.value:.6f}")

        # n-wells to the substrate, rated at 5.5 V and no terminal pair
        wells = {leaf.nodes[3] for leaf in leaves if leaf.kind == "pfet"}
        substrate = voltages.get("vss", 0.0)
        if wells:
            print(f"vwell_v = {max(float(np.max(voltages[net] - substrate)) for net in wells):.6f}")
        if args.settle:
            print(f"settle_cycles = {settle_cycles(time, voltages, args.period, args.read_at)}")
    except MonitorError as error:
        print(f"monitor: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
