# ----------------------------------------------------------------------------
# noise.py : trnoise amplitudes of the fft bench from .noise
# ----------------------------------------------------------------------------
import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pipsah import schematic, sizing, spice

BAND = "dec 20 1e4 1e14"
BLOCK = "xdut vinp vinn voutp voutn vcm clk vdd 0 pipsah_tha"


class NoiseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Static decks
# ----------------------------------------------------------------------------
def supplies(netlist, corner, clock):
    return [
        f".include {Path(netlist).resolve()}",
        f"vdd vdd 0 {corner.vdd:g}", "vcm vcm 0 0.9", f"vclk clk 0 {clock:g}",
        "vsp sp 0 dc 0.9 ac 1", "vsn sn 0 0.9", "rsp sp vinp 50", "rsn sn vinn 50",
        "clp voutp 0 100f", "cln voutn 0 100f", BLOCK,
    ]


def gain_deck(netlist, corner):
    # hold, the joined bottom plates driven: each top plate follows by G
    return "\n".join([
        *supplies(netlist, corner, 0.0),
        "vforce xdut.bn 0 dc 0.9 ac 1",
        ".control", "ac lin 1 1meg 1meg",
        "let gain_p = abs(v(voutp))", "let gain_n = abs(v(voutn))",
        "print gain_p", "print gain_n", ".endc",
    ])


def boosted(vgs):
    # an operating point leaves Cb uncharged and the switches' gates at the
    # rail, so they are held where the sizing puts them in track
    return [f"vgp xdut.gp 0 {0.9 + vgs:.4g}", f"vgn xdut.gn 0 {0.9 + vgs:.4g}"]


def track_deck(netlist, corner, gain, vgs):
    # track, clk high: the charge each top plate will keep, over Cs + Ctop
    return "\n".join([
        *supplies(netlist, corner, corner.vdd), *boosted(vgs),
        f"bhp hp 0 v = v(voutp) - {gain:.6g} * v(xdut.bn)",
        f"bhn hn 0 v = v(voutn) - {gain:.6g} * v(xdut.bp)",
        ".control",
        f"noise v(hp) vsp {BAND}", "let track_p = onoise_total", "print track_p",
        f"noise v(hn) vsp {BAND}", "let track_n = onoise_total", "print track_n",
        ".endc",
    ])


def track_transient_deck(netlist, corner, gain, amplitude, vgs, points, stop, period=100e-9):
    # track with clk held high and DC inputs, the fft bench's sampled
    # sources in series with each input; the held quantities and the unit
    # sources are read on the noise grid
    return "\n".join([
        f".include {Path(netlist).resolve()}",
        f"vdd vdd 0 {corner.vdd:g}", "vcm vcm 0 0.9", f"vclk clk 0 {corner.vdd:g}",
        *boosted(vgs),
        "vsp sp 0 0.9", "vsn sn 0 0.9",
        f"vnsp nsp 0 dc 0 trnoise(1 {period:g} 0 0)", f"vnsn nsn 0 dc 0 trnoise(1 {period:g} 0 0)",
        f"bnsp sp sqp v = v(nsp) * {amplitude:g}", f"bnsn sn sqn v = v(nsn) * {amplitude:g}",
        "rsp sqp vinp 50", "rsn sqn vinn 50", "clp voutp 0 100f", "cln voutn 0 100f",
        BLOCK,
        f"bhp hp 0 v = v(voutp) - {gain:.6g} * v(xdut.bn)",
        f"bhn hn 0 v = v(voutn) - {gain:.6g} * v(xdut.bp)",
        ".option method=gear",
        ".control", f"tran 1n {stop:g}",
        *[line for k in range(1, points + 1) for line in (
            f"meas tran held_p_{k} find v(hp) at={k * period:g}",
            f"meas tran held_n_{k} find v(hn) at={k * period:g}",
            f"meas tran unit_p_{k} find v(nsp) at={k * period:g}",
            f"meas tran unit_n_{k} find v(nsn) at={k * period:g}")],
        ".endc",
    ])


def hold_deck(netlist, corner):
    # hold, clk low: the readout switch's noise on the differential output;
    # the band starts far above the pole of the off top-plate switches
    return "\n".join([
        *supplies(netlist, corner, 0.0),
        ".control", f"noise v(voutp, voutn) vsp {BAND}", "let hold_diff = onoise_total",
        "print hold_diff", ".endc",
    ])


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def measure(folder, netlist, corner, vgs):
    folder = Path(folder)
    if not Path(netlist).is_file():
        raise NoiseError(f"{netlist}: no block netlist")
    gain = spice.run(folder / f"gain_{corner.name}", "pipsah noise gain", gain_deck(netlist, corner),
                     corner, ["gain_p", "gain_n"])
    if abs(gain["gain_p"] - gain["gain_n"]) > 0.01 * (gain["gain_p"] + gain["gain_n"]) / 2:
        raise NoiseError(f"{corner.name}: the halves' gains differ, {gain['gain_p']:.4f} and "
                         f"{gain['gain_n']:.4f}")
    g = (gain["gain_p"] + gain["gain_n"]) / 2
    if not 0 < g < 1:
        raise NoiseError(f"{corner.name}: charge-sharing gain {g:.4f} is not between 0 and 1")
    track = spice.run(folder / f"track_{corner.name}", "pipsah noise track",
                      track_deck(netlist, corner, g, vgs), corner, ["track_p", "track_n"])
    hold = spice.run(folder / f"hold_{corner.name}", "pipsah noise hold", hold_deck(netlist, corner),
                     corner, ["hold_diff"])
    return {"gain": g, "track_v2": (track["track_p"] ** 2 + track["track_n"] ** 2) / 2,
            "hold_v2": hold["hold_diff"] ** 2}


def amplitudes(measured):
    # sampled sources in series with each input, referred back through G;
    # hold sources on each read output, half the differential variance each
    values = {}
    for name, entry in measured.items():
        values[f"noise_gain_{name}"] = round(entry["gain"], 6)
        values[f"noise_track_uv_{name}"] = round(math.sqrt(entry["track_v2"]) * 1e6, 3)
        values[f"noise_hold_uv_{name}"] = round(math.sqrt(entry["hold_v2"]) * 1e6, 3)
        values[f"fft_sampled_{name}"] = float(f"{math.sqrt(entry['track_v2']) / entry['gain']:.5g}")
        values[f"fft_hold_{name}"] = float(f"{math.sqrt(entry['hold_v2'] / 2):.5g}")
    return values


def expected(kit, corner):
    # both terms from the netlist's capacitances: Cs from its MiM units, Ctop
    # from Co, the bench load and the top-plate gates, Cbp from its devices
    placements = {name: sizing.maps.load(sizing.ROOT / "maps" / f"{name}.map")
                  for name in ("tha_hold", "tha_out")}
    unit = kit.mim_unit(corner)
    cs = placements["tha_hold"].count("A") * unit
    co = placements["tha_out"].count("A") * unit
    top, bottom = sizing.plate_parasitics(kit, corner)
    ctop = co + sizing.LOAD + top
    return {"cs": cs, "ctop": ctop, "cbp": bottom,
            "sampled_v2": sizing.sampled_noise(cs, ctop, corner.temp),
            "hold_v2": sizing.hold_noise(cs, ctop, bottom, corner.temp)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="trnoise amplitudes of the fft bench")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--sizes", required=True, help="sizes file with the predicted Vgs of each corner")
    parser.add_argument("--out", required=True)
    parser.add_argument("--runs", default="build/noise")
    args = parser.parse_args(argv)
    try:
        table = spice.corners()
        sizes = schematic.load_sizes(args.sizes)
        vgs = {name: sizes.get(f"vgs_{name}") for name in table}
        missing = [name for name, value in vgs.items() if value is None]
        if missing:
            raise NoiseError(f"{args.sizes}: no predicted Vgs for {', '.join(missing)}")
        with ThreadPoolExecutor(max_workers=len(table)) as pool:
            results = list(pool.map(lambda corner: measure(args.runs, args.netlist, corner,
                                                           vgs[corner.name]), table.values()))
    except (spice.SpiceError, NoiseError, schematic.SizesError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    values = amplitudes(dict(zip(table, results)))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps({"generated by": "python -m pipsah.analysis.noise",
                                          "values": values}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
