# ===========================================================================
# pdcp.py : layout of sololock_pdcp, detector and pump
# ===========================================================================
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("pdcp.py: the klayout module is missing; run it under $PYTHON_EXE")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "sololock_pdcp.gds")
PNG = os.path.join(ROOT, "doc", "layout_pdcp.png")

# ---------------------------------------------------------------------------
# device sizes, W and L in um, as in cells/sololock_pd.spice and _cp.spice
# ---------------------------------------------------------------------------
SIZE = {
    # delay chain, the same for a and b
    "P1": (2.2, 0.15),      "N1": (1.5, 0.15),
    "P2": (1.76, 0.15),     "P5": (1.76, 0.15),
    "N2": (1.6, 0.15),      "N5": (1.6, 0.15),
    "P3": (1, 0.15),        "N3": (0.8, 0.15),
    "P4": (7.26, 0.15),     "N4": (3.3, 0.15),
    # cores: set pair and reset stack, the same for UP and DN
    "PS1": (4.0, 0.15),     "PS2": (4.0, 0.15),
    "NR1": (2.5, 0.15),     "NR2": (2.5, 0.15),
    # UP output stage
    "PIu": (2.56, 0.15),    "NIu": (1.92, 0.15),
    "PMu": (12.8, 0.15),    "NMu": (4, 0.15),
    "POu": (18, 0.15),      "NOu": (5, 0.15),
    "PTu": (8, 0.15),       "NTu": (2.4, 0.15),
    # DN output stage
    "PId": (2.56, 0.15),    "NId": (1.92, 0.15),
    "PMd": (12.8, 0.15),    "NMd": (4, 0.15),
    "POd": (18, 0.15),      "NOd": (6.5, 0.15),
    "PQd": (12, 0.15),      "NQd": (4, 0.15),
    "PTd": (8, 0.15),       "NTd": (1.5, 0.15),
    # pump: M4 and M5 are 8 devices each, one finger a device; M1 and M2
    # are drawn as two halves each
    "M1": (8.0, 1.0),       "M2": (8.0, 1.0),
    "M4": (12.0, 2.0),      "M5": (12.0, 2.0),
    "M6": (5.0, 0.15),      "M7": (5.0, 0.15),
    "M8": (1.0, 0.15),      "M9": (1.0, 0.15),
}
PUMP_UNITS = 8       # two-finger units on one drain, diode and source alternating
WMAX = 2.5           # finger width limit in the detector rows

# ---------------------------------------------------------------------------
# kit layers (sky130A GDS numbers) and the dimensions drawn, um
# ---------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met1.label": (68, 5), "met1.pin": (68, 16),
    "met2.label": (69, 5), "met2.pin": (69, 16),
}
SD = 0.70            # source/drain diffusion between gates
GC = 0.40            # gate contact centre beyond the diffusion
CUT = 0.17           # licon and mcon
DROP = 0.26          # met1 drop width
TRACK = 0.30         # met2 track width
TP = 0.46            # track pitch
M3W = 0.33           # met3 width
RAIL = 0.60          # supply rail width
RAIL_GAP = 0.30      # rail to the row's far side
IMP = 0.125          # implant enclosure of diffusion
EDGE = GC + 0.45     # diffusion edge to the first track

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sololock_pdcp")
LY = {k: layout.layer(*v) for k, v in LAYERS.items()}


def nm(v):
    return int(round(v * 200.0)) * 5


def snap(v):
    return nm(v) / 1000.0


def box(layer, x1, y1, x2, y2):
    top.shapes(LY[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)),
                                        nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, size):
    # centre on the 5 nm grid first, so that cuts keep their size
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def port(net, layer, x, y):
    top.shapes(LY[layer + ".label"]).insert(db.Text(net, nm(x), nm(y)))
    square(layer + ".pin", x, y, 0.14)


def cuts(layer, x, y1, y2, pitch, enclose):
    """A column of square cuts between y1 and y2."""
    lo, hi = min(y1, y2) + enclose, max(y1, y2) - enclose
    n = max(1, int((hi - lo - CUT) / pitch + 1e-9) + 1)
    start = snap((lo + hi) / 2 - (n - 1) * pitch / 2)
    for i in range(n):
        square(layer, x, start + i * pitch, CUT)


def via1(x, y):
    square("via", x, y, 0.15)


def via2(x, y):
    x, y = snap(x), snap(y)
    square("via2", x, y, 0.20)
    box("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    box("met3", x - M3W / 2, y - 0.185, x + M3W / 2, y + 0.185)


def rail_stack(x, y):
    via1(x, y)
    square("met2", x, y, 0.40)
    via2(x, y)


def tap_bar(x1, y1, x2, y2):
    """A p-tap bar of the guard ring: tap, li and met1, contacts along it."""
    box("tap", x1 + 0.095, y1 + 0.095, x2 - 0.095, y2 - 0.095)
    box("psdm", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    box("li", x1, y1, x2, y2)
    box("met1", x1, y1, x2, y2)
    horizontal = (x2 - x1) > (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1) - 2 * RAIL
    for layer, pitch in (("licon", 0.34), ("mcon", 0.36)):
        for i in range(int((length - 0.4) / pitch)):
            t = 0.285 + i * pitch + (0 if horizontal else RAIL)
            if horizontal:
                square(layer, x1 + t, (y1 + y2) / 2, CUT)
            else:
                square(layer, (x1 + x2) / 2, y1 + t, CUT)


def guard_ring(x1, y1, x2, y2, side):
    """Three tap bars; the shared vss rail closes the ring on its side."""
    tap_bar(x1, y1, x1 + RAIL, y2)
    tap_bar(x2 - RAIL, y1, x2, y2)
    if side > 0:
        tap_bar(x1, y2 - RAIL, x2, y2)
    else:
        tap_bar(x1, y1, x2, y1 + RAIL)


# ---------------------------------------------------------------------------
# rows of diffusion strips; regions and gates alternate, left to right
# ---------------------------------------------------------------------------
def new_row(kind, side, edge, rail):
    """side +1: the row lies above its channel, -1: below."""
    return {"kind": kind, "side": side, "edge": edge, "rail": rail, "wmax": 0.0,
            "extent": 0.0, "span": (1e9, -1e9), "drops": [], "ties": [],
            "pads": [], "pad_ties": []}


def strip_width(gates, l):
    return len(gates) * (l + SD) + SD


def strip(row, x0, regions, gates, wf, l):
    s, yd = row["side"], row["edge"]
    wf = snap(wf)
    pitch = l + SD
    width = strip_width(gates, l)
    box("diff", x0, yd, x0 + width, yd + s * wf)
    row["wmax"] = max(row["wmax"], wf)
    row["extent"] = max(row["extent"], wf + 0.13)
    row["span"] = (min(row["span"][0], x0), max(row["span"][1], x0 + width))
    for i, net in enumerate(regions):
        x = x0 + SD / 2 + i * pitch
        cuts("licon", x, yd + s * 0.08, yd + s * (wf - 0.08), 0.34, 0.0)
        box("li", x - 0.085, yd, x + 0.085, yd + s * wf)
        cuts("mcon", x, yd, yd + s * wf, 0.36, 0.06)
        box("met1", x - DROP / 2, yd, x + DROP / 2, yd + s * wf)
        if net == row["rail"]:
            row["ties"].append((x, yd + s * wf))
        else:
            row["drops"].append((x, net, yd + s * wf / 2))
    for i, net in enumerate(gates):
        x = x0 + SD + i * pitch + l / 2
        if net == row["rail"]:
            # tied off on the rail side: the pump's dummy fingers
            yc = yd + s * (wf + GC)
            box("poly", x - l / 2, yd - s * 0.13, x + l / 2, yc)
            row["pad_ties"].append((x, yc, l))
            row["extent"] = max(row["extent"], wf + GC + 0.165)
        else:
            yc = yd - s * GC
            box("poly", x - l / 2, yc, x + l / 2, yd + s * (wf + 0.13))
            row["pads"].append((x, yc, l))
            row["drops"].append((x, net, yc + s * 0.145))
    return width


def finish_row(row, rail=None, span=None):
    """Gate contacts, implant, and the rail with its taps (or a shared rail)."""
    s, yd = row["side"], row["edge"]
    x1, x2 = row["span"]
    for x, yc, l in row["pads"] + row["pad_ties"]:
        pad = max(l, 0.27)
        box("poly", x - pad / 2, yc - 0.165, x + pad / 2, yc + 0.165)
        square("licon", x, yc, CUT)
        square("li", x, yc, 0.33)
    for x, yc, l in row["pads"]:
        square("mcon", x, yc, CUT)
    for yc in {p[1] for p in row["pads"] + row["pad_ties"]}:
        box("npc", x1, yc - 0.185, x2, yc + 0.185)
    imp = "psdm" if row["kind"] == "p" else "nsdm"
    box(imp, x1 - IMP, yd - s * IMP, x2 + IMP, yd + s * (row["wmax"] + IMP))
    if rail is None:
        r1 = yd + s * (row["extent"] + RAIL_GAP)
        rail = r1 + s * RAIL / 2
        rx1, rx2 = (x1 - 0.5, x2 + 0.5) if span is None else span
        tapimp = "nsdm" if row["kind"] == "p" else "psdm"
        box("tap", rx1, rail - 0.205, rx2, rail + 0.205)
        box(tapimp, rx1 - IMP, rail - 0.33, rx2 + IMP, rail + 0.33)
        box("li", rx1, rail - RAIL / 2, rx2, rail + RAIL / 2)
        box("met1", rx1, rail - RAIL / 2, rx2, rail + RAIL / 2)
        for i in range(int((rx2 - rx1 - 0.4) / 0.34)):
            square("licon", rx1 + 0.285 + i * 0.34, rail, CUT)
        for i in range(int((rx2 - rx1 - 0.4) / 0.36)):
            square("mcon", rx1 + 0.285 + i * 0.36, rail, CUT)
        if row["kind"] == "p":
            box("nwell", rx1 - 0.18, yd - s * 0.18, rx2 + 0.18, rail + s * 0.385)
        row["rail_span"] = (rx1, rx2)
    for x, y in row["ties"]:
        box("li", x - 0.085, y, x + 0.085, rail)
        box("met1", x - DROP / 2, y, x + DROP / 2, rail)
    for x, yc, l in row["pad_ties"]:
        box("li", x - 0.085, yc, x + 0.085, rail)
    row["rail_y"] = rail


# ---------------------------------------------------------------------------
# channel: one met2 track a net, met1 drops straight from both rows
# ---------------------------------------------------------------------------
def channel(rows, order, top_y, links):
    """order lists the tracks top to bottom; mirror nets may share one."""
    ys = {}
    for i, names in enumerate(order):
        for net in names.split():
            ys[net] = top_y - i * TP
    drops = [(x, net, y0, r["side"]) for r in rows for x, net, y0 in r["drops"]]
    for xu, nu, _, su in drops:
        for xl, nl, _, sl in drops:
            if su > 0 > sl and nu != nl and abs(xu - xl) < DROP + 0.14 \
                    and ys[nu] - ys[nl] < TP - 1e-6:
                raise SystemExit("pdcp.py: drops of %s and %s cross at x = %.3f"
                                 % (nu, nl, xu))
    spans = {}
    for x, net, y0, s in drops:
        y = ys[net]
        box("met1", x - DROP / 2, y0, x + DROP / 2, y - s * 0.16)
        via1(x, y)
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    for x, net in links:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    return ys, spans


def tracks(ys, spans, pairs):
    """Draw the tracks; each matched pair gets the union of its spans."""
    for a, b in pairs:
        lo = min(spans[a][0], spans[b][0])
        hi = max(spans[a][1], spans[b][1])
        spans[a] = spans[b] = (lo, hi)
    for net, (lo, hi) in spans.items():
        for other, (lo2, hi2) in spans.items():
            if other != net and ys[other] == ys[net] and lo2 < hi + 0.54 and lo < hi2 + 0.54:
                raise SystemExit("pdcp.py: tracks %s and %s overlap" % (net, other))
        y = ys[net]
        box("met2", lo - 0.20, y - TRACK / 2, hi + 0.20, y + TRACK / 2)


def link(x, y1, y2):
    via2(x, y1)
    via2(x, y2)
    box("met3", x - M3W / 2, min(y1, y2) - 0.185, x + M3W / 2, max(y1, y2) + 0.185)


# ---------------------------------------------------------------------------
# strips from the size table
# ---------------------------------------------------------------------------
def device(name, d, g, s, wmax=WMAX):
    """A plain device folded to the row height: regions S D S D ..."""
    w, l = SIZE[name]
    nf = max(1, math.ceil(w / wmax - 1e-9))
    regions = [s if i % 2 == 0 else d for i in range(nf + 1)]
    return (regions, [g] * nf, w / nf, l)


def folded_pair(rail, node, g_rail, g_node, mid, n_rail, n_node):
    """Series pair, each folded in two, as a palindrome about node."""
    assert SIZE[n_rail] == SIZE[n_node], "a folded pair needs equal devices"
    w, l = SIZE[n_rail]
    return ([rail, mid, node, mid, rail], [g_rail, g_node, g_node, g_rail], w / 2, l)


def nand(out, g1, g2, mid):
    """Stage 2: parallel pfets on one drain, series nfets."""
    assert SIZE["P2"] == SIZE["P5"] and SIZE["N2"] == SIZE["N5"]
    wp, lp = SIZE["P2"]
    wn, ln = SIZE["N2"]
    return (["vdd", out, "vdd"], [g1, g2], wp, lp), ([out, mid, "vss"], [g1, g2], wn, ln)


def mirrored(st):
    regions, gates, wf, l = st
    return (regions[::-1], gates[::-1], wf, l)


def inverter(p, n, out, inp):
    return (device(p, out, inp, "vdd"), device(n, out, inp, "vss"))


def chain_and_core(x, xb, x2, xn, x3, xd, xs, xr, node):
    """One half from its input to its dynamic node; ad is on top in both stacks."""
    return [
        inverter("P1", "N1", xb, x),
        nand(x2, xb, "run", xn),
        inverter("P3", "N3", x3, x2),
        inverter("P4", "N4", xd, x3),
        (folded_pair("vdd", node, xd, xb, xs, "PS1", "PS2"),
         folded_pair("vss", node, "bd", "ad", xr, "NR2", "NR1")),
    ]


# ---------------------------------------------------------------------------
# detector: slots from the outer edge to the axis; the DN half is the
# mirror image, and UP leaves an empty slot for DN's extra inverter
# ---------------------------------------------------------------------------
UP = chain_and_core("a", "ab", "a2", "an", "a3", "ad", "su", "ru", "xu") + [
    inverter("PIu", "NIu", "yu", "xu"),
    inverter("PMu", "NMu", "zu", "yu"),
    None,
    inverter("POu", "NOu", "upb", "zu"),
    (device("PTu", "up", "vss", "zu"), device("NTu", "up", "vdd", "zu")),
]
DN = chain_and_core("b", "bb", "b2", "bn", "b3", "bd", "sd", "rd", "xd") + [
    inverter("PId", "NId", "yd", "xd"),
    inverter("PMd", "NMd", "zd", "yd"),
    inverter("POd", "NOd", "wd", "zd"),
    inverter("PQd", "NQd", "dn", "wd"),
    inverter("PTd", "NTd", "dnb", "zd"),
]
DET_TRACKS = [
    "a b su sd", "ab bb vss", "a2 b2 xu xd zd", "a3 b3 yu yd up dnb", "zu wd",
    "upb dn", "run", "ad an bn", "bd", "vdd", "ru rd",
]
SLOT_GAP = 0.40
AXIS_GAP = 1.20
# met3 columns about the axis: switch-gate pairs, and the pass gates' ties
PAIR_X = {"upb": -2.25, "up": -1.62, "dn": 1.62, "dnb": 2.25}
VSS_X = (0.0,)
VDD_X = (-0.70, 0.70)


def slot_width(pair):
    return 0.0 if pair is None else max(strip_width(st[1], st[3]) for st in pair)


def detector(prow, nrow):
    edge = AXIS_GAP / 2
    for k in range(len(UP) - 1, -1, -1):
        w = max(slot_width(UP[k]), slot_width(DN[k]))
        assert all(st[2] <= WMAX + 1e-9 for pair in (UP[k], DN[k]) if pair
                   for st in pair), "a detector strip is taller than its row"
        if UP[k] is not None:
            for row, st in zip((prow, nrow), UP[k]):
                strip(row, -edge - w, *st)
        for row, st in zip((prow, nrow), DN[k]):
            strip(row, edge + w - strip_width(st[1], st[3]), *mirrored(st))
        edge += w + SLOT_GAP


# ---------------------------------------------------------------------------
# pump: switches on the axis, pfet mirror to the left, nfet mirror right
# ---------------------------------------------------------------------------
PUMP_TRACKS = ["dnb", "dn", "upb", "up", "nsnk", "out vdum", "pg", "psrc nbias"]


def pump(nrow, prow):
    assert SIZE["M6"] == SIZE["M7"] and SIZE["M8"] == SIZE["M9"]
    # main and dummy switch share their source, out and vdum either side
    sw_p = (["out", "psrc", "vdum"], ["upb", "up"]) + SIZE["M6"]
    sw_n = (["out", "nsnk", "vdum"], ["dn", "dnb"]) + SIZE["M8"]
    strip(prow, -strip_width(sw_p[1], sw_p[3]) / 2, *sw_p)
    strip(nrow, -strip_width(sw_n[1], sw_n[3]) / 2, *sw_n)
    left = -strip_width(sw_p[1], sw_p[3]) / 2 - 1.0
    right = strip_width(sw_n[1], sw_n[3]) / 2 + 1.0
    # pfet diode (drain pg) and source (drain psrc): finger pairs share a
    # drain, ABAB, with a shorted dummy finger at each end
    assert SIZE["M4"] == SIZE["M5"] and PUMP_UNITS % 2 == 0
    regions, gates = ["vdd", "vdd"], ["vdd"]
    for unit in range(PUMP_UNITS):
        regions += ["pg" if unit % 2 == 0 else "psrc", "vdd"]
        gates += ["pg", "pg"]
    regions += ["vdd"]
    gates += ["vdd"]
    w, l = SIZE["M4"]
    strip(prow, left - strip_width(gates, l), regions, gates, w, l)
    # nfet sink (nsnk) and mirror leg (pg), each in two halves, ABBA
    assert SIZE["M1"] == SIZE["M2"]
    w, l = SIZE["M1"]
    strip(nrow, right, ["nsnk", "vss", "pg", "vss", "nsnk"], ["nbias"] * 4, w / 2, l)


# ---------------------------------------------------------------------------
# placement, bottom to top: pump p row, pump channel, pump n row, shared
# vss rail, detector n row, detector channel, detector p row
# ---------------------------------------------------------------------------
def build():
    pump_hi = 2 * EDGE + (len(PUMP_TRACKS) - 1) * TP
    nrow_p = new_row("n", +1, pump_hi, "vss")
    prow_p = new_row("p", -1, 0.0, "vdd")
    pump(nrow_p, prow_p)

    rail_top = pump_hi + nrow_p["extent"] + RAIL_GAP + RAIL
    n_wmax = max(pair[1][2] for pair in UP + DN if pair)
    det_lo = rail_top + RAIL_GAP + n_wmax + 0.13
    det_hi = det_lo + 2 * EDGE + (len(DET_TRACKS) - 1) * TP
    prow_d = new_row("p", +1, det_hi, "vdd")
    nrow_d = new_row("n", -1, det_lo, "vss")
    detector(prow_d, nrow_d)

    finish_row(prow_p)
    finish_row(prow_d)
    # p-tap guard rings around each block, closed by the shared vss rail
    gap = 0.18 + 0.50
    dx1, dx2 = prow_d["rail_span"][0] - gap - RAIL, prow_d["rail_span"][1] + gap + RAIL
    px1 = prow_p["rail_span"][0] - gap - RAIL
    px2 = max(prow_p["rail_span"][1] + gap, nrow_p["span"][1] + 0.5) + RAIL
    finish_row(nrow_p, span=(min(dx1, px1), max(dx2, px2)))
    finish_row(nrow_d, rail=nrow_p["rail_y"])
    rail = nrow_p["rail_y"]
    guard_ring(dx1, rail - RAIL / 2, dx2, prow_d["rail_y"] + 0.385 + gap + RAIL, +1)
    guard_ring(px1, prow_p["rail_y"] - 0.385 - gap - RAIL, px2, rail + RAIL / 2, -1)

    # channels; the four switch gates reach the pump as pairs on met3
    pairs = [("up", "upb"), ("dn", "dnb")]
    links = [(x, n) for n, x in PAIR_X.items()]
    ties = [(x, "vss") for x in VSS_X] + [(x, "vdd") for x in VDD_X]
    d_ys, d_spans = channel([prow_d, nrow_d], DET_TRACKS, det_hi - EDGE, links + ties)
    tracks(d_ys, d_spans, pairs)
    p_ys, p_spans = channel([nrow_p, prow_p], PUMP_TRACKS, pump_hi - EDGE, links)
    tracks(p_ys, p_spans, pairs)
    y_hi = max(d_ys[n] for n in PAIR_X)
    y_lo = min(p_ys[n] for n in PAIR_X)
    for net, x in PAIR_X.items():
        via2(x, d_ys[net])
        via2(x, p_ys[net])
        box("met3", x - M3W / 2, y_lo - 0.185, x + M3W / 2, y_hi + 0.185)

    # pass-gate gates to their rails
    for x in VSS_X:
        rail_stack(x, nrow_p["rail_y"])
        link(x, d_ys["vss"], nrow_p["rail_y"])
    for x in VDD_X:
        rail_stack(x, prow_d["rail_y"])
        link(x, d_ys["vdd"], prow_d["rail_y"])

    # the two vdd rails joined at the detector's outer end
    x = max(prow_d["rail_span"][0], prow_p["rail_span"][0]) + 0.4
    for y in (prow_d["rail_y"], prow_p["rail_y"]):
        rail_stack(x, y)
    link(x, prow_p["rail_y"], prow_d["rail_y"])

    # ports
    for net in ("a", "b", "run"):
        lo, hi = d_spans[net]
        port(net, "met2", lo if net != "b" else hi, d_ys[net])
    port("nbias", "met2", p_spans["nbias"][1], p_ys["nbias"])
    port("out", "met2", p_spans["out"][0], p_ys["out"])
    port("vdum", "met2", p_spans["vdum"][0], p_ys["vdum"])
    port("vdd", "met1", prow_d["rail_span"][0] + 0.2, prow_d["rail_y"])
    port("vss", "met1", nrow_p["rail_span"][0] + 0.2, nrow_p["rail_y"])


def picture(path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(GDS)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                       "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1200, 560)


if __name__ == "__main__":
    build()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    picture(PNG)
    bbox = top.dbbox()
    print("pdcp.py: wrote %s and %s, %.2f x %.2f um"
          % (GDS, PNG, bbox.width(), bbox.height()))
