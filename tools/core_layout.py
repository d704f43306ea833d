#!/usr/bin/env python3

import argparse
import math
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# SIZES
# The schematic's sizes in um: (model, w, l, nf) for a MOS with w the total width, (w, l)
# for a resistor, the side for a MIM. A bank row gives its varactor count and size, and the
# well and bias lines it hangs on.
MOS = {
    "head":        ("pfet_01v8",     160,  0.15, 32),
    "load":        ("pfet_01v8_lvt", 8,    0.35, 4),
    "pair":        ("nfet_01v8_lvt", 20,   0.15, 8),
    "switch":      ("nfet_01v8",     10,   0.15, 4),
    "tail":        ("nfet_01v8",     50,   0.15, 20),
    "foot":        ("nfet_01v8",     120,  0.15, 20),
    "hold":        ("nfet_01v8",     1,    0.15, 1),
    "inv_p":       ("pfet_01v8",     8,    0.15, 2),
    "inv_n":       ("nfet_01v8",     8,    0.15, 2),
    "rep_head":    ("pfet_01v8",     4,    0.15, 1),
    "rep_pair":    ("nfet_01v8_lvt", 2,    0.15, 1),
    "rep_switch":  ("nfet_01v8",     1,    0.15, 1),
    "rep_source":  ("nfet_01v8",     2.5,  0.15, 1),
    "nor_p":       ("pfet_01v8",     2,    0.15, 1),
    "nor_n":       ("nfet_01v8",     0.5,  0.15, 1),
    "buffer_p":    ("pfet_01v8",     2,    0.15, 1),
    "buffer_n":    ("nfet_01v8",     1,    0.15, 1),
    "bypass_nmos": ("nfet_01v8_lvt", 0.42, 0.15, 1),
    "bypass_pmos": ("pfet_01v8_lvt", 1,    0.35, 1),
    "bypass_wide": ("pfet_01v8_lvt", 2,    0.35, 1),
}
RES = {
    "rl":       (1.41, 1.6),
    "couple":   (0.35, 4),
    "bank":     (0.35, 64),
    "well":     (0.35, 5),
    "rep_load": (0.35, 1.65),
    "delay":    (0.35, 24),
}
MIM = {"timing": 5, "couple": 7, "bank": 20, "hold": 10, "delay": 14}
BANKS = [
    # name    units  w   l    well     bias
    ("trim1", 4,     16, 0.5, "wtrim", "vb_trim1"),
    ("trim2", 4,     16, 0.5, "wtrim", "vb_trim2"),
    ("trim3", 3,     16, 0.5, "wtrim", "vb_trim3"),
    ("tune",  4,     12, 0.5, "wtune", "vb_tune"),
]
BANK_SEGMENTS = 6      # even, so both ends of a bank resistor come out at its foot
BYPASS = {
    # bank: its switches from the cell axis inwards, as (name, size, gate line)
    "trim1": [("by", "bypass_nmos", "bypass")],
    "trim2": [("byn", "bypass_nmos", "bypass"), ("byp", "bypass_wide", "bypass_n")],
    "trim3": [("by", "bypass_pmos", "bypass_n")],
    "tune":  [("by", "bypass_pmos", "bypass_n")],
}

PORTS = ["vdd", "vss", "en", "rf_tail", "vtune", "vtrim", "vbp_load", "vb_trim1", "vb_trim2", "vb_trim3",
         "vb_tune", "if_ip", "if_in", "if_qp", "if_qn"]
PROBES = ["lo_ip", "lo_in", "lo_qp", "lo_qn", "tail_i", "tail_q", "hold", "pulse", "bypass", "bypass_n"]
SOURCES = ["ip", "in", "qp", "qn"]
COUPLING = [("ip", "qp"), ("in", "qn"), ("qp", "in"), ("qn", "ip")]   # load side, lo side


def table():
    """Every device of the core by its schematic name, with nets in the schematic's order
    (d g s b for a MOS, the ends and the body for a resistor, top then bottom for a MIM,
    gate, well and body for a varactor)."""
    devices = {}

    def add(name, model, nets, w, l, nf=1):
        devices[name] = dict(model=model, nets=tuple(nets), w=w, l=l, nf=nf)

    def mos(name, role, *nets):
        model, w, l, nf = MOS[role]
        add(name, model, nets, w, l, nf)

    def res(name, role, a, b):
        add(name, "res_high_po", (a, b, "vss"), *RES[role])

    def cap(name, role, plate, bottom):
        add(name, "cap_mim_m3_1", (plate, bottom), MIM[role], MIM[role])

    mos("invp", "inv_p", "en_n", "en", "vdd", "vdd")
    mos("invn", "inv_n", "en_n", "en", "vss", "vss")
    res("rdly", "delay", "en", "dly")
    cap("cdly", "delay", "dly", "vss")
    mos("norp1", "nor_p", "nor_mid", "en_n", "vdd", "vdd")
    mos("norp2", "nor_p", "pulse", "dly", "nor_mid", "vdd")
    mos("norn1", "nor_n", "pulse", "en_n", "vss", "vss")
    mos("norn2", "nor_n", "pulse", "dly", "vss", "vss")
    mos("bufp1", "buffer_p", "bypass_n", "pulse", "vdd", "vdd")
    mos("bufn1", "buffer_n", "bypass_n", "pulse", "vss", "vss")
    mos("bufp2", "buffer_p", "bypass", "bypass_n", "vdd", "vdd")
    mos("bufn2", "buffer_n", "bypass", "bypass_n", "vss", "vss")
    for cell in "iq":
        p, n = cell + "p", cell + "n"
        rail, tail, foot = f"rail_{cell}", f"tail_{cell}", f"foot_{cell}"
        mos(f"head_{cell}", "head", rail, "en_n", "vdd", "vdd")
        for half in (p, n):
            res(f"rl_{half}", "rl", rail, f"lo_{half}")
            mos(f"ml_{half}", "load", f"lo_{half}", f"load_{half}", rail, rail)
        mos(f"m1_{cell}", "pair", f"lo_{p}", f"lo_{n}", f"if_{p}", "vss")
        mos(f"m2_{cell}", "pair", f"lo_{n}", f"lo_{p}", f"if_{n}", "vss")
        mos(f"s1_{cell}", "switch", f"if_{p}", f"lo_{p}", tail, "vss")
        mos(f"s2_{cell}", "switch", f"if_{n}", f"lo_{n}", tail, "vss")
        mos(f"mt_{cell}", "tail", tail, "rf_tail", foot, "vss")
        mos(f"men_{cell}", "foot", foot, "en", "vss", "vss")
        cap(f"ct_{cell}", "timing", f"if_{p}", f"if_{n}")
        for half in (p, n):
            mos(f"hold_{half}", "hold", f"if_{half}", "en_n", "hold", "vss")
    for load, lo in COUPLING:
        cap(f"cc_{load}", "couple", f"lo_{lo}", f"load_{load}")
        res(f"rc_{load}", "couple", f"load_{load}", "vbp_load")
    for source in SOURCES:
        for bank, units, w, l, well, bias in BANKS:
            node = f"{bank}_{source}"
            cap(f"ca_{node}", "bank", f"if_{source}", node)
            for k in range(units):
                add(f"cv_{node}_{k}", "cap_var_lvt", (node, well, "vss"), w, l)
            res(f"rb_{node}", "bank", node, bias)
            for prefix, role, gate in BYPASS[bank]:
                body = bias if MOS[role][0].startswith("pfet") else "vss"
                mos(f"{prefix}_{node}", role, node, gate, bias, body)
    res("rwell_tune", "well", "vtune", "wtune")
    res("rwell_trim", "well", "vtrim", "wtrim")
    mos("rep_head", "rep_head", "rep_rail", "vss", "vdd", "vdd")
    res("rep_load", "rep_load", "rep_rail", "rep_drain")
    mos("rep_pair", "rep_pair", "rep_drain", "rep_drain", "hold", "vss")
    mos("rep_switch", "rep_switch", "hold", "rep_drain", "rep_tail", "vss")
    mos("rep_source", "rep_source", "rep_tail", "rf_tail", "vss", "vss")
    cap("chold", "hold", "hold", "vss")
    return devices

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44),
}
LABEL_TYPE = 5
METALS = ["li", "met1", "met2", "met3", "met4"]

GRID = 0.005
DIFF_GAP = 0.27        # diffusion and tap spacing
STRIPE = 0.29          # contacted source or drain between two gates
TAP = 0.34             # tap column width
BAR = 0.33             # poly, li and met1 gate bar height
BAR_GAP = 0.34         # diffusion edge to gate bar
ROW_GAP = 0.6          # between the gate bars of stacked rows
STRAP = 0.28           # met2 strap height


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def spread(low, high, size, pitch):
    """Origins of as many cuts of size at pitch as fit in [low, high], centred."""
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    start = (low + high - size - (count - 1) * pitch) / 2
    return [start + n * pitch for n in range(count)]


class Device:
    """A drawn cell and its pins: net -> list of (layer, box) in the cell's own um."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            number, datatype = LAYER[layer]
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def pin(self, net, layer, box):
        self.pins.setdefault(net, []).append((layer, box))

    def cuts(self, layer, x0, y0, x1, y1, size, pitch):
        for x in spread(x0, x1, size, pitch):
            for y in spread(y0, y1, size, pitch):
                self.box(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        number, _ = LAYER[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=LABEL_TYPE))

    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


# VIAS

def via_stack(dev, x, y, low, high, pads=None):
    """Cuts and landing pads from metal low up to metal high, centred on (x, y)."""
    x, y = snap(x), snap(y)
    levels = sorted((METALS.index(low), METALS.index(high)))
    pads = {"li": 0.33, "met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5, **(pads or {})}
    cuts = {0: ("mcon", 0.17), 1: ("via1", 0.15), 2: ("via2", 0.2), 3: ("via3", 0.2)}
    for level in range(levels[0], levels[1] + 1):
        half = pads[METALS[level]] / 2
        dev.box(METALS[level], x - half, y - half, x + half, y + half)
        if level < levels[1]:
            layer, size = cuts[level]
            dev.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# MOS ROW

def bar_metal(dev, net, xa, xb, y0, y1, lean):
    """met1 along a bar and met2 over it, or with lean, met2 only at its two ends; a lean bar
    is pinned on met1 and takes its spines from there."""
    dev.box("met1", xa, y0 + 0.02, xb, y1 - 0.02)
    ends = [(xa, xb)] if not lean or xb - xa < 1.6 else [(xa, xa + 0.6), (xb - 0.6, xb)]
    for end_a, end_b in ends:
        for x in spread(end_a + 0.085, end_b - 0.085, 0.15, 0.32):
            dev.box("via1", x, y0 + 0.09, x + 0.15, y0 + 0.24)
        box = dev.box("met2", end_a, y0 + 0.025, end_b, y1 - 0.025)
    if len(ends) == 1:
        dev.pin(net, "met2", box)
    else:
        dev.pin(net, "bar", (snap(xa), snap(y0 + 0.02), snap(xb), snap(y1 - 0.02)))


def mos_row(name, model, w, l, islands, bars, tap_net, span=0.0, straps=None, combs=None, lvt_islands=None,
            lean=False):
    """A row of fingers with a dummy and a tap column at each end.

    A dummy has its gate and both stripes on the tap net, so LVS drops it as shorted.

    islands: sequences [net, gate, net, ..., net] of one diffusion each.
    bars: gate net -> "top", "bottom" or "both", where that net's fingers meet their poly bar.
    straps: met2 tracks over the diffusion, bottom first; a track holds one net, a tuple of
    nets that do not overlap, or None to keep it empty. By default each source or drain net
    has its own track.
    combs: net -> "top" or "bottom", a source or drain net whose stripes run on met1 straight
    into that net's gate bar, for a cross-coupled pair; such a net needs no strap.
    lvt_islands: indices of the islands that take lvtn in a row of regular devices.
    lean: gate and comb bars carry met2 at their ends only, to keep the fast nets light.
    """
    dev = Device(name)
    pmos = model.startswith("pfet")
    lvt = model.endswith("_lvt")
    dummy = [tap_net, tap_net, tap_net]
    natural = 2 * (TAP + DIFF_GAP) + sum(len(i) // 2 * l + (len(i) // 2 + 1) * STRIPE for i in [dummy, *islands, dummy]) \
        + DIFF_GAP * (len(islands) + 1)
    extra = max(0.0, (span - natural) / 2)
    ylo, yhi = -BAR_GAP - BAR - ROW_GAP / 2, w + BAR_GAP + BAR + ROW_GAP / 2

    # stripes and gates
    stripes, gates, spans = [], [], []   # (x, net, is_dummy) each, island extents
    x = TAP + DIFF_GAP + extra
    groups = [(dummy, True), *((island, False) for island in islands), (dummy, True)]
    for index, (island, is_dummy) in enumerate(groups):
        start = x
        for position, net in enumerate(island):
            if position % 2 == 0:
                stripes.append((x, net, is_dummy))
                x += STRIPE
            else:
                gates.append((x, net, is_dummy))
                x += l
        dev.box("diff", start, 0, x, w)
        spans.append((start, x))
        x += DIFF_GAP if index < len(groups) - 1 else 0
    x += DIFF_GAP + extra
    taps = [(0.0, TAP), (x, x + TAP)]
    width = x + TAP

    # contacts
    licon_rows = spread(0.12, w - 0.12, 0.17, 0.34)
    li_y = (licon_rows[0] - 0.08, licon_rows[-1] + 0.17 + 0.08)
    mcon_rows = spread(li_y[0], li_y[1], 0.17, 0.36)
    m1_y = (mcon_rows[0] - 0.06, mcon_rows[-1] + 0.17 + 0.06)
    for x0, net, is_dummy in stripes:
        centre = x0 + STRIPE / 2
        for y in licon_rows:
            dev.box("licon", centre - 0.085, y, centre + 0.085, y + 0.17)
        dev.box("li", centre - 0.085, li_y[0], centre + 0.085, w + BAR_GAP + BAR if is_dummy else li_y[1])
        side = None if is_dummy else (combs or {}).get(net)
        if side:
            # A combed stripe stays on li into its bar, so no met1 runs beside the other stripes.
            if side == "bottom":
                dev.box("li", centre - 0.085, -BAR_GAP - 0.05, centre + 0.085, li_y[1])
            else:
                dev.box("li", centre - 0.085, li_y[0], centre + 0.085, w + BAR_GAP + 0.05)
        elif not is_dummy:
            for y in mcon_rows:
                dev.box("mcon", centre - 0.085, y, centre + 0.085, y + 0.17)
            dev.box("met1", centre - 0.13, m1_y[0], centre + 0.13, m1_y[1])

    # straps
    tracks = [track if isinstance(track, tuple) else (track,) for track in
              (straps or list(dict.fromkeys(net for _, net, is_dummy in stripes if not is_dummy)))]
    low, high = m1_y[0] + 0.16, m1_y[1] - 0.16
    centres = [(low + high) / 2] if len(tracks) == 1 else \
        [low + n * (high - low) / (len(tracks) - 1) for n in range(len(tracks))]
    outside = len(tracks) > 1 and centres[1] - centres[0] < STRAP + 0.14
    if outside:
        # A narrow finger takes its straps above the diffusion, where the top gate bar would be.
        if any(side in ("top", "both") for side in bars.values()):
            raise ValueError(f"{name}: {len(tracks)} straps do not fit in w={w} with a gate bar on top")
        centres = [w + 0.5 + n * (STRAP + 0.22) for n in range(len(tracks))]
        yhi = max(yhi, centres[-1] + STRAP / 2 + 0.14 + ROW_GAP / 2)
    for track, centre in zip(tracks, centres):
        for net in track:
            xs = [x0 for x0, stripe_net, is_dummy in stripes if stripe_net == net and not is_dummy]
            if not xs:
                continue
            dev.pin(net, "met2", dev.box("met2", min(xs) - 0.1, centre - STRAP / 2, max(xs) + STRIPE + 0.1, centre + STRAP / 2))
            for x0 in xs:
                c = x0 + STRIPE / 2
                dev.box("via1", c - 0.075, centre - 0.075, c + 0.075, centre + 0.075)
                if outside:
                    dev.box("met1", c - 0.13, m1_y[0], c + 0.13, centre + 0.16)

    # gate bars
    def bar_y(side):
        return (-BAR_GAP - BAR, -BAR_GAP) if side == "bottom" else (w + BAR_GAP, w + BAR_GAP + BAR)

    npc = {"top": [], "bottom": []}
    for x0, net, is_dummy in gates:
        y0, y1 = -0.13, w + 0.13
        if is_dummy:
            y1 = w + BAR_GAP + BAR
        if not is_dummy and bars[net] in ("bottom", "both"):
            y0 = -BAR_GAP
        if not is_dummy and bars[net] in ("top", "both"):
            y1 = w + BAR_GAP
        dev.box("poly", x0, y0, x0 + l, y1)
    for net, side in [(net, side) for net, where in bars.items()
                      for side in (("top", "bottom") if where == "both" else (where,))]:
        xs = [x0 for x0, gate_net, is_dummy in gates if gate_net == net and not is_dummy]
        xa, xb = min(xs), max(xs) + l
        if xb - xa < BAR:
            xa, xb = (xa + xb - BAR) / 2, (xa + xb + BAR) / 2
        y0, y1 = bar_y(side)
        dev.box("poly", xa, y0, xb, y1)
        for x in spread(xa + 0.08, xb - 0.08, 0.17, 0.34):
            dev.box("licon", x, y0 + 0.08, x + 0.17, y0 + 0.25)
            npc[side] += [x, x + 0.17]
        # a combed net's bar reaches its outermost stripes on li and metal only
        combed = [x0 + STRIPE / 2 for x0, stripe_net, is_dummy in stripes
                  if not is_dummy and (combs or {}).get(stripe_net) == side and stripe_net == net]
        xa, xb = min([xa] + [x - 0.13 for x in combed]), max([xb] + [x + 0.13 for x in combed])
        dev.box("li", xa, y0, xb, y1)
        for x in spread(xa + 0.05, xb - 0.05, 0.17, 0.36):
            dev.box("mcon", x, y0 + 0.08, x + 0.17, y0 + 0.25)
        bar_metal(dev, net, xa, xb, y0, y1, lean)

    # comb bars of nets with no gate on that side, on li and metal only
    for net, side in (combs or {}).items():
        if bars.get(net) in (side, "both"):
            continue
        xs = [x0 + STRIPE / 2 for x0, stripe_net, is_dummy in stripes if stripe_net == net and not is_dummy]
        if not xs:
            continue
        xa, xb = min(xs) - 0.13, max(xs) + 0.13
        y0, y1 = bar_y(side)
        dev.box("li", xa, y0, xb, y1)
        for x in spread(xa + 0.05, xb - 0.05, 0.17, 0.36):
            dev.box("mcon", x, y0 + 0.08, x + 0.17, y0 + 0.25)
        bar_metal(dev, net, xa, xb, y0, y1, lean)

    # dummy ties
    y0, y1 = bar_y("top")
    for (x0, _, _), tap, inner in ((gates[0], taps[0], stripes[1]), (gates[-1], taps[1], stripes[-2])):
        centre = x0 + l / 2
        half = max(l, BAR) / 2
        dev.box("poly", centre - half, y0, centre + half, y1)
        dev.box("licon", centre - 0.085, y0 + 0.08, centre + 0.085, y0 + 0.25)
        npc["top"] += [centre - 0.085, centre + 0.085]
        inner_centre = inner[0] + STRIPE / 2
        tap_centre = (tap[0] + tap[1]) / 2
        dev.box("li", min(inner_centre, tap_centre) - 0.085, y0, max(inner_centre, tap_centre) + 0.085, y1)
    for side, xs in npc.items():
        if xs:
            y0, y1 = bar_y(side)
            dev.box("npc", min(xs) - 0.1, y0 - 0.02, max(xs) + 0.1, y1 + 0.02)

    # tap columns
    for x0, x1 in taps:
        centre = (x0 + x1) / 2
        dev.box("tap", x0, ylo, x1, yhi)
        for y in spread(ylo + 0.12, yhi - 0.12, 0.17, 0.34):
            dev.box("licon", centre - 0.085, y, centre + 0.085, y + 0.17)
        dev.box("li", centre - 0.085, ylo, centre + 0.085, yhi)
        for y in spread(ylo + 0.06, yhi - 0.06, 0.17, 0.36):
            dev.box("mcon", centre - 0.085, y, centre + 0.085, y + 0.17)
        dev.pin(tap_net, "met1", dev.box("met1", centre - 0.13, ylo, centre + 0.13, yhi))

    # implants and wells
    body, well = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")
    split = (TAP + DIFF_GAP / 2 + extra, width - TAP - DIFF_GAP / 2 - extra)
    dev.box(body, split[0], -0.125, split[1], w + 0.125)
    dev.box(well, -0.125, ylo - 0.125, split[0] - extra, yhi + 0.125)
    dev.box(well, split[1] + extra, ylo - 0.125, width + 0.125, yhi + 0.125)
    if lvt:
        dev.box("lvtn", gates[0][0] - 0.18, -0.18, gates[-1][0] + l + 0.18, w + 0.18)
    for index in lvt_islands or []:
        start, end = spans[index + 1]
        dev.box("lvtn", start + STRIPE - 0.18, -0.18, end - STRIPE + 0.18, w + 0.18)
    if pmos:
        dev.box("nwell", -0.18, ylo - 0.18, width + 0.18, yhi + 0.18)
    dev.rows = (ylo, yhi)
    dev.width = width
    return dev


def fingers(drain, gate, source, count):
    """A single device as one island, source stripes at both ends."""
    island = [source]
    for n in range(count):
        island += [gate, drain if n % 2 == 0 else source]
    return island


# RESISTOR

HEAD = 2.08


def resistor(name, w, l, segments=1, ends=("a", "b"), links="met1"):
    """res_high_po as straight segments in series, side by side, each with its own heads.

    The segments alternate in direction and are joined at their heads, on met1 or on li alone.
    """
    dev = Device(name)
    part = snap(l / segments)
    length = 2 * HEAD + part
    pitch = w + 1.0
    heads = []
    outer = (0, 2 * (segments - 1) + segments % 2)
    for n in range(segments):
        x = n * pitch
        dev.box("poly", x, 0, x + w, length)
        dev.box("polyres", x, HEAD, x + w, HEAD + part)
        for y0 in (0.0, HEAD + part - 0.08):
            columns = spread(x + 0.08, x + w - 0.08, 0.19, 0.71) if w >= 0.9 else [x + (w - 0.19) / 2]
            for cx in columns:
                dev.box("licon", cx, y0 + 0.08, cx + 0.19, y0 + 2.08)
            head = dev.box("li", x, y0, x + w, y0 + 2.16)
            if links == "met1" or len(heads) in outer:
                dev.cuts("mcon", x + 0.08, y0, x + w - 0.08, y0 + 2.16, 0.17, 0.36)
                head = dev.box("met1", x + 0.05, y0 + 0.03, x + w - 0.05, y0 + 2.135)
            heads.append(head)

    # head links
    for n in range(segments - 1):
        end = 1 if n % 2 == 0 else 0
        a, b = heads[2 * n + end], heads[2 * (n + 1) + end]
        dev.box(links, a[0], a[1], b[2], a[3])
    dev.pin(ends[0], "met1", heads[0])
    dev.pin(ends[1], "met1", heads[2 * (segments - 1) + segments % 2])

    span = (segments - 1) * pitch + w
    rpm = max(span + 0.4, 1.27)
    dev.box("rpm", (span - rpm) / 2, -0.2, (span + rpm) / 2, length + 0.2)
    dev.box("psdm", -0.11, -0.11, span + 0.11, length + 0.11)
    dev.box("npc", -0.095, -0.095, span + 0.095, length + 0.095)
    dev.length = length
    dev.width = span
    return dev


# MIM CAPACITOR

def mim(name, side, top="top", bottom="bottom", inset=0.1, strip=None):
    """cap_mim_m3_1 with capm at (0, 0)-(side, side); met3 reaches 0.2 beyond it and met4
    stays inset inside it, or with strip, only a 0.5 um met4 strip crosses it at y = strip."""
    dev = Device(name)
    dev.box("capm", 0, 0, side, side)
    dev.pin(bottom, "met3", dev.box("met3", -0.2, -0.2, side + 0.2, side + 0.2))
    if strip is None:
        dev.cuts("via3", inset + 0.1, inset + 0.1, side - inset - 0.1, side - inset - 0.1, 0.2, 0.4)
        dev.pin(top, "met4", dev.box("met4", inset, inset, side - inset, side - inset))
    else:
        dev.cuts("via3", inset + 0.1, strip - 0.1, side - inset - 0.1, strip + 0.1, 0.2, 0.4)
        dev.pin(top, "met4", dev.box("met4", inset, strip - 0.25, side - inset, strip + 0.25))
    dev.width = side
    return dev


# VARACTOR

def varactor_row(name, w, l, gates, well="well", dummies=False, ends=("top", "bottom")):
    """cap_var_lvt units side by side in one n-tap and one n-well.

    Each gate is contacted at the ends named, and gates of one net are joined on met1 along
    them. With dummies, a floating poly line of the gate's width stands beyond each end of the tap.
    """
    dev = Device(name)
    end, shared = 0.485, 0.97      # n-tap beside an outer gate, and between two gates
    polys, columns, x = [], [0.06], end
    for n, net in enumerate(gates):
        polys.append((x, net))
        x += l + (shared if n < len(gates) - 1 else end)
        if n < len(gates) - 1:
            columns.append(x - shared / 2 - 0.085)
    columns.append(x - 0.23)
    dev.box("tap", 0, 0, x, w)
    for cx in columns:
        for y in spread(0.12, w - 0.12, 0.17, 0.34):
            dev.box("licon", cx, y, cx + 0.17, y + 0.17)
        dev.box("li", cx, 0.04, cx + 0.17, w - 0.04)
        for y in spread(0.1, w - 0.1, 0.17, 0.36):
            dev.box("mcon", cx, y, cx + 0.17, y + 0.17)
        dev.pin(well, "met1", dev.box("met1", cx - 0.045, 0.04, cx + 0.215, w - 0.04))
    pad_y = {"top": w + 0.19, "bottom": -0.36}
    for x0, net in polys:
        dev.box("poly", x0, -0.44, x0 + l, w + 0.44)
        for y0 in (pad_y[side] for side in ends):
            licons = spread(x0 + 0.08, x0 + l - 0.08, 0.17, 0.34)
            for cx in licons:
                dev.box("licon", cx, y0, cx + 0.17, y0 + 0.17)
            for cx in spread(x0 + 0.03, x0 + l - 0.03, 0.17, 0.36):
                dev.box("mcon", cx, y0, cx + 0.17, y0 + 0.17)
            dev.box("li", x0, y0, x0 + l, y0 + 0.17)
            dev.box("npc", licons[0] - 0.1, y0 - 0.1, licons[-1] + 0.27, y0 + 0.27)
            dev.pin(net, "met1", dev.box("met1", x0, y0 - 0.06, x0 + l, y0 + 0.23))

    # gates of one net joined along their contacted ends
    for net in set(gates):
        xs = [x0 for x0, gate in polys if gate == net]
        if len(xs) > 1:
            for y0 in (pad_y[side] for side in ends):
                dev.box("met1", xs[0], y0 - 0.06, xs[-1] + l, y0 + 0.23)
    dev.box("nsdm", -0.125, -0.125, x + 0.125, w + 0.125)
    margin = 0.18
    if dummies:
        for x0 in (-0.3 - l, x + 0.3):
            dev.box("poly", x0, -0.44, x0 + l, w + 0.44)
        margin += 0.3 + l
    # The well must reach 0.15 beyond all gate poly (varac.5), so it covers the contacts too.
    dev.box("nwell", -margin, -0.6, x + margin, w + 0.6)
    dev.columns = columns
    dev.width = x
    return dev


# WIRES

def hwire(dev, layer, x0, x1, y, width):
    return dev.box(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vwire(dev, layer, x, y0, y1, width):
    return dev.box(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def spine(dev, x, boxes, width=0.4, layer="met3", span=None):
    """A vertical wire at x over the given (layer, box) pins, with a via stack down to each.

    A met2 pin that ends short of x is extended to it. span sets the wire's extent instead
    of its pins, so that mirrored spines can be drawn alike.
    """
    ys = []
    x = snap(x)
    for low, box in boxes:
        y = centre(box)[1]
        if not box[0] <= x <= box[2]:
            if low not in ("met2", "bar"):
                raise ValueError(f"spine at x={x} misses {low} pin {box}")
            hwire(dev, "met2", box[2] - 0.1 if x > box[2] else box[0] + 0.1, x + (0.2 if x > box[2] else -0.2), y, box[3] - box[1])
        if low == "bar":
            # near a lean bar's end the spine lands on the end's met2, which is drawn out to it
            low = "met1"
            if min(x - box[0], box[2] - x) < 1.0:
                low = "met2"
                hwire(dev, "met2", box[0] if x - box[0] < box[2] - x else box[2], x, y, box[3] - box[1] - 0.01)
        via_stack(dev, x, y, low, layer, pads={layer: width, "met4": 0.34, "met1": min(0.32, box[3] - box[1])})
        ys.append(y)
    low, high = span or (min(ys) - 0.25, max(ys) + 0.25)
    return vwire(dev, layer, x, low, high, width)


def landing(boxes):
    """The extent a spine needs over its pins."""
    ys = [centre(box)[1] for _, box in boxes]
    return min(ys) - 0.25, max(ys) + 0.25


# PLACEMENT

class Placed:
    """A device placed in a parent, mirrored about its own x = 0 or turned a quarter clockwise
    about its origin if asked; pins in the parent's um."""

    def __init__(self, parent, dev, x, y, mirror=False, turned=False):
        rotation = -math.pi / 2 if turned else math.pi if mirror else 0
        parent.cell.add(gdstk.Reference(dev.cell, (x, y), rotation=rotation, x_reflection=mirror))
        self.dev = dev
        self.pins = {}
        for net, shapes in dev.pins.items():
            for layer, (x0, y0, x1, y1) in shapes:
                if turned:
                    box = (x + y0, y - x1, x + y1, y - x0)
                elif mirror:
                    box = (x - x1, y + y0, x - x0, y + y1)
                else:
                    box = (x + x0, y + y0, x + x1, y + y1)
                self.pins.setdefault(net, []).append((layer, tuple(snap(v) for v in box)))

    def pin(self, net, layer=None):
        shapes = [box for found, box in self.pins[net] if layer in (None, found)]
        return shapes[0]


class Frame:
    """One cell's own coordinates: x grows from the cell axis towards its n side."""

    def __init__(self, top, axis, sign):
        self.top, self.axis, self.sign = top, axis, sign

    def x(self, x):
        return self.axis + self.sign * x

    def box(self, layer, x0, y0, x1, y1):
        return self.top.box(layer, self.x(x0), y0, self.x(x1), y1)

    def put(self, dev, x_left, y, mirrored=False):
        origin = self.x(x_left + dev.width) if mirrored else self.x(x_left)
        return Placed(self.top, dev, origin, y, mirror=mirrored != (self.sign < 0))

    def spine(self, x, boxes, width=0.4, span=None):
        return spine(self.top, self.x(x), boxes, width, span=span)

    def stack(self, x, y, low, high):
        via_stack(self.top, self.x(x), y, low, high)

    def hwire(self, layer, x0, x1, y, width):
        return hwire(self.top, layer, self.x(x0), self.x(x1), y, width)

    def vwire(self, layer, x, y0, y1, width):
        return vwire(self.top, layer, self.x(x), y0, y1, width)


# CORE

AXIS = 23.0            # cell axes at -AXIS (I) and +AXIS (Q), one bank column pitch
COLUMN = 23.0          # bank column pitch, 3 um between MIMs
ROW = 22.6             # bank row pitch, with the row lines in the 2.6 um between MIMs
SPINE = {"lo": 0.8, "src": 2.2, "gate": 2.2, "rail": 3.6}   # m3 spines from a cell axis
TRACK = 3.0            # load channel pitch, wide to keep the load nets apart
LINE = 0.8             # lines above and below the cells
MIM_INSET = 0.6        # coupling MIM met4 strip inset from the plate edges
LOW_LINES = ["rf_tail", "en", "vss", "vbp_load", "en_n", "hold"]
HIGH_LINES = ["en_n", "vdd"]
CHANNEL = ["load_in", "load_ip", "load_qp", "load_qn"]   # load tracks, bottom first

# BANK UNIT
# In um from the lower left corner of its capm. The gate node leaves by a tab on the side of
# the plate, because a via2 must keep 0.1 um from the capm (capm.8). The varactors stay out
# from under the plate, whose fringe to their well columns would load the gate node.
TAB_X, TAB_Y = 0.4, 0.6            # gate node via stack beyond the capm's right edge
RES_Y = 0.4
STRIP_GAP = 0.5                    # bottom plate to the varactor strip's well
LINE_WIDTH, LINE_PITCH = 0.5, 0.8  # lines of a row
WELL_DROP = 0.9                    # strip's well to the row's well line
SWITCH_DROP = 1.5                  # strip's well to the bypass switches, past 1.27 of n-well spacing
LINES_DROP = 1.3                   # top of the switches to the first line under them
SWITCH_LINES = ["bias", "vss", "bypass", "bypass_n"]   # under the switches, top first
ROW_GAP_BANK = 2.0                 # last line to the bottom plate of the next row
JOIN = 1.0                         # met4 joining the top plates of a column
RISERS = {"bypass": 2 * COLUMN + 0.75, "bypass_n": 2 * COLUMN + 1.5, "vss": 2 * COLUMN + 2.0}


def pair_islands(a, b):
    """Common-centroid ABBA islands of four fingers for two devices with their own sources."""
    quads = a["nf"] // 4
    if quads * 4 != a["nf"] or a["nf"] != b["nf"]:
        raise ValueError("the pair needs equal finger counts in multiples of four")
    one, two = (fingers(*device["nets"][:3], 4) for device in (a, b))
    return [[one, two, two, one][n % 4] for n in range(2 * quads)]


def shared_source_island(a, b):
    """One diffusion for two devices with a common source, drains in ABBA order."""
    count = a["nf"] // 2
    island = [a["nets"][2]]
    for letter in ("ABBA" * count)[:2 * count]:
        drain, gate, source = (a if letter == "A" else b)["nets"][:3]
        island += [gate, drain, gate, source]
    return island


def per_finger(device):
    return device["w"] / device["nf"]


def row_of(name, device, islands, bars, tap_net, **options):
    return mos_row(name, device["model"], per_finger(device), device["l"], islands, bars, tap_net, **options)


def met2_pins(placed, net):
    """The strap and bar pins of a net, lean bars among them."""
    return [(layer, box) for layer, box in placed.pins.get(net, []) if layer in ("met2", "bar")]


def draw_cell(top, devices, cell, axis, sign, lines):
    """One oscillator-mixer cell: NMOS rows, PMOS loads and their resistors, coupling MIMs,
    header, hold switches and timing MIM. Returns what the core joins to its lines, load
    channel and banks."""
    frame = Frame(top, axis, sign)
    half = {-1: cell + "p", 1: cell + "n"}
    lo = {s: f"lo_{h}" for s, h in half.items()}
    src = {s: f"if_{h}" for s, h in half.items()}
    load = {s: f"load_{h}" for s, h in half.items()}
    tail, foot, rail = f"tail_{cell}", f"foot_{cell}", f"rail_{cell}"
    men, mt, s1, s2, m1, m2 = (devices[f"{role}_{cell}"] for role in ("men", "mt", "s1", "s2", "m1", "m2"))
    info = {"high": [], "taps": [], "risers": [], "gates": {}, "lo": {}, "if": {}, "columns": {}}
    placed = {}

    def pins(name, net):
        return met2_pins(placed[name], net)

    def line(net):
        return [("met2", lines[net])]

    def outer(box, side):
        """The end of a pin box towards the given side of the cell, in the cell's own x."""
        ends = [(x - axis) * sign for x in (box[0], box[2])]
        return max(ends) if side > 0 else min(ends)

    # NMOS ROWS
    rows = [
        ("men", men, [fingers(*men["nets"][:3], men["nf"])], {"en": "bottom"}, None),
        ("mt", mt, [fingers(*mt["nets"][:3], mt["nf"])], {"rf_tail": "both"}, None),
        ("sw", s1, [shared_source_island(s1, s2)], {lo[-1]: "top", lo[1]: "bottom"},
         [None, src[-1], tail, src[1], None]),
        ("pair", m1, pair_islands(m1, m2), {lo[1]: "top", lo[-1]: "bottom"}, [None, src[-1], src[1], None]),
    ]
    combs = {lo[-1]: "bottom", lo[1]: "top"}
    span = max(row_of("probe", *row[1:4], "vss", straps=row[4], combs=combs if row[0] == "pair" else None).width
               for row in rows) + 0.2
    y = 0.0
    for name, device, islands, bars, straps in rows:
        dev = row_of(f"{name}_{cell}", device, islands, bars, "vss", span=span, straps=straps,
                     combs=combs if name == "pair" else None, lean=name in ("sw", "pair"))
        y -= dev.rows[0]
        placed[name] = frame.put(dev, -dev.width / 2, y)
        y += dev.rows[1]

    # PMOS LOADS
    ml = {s: devices[f"ml_{half[s]}"] for s in (-1, 1)}
    island = [rail]
    for s in (-1, 1):
        for n in range(ml[s]["nf"]):
            island += [load[s], lo[s] if n % 2 == 0 else rail]
    pmos = row_of(f"load_{cell}", ml[-1], [island], {load[-1]: "top", load[1]: "top"}, rail,
                  straps=[rail], combs={lo[-1]: "bottom", lo[1]: "bottom"}, lean=True)
    pmos_y = y + 1.2 - pmos.rows[0]
    placed["load"] = frame.put(pmos, -pmos.width / 2, pmos_y)
    bus_y = centre(placed["load"].pin(load[-1]))[1]
    lo_y = centre(placed["load"].pin(lo[-1]))[1]
    info["load_top"] = pmos_y + pmos.rows[1]

    # LOAD CHANNEL
    tracks = [pmos_y + pmos.rows[1] + 1.6 + k * TRACK for k in range(len(CHANNEL))]
    info["tracks"] = tracks
    rail_y = tracks[-1] + 1.6

    # LOAD RESISTORS
    rl_device = devices[f"rl_{half[-1]}"]
    rl = resistor(f"rl_{cell}", rl_device["w"], rl_device["l"], ends=("lo", "rail"))
    rl_x = pmos.width / 2 + 0.88
    rl_y = lo_y - 0.3
    rl_heads = []
    for s in (-1, 1):
        resistor_placed = frame.put(rl, -rl_x - rl.width if s < 0 else rl_x, rl_y, mirrored=s > 0)
        x = s * (rl_x + rl.width / 2)
        frame.stack(x, lo_y, "met1", "met2")
        frame.hwire("met2", x, outer(placed["load"].pin(lo[s]), s) - s * 0.2, lo_y, STRAP)
        rl_heads.append((x, resistor_placed.pin("rail")))
    edge = rl_x + rl.width
    rail_line = frame.hwire("met2", -edge, edge, rail_y, 0.5)
    for x, head in rl_heads:
        frame.spine(x, [("met1", head), ("met2", rail_line)])

    # GATE RESISTORS
    res_x = edge + 1.6
    for s in (-1, 1):
        device = devices[f"rc_{half[s]}"]
        res = resistor(f"rc_{half[s]}_res", device["w"], device["l"], ends=("vbp_load", load[s]))
        res_y = bus_y + 1.08 - res.length
        bias = frame.put(res, res_x if s > 0 else -res_x - res.width, res_y, mirrored=s > 0)
        rc_x = s * (res_x + res.width / 2)
        frame.hwire("met2", outer(placed["load"].pin(load[s]), s) - s * 0.2, rc_x, bus_y, STRAP)
        frame.stack(rc_x, bus_y, "met1", "met2")
        frame.spine(rc_x, [("met1", bias.pin("vbp_load"))] + line("vbp_load"))
        info["gates"][load[s]] = (frame.x(s * SPINE["gate"]), pins("load", load[s])[0])
    rc_edge = res_x + res.width / 2 + 0.2

    # COUPLING MIMS
    # Each MIM sits beside the drain that drives it, so the lo net stays inside the cell and
    # the long wire is the far cell's load gate. The lo wire crosses the top plate as a met4
    # strip over one row of via3, because Magic counts all met4 over the plate as lo to load.
    cap_in = rc_edge + 1.6
    cap_top = tracks[0] - 0.8
    for s in (-1, 1):
        cc = next(name for name, device in devices.items()
                  if device["model"] == "cap_mim_m3_1" and device["nets"][0] == lo[s])
        size = devices[cc]["w"]
        plate = mim(f"{cc}_mim", size, inset=MIM_INSET, strip=lo_y - (cap_top - size))
        frame.put(plate, cap_in if s > 0 else -cap_in - size, cap_top - size, mirrored=s > 0)
        lo_x = s * SPINE["lo"]
        frame.stack(lo_x, lo_y, "met3", "met4")
        info["lo"][lo[s]] = frame.hwire("met4", lo_x, s * (cap_in + 1.0), lo_y, 0.5)
        riser_x = cap_in + size - 0.5 if s > 0 else -cap_in - 0.5   # the edge towards the other cell
        frame.vwire("met3", riser_x, cap_top, tracks[-1] + 0.25, 0.4)
        info["risers"].append((devices[cc]["nets"][1], frame.x(riser_x)))

    # HEADER
    head = devices[f"head_{cell}"]
    header = row_of(f"head_{cell}", head, [fingers(rail, "en_n", "vdd", head["nf"])], {"en_n": "top"}, "vdd",
                    straps=[rail, "vdd"])
    header_y = rail_y + 0.55 - header.rows[0]
    placed["head"] = frame.put(header, -header.width / 2, header_y)
    info["top"] = header_y + header.rows[1]

    # SPINES
    tail_spine = frame.spine(0, pins("mt", tail) + pins("sw", tail))
    frame.spine(0, pins("men", "en") + line("en"))
    for s in (-1, 1):
        frame.spine(s * SPINE["lo"], pins("men", foot) + pins("mt", foot))
        frame.spine(s * SPINE["lo"], pins("men", "vss") + line("vss"))
        frame.spine(s * SPINE["rail"], pins("mt", "rf_tail") + line("rf_tail"))
        frame.spine(s * SPINE["rail"], pins("load", rail) + [("met2", rail_line)] + pins("head", rail))
        info["high"].append((frame.x(s * SPINE["src"]), pins("head", "vdd"), "vdd"))
        info["high"].append((frame.x(s * SPINE["lo"]), pins("head", "en_n"), "en_n"))
    info["tail"] = tail_spine
    up = {s: pins("sw", lo[s]) + pins("pair", lo[s]) + pins("load", lo[s]) for s in (-1, 1)}
    low = min(landing(boxes)[0] for boxes in up.values())
    for s in (-1, 1):
        frame.spine(s * SPINE["lo"], up[s], span=(low, lo_y + 0.25))

    # TAP COLUMNS
    for name, net in (("men", "vss"), ("load", rail), ("head", "vdd")):
        for layer, column in placed[name].pins[net]:
            if layer != "met1":
                continue
            x = centre(column)[0]
            if net == "vss":
                target = centre(lines["vss"])[1]
                vwire(top, "met1", x, target, column[1] + 0.1, 0.26)
                via_stack(top, x, target, "met1", "met2")
            elif net == rail:
                vwire(top, "met1", x, column[3] - 0.1, rail_y, 0.26)
                via_stack(top, x, rail_y, "met1", "met2")
            else:
                info["taps"].append((x, column[3] - 0.1))

    # HOLD SWITCHES
    hold = devices[f"hold_{half[-1]}"]
    hold_row = row_of(f"hold_{cell}", hold, [[src[-1], "en_n", "hold", "en_n", src[1]]], {"en_n": "bottom"}, "vss")
    hold_y = lines["hold"][1] - 0.6 - hold_row.rows[1]
    placed["hold"] = frame.put(hold_row, -hold_row.width / 2, hold_y)
    frame.spine(0, pins("hold", "hold") + line("hold"))
    for s in (-1, 1):
        frame.spine(s * 0.9, pins("hold", "en_n") + line("en_n"))

    # SOURCES DOWN TO THE TIMING MIM AND THE BANKS
    y_if = hold_y + hold_row.rows[0] - 0.6
    down = {s: pins("sw", src[s]) + pins("pair", src[s]) + pins("hold", src[s]) for s in (-1, 1)}
    high = max(landing(boxes)[1] for boxes in down.values())
    ct = devices[f"ct_{cell}"]
    size = ct["w"]
    ct_top = y_if - 1.9
    frame.put(mim(f"ct_{cell}_mim", size), -size / 2, ct_top - size)
    for s in (-1, 1):
        x = s * SPINE["src"]
        turn = frame.box("met4", x - 0.25, y_if - 0.25, x + 0.25, y_if + 0.25)
        frame.spine(x, down[s] + [("met4", turn)], span=(y_if - 0.25, high))
        frame.hwire("met4", x, s * COLUMN / 2, y_if, 1.0)
        if src[s] == ct["nets"][0]:
            frame.vwire("met4", x, y_if, ct_top - 0.3, 0.5)
        else:
            frame.vwire("met3", x, y_if, ct_top - 0.1, 0.4)
        info["if"][src[s]] = turn
        info["columns"][src[s]] = frame.x(s * COLUMN / 2)
    info["y_if"] = y_if
    info["ct_bottom"] = ct_top - size
    return info


def draw_centre(top, devices, lines, high, top_y):
    """The enable inverter and the hold replica between the cells, and the hold MIM under the lines."""
    placed = {}

    def pins(name, net):
        return met2_pins(placed[name], net)

    # NMOS COLUMN
    # The replica pair is drawn as fingers of the switch's width, with its diode drain combed
    # into the gate bar. The pair and the switch stand on separate diffusions, so that lvtn
    # covers the pair alone.
    rep_source, rep_pair, rep_switch, invn = (devices[name] for name in ("rep_source", "rep_pair", "rep_switch", "invn"))
    if rep_pair["w"] != 2 * rep_switch["w"]:
        raise ValueError("the replica pair must be twice as wide as its switch")
    rows = [
        ("rep_source", rep_source, [fingers(*rep_source["nets"][:3], 1)], {"rf_tail": "bottom"}, {}),
        ("rep_pair", rep_switch, [["hold", "rep_drain", "rep_drain", "rep_drain", "hold"], ["hold", "rep_drain", "rep_tail"]],
         {"rep_drain": "bottom"}, dict(straps=["hold", "rep_tail"], combs={"rep_drain": "bottom"},
                                       lvt_islands=[0] if MOS["rep_pair"][0].endswith("_lvt") else [])),
        ("invn", invn, [fingers(*invn["nets"][:3], invn["nf"])], {"en": "bottom"}, {}),
    ]
    span = max(row_of("probe", *row[1:4], "vss", **row[4]).width for row in rows) + 0.2
    y = 0.0
    for name, device, islands, bars, options in rows:
        dev = row_of(f"{name}_row", device, islands, bars, "vss", span=span, **options)
        y -= dev.rows[0]
        placed[name] = Placed(top, dev, -dev.width / 2, y)
        y += dev.rows[1]

    # PMOS ROW
    # The replica header shares the inverter's row and finger width; its gate sits on vss.
    invp = devices["invp"]
    island = ["vdd", "en", "en_n", "en", "vdd", "vss", "rep_rail"]
    pmos = row_of("centre_p", invp, [island], {"en": "bottom", "vss": "top"}, "vdd")
    pmos_y = top_y - pmos.rows[1]
    placed["pmos"] = Placed(top, pmos, -pmos.width / 2, pmos_y)

    # REPLICA LOAD
    rep = devices["rep_load"]
    res = resistor("rep_load_res", rep["w"], rep["l"], ends=("rep_drain", "rep_rail"))
    x_rep = 3.75
    load = Placed(top, res, x_rep - res.width / 2, pmos_y - 1.0 - 1.08)

    # SPINES
    spine(top, -3.0, pins("rep_source", "vss") + pins("invn", "vss") + pins("pmos", "vss") + [("met2", lines["vss"])])
    spine(top, -1.5, pins("invn", "en") + pins("pmos", "en") + [("met2", lines["en"])])
    spine(top, -0.75, pins("pmos", "vdd") + [("met2", high["vdd"])])
    spine(top, 0.0, pins("invn", "en_n") + pins("pmos", "en_n") + [("met2", lines["en_n"]), ("met2", high["en_n"])])
    spine(top, 1.5, pins("rep_source", "rf_tail") + [("met2", lines["rf_tail"])])
    spine(top, 2.25, pins("rep_source", "rep_tail") + pins("rep_pair", "rep_tail"))
    spine(top, 3.0, pins("rep_pair", "hold") + [("met2", lines["hold"])])
    spine(top, x_rep, pins("rep_pair", "rep_drain") + [("met1", load.pin("rep_drain"))])
    spine(top, x_rep, [("met1", load.pin("rep_rail"))] + pins("pmos", "rep_rail"))
    vdd_y = centre(high["vdd"])[1]
    for layer, column in placed["pmos"].pins["vdd"]:
        if layer == "met1":
            x = centre(column)[0]
            vwire(top, "met1", x, column[3] - 0.1, vdd_y, 0.26)
            via_stack(top, x, vdd_y, "met1", "met2")

    # HOLD MIM
    side = devices["chold"]["w"]
    hold_y, vss_y = centre(lines["hold"])[1], centre(lines["vss"])[1]
    cap_top = hold_y - 0.25 - 1.6
    Placed(top, mim("chold_mim", side), -side / 2, cap_top - side)
    via_stack(top, 3.0, hold_y, "met2", "met4")
    vwire(top, "met4", 3.0, hold_y, cap_top - 0.3, 0.5)
    vwire(top, "met3", -3.0, cap_top, vss_y, 0.5)
    return cap_top - side


def bank_switch(name, model, w, l):
    """One bypass switch with its channel across a single diffusion, the drain stripe on top
    at y = 0 and the source below, the gate led out to a contact on the left and the body tap
    on the right. The drain's met1 reaches 0.29 above the diffusion, where the unit joins it."""
    dev = Device(name)
    pmos = model.startswith("pfet")
    height = 2 * STRIPE + l
    gate_y = -STRIPE - l / 2
    tap = (w + DIFF_GAP, w + DIFF_GAP + TAP)
    dev.box("diff", 0, -height, w, 0)
    dev.box("tap", tap[0], -height, tap[1], 0)

    # drain and source stripes
    licons = spread(0.12, w - 0.12, 0.17, 0.34)
    li_x = (licons[0] - 0.08, licons[-1] + 0.25)
    mcons = spread(li_x[0], li_x[1], 0.17, 0.36)
    for net, y0, above in (("drain", -STRIPE, STRIPE), ("source", -height, 0)):
        for x in licons:
            dev.box("licon", x, y0 + 0.06, x + 0.17, y0 + 0.23)
        dev.box("li", li_x[0], y0 + 0.03, li_x[1], y0 + 0.26)
        for x in mcons:
            dev.box("mcon", x, y0 + 0.06, x + 0.17, y0 + 0.23)
        dev.pin(net, "met1", dev.box("met1", mcons[0] - 0.03, y0, mcons[-1] + 0.2, y0 + STRIPE + above))

    # gate and its contact
    dev.box("poly", -0.5, -STRIPE - l, w + 0.13, -STRIPE)
    dev.box("poly", -0.5, gate_y - 0.135, -0.13, gate_y + 0.135)
    dev.box("licon", -0.42, gate_y - 0.085, -0.25, gate_y + 0.085)
    dev.box("npc", -0.52, gate_y - 0.185, -0.15, gate_y + 0.185)
    dev.box("li", -0.5, gate_y - 0.165, -0.17, gate_y + 0.165)
    dev.box("mcon", -0.42, gate_y - 0.085, -0.25, gate_y + 0.085)
    dev.pin("gate", "met1", dev.box("met1", -0.465, gate_y - 0.145, -0.205, gate_y + 0.145))

    # body tap, with met1 on its lowest contact only, clear of the drain's met1
    centre_x = (tap[0] + tap[1]) / 2
    rows = spread(-height + 0.12, -0.12, 0.17, 0.34)
    for y in rows:
        dev.box("licon", centre_x - 0.085, y, centre_x + 0.085, y + 0.17)
    dev.box("li", centre_x - 0.085, -height + 0.04, centre_x + 0.085, -0.04)
    dev.box("mcon", centre_x - 0.085, rows[0], centre_x + 0.085, rows[0] + 0.17)
    dev.pin("tap", "met1", dev.box("met1", centre_x - 0.13, rows[0] - 0.06, centre_x + 0.13, rows[0] + 0.23))

    # implants and wells
    body, well = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")
    split = w + DIFF_GAP / 2
    dev.box(body, -0.125, -height - 0.125, split, 0.125)
    dev.box(well, split, -height - 0.125, tap[1] + 0.125, 0.125)
    if model.endswith("_lvt"):
        dev.box("lvtn", -0.18, -STRIPE - l - 0.18, w + 0.18, -STRIPE + 0.18)
    if pmos:
        dev.box("nwell", -0.18, -height - 0.18, tap[1] + 0.18, 0.18)
    dev.pmos = pmos
    dev.height = height
    dev.width = tap[1]
    return dev


def bank_unit(name, units, w, l, res_w, res_l, switches, switch_cells):
    """One bank MIM with its bias resistor underneath, its varactors in a strip below it and
    its bypass switches below the strip, pinned by role. The strip is turned so that the gates
    run along the plate with their contacts towards the tab, and the well columns leave on the
    far side."""
    dev = Device(name)
    side = MIM["bank"]
    plate = Placed(dev, mim(f"{name}_mim", side), 0, 0)
    tab_x = side + TAB_X
    via_stack(dev, tab_x, TAB_Y, "met1", "met3")
    dev.box("met3", side + 0.1, TAB_Y - 0.3, tab_x + 0.25, TAB_Y + 0.3)

    # varactor strip, its gate contacts straight under the tab
    row = varactor_row(f"{name}_var", w, l, ["gate"] * units, well="well", ends=("top",))
    strip_y = -0.2 - STRIP_GAP - 0.18
    var = Placed(dev, row, tab_x - w - 0.275, strip_y, turned=True)
    strip_bottom = strip_y - row.width - 0.18
    top_pad = max((box for _, box in var.pins["gate"]), key=lambda box: box[3])
    vwire(dev, "met1", tab_x, top_pad[1] + 0.1, TAB_Y, 0.29)

    # row lines: the well line under the strip, the others under the switches
    well_y = strip_bottom - WELL_DROP
    switch_y = strip_bottom - SWITCH_DROP
    needed = {"bias"} | {gate for _, gate in switches}
    if any(not switch_cells[role].pmos for role, _ in switches):
        needed.add("vss")
    names = [net for net in SWITCH_LINES if net in needed]
    dev.lines = {"well": well_y}
    dev.lines.update({net: switch_y - LINES_DROP - n * LINE_PITCH for n, net in enumerate(names)})
    bias_y = dev.lines["bias"]
    dev.bottom = min(dev.lines.values()) - LINE_WIDTH / 2

    # well columns joined beyond the gate ends
    columns = var.pins["well"]
    bar_x = min(box[0] for _, box in columns) - 0.8
    for _, box in columns:
        dev.box("met1", bar_x - 0.1, box[1], box[0] + 0.1, box[3])
    vwire(dev, "met1", bar_x, max(box[3] for _, box in columns), well_y, 0.29)
    via_stack(dev, bar_x, well_y, "met1", "met2")

    # bias resistor, both ends at its foot: the gate end beside the tab, the bias end down
    # across the strip on met2 and under the well line on met1
    res = resistor(f"{name}_res", res_w, res_l, segments=BANK_SEGMENTS, ends=("bias", "gate"), links="li")
    res = Placed(dev, res, side - 0.4 - res.width, RES_Y)
    head = res.pin("gate")
    hwire(dev, "met1", centre(head)[0], tab_x, TAB_Y, 0.29)
    head = res.pin("bias")
    x, y = centre(head)[0], head[1] + 0.3
    turn = strip_bottom - 0.3
    via_stack(dev, x, y, "met1", "met2")
    vwire(dev, "met2", x, y, turn, 0.3)
    via_stack(dev, x, turn, "met1", "met2")
    vwire(dev, "met1", x, turn, bias_y, 0.26)
    via_stack(dev, x, bias_y, "met1", "met2")

    # BYPASS SWITCHES
    # Side by side under the gate node's end of the strip, the first beside the cell axis. Each
    # drain joins the gate node's met1 above the diffusions, and each terminal drops on met1 to
    # its own line. The n-wells and taps of a PMOS and of its mirror image meet on the axis.
    axis = side + (COLUMN - side) / 2
    right = axis - 0.15
    drains = []
    for role, gate in switches:
        cell = switch_cells[role]
        x0 = right - cell.width
        switch = Placed(dev, cell, x0, switch_y)
        ends = [("source", "bias"), ("tap", "bias" if cell.pmos else "vss"), ("gate", gate)]
        for pin, net in ends:
            x, y = centre(switch.pin(pin))
            vwire(dev, "met1", x, y, dev.lines[net], 0.26)
            via_stack(dev, x, dev.lines[net], "met1", "met2")
        if not drains:
            implant = "nsdm" if cell.pmos else "psdm"
            dev.box(implant, right, switch_y - cell.height - 0.125, axis, switch_y + 0.125)
            if cell.pmos:
                dev.box("nwell", right, switch_y - cell.height - 0.18, axis, switch_y + 0.18)
        drains.append(switch.pin("drain"))
        right = x0 - 0.7
    lowest = min((box for _, box in var.pins["gate"]), key=lambda box: box[1])
    vwire(dev, "met1", tab_x, lowest[3] - 0.1, switch_y, 0.29)
    hwire(dev, "met1", min(box[0] for box in drains), tab_x + 0.145, switch_y + STRIPE / 2, STRIPE)

    dev.pin("plate", "met4", plate.pin("top"))
    dev.width = side
    return dev


def draw_banks(top, devices, info, capm_top):
    """Four rows of bank units, one column for each source under its own cell half."""
    switch_cells = {}
    for switches in BYPASS.values():
        for _, role, _ in switches:
            if role not in switch_cells:
                switch_cells[role] = bank_switch(role, *MOS[role][:3])
    side = MIM["bank"]
    reach = 2 * COLUMN + 3.5
    lines, bottoms = {}, []
    bottom = capm_top - side
    for row, (bank, count, w, l, well, bias) in enumerate(BANKS):
        switches = [(role, gate) for _, role, gate in BYPASS[bank]]
        unit = bank_unit(f"bank_{bank}", count, w, l, *RES["bank"], switches, switch_cells)
        bottoms.append(bottom)
        for cell, axis, sign in (("i", -AXIS, 1), ("q", AXIS, -1)):
            frame = Frame(top, axis, sign)
            for s in (-1, 1):
                frame.put(unit, s * COLUMN / 2 - side / 2, bottom, mirrored=s > 0)
        for net, y in unit.lines.items():
            name = {"well": well, "bias": bias}.get(net, net)
            lines.setdefault(name, []).append(hwire(top, "met2", -reach, reach, bottom + y, LINE_WIDTH))
        bottom += unit.bottom - ROW_GAP_BANK - side

    # top plates of a column joined down from the source turn
    for cell in info.values():
        for source, x in cell["columns"].items():
            vwire(top, "met4", x, cell["y_if"], bottoms[-1] + side - 0.5, JOIN)

    # well isolation resistors at the ends of the rows
    labels = {}
    ends = (("rwell_trim", "wtrim", "vtrim", -(reach - 1.0)), ("rwell_tune", "wtune", "vtune", reach - 1.0))
    for name, well, port, x in ends:
        device = devices[name]
        res = resistor(f"{name}_res", device["w"], device["l"], ends=(well, port))
        well_y = centre(lines[well][-1])[1]
        placed = Placed(top, res, x - res.width / 2, well_y - 1.08)
        via_stack(top, x, well_y, "met1", "met2")
        labels[port] = ("met1", placed.pin(port))
        if len(lines[well]) > 1:
            riser = x + (1.3 if x < 0 else -1.3)
            ys = [centre(box)[1] for box in lines[well]]
            vwire(top, "met1", riser, min(ys) - 0.16, max(ys) + 0.16, 0.29)
            for y in ys:
                via_stack(top, riser, y, "met1", "met2")
    for bank, count, w, l, well, bias in BANKS:
        labels[bias] = ("met2", lines[bias][0])

    # The bypass, bypass_n and vss lines of the rows meet risers beyond the last column, as
    # far out as the tuning well's resistor allows, because a riser loads the outer column.
    joins = {}
    for net, x in RISERS.items():
        ys = [centre(box)[1] for box in lines[net]]
        for y in ys:
            via_stack(top, x, y, "met1", "met2")
        joins[net] = (x, min(ys) - 0.16)
    return labels, joins


def draw_one_shot(top, devices, lines, high, joins, turn, line_end, mim_x):
    """The settling one-shot beyond the Q cell: the delay MIM beside the lines above the cells,
    the delay resistor along the edge from en up to it, and the NOR and buffers between, whose
    outputs go down to the bank risers and turn onto them at y = turn."""
    reach = 2 * COLUMN + 3.5
    centre_x = AXIS + 19.5
    placed = {}

    def pins(name, net):
        return met2_pins(placed[name], net)

    def extend(net, x):
        y = centre(lines[net])[1]
        return hwire(top, "met2", line_end - 0.1, x + 0.2, y, 0.5)

    # NMOS AND PMOS ROWS
    rows = [
        ("nor_n", devices["norn1"], [["vss", "en_n", "pulse"], ["pulse", "dly", "vss"]],
         {"en_n": "bottom", "dly": "bottom"}, "vss", {}),
        ("buffer_n", devices["bufn1"], [["bypass_n", "pulse", "vss"], ["vss", "bypass_n", "bypass"]],
         {"pulse": "bottom", "bypass_n": "bottom"}, "vss", dict(straps=["bypass_n", "vss", "bypass"])),
        ("nor_p", devices["norp1"], [["vdd", "en_n", "nor_mid", "dly", "pulse"]],
         {"en_n": "bottom", "dly": "top"}, "vdd", dict(straps=["vdd", "pulse"])),
        ("buffer_p", devices["bufp1"], [["bypass_n", "pulse", "vdd", "bypass_n", "bypass"]],
         {"pulse": "bottom", "bypass_n": "top"}, "vdd", dict(straps=["vdd", "bypass_n", "bypass"])),
    ]
    span = max(row_of("probe", *row[1:5], **row[5]).width for row in rows) + 0.2
    y = centre(lines["rf_tail"])[1] + 0.6
    for name, device, islands, bars, tap_net, options in rows:
        dev = row_of(f"{name}_row", device, islands, bars, tap_net, span=span, **options)
        y += {"nor_p": 0.5, "buffer_p": 0.65}.get(name, 0.0)
        y -= dev.rows[0]
        placed[name] = Placed(top, dev, centre_x - dev.width / 2, y)
        y += dev.rows[1]

    # DELAY MIM AND RESISTOR
    side = MIM["delay"]
    mim_y = high["vdd"][3] - 0.2 - side
    Placed(top, mim("cdly_mim", side), mim_x, mim_y)
    device = devices["rdly"]
    res = resistor("rdly_res", device["w"], device["l"], ends=("en", "dly"))
    en_y = centre(lines["en"])[1]
    res_x, res_y = reach - 0.7, en_y - (HEAD + 0.08) / 2
    if res_y + res.length > mim_y - 1.0:
        raise ValueError("the delay resistor runs into its MIM")
    res = Placed(top, res, res_x - res.width / 2, res_y)
    extend("en", res_x)
    via_stack(top, res_x, en_y, "met1", "met2")
    dly_y = centre(res.pin("dly"))[1]
    via_stack(top, res_x, dly_y, "met1", "met4")
    vwire(top, "met4", res_x, dly_y, mim_y + 0.5, 0.5)

    # SPINES
    x = {net: centre_x + 0.75 * n for n, net in enumerate(["en_n", "pulse", "vss", "vdd", "dly"], -2)}
    spine(top, x["en_n"], pins("nor_n", "en_n") + pins("nor_p", "en_n") + [("met2", extend("en_n", x["en_n"]))])
    pulse = spine(top, x["pulse"], pins("nor_n", "pulse") + pins("nor_p", "pulse") + pins("buffer_n", "pulse")
                  + pins("buffer_p", "pulse"))
    vss = pins("nor_n", "vss") + pins("buffer_n", "vss") + [("met2", extend("vss", joins["vss"][0]))]
    spine(top, x["vss"], vss)
    dly = pins("nor_n", "dly") + pins("nor_p", "dly")
    spine(top, x["dly"], dly, span=(landing(dly)[0], dly_y + 0.2))
    hwire(top, "met3", x["dly"] - 0.2, res_x, dly_y, 0.4)
    labels = {"pulse": ("met3", pulse)}
    for net in ("bypass_n", "bypass"):
        riser_x, bottom = joins[net]
        boxes = pins("buffer_n", net) + pins("buffer_p", net)
        labels[net] = ("met3", spine(top, riser_x, boxes, span=(turn - 0.25, landing(boxes)[1])))
        via_stack(top, riser_x, turn, "met1", "met3", pads={"met3": 0.4})
        vwire(top, "met1", riser_x, bottom, turn, 0.26)
    # the vss riser goes on up to the MIM's bottom plate, away from the coupling MIM below it
    riser_x, bottom = joins["vss"]
    plate_y = mim_y - 0.35
    vwire(top, "met1", riser_x, bottom, plate_y, 0.26)
    via_stack(top, riser_x, centre(lines["vss"])[1], "met1", "met2")
    via_stack(top, riser_x, plate_y, "met1", "met3", pads={"met3": 0.5})

    # TAP COLUMNS AND VDD
    # The PMOS rows stand apart because their tap contacts would come 0.17 um close, so
    # their wells and tap columns are bridged. Their taps meet the vdd spine on a met2 cap
    # above the rows, from which vdd rises under the delay MIM to the line above the cells.
    lower, upper = (placed[name] for name in ("nor_p", "buffer_p"))
    for (layer, low), (_, high_box) in zip(lower.pins["vdd"], upper.pins["vdd"]):
        if layer == "met1":
            vwire(top, "met1", centre(low)[0], low[3] - 0.1, high_box[1] + 0.1, 0.26)
    x0, x1 = centre_x - span / 2 - 0.18, centre_x + span / 2 + 0.18
    top.box("nwell", x0, lower.pin("vdd", "met1")[1] - 0.18, x1, upper.pin("vdd", "met1")[3] + 0.18)
    vss_y = centre(lines["vss"])[1]
    for layer, column in placed["nor_n"].pins["vss"]:
        if layer == "met1":
            vwire(top, "met1", centre(column)[0], column[1] + 0.1, vss_y, 0.26)
            via_stack(top, centre(column)[0], vss_y, "met1", "met2")
    cap_y = placed["buffer_p"].pin("vdd", "met1")[3] + 0.3
    columns = [centre(box)[0] for layer, box in placed["buffer_p"].pins["vdd"] if layer == "met1"]
    cap = hwire(top, "met2", min(columns) - 0.2, max(columns) + 0.2, cap_y, 0.3)
    for column in columns:
        vwire(top, "met1", column, cap_y - 0.4, cap_y, 0.26)
        via_stack(top, column, cap_y, "met1", "met2")
    spine(top, x["vdd"], pins("nor_p", "vdd") + pins("buffer_p", "vdd") + [("met2", cap)])
    vdd_y = centre(high["vdd"])[1]
    vwire(top, "met2", x["vdd"], cap_y, vdd_y, 0.3)
    hwire(top, "met2", line_end - 0.1, x["vdd"] + 0.15, vdd_y, 0.5)
    return labels


def draw_core():
    devices = table()
    top = Device("qvco_core")
    cells = (("i", -AXIS, 1), ("q", AXIS, -1))

    # LINES UNDER THE CELLS
    width = AXIS + 12.0
    lines = {net: hwire(top, "met2", -width, width, -0.6 - n * LINE, 0.5) for n, net in enumerate(LOW_LINES)}

    # CELLS
    info = {cell: draw_cell(top, devices, cell, axis, sign, lines) for cell, axis, sign in cells}
    first = info["i"]

    # LINES ABOVE THE CELLS
    high = {net: hwire(top, "met2", -width, width, first["top"] + 0.6 + n * LINE, 0.5)
            for n, net in enumerate(HIGH_LINES)}
    vdd_y = centre(high["vdd"])[1]
    for cell in info.values():
        for x, boxes, net in cell["high"]:
            spine(top, x, boxes + [("met2", high[net])])
        for x, y in cell["taps"]:
            vwire(top, "met1", x, y, vdd_y, 0.26)
            via_stack(top, x, vdd_y, "met1", "met2")

    # LOAD CHANNEL
    # Every track is drawn as long as the longest one and every riser and gate spine crosses
    # the whole channel, so the four coupling wires are alike.
    ends = {net: [x for cell in info.values() for found, x in cell["risers"] if found == net] +
            [cell["gates"][net][0] for cell in info.values() if net in cell["gates"]] for net in CHANNEL}
    length = max(max(xs) - min(xs) for xs in ends.values()) + 0.6
    reach = max(abs(x) for xs in ends.values() for x in xs) + 0.3
    tracks = {}
    for net, y in zip(CHANNEL, first["tracks"]):
        middle = (max(ends[net]) + min(ends[net])) / 2
        x0 = min(max(middle - length / 2, -reach), reach - length)
        tracks[net] = hwire(top, "met2", x0, x0 + length, y, 0.2)
    ceiling = first["tracks"][-1] + 0.25
    for cell in info.values():
        for net, x in cell["risers"]:
            via_stack(top, x, centre(tracks[net])[1], "met2", "met3", pads={"met3": 0.4})
        for net, (x, bar) in cell["gates"].items():
            spine(top, x, [bar, ("met2", tracks[net])], span=(centre(bar[1])[1] - 0.25, ceiling))

    # CENTRE AND BANKS
    chold_bottom = draw_centre(top, devices, lines, high, first["load_top"])
    capm_top = min(first["ct_bottom"], chold_bottom) - 0.2 - 1.34 - 0.5
    labels, joins = draw_banks(top, devices, info, capm_top)

    # ONE-SHOT
    # Magic wants 1.34 um from a capm to any other met3: the delay MIM keeps it from the Q
    # cell's outer coupling riser, and the one-shot's met3 from the first bank row.
    mim_x = max(x for _, x in info["q"]["risers"]) + 0.2 + 1.4
    labels.update(draw_one_shot(top, devices, lines, high, joins, capm_top + 1.6, width, mim_x))

    # LABELS
    for net in ("rf_tail", "en", "vss", "hold"):
        labels[net] = ("met2", lines[net])
    labels["vbp_load"] = ("met2", lines["vbp_load"])
    labels["vdd"] = ("met2", high["vdd"])
    for cell, _, _ in cells:
        labels.update({net: ("met4", box) for net, box in info[cell]["lo"].items()})
        labels.update({net: ("met4", box) for net, box in info[cell]["if"].items()})
        labels[f"tail_{cell}"] = ("met3", info[cell]["tail"])
    missing = [net for net in PORTS + PROBES if net not in labels]
    if missing:
        raise ValueError(f"no label for {missing}")
    for net in PORTS + PROBES:
        layer, box = labels[net]
        top.label(layer, net, *centre(box))
    return top


# NETLIST CHECK

def netlist_devices(path, top="qvco_core"):
    """name -> (model, nets, w, l, nf) for every device line of the top cell."""
    found, inside = {}, False
    for raw in Path(path).read_text().splitlines():
        words = raw.split("$")[0].split("*")[0].split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == top
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            index = next(n for n, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            size = dict(word.split("=") for word in words[index + 1:] if "=" in word)
            found[words[0][1:]] = (words[index].replace("sky130_fd_pr__", ""), tuple(words[1:index]),
                                   float(size["w"]), float(size["l"]), int(size.get("nf", 1)))
    return found


def check(path):
    drawn = {name: (d["model"], d["nets"], float(d["w"]), float(d["l"]), d["nf"]) for name, d in table().items()}
    wanted = netlist_devices(path)
    same = True
    for name in sorted(set(drawn) | set(wanted)):
        if drawn.get(name) != wanted.get(name):
            print(f"{name}: table {drawn.get(name)}, netlist {wanted.get(name)}")
            same = False
    return same


def main():
    parser = argparse.ArgumentParser(description="Draw the QVCO-mixer core.")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "qvco_core.gds"))
    parser.add_argument("--check", metavar="NETLIST", help="compare the device table with a netlist and stop")
    args = parser.parse_args()
    if args.check:
        same = check(args.check)
        print("the table matches" if same else "the table differs from", args.check)
        raise SystemExit(0 if same else 1)

    top = draw_core()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library()
    lib.add(top.cell, *top.cell.dependencies(True))
    lib.write_gds(out)
    x0, y0, x1, y1 = top.bbox()
    print(f"wrote {out}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
