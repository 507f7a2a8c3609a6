# ----------------------------------------------------------------------------
# sizing.py : hand sizing of the track-and-hold
# ----------------------------------------------------------------------------
import argparse
import hashlib
import json
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from pipsah import maps, schematic, sizing_report, spice, tech as techfile
from pipsah.block import bootstrap as bootstrap_cell, clock as clock_cell, gates as gates_cell
from pipsah.block import generator, rail as rail_cell, reader
from pipsah.checks import block as block_check
from pipsah.prims import mim
from pipsah.schematic import Cards

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23

# ----------------------------------------------------------------------------
# Conditions of the benches
# ----------------------------------------------------------------------------
PERIOD = 100e-9           # 10 MS/s
SOURCE = 50.0             # ohm, each input
COLD_TEMP = -40.0         # C, the cold end of the temperature range
COLD = {                  # crossing: process and the corner whose res, cap and rail it takes
    "tt_cold": ("tt", "tt"),
    "ss_cold": ("ss", "ss_hot"),
}
LOAD = 100e-15            # F, next stage on each output
VCM = 0.9
AMPLITUDE = 0.4           # V peak on each input, 0.8 V peak differential
INPUT_LOW, INPUT_HIGH = 0.5, 1.3
FIN = 1e6
BITS = 12

# ----------------------------------------------------------------------------
# Rule limits
# ----------------------------------------------------------------------------
SNR_MIN = 71.0            # dB at 125 C, both noise terms
HAND = 3.0                # settling factor in hand
HD3_MAX = -80.0           # dBc, differential third harmonic at 1 MHz
VGS_RATIO = 0.85          # least Vgs over vddi
RAIL_MARGIN = 0.150       # V below vdd at ff_cold with the clock stopped
AREA_TARGET = 18000.0     # um2, bounding box of the floorplan
PEDESTAL_MAX = 1e-3       # V
MISMATCH_SEEDS = 12       # mismatch draws of the hold network

# ----------------------------------------------------------------------------
# Estimated layout loads of the boosted nets
# ----------------------------------------------------------------------------
# wells from the floorplan of the boost columns: the isolated p-well of the
# input switch, its bottom-plate NMOS and the keeper pull-down (on bbp), the
# p-well of the protection NMOS (on dp), and the n-well of the three PMOS on
# the top of Cb; junctions from the kit's well diodes
WELLS = {
    "bbp": ("sky130_fd_pr__model__parasitic__diode_pw2dn", 110.0, 44.0),
    "dp":  ("sky130_fd_pr__model__parasitic__diode_pw2dn", 40.0, 26.0),
    "btp": ("sky130_fd_pr__model__parasitic__diode_ps2dn", 90.0, 38.0),
}
METAL3_PLATE = 0.040e-15  # F/um2, a MiM bottom plate to the substrate below it
WIRE = {                  # F, routing of each net inside its column
    "bp":  15e-15,
    "gp":  20e-15,
    "bbp": 15e-15,
    "btp": 10e-15,
    "dp":  3e-15,
}

# top-level phase wires: metal2 at the minimum width and spacing (0.14 um)
# over the substrate, per um from a Magic extraction with the kit's tech
# file of 100 um wires side by side (studies/metal2_wires); its coupling
# agrees with the tech file's metal2 sidewall term, 50 aF/um over
# (0.14 + 0.3) um. Crossings with other metal are not counted.
METAL2_OUTER = 41.5e-18   # F/um to the substrate, a wire with one neighbour
METAL2_INNER = 4.9e-18    # F/um to the substrate, a wire between two
METAL2_SIDE = 113.6e-18   # F/um to each neighbour
METAL2_SHEET = 0.125      # ohm per square, typical, from the kit's Magic tech file
METAL2_WIDTH = 0.14       # um
BRANCH = 55.0             # um, clock to one bootstrap column
BRANCHED = ("ph1", "ph1b")  # one branch to each half, for a copy that splits them
HALVES = ("p", "n")
GATES_RUN = 30.0          # um, clock to the gates beside it
SHIELD = "vss"            # a shield wire of a bundle, loaded by nothing here

# ph1 and ph1b each run between vss wires: side by side at the minimum
# spacing, the fall of ph1 pulled ph1b below vss through their 12.5 fF and
# put 2.086 V across the PMOS of the ph1b inverter at ff_cold in a design run
PHASE_BUNDLES = (         # wires side by side in this order, and their length in um
    ((SHIELD, "ph1", SHIELD, "ph1b", SHIELD), 2 * BRANCH),
    (("ph1e", "ph1eb", "ph2", "ph2b"), GATES_RUN),
)

# capacitance of each boosted net to every other net in the extraction of
# tha_bootstrap (make design-run of the bootstrap landing); each passed the
# sum above, so the added load follows it
EXTRACTED = {
    "gp":  30.9e-15,
    "btp": 60.8e-15,
    "bbp": 87.7e-15,
    "dp":  32.5e-15,
}

# ----------------------------------------------------------------------------
# Floorplan allowances (um)
# ----------------------------------------------------------------------------
CLOCK_ROW = 18.0          # tha_clock and the dividers, in the middle row
SWITCH_ROW = 8.0          # tha_gates, in the middle row
BOOST_GAP = 4.0           # deep n-well spacing beside each bootstrap column
RAIL_ROW = 0.0            # tha_rail's decoupling under the output array
EDGE = 3.0                # p-tap ring around the block
CELL_GAP = 2.0            # between two drawn cells of one row

# timing probe of an extraction-sized netlist: 294 fingers and 270 MiM units
# ran the 13 us fft deck in 139 s on one thread at ff_cold
PROBE_DEVICES = 294 + 270
PROBE_SECONDS = 139.0

# ----------------------------------------------------------------------------
# Design values, read by the schematic template (widths and lengths in um)
# ----------------------------------------------------------------------------
DESIGN = {
    # vddi and clk dividers of res_high_po_0p69 units
    "vddi_top": 1, "vddi_bottom": 12, "vddi_unit_l": 2.5,
    "clk_top": 1, "clk_bottom": 12, "clk_unit_l": 10.0,
    "dec_finger": 10.0, "dec_fingers": 32, "dec_l": 10.0,

    # clock generator; ph2 waits eight delay stages after ph1, since with
    # four an input switch still conducted 65 to 75 ps after ph2 rose at
    # ff_cold, and with eight it is off 194 ps before at ff_cold and 483 ps
    # before at ss_hot in the stress runs of make design-run on the schematic
    "buf_wn": 2.0, "buf_wp": 4.0, "nor_wn": 0.84, "nor_wp": 1.68,
    "dly_wn": 0.42, "dly_wp": 0.84, "dly_load_w": 1.0, "dly_load_l": 1.0,
    "d1_stages": 2, "d2_stages": 2, "d3_stages": 8, "rst_stages": 2,
    "drv_wn": 4.0, "drv_wp": 8.0, "ph1e_nf": 4, "ph2_nf": 2,
    "rst_wn": 0.42, "rst_wp": 0.84,

    # boost circuit, each half
    "sw_finger": 3.0, "sw_fingers": 3, "bc_finger": 1.5, "bc_fingers": 2,
    "tp_finger": 3.0, "tp_fingers": 2, "kp_finger": 1.0, "kp_fingers": 1,
    "kd_finger": 1.0, "kd_fingers": 1, "ku_finger": 1.0, "ku_fingers": 1,
    "rc_finger": 2.0, "rc_fingers": 2,
    "pr_finger": 4.0, "pr_fingers": 3, "ds_finger": 1.0, "ds_fingers": 1,
    "rs_finger": 1.0, "rs_fingers": 2,

    # top-plate and readout transmission gates
    "tg_finger_n": 11.0, "tg_fingers": 20,
    "tg_finger_p": 11.0, "tg_fingers_p": 7, "tg_l_p": 0.35,
    "ro_finger_n": 5.0, "ro_fingers": 6,
    "ro_finger_p": 5.0, "ro_fingers_p": 6, "ro_l_p": 0.35,
}


class SizingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
@dataclass
class Line:
    rule: str
    corner: str
    value: str
    limit: str
    passed: bool


@dataclass
class Result:
    lines: list = field(default_factory=list)
    values: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)

    def add(self, rule, corner, value, limit, passed):
        self.lines.append(Line(rule, corner, value, limit, bool(passed)))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def gain(cs, ctop):
    return cs / (cs + ctop)


def sampled_noise(cs, ctop, temp):
    # V2 of the held differential output
    return 2 * BOLTZMANN * (temp + 273.15) / (cs + ctop)


def hold_noise(cs, ctop, cbp, temp):
    # the readout switch's equilibrium noise, seen through the gain
    series = cs * ctop / (cs + ctop)
    return gain(cs, ctop) ** 2 * 2 * BOLTZMANN * (temp + 273.15) / (series + cbp)


def snr_db(cs, ctop, cbp, temp):
    signal = 2 * AMPLITUDE ** 2 * gain(cs, ctop) ** 2
    noise = sampled_noise(cs, ctop, temp) + hold_noise(cs, ctop, cbp, temp)
    return 10 * math.log10(signal / noise)


def best_split(total, cbp, temp):
    # Cs of the highest SNR for a given Cs + Ctop, by golden-section search
    low, high = 0.05 * total, 0.95 * total
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if snr_db(left, total - left, cbp, temp) < snr_db(right, total - right, cbp, temp):
            low = left
        else:
            high = right
    return (low + high) / 2


# ----------------------------------------------------------------------------
# Kit runs
# ----------------------------------------------------------------------------
class Kit:
    def __init__(self, folder, tech, corner_table=None):
        self.folder = Path(folder)
        self.cards = Cards(tech)
        self.corners = corner_table or spice.corners()
        self.guard = threading.Lock()
        self.locks = {}
        self.done = {}

    def run(self, name, corner, body, figures, seed=1):
        # one folder a run, named by its deck, so that parallel runs never share one
        # and an identical deck runs once
        digest = hashlib.sha1(f"{seed} {corner} {body}".encode()).hexdigest()[:10]
        with self.guard:
            lock = self.locks.setdefault(digest, threading.Lock())
        with lock:
            if digest not in self.done:
                self.done[digest] = spice.run(self.folder / f"{name}_{corner.name}_{digest}",
                                              f"pipsah sizing {name}", body, corner, figures, seed)
            return self.done[digest]

    def each(self, function, items):
        with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
            return list(pool.map(function, items))

    def mim_unit(self, corner):
        body = "\n".join([
            "va a 0 dc 0 ac 1",
            f"x1 a 0 {mim.DEVICE} w={mim.PLATE / 1000:g} l={mim.PLATE / 1000:g}",
            ".control", "ac lin 1 1meg 1meg",
            "let c_unit = -imag(i(va)) / (2 * pi * 1e6)", "print c_unit", ".endc",
        ])
        return self.run("mim_unit", corner, body, ["c_unit"])["c_unit"]

    def unit_resistor(self, corner, length, body_volts):
        body = "\n".join([
            f"va a 0 {body_volts:g}", f"vw w 0 {body_volts:g}", "vb b 0 0",
            f"x1 a b w sky130_fd_pr__res_high_po_0p69 l={length:g}",
            ".control", "op", "let r_unit = v(a) / (-i(va))", "print r_unit", ".endc",
        ])
        return self.run("res_unit", corner, body, ["r_unit"])["r_unit"]

    def switch_ron(self, corner, gate_over, inputs, scale=1.0):
        # input switch with its p-well on its source, its gate boosted above
        # the source by gate_over(level)
        card = self.cards.mos("MSW", "nfet", "d", "g", "s", "s", DESIGN["sw_finger"] * scale,
                              DESIGN["sw_fingers"])
        lines = ["vs s 0 0.9", "vd d s 1m", "vg g s 1", card, ".control"]
        for index, level in enumerate(inputs):
            lines += [f"alter vs dc = {level:g}", f"alter vg dc = {gate_over(level):g}", "op",
                      f"let ron_{index} = 1m / (-i(vd))", f"print ron_{index}"]
        lines.append(".endc")
        values = self.run("switch_ron", corner, "\n".join(lines),
                          [f"ron_{index}" for index in range(len(inputs))])
        return [values[f"ron_{index}"] for index in range(len(inputs))]

    def gate_ron(self, corner, name, prefix, rail, levels):
        # transmission gate on, NMOS gate and n-well at the loaded vddi
        nfet = self.cards.mos(f"MN{name}", "nfet", "d", "gn", "s", "0", DESIGN[f"{prefix}_finger_n"],
                              DESIGN[f"{prefix}_fingers"])
        pfet = self.cards.mos(f"MP{name}", "pfet_lvt", "d", "0", "s", "w", DESIGN[f"{prefix}_finger_p"],
                              DESIGN[f"{prefix}_fingers_p"], DESIGN[f"{prefix}_l_p"])
        lines = ["vs s 0 0.9", "vd d s 1m", f"vn gn 0 {rail:g}", f"vw w 0 {rail:g}", nfet, pfet,
                 ".control"]
        for index, level in enumerate(levels):
            lines += [f"alter vs dc = {level:g}", "op", f"let ron_{index} = 1m / (-i(vd))",
                      f"print ron_{index}"]
        lines.append(".endc")
        values = self.run(f"gate_ron_{name}", corner, "\n".join(lines),
                          [f"ron_{index}" for index in range(len(levels))])
        return [values[f"ron_{index}"] for index in range(len(levels))]

    def well(self, corner, model, area, perimeter, bias):
        body = "\n".join([
            "va a 0 dc 0 ac 1", f"vc c 0 dc {bias:g}",
            f"x1 a c {model} area={area:g} perim={perimeter:g}",
            ".control", "ac lin 1 1meg 1meg",
            "let c_well = -imag(i(va)) / (2 * pi * 1e6)", "print c_well", ".endc",
        ])
        return self.run(f"well_{model.split('_')[-1]}", corner, body, ["c_well"])["c_well"]

    def boost_caps(self, corner, vddi, gate_over, level, loads, scale=1.0):
        # track state of one half; gp and btp move with the bottom of Cb in
        # one AC source, and their current is the charge Cb must supply
        c = self.cards
        cards = [
            c.mos("MSW", "nfet", "vin", "gp", "bp", "bbp", DESIGN["sw_finger"] * scale,
                  DESIGN["sw_fingers"]),
            c.mos("MBC", "nfet", "vin", "gp", "bbp", "bbp", DESIGN["bc_finger"], DESIGN["bc_fingers"]),
            c.mos("MTP", "pfet", "gp", "kg", "btp", "btp", DESIGN["tp_finger"], DESIGN["tp_fingers"]),
            c.mos("MKP", "pfet", "kg", "gp", "btp", "btp", DESIGN["kp_finger"], DESIGN["kp_fingers"]),
            c.mos("MKD", "nfet", "kg", "ph1", "bbp", "bbp", DESIGN["kd_finger"], DESIGN["kd_fingers"]),
            c.mos("MKU", "pfet", "kg", "ph1", "vddi", "vddi", DESIGN["ku_finger"], DESIGN["ku_fingers"]),
            c.mos("MRC", "pfet", "vddi", "gp", "btp", "btp", DESIGN["rc_finger"], DESIGN["rc_fingers"]),
            c.mos("MPR", "nfet", "gp", "vddi", "dp", "dp", DESIGN["pr_finger"], DESIGN["pr_fingers"]),
            c.mos("MDS", "nfet", "dp", "ph1b", "0", "0", DESIGN["ds_finger"], DESIGN["ds_fingers"]),
        ]
        high = level + gate_over
        body = "\n".join([
            f"vup up 0 dc {high:g} ac 1", "vgp up gp 0", "vbt up btp 0",
            f"vlow low 0 dc {level:g} ac 1", "vin low vin 0", "vbb low bbp 0", "vbp low bp 0",
            "vkg low kg 0",
            f"vddi vddi 0 {vddi:g}", f"vph1 ph1 0 {vddi:g}", "vph1b ph1b 0 0",
            f"vdp dp 0 {vddi - 0.45:g}",
            f"cgp gp 0 {max(loads['gp'], 1e-18):g}", f"cbt btp 0 {max(loads['btp'], 1e-18):g}",
            *cards,
            ".control", "ac lin 1 1meg 1meg",
            "let c_gate = imag(i(vgp) + i(vbt)) / (2 * pi * 1e6)",
            "print c_gate", ".endc",
        ])
        return self.run("boost_caps", corner, body, ["c_gate"])["c_gate"]

    def block_rail(self, corner, netlist):
        # six clock cycles from hold, inputs at the top of their range; the
        # rail just before a track phase charges Cb, and both switches are
        # closed from the rise of ph1 to the fall of ph1e
        half = corner.vdd * ratio() / 2
        body = "\n".join([
            netlist,
            f"vdd vdd 0 {corner.vdd:g}", "vcm vcm 0 0.9",
            f"vclk clk 0 pulse(0 {corner.vdd:g} {PERIOD / 2:g} 100p 100p {PERIOD / 2 - 1e-10:g} {PERIOD:g})",
            f"vinp vinp 0 {INPUT_HIGH:g}", f"vinn vinn 0 {INPUT_HIGH:g}",
            "clp voutp 0 100f", "cln voutn 0 100f",
            "xdut vinp vinn voutp voutn vcm clk vdd 0 pipsah_tha",
            ".ic v(voutp)=0.9 v(voutn)=0.9",
            ".control", f"tran 50p {6 * PERIOD:g}",
            f"meas tran vddi_mean avg v(xdut.vddi) from={4 * PERIOD:g} to={6 * PERIOD:g}",
            f"meas tran vddi_track find v(xdut.vddi) at={5.5 * PERIOD - 1e-9:g}",
            f"meas tran idd_avg avg i(vdd) from={4 * PERIOD:g} to={6 * PERIOD:g}",
            f"meas tran ph1_on when v(xdut.ph1)={half:g} rise=5",
            f"meas tran ph1e_off when v(xdut.ph1e)={half:g} fall=5",
            f"meas tran ph2_on when v(xdut.ph2)={half:g} rise=5",
            f"meas tran ph2_off when v(xdut.ph2)={half:g} fall=6",
            f"meas tran e_high when v(xdut.ph1e)={1.6 * half:g} fall=5",
            f"meas tran e_low when v(xdut.ph1e)={0.4 * half:g} fall=5",
            f"meas tran eb_low when v(xdut.ph1eb)={0.4 * half:g} rise=5",
            f"meas tran eb_mid when v(xdut.ph1eb)={half:g} rise=5",
            f"meas tran eb_high when v(xdut.ph1eb)={1.6 * half:g} rise=5",
            "let idd = -idd_avg", "let track = ph1e_off - ph1_on", "let hold = ph2_off - ph2_on",
            "let e_fall = (e_low - e_high) / 0.6", "let eb_rise = (eb_high - eb_low) / 0.6",
            "let eb_lag = eb_mid - ph1e_off",
            "print vddi_mean", "print vddi_track", "print idd", "print track", "print hold",
            "print e_fall", "print eb_rise", "print eb_lag", ".endc",
        ])
        return self.run("block_rail", corner, body, ["vddi_mean", "vddi_track", "idd", "track", "hold",
                                                     "e_fall", "eb_rise", "eb_lag"])

    def gate_opening(self, corner, vddi, edges, network, seed=1):
        # two halves of the hold network, each a top plate on its gates, Cs
        # and Co as single MiM devices of their arrays' area, so that their
        # mismatch scales alike, and a bottom plate behind the source and the
        # input switch; the gates ramp with the block's edges of ph1e and
        # ph1eb, and each plate's held quantity is read a few ns later
        c = self.cards
        start = 1e-9
        fall, rise, lag = edges["e_fall"], edges["eb_rise"], edges["eb_lag"]
        side = lambda units: math.sqrt(units) * mim.PLATE / 1000
        lines = [
            "vcm vcm 0 0.9", f"vw w 0 {corner.vdd * ratio():g}",
            f"vgn gn 0 pwl(0 {vddi:g} {start - fall / 2:g} {vddi:g} {start + fall / 2:g} 0)",
            f"vgp gp 0 pwl(0 0 {start + lag - rise / 2:g} 0 {start + lag + rise / 2:g} {vddi:g})",
        ]
        for half in ("a", "b"):
            lines += [
                c.mos(f"MN{half}", "nfet", f"p{half}", "gn", "vcm", "0", DESIGN["tg_finger_n"],
                      DESIGN["tg_fingers"]),
                c.mos(f"MP{half}", "pfet_lvt", f"p{half}", "gp", "vcm", "w", DESIGN["tg_finger_p"],
                      DESIGN["tg_fingers_p"], DESIGN["tg_l_p"]),
                f"xcs{half} p{half} b{half} {mim.DEVICE} w={side(network['cs_units']):.4g} "
                f"l={side(network['cs_units']):.4g}",
                f"xco{half} p{half} 0 {mim.DEVICE} w={side(network['co_units']):.4g} "
                f"l={side(network['co_units']):.4g}",
                f"cl{half} p{half} 0 {LOAD:g}", f"cb{half} b{half} 0 {network['cbp']:g}",
                f"rs{half} b{half} vcm {network['source']:g}",
            ]
        read = start + lag + rise + 3e-9
        gain = network["gain"]
        lines += [".control", f"tran 2p {read + 0.1e-9:g}",
                  f"let held_a = v(pa) - {gain:.5g} * v(ba)", f"let held_b = v(pb) - {gain:.5g} * v(bb)",
                  f"meas tran plate_a find held_a at={read:g}", f"meas tran plate_b find held_b at={read:g}",
                  f"let shift = plate_a - {(1 - gain) * VCM:.6g}", "let split = plate_a - plate_b",
                  "print shift", "print split", ".endc"]
        return self.run("gate_opening", corner, "\n".join(lines), ["shift", "split"], seed)

    def node_cap(self, corner, name, cards, node, biases):
        lines = [f"vprobe {node}_ac 0 dc {biases.pop(node):g} ac 1", f"vsense {node}_ac {node} 0"]
        lines += [f"vbias_{net} {net} 0 {volts:g}" for net, volts in biases.items()]
        lines += cards
        lines += [".control", "ac lin 1 1meg 1meg",
                  "let c_node = -imag(i(vprobe)) / (2 * pi * 1e6)", "print c_node", ".endc"]
        return self.run(f"node_{name}", corner, "\n".join(lines), ["c_node"])["c_node"]


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
def array_box(name, placement, tech):
    # the generator's own box, drawn in memory
    groups = tuple(placement.groups())
    _, top = mim.array(name, placement, tech, groups)
    box = top.dbbox()
    return box.width(), box.height()


def ringed_boost(units, tech):
    # the box of Cb drawn as before it dropped its dummy ring, two units
    # wide inside the ring, which stands in for a bootstrap column
    if units % 2:
        raise SizingError(f"Cb of {units} units does not fill two columns")
    rows = ["DDDD"] + ["DAAD"] * (units // 2) + ["DDDD"]
    placement = maps.parse("\n".join(rows), "Cb with its dummy ring")
    return array_box("tha_boost", placement, tech)


def bootstrap_box(block, tech, folder):
    # tha_bootstrap drawn in memory by the layout generator from the design
    # netlist, with its Cb written beside the sizing's runs for it to place
    placement = maps.load(ROOT / "maps" / "tha_boost.map")
    layout, _ = mim.array("tha_boost", placement, tech, tuple(placement.groups()))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "tha_boost.gds"))
    return cell_box(block, tech, bootstrap_cell.floorplan(str(folder)))


def cell_box(block, tech, plan):
    # a cell of the design netlist drawn in memory by the layout generator
    try:
        subckt = reader.parse(block, plan.cell, "the design netlist")
        _, top = generator.generate(plan, subckt, tech)
    except (reader.NetlistError, generator.LayoutError) as error:
        raise SizingError(f"{plan.cell} not drawn: {error}") from None
    box = top.dbbox()
    return round(box.width(), 2), round(box.height(), 2)


def floorplan(hold, output, bootstrap, middle, rail=RAIL_ROW, middle_width=0.0, rail_width=0.0):
    # boxes as (width, height): tha_hold on the axis at the top, the middle
    # row of tha_gates and tha_clock under it, tha_out on the axis below
    # with a tha_bootstrap column on either side, tha_rail in a bottom row
    # of the given height, and the p-tap ring around the block; the middle
    # row's and the rail's widths, where given, are set on the same axis
    width = max(hold[0], output[0] + 2 * (bootstrap[0] + BOOST_GAP), middle_width,
                rail_width) + 2 * EDGE
    height = hold[1] + middle + max(output[1], bootstrap[1]) + rail + 2 * EDGE
    return width, height


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------
def size(kit, tech, bootstrap=None):
    # bootstrap: (width, height) in um of the drawn tha_bootstrap cell
    result = Result()
    table = kit.corners
    slow, fast, typical = table["ss_hot"], table["ff_cold"], table["tt"]
    geometry = mim.unit_geometry(tech)

    # arrays from their maps
    placements = {name: maps.load(ROOT / "maps" / f"{name}.map")
                  for name in ("tha_hold", "tha_out", "tha_boost")}
    units = {name: placement.count("A") for name, placement in placements.items()}
    if placements["tha_hold"].count("B") != units["tha_hold"] or \
            placements["tha_out"].count("B") != units["tha_out"]:
        raise SizingError("the two groups of a hold or output array differ in unit count")
    unit = dict(zip(table, kit.each(kit.mim_unit, list(table.values()))))
    cs, co, cb = (units[name] * unit["ss_hot"] for name in ("tha_hold", "tha_out", "tha_boost"))
    result.values.update(cs_units=units["tha_hold"], co_units=units["tha_out"],
                         cb_units=units["tha_boost"])

    # parasitics of the top and bottom plates in hold
    vddi_slow = slow.vdd * ratio()
    ctop_parasitic, cbp_devices = plate_parasitics(kit, slow)
    hold_active = units["tha_hold"] * (mim.PLATE / 1000 + 0.28) ** 2
    cbp = cbp_devices + hold_active * METAL3_PLATE + WIRE["bp"]
    ctop = co + LOAD + ctop_parasitic

    # noise at 125 C
    snr = snr_db(cs, ctop, cbp, slow.temp)
    result.add("noise: SNR at 125 C, both terms", slow.name, f"{snr:.2f} dB", f">= {SNR_MIN:g} dB",
               snr >= SNR_MIN)
    best = best_split(cs + ctop, cbp, slow.temp)
    result.add("noise: Cs over Ctop", slow.name, f"{cs / ctop:.2f} (best {best / (cs + ctop - best):.2f})",
               "near 2", abs(cs / ctop - 2) < 0.5)
    result.tables["noise"] = {
        "cs": cs, "co": co, "cb": cb, "ctop": ctop, "ctop_parasitic": ctop_parasitic, "cbp": cbp,
        "gain": gain(cs, ctop), "sampled": sampled_noise(cs, ctop, slow.temp),
        "hold": hold_noise(cs, ctop, cbp, slow.temp), "snr": snr, "best_cs": best,
    }

    # vddi and clk dividers with the clock stopped
    def divider(corner):
        stopped = corner.vdd * ratio()
        unit_ohm = kit.unit_resistor(corner, DESIGN["vddi_unit_l"], stopped)
        clk_ohm = kit.unit_resistor(corner, DESIGN["clk_unit_l"], stopped)
        units_count = DESIGN["vddi_top"] + DESIGN["vddi_bottom"]
        clk_count = DESIGN["clk_top"] + DESIGN["clk_bottom"]
        return {
            "vddi_stopped": stopped,
            "unit_ohm": unit_ohm,
            "bleed": corner.vdd / (units_count * unit_ohm),
            "top_ohm": unit_ohm * DESIGN["vddi_top"] * DESIGN["vddi_bottom"] / units_count,
            "clk_high": corner.vdd / (clk_count * clk_ohm),
            "clk_thevenin": clk_ohm * DESIGN["clk_top"] * DESIGN["clk_bottom"] / clk_count,
        }

    dividers = dict(zip(table, kit.each(divider, list(table.values()))))
    margin = fast.vdd - dividers["ff_cold"]["vddi_stopped"]
    result.add("vddi: margin below vdd, clock stopped", fast.name, f"{margin * 1000:.0f} mV",
               f">= {RAIL_MARGIN * 1000:.0f} mV", margin >= RAIL_MARGIN - 1e-9)
    clk_margin = fast.vdd * DESIGN["clk_top"] / (DESIGN["clk_top"] + DESIGN["clk_bottom"])
    result.add("clk divider: margin below vdd", fast.name, f"{clk_margin * 1000:.0f} mV",
               f">= {RAIL_MARGIN * 1000:.0f} mV", clk_margin >= RAIL_MARGIN - 1e-9)

    # the gates that the phases swing set the clock's current by hand; a
    # short design run of the block at vin = 1.3 V gives the rail as it
    # sits under the whole clock load
    switched = switched_gates(kit, typical)
    block = design_netlist(tech)
    running = dict(zip(table, kit.each(lambda corner: kit.block_rail(corner, block),
                                       list(table.values()))))
    for name, corner in table.items():
        entry = dividers[name]
        entry["clock_hand"] = 2 * switched * entry["vddi_stopped"] / PERIOD
        entry["vddi_loaded"] = running[name]["vddi_track"]
        entry["vddi_mean"] = running[name]["vddi_mean"]
        entry["idd_run"] = running[name]["idd"]
        entry["clock"] = (entry["vddi_stopped"] - entry["vddi_mean"]) / entry["top_ohm"]
        entry["track_time"] = running[name]["track"]
        entry["hold_time"] = running[name]["hold"]
        entry["edges"] = {key: running[name][key] for key in ("e_fall", "eb_rise", "eb_lag")}
    result.tables["dividers"] = dividers
    result.values["switched_gate_pf"] = round(switched * 1e12, 4)

    # Cb against the non-following load of the gate, layout estimate included
    loads = layout_loads(kit, slow, units["tha_boost"], geometry)
    result.tables["loads"] = loads
    result.tables["phases"] = phase_wires()
    def solve(case):
        name, with_loads = case
        corner = table[name]
        vddi = dividers[name]["vddi_loaded"]
        extra = {net: (loads[net]["total"] if with_loads else 0.0) for net in ("gp", "btp")}
        return drive_at(kit, corner, vddi, units["tha_boost"] * unit[name], extra)

    cases = [(name, with_loads) for name in table for with_loads in (False, True)]
    drive = dict(zip(cases, kit.each(solve, cases)))
    for name in table:
        result.values[f"vgs_{name}"] = round(drive[name, False]["vgs"], 4)
        result.values[f"vgs_loaded_{name}"] = round(drive[name, True]["vgs"], 4)
        result.values[f"vddi_stopped_{name}"] = round(dividers[name]["vddi_stopped"], 4)
        result.values[f"vddi_running_{name}"] = round(dividers[name]["vddi_loaded"], 4)
        entry = drive[name, True]
        result.add("Cb: least Vgs over vddi, layout loads", name,
                   f"{entry['ratio']:.3f} ({entry['vgs']:.3f} V)", f">= {VGS_RATIO:g}",
                   entry["ratio"] >= VGS_RATIO)
    result.tables["drive"] = drive

    # track path at every corner, each Ron where its terminals sit
    levels = list(numpy.linspace(INPUT_LOW, INPUT_HIGH, 9))
    settle_needed = HAND * math.log(2 ** (BITS + 1))
    def path(name):
        corner, entry = table[name], drive[name, True]
        switch = kit.switch_ron(corner, entry["gate_over"], levels)
        gate = kit.gate_ron(corner, "tp", "tg", dividers[name]["vddi_loaded"], [VCM])[0]
        total = SOURCE + max(switch) + gate
        tau = total * (cs + ctop)
        return {"switch": switch, "gate": gate, "total": total, "tau": tau,
                "constants": dividers[name]["track_time"] / tau}

    track = dict(zip(table, kit.each(path, list(table))))
    for name, entry in track.items():
        result.add("track path: time constants in the track time", name,
                   f"{entry['constants']:.1f} ({entry['total']:.0f} ohm)", f">= {settle_needed:.1f}",
                   entry["constants"] >= settle_needed)
    result.tables["track"] = track
    result.values["track_levels"] = [round(level, 3) for level in levels]

    # the same path and the readout at -40 C and the low end of the supply,
    # with typical and with slow transistors, where the gates' thresholds
    # stand highest against vddi; the rail is the running vddi of the
    # process's own corner scaled to that supply, and the times are the
    # least of the three corners
    least_track = min(entry["track_time"] for entry in dividers.values())
    least_hold = min(entry["hold_time"] for entry in dividers.values())
    def cold_path(name):
        process, base = COLD[name]
        corner = spice.Corner(name, process, table["ss_hot"].vdd, COLD_TEMP, table[base].res,
                              table[base].cap)
        vddi = dividers[base]["vddi_loaded"] * corner.vdd / table[base].vdd
        cell = units["tha_boost"] * kit.mim_unit(corner)
        entry = drive_at(kit, corner, vddi, cell, {net: loads[net]["total"] for net in ("gp", "btp")})
        switch = kit.switch_ron(corner, entry["gate_over"], levels)
        gate = kit.gate_ron(corner, "tp", "tg", vddi, [VCM])[0]
        readout = kit.gate_ron(corner, "ro", "ro", vddi, [VCM - AMPLITUDE, VCM, VCM + AMPLITUDE])
        total = SOURCE + max(switch) + gate
        return {"corner": corner, "vddi": vddi, "switch": switch, "gate": gate, "total": total,
                "constants": least_track / (total * (cs + ctop)), "readout": readout,
                "readout_constants": least_hold / (max(readout) * (cs * ctop / (cs + ctop) + cbp) / 2)}

    cold = dict(zip(COLD, kit.each(cold_path, list(COLD))))
    for name, entry in cold.items():
        result.add("track path at -40 C, 1.62 V: time constants", name,
                   f"{entry['constants']:.1f} ({entry['total']:.0f} ohm)", f">= {settle_needed:.1f}",
                   entry["constants"] >= settle_needed)
        result.add("readout at -40 C, 1.62 V: time constants", name,
                   f"{entry['readout_constants']:.0f} ({max(entry['readout']):.0f} ohm)",
                   f">= {settle_needed:.1f}", entry["readout_constants"] >= settle_needed)
    result.tables["cold"] = cold

    # linearity at ss from the curvature of the summed Ron
    hd3 = third_harmonic(levels, track["ss_hot"]["switch"], cs + ctop)
    result.add("linearity: differential HD3 at 1 MHz", slow.name, f"{hd3:.1f} dBc",
               f"<= {HD3_MAX:g} dBc", hd3 <= HD3_MAX)
    result.values["hd3_dbc"] = round(hd3, 2)
    bottom = bottom_plate(kit, slow, dividers["ss_hot"]["vddi_loaded"], levels)
    hd3_full = tracking_harmonic(levels, track["ss_hot"]["switch"], bottom, cs)
    result.add("linearity: HD3 with the bottom plate's junctions", slow.name,
               f"{hd3_full:.1f} dBc", f"<= {HD3_MAX:g} dBc", hd3_full <= HD3_MAX)
    result.values["hd3_full_dbc"] = round(hd3_full, 2)
    result.tables["bottom"] = bottom

    # the top plates' junctions in hold, where the plates carry the signal
    swing = gain(cs, ctop) * AMPLITUDE
    offsets = list(numpy.linspace(-1.2 * swing, 1.2 * swing, 9))
    top = top_plate(kit, slow, dividers["ss_hot"]["vddi_loaded"], offsets)
    hd3_hold = hold_harmonic(offsets, top, cs + ctop, swing)
    result.add("linearity: HD3 of the top plates' junctions in hold", slow.name,
               f"{hd3_hold:.1f} dBc", f"<= {HD3_MAX:g} dBc", hd3_hold <= HD3_MAX)
    hd3_total = summed(hd3_full, hd3_hold)
    result.add("linearity: HD3, track and hold terms summed", slow.name, f"{hd3_total:.1f} dBc",
               f"<= {HD3_MAX:g} dBc", hd3_total <= HD3_MAX)
    result.values["hd3_hold_dbc"] = round(hd3_hold, 2)
    result.values["hd3_total_dbc"] = round(hd3_total, 2)
    result.tables["top"] = {"offsets": offsets, "capacitance": top, "swing": swing}

    # clkd edges against the non-overlap at ss: the divider's Thevenin
    # resistance into the first inverter's gate, 10 to 90% in 2.2 tau
    first_gate = [
        kit.cards.mos("MNCK", "nfet", "ckb", "g", "0", "0", DESIGN["buf_wn"]),
        kit.cards.mos("MPCK", "pfet", "ckb", "g", "vddi", "vddi", DESIGN["buf_wp"]),
    ]
    gate_in = kit.node_cap(slow, "clkd", first_gate, "g",
                           {"g": vddi_slow / 2, "ckb": vddi_slow / 2, "vddi": vddi_slow})
    edge = 2.2 * dividers["ss_hot"]["clk_thevenin"] * gate_in
    nonoverlap = PERIOD / 2 - dividers["ss_hot"]["track_time"]
    result.add("clk divider: clkd edge, 10 to 90%", slow.name, f"{edge * 1e12:.0f} ps",
               f"<= {nonoverlap * 1e12:.0f} ps of non-overlap", edge <= nonoverlap)

    # readout settling of the bottom plates in hold at ss
    readout = kit.gate_ron(slow, "ro", "ro", dividers["ss_hot"]["vddi_loaded"],
                           [VCM - AMPLITUDE, VCM, VCM + AMPLITUDE])
    series = cs * ctop / (cs + ctop) + cbp
    tau_readout = max(readout) * series / 2
    available = dividers["ss_hot"]["hold_time"]
    result.add("readout: time constants in the hold time", slow.name,
               f"{available / tau_readout:.0f} ({max(readout):.0f} ohm)",
               f">= {settle_needed:.1f}", available / tau_readout >= settle_needed)
    result.tables["readout"] = {"ron": readout, "tau": tau_readout}

    # pedestal from the opening of the top-plate gates on the hold network
    network = {"cs_units": units["tha_hold"], "co_units": units["tha_out"],
               "cbp": plate_parasitics(kit, typical)[1], "gain": gain(cs, ctop),
               "source": SOURCE + track["tt"]["switch"][len(levels) // 2]}
    pedestal = pedestal_estimate(kit, typical, dividers["tt"], network)
    result.tables["pedestal"] = pedestal
    result.values["pedestal_shift_mv"] = round(pedestal["shift"] * 1e3, 3)
    result.values["pedestal_sigma_uv"] = round(pedestal["sigma"] * 1e6, 2)
    result.add("pedestal: three sigma of the hold network's mismatch", typical.name,
               f"{pedestal['bound'] * 1e6:.0f} uV", f"<= {PEDESTAL_MAX * 1e6:.0f} uV",
               pedestal["bound"] <= PEDESTAL_MAX)

    # faults predicted before layout
    result.tables["faults"] = predict_faults(kit, slow, dividers["ss_hot"], bottom, cs, ctop,
                                             cbp, units["tha_boost"] * unit["ss_hot"],
                                             loads, levels, track["ss_hot"]["gate"], hd3_hold)

    # supply current at each corner
    idd = {name: dividers[name]["idd_run"] for name in table}
    result.tables["idd"] = idd

    # area of the floorplan, once with the earlier allowances (the clock
    # and gate rows stacked, each bootstrap column Cb with its dummy ring)
    # and once with every cell as the generator draws it: tha_gates on the
    # axis with tha_clock beside it, which a box symmetric about the axis
    # counts on both sides, and tha_rail in the bottom row
    boxes = {name: array_box(name, placement, tech) for name, placement in placements.items()}
    gates = cell_box(block, tech, gates_cell.floorplan())
    clock = cell_box(block, tech, clock_cell.floorplan())
    rail = cell_box(block, tech, rail_cell.floorplan())
    middles = {"allowance": CLOCK_ROW + SWITCH_ROW, "drawn": max(gates[1], clock[1])}
    bootstrap = bootstrap or bootstrap_box(block, tech, kit.folder / "bootstrap")
    columns = {"allowance": ringed_boost(units["tha_boost"], tech), "drawn": bootstrap}
    rows = {"allowance": {},
            "drawn": {"rail": rail[1], "middle_width": gates[0] + 2 * (CELL_GAP + clock[0]),
                      "rail_width": rail[0]}}
    plans = {kind: floorplan(boxes["tha_hold"], boxes["tha_out"], column, middles[kind],
                             **rows[kind])
             for kind, column in columns.items() if column}
    judged = "drawn" if bootstrap else "allowance"
    width, height = plans[judged]
    result.tables["area"] = {
        "boxes": boxes, "gates": gates, "clock": clock, "rail": rail, "middles": middles,
        "columns": columns, "plans": plans,
        "judged": judged,
        "cb_units": units["tha_boost"],
        "allowances": {"clock_row": CLOCK_ROW, "switch_row": SWITCH_ROW, "boost_gap": BOOST_GAP,
                       "cell_gap": CELL_GAP,
                       "edge": EDGE, "target": AREA_TARGET},
    }
    result.add("area: bounding box of the floorplan", "-", f"{width * height:.0f} um2",
               f"<= {AREA_TARGET:.0f} um2", width * height <= AREA_TARGET)

    # fingers and the predicted fft time; every finger extracts as one
    # device, the decoupling gate's included
    fingers = schematic.finger_count(block)
    result.tables["junctions"] = junction_areas(block)
    mim_units = sum(placement.width * placement.height for placement in placements.values()) + \
        placements["tha_boost"].width * placements["tha_boost"].height
    seconds = PROBE_SECONDS * (fingers + mim_units) / PROBE_DEVICES
    result.tables["fingers"] = {"fingers": fingers, "mim_units": mim_units, "fft_seconds": seconds}
    return result


def plate_parasitics(kit, corner):
    # device capacitance of a top plate and of a bottom plate in hold
    cards = kit.cards
    vddi = corner.vdd * ratio()
    top = kit.node_cap(corner, "top", top_cards(kit), "top", {"top": VCM, "vcm": VCM, "vddi": vddi})
    bottom_cards = [
        cards.mos("MSW", "nfet", "vin", "0", "bp", "0", DESIGN["sw_finger"], DESIGN["sw_fingers"]),
        cards.mos("MRON", "nfet", "bp", "vddi", "bn", "0", DESIGN["ro_finger_n"], DESIGN["ro_fingers"]),
        cards.mos("MROP", "pfet_lvt", "bp", "0", "bn", "vddi", DESIGN["ro_finger_p"],
                  DESIGN["ro_fingers_p"], DESIGN["ro_l_p"]),
    ]
    bottom = kit.node_cap(corner, "bottom", bottom_cards, "bp",
                          {"bp": VCM, "bn": VCM, "vin": VCM, "vddi": vddi})
    return top, bottom


def ratio():
    return DESIGN["vddi_bottom"] / (DESIGN["vddi_top"] + DESIGN["vddi_bottom"])


def drive_at(kit, corner, vddi, cb, extra, scale=1.0):
    # Vgs at the top of the input range, where it is least, found with the
    # load taken at that Vgs
    gate_over = vddi * 0.9
    for _ in range(2):
        cgate = kit.boost_caps(corner, vddi, gate_over, INPUT_HIGH, extra, scale)
        gate_over = boost_vgs(cb, cgate, vddi, INPUT_HIGH, extra["btp"])
    return {"cgate": cgate, "vgs": gate_over, "vddi": vddi, "ratio": gate_over / vddi,
            "gate_over": lambda level: boost_vgs(cb, cgate, vddi, level, extra["btp"])}


def boost_vgs(cb, cgate, vddi, level, btp_fixed):
    # charge of the top of Cb and the gate before track, shared at the end:
    # Cb at vddi, the gate at 0 V, the fixed part of the top of Cb at vddi
    return (cb * vddi + btp_fixed * vddi - cgate * level) / (cb + cgate)


def bottom_plate(kit, corner, vddi, levels):
    # the bottom plate's capacitance in track at each input level, from the
    # off readout gate's junctions; the input switch's own junctions sit
    # on its p-well, which follows the input, and are left out
    c = kit.cards
    cards = [
        c.mos("MRON", "nfet", "bp", "0", "bn", "0", DESIGN["ro_finger_n"], DESIGN["ro_fingers"]),
        c.mos("MROP", "pfet_lvt", "bp", "vddi", "bn", "vddi", DESIGN["ro_finger_p"],
              DESIGN["ro_fingers_p"], DESIGN["ro_l_p"]),
    ]
    return swept(kit, corner, "bottom_level", cards, "bp",
                 lambda level: {"bp": level, "bn": 2 * VCM - level, "vddi": vddi}, levels)


def tracking_harmonic(levels, ron, bottom, cs):
    # the tracking error of each side is tau(v) dv/dt with
    # tau = (source + Ron(v)) (Cs + Cbp(v)); its linear part cancels between
    # the halves and the curvature tau2 gives a differential HD3 of
    # tau2 w A^2 / 4
    offsets = numpy.array(levels) - VCM
    tau = (SOURCE + numpy.array(ron)) * (cs + numpy.array(bottom))
    curvature = numpy.polyfit(offsets, tau, 2)[0]
    return 20 * math.log10(abs(curvature) * 2 * math.pi * FIN * AMPLITUDE ** 2 / 4)


def top_cards(kit):
    # the top-plate gates of one plate, both off as in hold
    c = kit.cards
    return [
        c.mos("MTGN", "nfet", "top", "0", "vcm", "0", DESIGN["tg_finger_n"], DESIGN["tg_fingers"]),
        c.mos("MTGP", "pfet_lvt", "top", "vddi", "vcm", "vddi", DESIGN["tg_finger_p"],
              DESIGN["tg_fingers_p"], DESIGN["tg_l_p"]),
    ]


def top_plate(kit, corner, vddi, offsets):
    # a top plate's device capacitance in hold at each offset from vcm
    return swept(kit, corner, "top_level", top_cards(kit), "top",
                 lambda offset: {"top": VCM + offset, "vcm": VCM, "vddi": vddi}, offsets)


def swept(kit, corner, name, cards, node, biases, levels):
    # a node's capacitance at each level, its nets biased for that level
    return kit.each(lambda level: kit.node_cap(corner, name, list(cards), node, biases(level)),
                    list(levels))


def hold_harmonic(offsets, capacitance, total, swing):
    # the plate keeps its charge, so a capacitance c0 + c1 v + c2 v^2 on it
    # leaves a cubic error c2 v^3 / 3 over the plate's total capacitance;
    # the even part cancels between the halves
    curvature = numpy.polyfit(numpy.array(offsets), numpy.array(capacitance), 2)[0]
    return 20 * math.log10(abs(curvature) / 3 * swing ** 2 / 4 / total)


def summed(*harmonics):
    # terms of unknown sign, added in amplitude
    return 20 * math.log10(sum(10 ** (value / 20) for value in harmonics))


def third_harmonic(levels, ron, capacitance):
    # the linear part of the Ron change cancels between the halves, and the
    # curvature R2 gives a differential HD3 of R2 C w A^2 / 4
    offsets = numpy.array(levels) - VCM
    curvature = numpy.polyfit(offsets, numpy.array(ron), 2)[0]
    return 20 * math.log10(abs(curvature) * capacitance * 2 * math.pi * FIN * AMPLITUDE ** 2 / 4)


def design_netlist(tech):
    # the block as make builds it from the design values, with the
    # subcircuits of its arrays
    arrays = {}
    for name, groups in (("tha_hold", ("A", "B")), ("tha_out", ("A", "B")), ("tha_boost", ("A",))):
        placement = maps.load(ROOT / "maps" / f"{name}.map")
        arrays[name] = mim.spice(name, placement, f"maps/{name}.map", groups)
    return schematic.block_text(DESIGN, tech, "the design values", arrays)


def switched_gates(kit, corner):
    # gate capacitance that the phases swing once up and once down a cycle
    c = kit.cards
    gates = {
        "ph1e": [c.mos("MTGN", "nfet", "a", "g", "a", "0", DESIGN["tg_finger_n"], 2 * DESIGN["tg_fingers"])],
        "ph1eb": [c.mos("MTGP", "pfet_lvt", "a", "g", "a", "w", DESIGN["tg_finger_p"],
                        2 * DESIGN["tg_fingers_p"], DESIGN["tg_l_p"])],
        "ph2": [c.mos("MRON", "nfet", "a", "g", "a", "0", DESIGN["ro_finger_n"], DESIGN["ro_fingers"])],
        "ph2b": [c.mos("MROP", "pfet_lvt", "a", "g", "a", "w", DESIGN["ro_finger_p"],
                       DESIGN["ro_fingers_p"], DESIGN["ro_l_p"])],
    }
    vddi = corner.vdd * ratio()
    return sum(kit.each(lambda item: kit.node_cap(corner, item[0], item[1], "g",
                                                  {"g": vddi / 2, "a": VCM, "w": vddi}),
                        list(gates.items())))


def layout_loads(kit, corner, boost_units, geometry):
    loads = {}
    plate = boost_units * (geometry.width / 1000) * (geometry.height / 1000) * METAL3_PLATE
    wells = dict(zip(WELLS, kit.each(lambda net: kit.well(corner, *WELLS[net], 1.0), list(WELLS))))
    for net in ("gp", "btp", "bbp", "dp"):
        parts = {"wire": WIRE[net], "well": wells.get(net, 0.0), "plate": 0.0}
        if net == "bbp":
            parts["plate"] = plate
        parts["total"] = max(sum(parts.values()), EXTRACTED[net])
        parts["extracted"] = EXTRACTED[net]
        loads[net] = parts
    return loads


def phase_wires(bundles=PHASE_BUNDLES):
    # (net, neighbour or None for the substrate, length, F) of each wire
    # and each pair of neighbours
    wires = []
    for nets, length in bundles:
        if len(nets) < 2:
            raise SizingError(f"phase bundle {' '.join(nets)}: a lone wire has no neighbour value")
        for index, net in enumerate(nets):
            if net == SHIELD:
                continue
            outer = index in (0, len(nets) - 1)
            wires.append((net, None, length, length * (METAL2_OUTER if outer else METAL2_INNER)))
        for first, second in zip(nets, nets[1:]):
            wires.append((first, second, length, length * METAL2_SIDE))
    return wires


def pedestal_estimate(kit, corner, rail, network):
    # the top-plate gates' opening at the typical corner: the nominal run
    # gives each plate's shift, which the halves cancel, and runs with the
    # kit's mismatch the spread of the difference between two plates
    vddi, edges = rail["vddi_loaded"], rail["edges"]
    nominal = kit.gate_opening(corner, vddi, edges, network)
    mismatch = spice.Corner(f"{corner.name}_mm", f"{corner.process}_mm", corner.vdd, corner.temp,
                            corner.res, corner.cap)
    draws = kit.each(lambda seed: kit.gate_opening(mismatch, vddi, edges, network, seed),
                     list(range(1, MISMATCH_SEEDS + 1)))
    sigma = float(numpy.std([draw["split"] for draw in draws], ddof=1))
    return {"shift": nominal["shift"], "sigma": sigma, "bound": 3 * sigma, "seeds": MISMATCH_SEEDS,
            "edges": edges}



def predict_faults(kit, corner, rail, bottom, cs, ctop, cbp, cb, loads, levels, gate_ohm, hd3_hold):
    extra = {net: loads[net]["total"] for net in ("gp", "btp")}
    vddi = rail["vddi_loaded"]
    snr = snr_db(cs, ctop, cbp, corner.temp)

    def predict(case):
        _, cb_scale, width_scale = case
        entry = drive_at(kit, corner, vddi, cb * cb_scale, extra, width_scale)
        switch = kit.switch_ron(corner, entry["gate_over"], levels, width_scale)
        hd3 = summed(tracking_harmonic(levels, switch, bottom, cs), hd3_hold)
        tau = (SOURCE + max(switch) + gate_ohm) * (cs + ctop)
        settle = math.exp(-rail["track_time"] / tau)
        settle_db = 20 * math.log10(max(settle, 1e-30))
        sndr = -10 * math.log10(10 ** (-snr / 10) + 10 ** (hd3 / 10) + 10 ** (settle_db / 10))
        return {"vgs": entry["vgs"], "ron": max(switch), "hd3": hd3, "sfdr": -hd3,
                "settle_db": settle_db, "sndr": sndr}

    cases = [("design", 1.0, 1.0), ("boost_quarter", 0.25, 1.0), ("switch_quarter", 1.0, 0.25)]
    return dict(zip([case[0] for case in cases], kit.each(predict, cases)))


def junction_areas(text):
    # AD and AS of every diffusion on each boosted net of the p half
    areas = {net: 0.0 for net in ("gp", "btp", "bbp", "dp")}
    for device in schematic.flatten(text):
        if device.model not in schematic.MODELS.values():
            continue
        for terminal, key in ((device.nodes[0], "AD"), (device.nodes[2], "AS")):
            if terminal in areas:
                areas[terminal] += float(device.parameters[key])
    return areas


# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
def sizes(result):
    values = dict(DESIGN)
    values.update({name: value for name, value in result.values.items()
                   if isinstance(value, (int, float))})
    return {"generated by": "python -m pipsah.sizing", "values": values}


def design_sizes(folder=ROOT / "maps"):
    # the design values and the arrays' unit counts, with no kit run: what
    # the templates read, for a fault's copy whose patch needs no prediction
    values = dict(DESIGN)
    for name, key in (("tha_hold", "cs_units"), ("tha_out", "co_units"), ("tha_boost", "cb_units")):
        values[key] = maps.load(Path(folder) / f"{name}.map").count("A")
    return {"generated by": "python -m pipsah.sizing --design-values", "values": values}


def loads_include(result, name, boosted=True):
    # the phase wires always; the boosted nets' estimates only for the
    # schematic, since an extracted bootstrap cell carries its own. Without
    # them the include is for a copy whose halves take ph1 and ph1b as
    # NET_p and NET_n, and each branch is a pi of its metal2 resistance.
    title = "the boosted nets and the phase wires" if boosted else "the phase wires alone"
    lines = [f"* {name} : estimated layout loads of {title}",
             "* written by python -m pipsah.sizing, for design runs only"]
    if boosted:
        for net, parts in result.tables["loads"].items():
            twin = {"gp": "gn", "btp": "btn", "bbp": "bbn", "dp": "dn"}[net]
            for load in (net, twin):
                lines.append(f"cload_{load} xdut.{load} 0 {parts['total']:.4g}")
    else:
        ohms = METAL2_SHEET * BRANCH / METAL2_WIDTH
        lines += [f"rwire_{net}_{half} xdut.{net} xdut.{net}_{half} {ohms:.4g}"
                  for net in BRANCHED for half in HALVES]
    for net, neighbour, _, farad in result.tables["phases"]:
        label = f"cside_{net}_{neighbour}" if neighbour else f"cwire_{net}"
        ends = [block_check.bench_node(net),
                block_check.bench_node(neighbour) if neighbour else "0"]
        split = [index for index, item in enumerate((net, neighbour)) if item in BRANCHED]
        if boosted or not split:
            lines.append(f"{label} {ends[0]} {ends[1]} {farad:.4g}")
            continue
        if len(split) > 1:
            raise SizingError(f"phase wires {net} and {neighbour} are both branched and side by side")
        # a quarter of the bundle's length at either end of each branch
        for half in HALVES:
            far = list(ends)
            far[split[0]] += f"_{half}"
            lines.append(f"{label}_{half}a {ends[0]} {ends[1]} {farad / 4:.4g}")
            lines.append(f"{label}_{half}b {far[0]} {far[1]} {farad / 4:.4g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand sizing of pipsah_tha")
    parser.add_argument("--sizes", required=True)
    parser.add_argument("--loads", help="design-run include for the schematic")
    parser.add_argument("--phase-loads", help="design-run include for a block with extracted cells")
    parser.add_argument("--report")
    parser.add_argument("--runs", default="build/sizing")
    parser.add_argument("--design-values", action="store_true",
                        help="write the design values and unit counts alone, with no kit run")
    args = parser.parse_args(argv)

    if args.design_values:
        try:
            values = design_sizes()
        except maps.MapError as error:
            print(f"sizing: {error}", file=sys.stderr)
            return 1
        Path(args.sizes).parent.mkdir(parents=True, exist_ok=True)
        Path(args.sizes).write_text(json.dumps(values, indent=1) + "\n")
        return 0
    if not (args.loads and args.phase_loads and args.report):
        parser.error("a sizing with its kit runs needs --loads, --phase-loads and --report")

    tech = techfile.load(None)
    try:
        result = size(Kit(args.runs, tech), tech)
    except (SizingError, spice.SpiceError, maps.MapError, schematic.SizesError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    for path in (args.sizes, args.loads, args.phase_loads, args.report):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(args.sizes).write_text(json.dumps(sizes(result), indent=1) + "\n")
    Path(args.loads).write_text(loads_include(result, Path(args.loads).name))
    Path(args.phase_loads).write_text(loads_include(result, Path(args.phase_loads).name, boosted=False))
    Path(args.report).write_text(sizing_report.write(result, DESIGN))
    failed = [line.rule for line in result.lines if not line.passed]
    for line in result.lines:
        print(f"{'pass' if line.passed else 'FAIL'} {line.rule} ({line.corner}): {line.value}, "
              f"limit {line.limit}")
    # a rule not met is a design result, written in the report; the build
    # goes on
    if failed:
        print(f"sizing: {len(failed)} rule(s) not met, see {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
