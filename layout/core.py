#!/usr/bin/env python3
"""kudtick_core layout: two comparators (kudtick_comp) and the integrator (kudtick_integ).

Writes build/gds/kudtick_core.gds. Run from the project root:
    $PYTHON_EXE layout/core.py        (or: make gds)
The kit's Magic device generators draw every transistor and MIM capacitor (one Magic run,
build/gds/core_devices.gds); this script places them by hand in rows and draws the wires with
the klayout module. Devices with shared diffusion carry several schematic transistors; the
tables below give each strip's and each gate's net, and the schematic device it belongs to.

Wiring, all straight: transistor rows alternate pfet (gates up, diffusion strips down) and nfet
(gates down, strips up). Between two rows lies a channel of horizontal metal2 tracks; each strip,
gate and guard ring drops a metal1 stub to its net's track (via1). Tracks of nets that do not
overlap share a line; a stub from above always ends above another net's stub from below. A net in
more than one channel gets one vertical metal3 line (via2 at each track). MIM plates reach the
bottom channel in metal3 (the top plate through metal4 and via3).
Two blocks are drawn first as cells of their own, with the same rows and channels: the switch
network (core_switches) and one comparator (core_comp), placed twice, A in mirror image, so both
comparators are wired alike and their input pairs meet on vt. The top cell holds the OTA rows,
the blocks and the capacitors, and labels every port on its metal2 track.
"""
import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OUT = os.path.join(ROOT, "build", "gds", "kudtick_core.gds")
DEVGDS = os.path.join(ROOT, "build", "gds", "core_devices.gds")
TOP = "kudtick_core"

# ---- layers (GDS layer, datatype)
L = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li": (67, 20),
     "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
     "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "m2pin": (69, 16), "m2txt": (69, 5)}

# ---- wiring rules used here (um): widths and pitches with margin over the kit's minima
GRID = 0.005
TRK_W = 0.30      # metal2 track: via1 (0.15) and via2 (0.20) land inside with their enclosures
TRK_P = 0.50      # track pitch
V1_M1 = (0.26, 0.32)   # metal1 landing around a via1 (x, y)
SP_W = 0.40       # metal3 vertical line
SP_P = 0.80       # metal3 pitch
ROW_GAP_P = 1.40  # between pfet guard rings (n-well spacing 1.27)
ROW_GAP_N = 0.60  # between nfet guard rings
CH_MARGIN = 0.60  # channel edge to its first and last track centre


def snap(v):
    return round(round(v / GRID) * GRID, 3)


# ---- the devices: (key, type, W per finger, L, nf, gate side)
# strips: nf+1 nets left to right; gates: nf nets; dummies: the end fingers are shorted dummies
# (gate joined to the outer strip, all on the ring's net); links: (finger, strip) gate-drain joins
class Dev:
    def __init__(self, name, typ, w, l, nf, strips, gates, ring, dummies=False, links=(), note=""):
        assert len(strips) == nf + 1 and len(gates) == nf, name
        self.name, self.typ, self.w, self.l, self.nf = name, typ, w, l, nf
        self.strips, self.gates, self.ring = list(strips), list(gates), ring
        self.dummies, self.links, self.note = dummies, list(links), note
        self.gside = "top" if typ == "p" else "bot"   # pfets: gates up; nfets: gates down

    def key(self):
        return (self.typ, self.w, self.l, self.nf, self.gside)


def comp_devices(p, inp, vt, out):
    """One kudtick_comp. p: prefix of its inner nets; inp, vt, out: the nets on its in, vt, out."""
    tail, d1, n1, n2, runb = p + "tail", p + "d1", p + "n1", p + "n2", p + "runb"
    # input pair Xp1 (in, d1) / Xp2 (vt, n1): W = 3.3 as four fingers each (0.825 drawn on the
    # 5 nm grid as 0.83), A B B A by two-finger units with the tail outside, a shorted dummy at
    # each end; own n-well on the tail with its guard ring
    wp = 3.3 / 4
    T = tail
    pair = Dev(p + "pair", "p", wp, 0.15, 10,
               [T, T, d1, T, n1, T, n1, T, d1, T, T],
               [T, inp, inp, vt, vt, vt, vt, inp, inp, T], ring=T, dummies=True,
               note="Xp1 fingers 1,2,7,8; Xp2 fingers 3-6")
    prow = [
        pair,
        Dev(p + "ptl", "p", 4, 2, 2, [tail, "vdd", n2], ["vbp", "vbp"], "vdd", note="Xtail | Xpl"),
        Dev(p + "pk2", "p", 0.42, 0.15, 1, [n2, "vdd"], ["run"], "vdd", note="Xk2"),
        Dev(p + "prb", "p", 0.84, 0.15, 1, [runb, "vdd"], ["run"], "vdd", note="Xrbp"),
        Dev(p + "pip", "p", 0.42, 0.25, 1, ["vdd", out], [n2], "vdd", note="Xip"),
    ]
    nrow = [
        Dev(p + "nm", "n", 0.84, 0.5, 2, [d1, "vss", n1], [d1, d1], "vss", links=[(0, 0)],
            note="Xm1 | Xm2, gates on d1"),
        Dev(p + "nrb", "n", 0.42, 0.15, 2, [n1, "vss", runb], [runb, "run"], "vss", note="Xk1 | Xrbn"),
        Dev(p + "nn2", "n", 1.4, 0.35, 1, [n2, "vss"], [n1], "vss", note="Xn2"),
        Dev(p + "nin", "n", 0.42, 0.15, 1, ["vss", out], [n2], "vss", note="Xin"),
    ]
    return prow, nrow


# ---- integrator rows
OTA_P = [
    Dev("tl", "p", 4, 2, 3, ["tl", "vdd", "tl", "vdd"], ["vbp"] * 3, "vdd", note="Xtl m=3"),
    # input pair W=20: four fingers of 5 each, A B B A by units, tail outside, end dummies
    Dev("pair", "p", 20 / 4, 0.5, 10,
        ["tl", "tl", "fa", "tl", "fb", "tl", "fb", "tl", "fa", "tl", "tl"],
        ["tl", "gpa", "gpa", "gpb", "gpb", "gpb", "gpb", "gpa", "gpa", "tl"], "tl", dummies=True,
        note="Xpa fingers 1,2,7,8; Xpb fingers 3-6"),
    Dev("qa", "p", 4, 1, 1, ["da", "ta"], ["vbpc"], "vdd", note="Xqa"),
    # PMOS mirror W=4 L=4: four fingers of 1 each, A B B A by units, vdd outside, end dummies
    Dev("mir", "p", 1, 4, 10,
        ["vdd", "vdd", "ta", "vdd", "tb", "vdd", "tb", "vdd", "ta", "vdd", "vdd"],
        ["vdd", "da", "da", "da", "da", "da", "da", "da", "da", "vdd"], "vdd", dummies=True,
        note="Xta fingers 1,2,7,8; Xtb fingers 3-6"),
    Dev("qb", "p", 4, 1, 1, ["tb", "o1"], ["vbpc"], "vdd", note="Xqb"),
]
OTA_N = [
    Dev("gch", "n", 1, 0.15, 4, ["vcm", "gpa", "x", "gpb", "vcm"], ["ch", "chb", "ch", "chb"], "vss",
        note="Xg1 Xg2 Xg3 Xg4"),
    Dev("dch", "n", 2, 0.15, 4, ["csa", "fa", "csb", "fb", "csa"], ["ch", "chb", "ch", "chb"], "vss",
        note="Xd1 Xd2 Xd3 Xd4"),
    # folding sinks W=2 L=2 m=2 each: four fingers of 1 each, A B B A by units, vss outside
    Dev("snk", "n", 1, 2, 10,
        ["vss", "vss", "fa", "vss", "fb", "vss", "fb", "vss", "fa", "vss", "vss"],
        ["vss", "vbn", "vbn", "vbn", "vbn", "vbn", "vbn", "vbn", "vbn", "vss"], "vss", dummies=True,
        note="Xsa fingers 1,2,7,8; Xsb fingers 3-6"),
    Dev("ca", "n", 2, 1, 1, ["csa", "da"], ["vbnc"], "vss", note="Xca"),
    Dev("cb", "n", 2, 1, 1, ["o1", "csb"], ["vbnc"], "vss", note="Xcb"),
    Dev("sfs", "n", 2, 2, 1, ["vss", "vt"], ["vbn"], "vss", note="Xsfs"),
    Dev("sf", "n", 4, 0.5, 1, ["vt", "vdd"], ["o1"], "vss", note="Xsf"),
]
SW_P = [
    Dev("ipp", "p", 1.26, 0.25, 1, ["p1b", "vdd"], ["p1"], "vdd", note="Xi1p"),
    Dev("ipa", "p", 0.84, 0.15, 1, ["vdd", "sab"], ["sa"], "vdd", note="Xi2p"),
    Dev("ipb", "p", 0.84, 0.15, 2, ["sbb", "vdd", "runb"], ["sb", "run"], "vdd", note="Xi3p | Xi4p"),
    Dev("lpa", "p", 1, 0.15, 2, ["vr", "lp", "vb"], ["p1b", "sbb"], "vdd", note="Xl1p | Xl3p"),
    Dev("lpb", "p", 1, 0.15, 1, ["va", "lp"], ["sab"], "vdd", note="Xl2p"),
    Dev("rpb", "p", 0.5, 0.15, 1, ["vcm", "rp"], ["p1b"], "vdd", note="Xr1p"),
    Dev("rpa", "p", 0.5, 0.15, 3, ["vt", "x", "rp", "x"], ["run", "sab", "sbb"], "vdd",
        note="Xpsp | Xr2p | Xr3p"),
]
SW_N = [
    Dev("ina", "n", 0.42, 0.15, 2, ["p1b", "vss", "sab"], ["p1", "sa"], "vss", note="Xi1n | Xi2n"),
    Dev("inb", "n", 0.42, 0.15, 2, ["sbb", "vss", "runb"], ["sb", "run"], "vss", note="Xi3n | Xi4n"),
    Dev("lna", "n", 1, 0.15, 2, ["vr", "lp", "vb"], ["p1", "sb"], "vss", note="Xl1n | Xl3n"),
    Dev("lnb", "n", 1, 0.15, 1, ["va", "lp"], ["sa"], "vss", note="Xl2n"),
    Dev("rnb", "n", 0.5, 0.15, 1, ["vcm", "rp"], ["p1"], "vss", note="Xr1n"),
    Dev("rna", "n", 0.5, 0.15, 3, ["vt", "x", "rp", "x"], ["runb", "sa", "sb"], "vss",
        note="Xpsn | Xr2n | Xr3n"),
]
# one comparator, drawn once as its own cell (nets in, vt, out as in kudtick_comp)
COMP_P, COMP_N = comp_devices("", "in", "vt", "out")

# ---- MIM capacitors (name, W, L, top plate net, bottom plate net), left to right
CAPS = [("Cs", 7, 7, "rp", "lp"), ("Ci", 14, 14, "x", "o1"), ("Cx", 10, 10, "x", "vss"),
        ("Cv", 5, 5, "vt", "vss"), ("Cc", 10, 10, "o1", "vss"), ("Ccm", 22, 22, "vcm", "vss")]
CAP_GAP = 1.2

# where a net's metal3 line stands: by default at the middle of its pins; va's at the switches,
# so that its metal2 in the channel between the switch rows does not run beside vt's
SPINE_AT = {"va": min}
# nets whose metal2 tracks never run side by side in a channel: the ramps and the levels they are
# compared or sampled against (vt, vr, vcm); the integrator's summing node x, and the sampling
# capacitor's right plate rp, and the ramps and clocks (their edges would put charge on them: with
# rp beside the clock tracks, p1-rp was 0.25 fF and the oscillator ran 0.3 % slower, design notes)
APART = {frozenset(p) for p in [(a, b) for a in ("vt", "vr", "vcm") for b in ("va", "vb")] +
         [(a, n) for a in ("x", "rp") for n in "va vb sa sb p1 run ch chb p1b sab sbb runb".split()]}

PORTS = "vdd vss vbp vbn vbpc vbnc vr vcm va vb sa sb p1 ch chb run ca cb".split()
LABELS = ["vt"]   # inner nets labelled (text only) for the benches' probes

# ---------------------------------------------------------------- device generation (Magic)
def gen_tcl(keys):
    lines = ["drc off", "snap internal"]
    for i, k in enumerate(keys):
        if k[0] == "cap":
            _, w, l = k
            lines.append(f"set c{i} [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 "
                         f"w {w} l {l}]")
        else:
            typ, w, l, nf, gside = k
            dev = "sky130_fd_pr__pfet_01v8" if typ == "p" else "sky130_fd_pr__nfet_01v8"
            topc, botc = (1, 0) if gside == "top" else (0, 1)
            extra = ""
            if nf > 1 and l < 0.26:
                # all gate contacts on one side: the kit interleaves them below L = 0.26 um;
                # a 0.33 um effective finger pitch leaves room for a contact on each finger
                extra = " min_allc 0 min_effl 0.33"
            lines.append(f"set c{i} [magic::gencell_makecell sky130::{dev} w {w:.3f} l {l} nf {nf} "
                         f"guard 1 topc {topc} botc {botc} viagl 100 viagr 0{extra}]")
        lines.append(f'puts "DEVCELL {i} $c{i}"')
    lines.append("load core_devices")
    for i in range(len(keys)):
        lines.append(f"box {i * 60}um 0 {i * 60}um 0")
        lines.append(f"getcell $c{i} child 0 0")
    lines.append(f"gds write {DEVGDS}")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def make_devices(keys):
    os.makedirs(os.path.dirname(DEVGDS), exist_ok=True)
    tcl = os.path.join(os.path.dirname(DEVGDS), "core_devices.tcl")
    with open(tcl, "w") as f:
        f.write(gen_tcl(keys))
    rc = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, tcl],
                       capture_output=True, text=True, cwd=os.path.dirname(DEVGDS))
    names = {}
    for line in r.stdout.splitlines():
        if line.startswith("DEVCELL "):
            _, i, n = line.split()
            names[keys[int(i)]] = n
    if len(names) != len(keys) or not os.path.exists(DEVGDS):
        sys.stderr.write(r.stdout[-3000:] + r.stderr[-3000:])
        sys.exit("device generation failed")
    return names


# ---------------------------------------------------------------- geometry helpers
ly = db.Layout()
ly.dbu = 0.001
LI = {k: ly.layer(*v) for k, v in L.items()}
shapes_log = []   # (cell, layer, box, net) of every wire shape drawn here, for the own check


def box(x0, y0, x1, y1):
    return db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def paint(top, layer, b, net):
    top.shapes(LI[layer]).insert(b)
    if layer in ("m1", "m2", "m3", "m4"):
        shapes_log.append((top.name, layer, b, net))


def via1(top, x, y, net):
    paint(top, "via1", box(x - 0.075, y - 0.075, x + 0.075, y + 0.075), net)
    paint(top, "m1", box(x - V1_M1[0] / 2, y - V1_M1[1] / 2, x + V1_M1[0] / 2, y + V1_M1[1] / 2), net)
    paint(top, "m2", box(x - 0.16, y - TRK_W / 2, x + 0.16, y + TRK_W / 2), net)


def via2(top, x, y, net):
    paint(top, "via2", box(x - 0.1, y - 0.1, x + 0.1, y + 0.1), net)
    paint(top, "m2", box(x - 0.2, y - TRK_W / 2, x + 0.2, y + TRK_W / 2), net)
    paint(top, "m3", box(x - SP_W / 2, y - SP_W / 2, x + SP_W / 2, y + SP_W / 2), net)


def via3(top, x, y, net):
    paint(top, "via3", box(x - 0.1, y - 0.1, x + 0.1, y + 0.1), net)
    paint(top, "m3", box(x - 0.2, y - 0.2, x + 0.2, y + 0.2), net)
    paint(top, "m4", box(x - 0.2, y - 0.2, x + 0.2, y + 0.2), net)


# ---------------------------------------------------------------- pins of a generated cell
def cell_pins(cell):
    def boxes(layer):
        return [s.dbox for s in cell.shapes(LI[layer]).each() if s.is_box()]
    diff, poly, tap, m1 = boxes("diff"), boxes("poly"), boxes("tap"), boxes("m1")
    strips = sorted([b for b in m1 if any(b.overlaps(d) for d in diff)], key=lambda b: b.left)
    pads = sorted([b for b in m1 if not any(b.overlaps(d) for d in diff)
                   and any(b.overlaps(p) for p in poly)], key=lambda b: b.left)
    ringm1 = sorted([b for b in m1 if any(b.overlaps(t) for t in tap)], key=lambda b: b.left)
    ring = db.DBox()
    for t in tap:
        ring += t
    return {"strips": strips, "pads": pads, "ringm1": ringm1, "ring": ring, "bbox": cell.dbbox()}




# ---------------------------------------------------------------- rows, channels and blocks
class Block:
    """A built cell placed as one item of a row; mirror: placed in mirror image (x -> -x)."""
    typ = "b"

    def __init__(self, built, netmap=None, mirror=False):
        self.built, self.netmap, self.mirror = built, netmap or {}, mirror
        self.name = built.cell.name

    def bbox(self):
        b = self.built.bbox
        return db.DBox(-b.right, b.bottom, -b.left, b.top) if self.mirror else b


class Built:
    def __init__(self, cell, bbox, pins, m3x):
        self.cell, self.bbox, self.pins, self.m3x = cell, bbox, pins, m3x


def build(name, rows, pins, names, caps=(), exports=None, labels=False):
    """Draws one cell: rows of devices and blocks, the channels between them, the capacitors
    below. exports: net -> "top" or "bot", the nets handed to the level above at that edge.
    Returns its Built: pins (side, x, y at the edge, width, net) for the level above."""
    exports = exports or {}
    top = ly.create_cell(name)

    def item_bbox(it):
        return it.bbox() if isinstance(it, Block) else pins[it.key()]["bbox"]

    def dev_pins(d, ox, oy):
        """(side, x, y_edge, width, net) of every stub of item d placed at (ox, oy)."""
        if isinstance(d, Block):
            sg = -1 if d.mirror else 1
            return [(sd, ox + sg * x, oy + y, w, d.netmap.get(n, n)) for sd, x, y, w, n in d.built.pins]
        p = pins[d.key()]
        out = []
        sd_side = "bot" if d.gside == "top" else "top"
        for b, net in zip(p["strips"], d.strips):
            y = b.bottom if sd_side == "bot" else b.top
            out.append((sd_side, ox + b.center().x, oy + y, b.width(), net))
        # gates: runs of equal nets on adjacent fingers are joined by a bar; one stub per run
        fingers = list(range(d.nf))
        if d.dummies:
            fingers = fingers[1:-1]
        linked = {f for f, _ in d.links}
        runs = []
        for f in fingers:
            if runs and d.gates[runs[-1][-1]] == d.gates[f] and runs[-1][-1] == f - 1:
                runs[-1].append(f)
            else:
                runs.append([f])
        for r in runs:
            if any(f in linked for f in r):
                continue        # reached through its drain strip
            mid = r[len(r) // 2]
            b = p["pads"][mid]
            y = b.top if d.gside == "top" else b.bottom
            out.append((d.gside, ox + b.center().x, oy + y, min(b.width(), 0.26), d.gates[mid]))
        rb = p["ringm1"][0]
        y = rb.bottom if sd_side == "bot" else rb.top
        out.append((sd_side, ox + rb.center().x, oy + y, rb.width(), d.ring))
        return out

    def dev_local(d, ox, oy):
        """Bars joining gate pads of a run, dummy and diode links: metal1 inside the device."""
        if isinstance(d, Block):
            return
        p = pins[d.key()]
        fingers = list(range(d.nf))
        inner = fingers[1:-1] if d.dummies else fingers
        for a, b in zip(inner, inner[1:]):
            if d.gates[a] == d.gates[b]:
                pa, pb = p["pads"][a], p["pads"][b]
                paint(top, "m1", box(ox + pa.left, oy + pa.bottom, ox + pb.right, oy + pb.top), d.gates[a])
        links = list(d.links)
        if d.dummies:
            links += [(0, 0), (d.nf - 1, d.nf)]
        for f, s_ in links:
            pa, sb = p["pads"][f], p["strips"][s_]
            net = d.strips[s_]
            if d.gside == "top":
                paint(top, "m1", box(ox + sb.left, oy + sb.top - 0.01, ox + sb.right, oy + pa.top), net)
            else:
                paint(top, "m1", box(ox + sb.left, oy + pa.bottom, ox + sb.right, oy + sb.bottom + 0.01), net)
            paint(top, "m1", box(ox + min(sb.left, pa.left), oy + pa.bottom,
                                 ox + max(sb.right, pa.right), oy + pa.top), net)

    # ---- x placement of each row, left to right
    row_geo = []
    for typ, row in rows:
        x, items, prev = 0.0, [], None
        for d in row:
            bb = item_bbox(d)
            gap = 0 if prev is None else (ROW_GAP_N if d.typ == "n" and prev == "n" else ROW_GAP_P)
            ox = snap(x + gap - bb.left)
            items.append((d, ox))
            x = ox + bb.right
            prev = d.typ
        ymin = min(item_bbox(d).bottom for d, _ in items)
        ymax = max(item_bbox(d).top for d, _ in items)
        row_geo.append((items, ymin, ymax))
    nch = len(rows) + 1

    # ---- capacitors: x placement now, y once the channels are sized
    cap_geo = []
    x = 0.0
    for cname, w, l, tnet, bnet in caps:
        c = ly.cell(names[("cap", w, l)])
        bb = c.dbbox()
        ox = snap(x - bb.left)
        capm = [s_.dbox for s_ in c.shapes(LI["capm"]).each()][0].moved(db.DVector(ox, 0))
        m4s = sorted([s_.dbox.moved(db.DVector(ox, 0)) for s_ in c.shapes(LI["m4"]).each()],
                     key=lambda b_: b_.left)
        m3 = [s_.dbox.moved(db.DVector(ox, 0)) for s_ in c.shapes(LI["m3"]).each()][0]
        cap_geo.append((c, ox, bb, capm, m4s[0], m3, tnet, bnet))
        x = ox + bb.right + CAP_GAP
    # cap stubs: top plate at 1 um in from the plate's left edge, bottom plate at the right
    cap_x = []
    for c, ox, bb, capm, plate, m3, tnet, bnet in cap_geo:
        cap_x.append((snap(plate.left + 1.0), tnet))
        cap_x.append((snap(m3.right - 0.4), bnet))

    # ---- stubs entering each channel: (x, net, from) with from "above" or "below"
    chan_stubs = [[] for _ in range(nch)]
    for ri, (items, ymin, ymax) in enumerate(row_geo):
        for d, ox in items:
            for side, x, y, w, net in dev_pins(d, ox, 0):
                if side == "top":
                    chan_stubs[ri].append((snap(x), net, "below"))
                else:
                    chan_stubs[ri + 1].append((snap(x), net, "above"))
    for x, net in cap_x:
        chan_stubs[nch - 1].append((x, net, "below"))
    # exported nets leave at the top edge (from channel 0) or the bottom edge (last channel),
    # at the middle of their pins there; apart from each other
    exp_x = {}
    taken = []
    for net, side in sorted(exports.items()):
        ch = 0 if side == "top" else nch - 1
        xs = sorted(x for x, n, _ in chan_stubs[ch] if n == net) or \
            sorted(x for st in chan_stubs for x, n, _ in st if n == net)
        x0 = xs[len(xs) // 2]
        for k in range(200):
            xc = snap(x0 + (k // 2 + k % 2) * 0.6 * (1 if k % 2 else -1))
            others = [x for x, n, _ in chan_stubs[ch] if n != net]
            if all(abs(xc - t) >= 0.6 for t in taken) and all(abs(xc - o) >= 0.45 for o in others):
                break
        taken.append(xc)
        exp_x[net] = (xc, ch)
        chan_stubs[ch].append((xc, net, "above" if side == "top" else "below"))
    chan_nets = [sorted({n for _, n, _ in st}) for st in chan_stubs]

    # ---- metal3 lines for nets in more than one channel: near the middle of their pins, apart
    # from each other, from the capacitors' metal3 and from the metal3 inside blocks they cross
    blk_m3 = []   # (row, x)
    for ri, (items, ymin, ymax) in enumerate(row_geo):
        for d, ox in items:
            if isinstance(d, Block):
                sg = -1 if d.mirror else 1
                blk_m3 += [(ri, ox + sg * x) for x in d.built.m3x]
    spines = {}
    used = []
    multi = sorted({n for c in chan_nets for n in c if sum(n in c2 for c2 in chan_nets) > 1})
    for net in multi:
        chs = [c for c in range(nch) if net in chan_nets[c]]
        xs = sorted(x for c in chs for x, n, _ in chan_stubs[c] if n == net)
        x0 = SPINE_AT.get(net, lambda v: v[len(v) // 2])(xs)
        obst = [x for x, n in cap_x if n != net] if chs[-1] == nch - 1 else []
        obst += [x for ri, x in blk_m3 if chs[0] <= ri < chs[-1]]
        # metal3 of a net to be kept apart: 3 um away where the two lines run side by side
        far = [sx for m, (sx, c0, c1) in spines.items()
               if frozenset((net, m)) in APART and c0 < chs[-1] and chs[0] < c1]
        best = None
        for k in range(0, 1000):
            for sgn in (1, -1):
                xc = snap(x0 + sgn * k * 0.1)
                if all(abs(xc - u) >= SP_P for u in used) and all(abs(xc - o) >= SP_P for o in obst) \
                        and all(abs(xc - f) >= 3.0 for f in far):
                    best = xc
                    break
            if best is not None:
                break
        used.append(best)
        spines[net] = (best, chs[0], chs[-1])

    # ---- tracks: one interval per net and channel, packed into rows (left edge first); a stub
    # from above ends above any other net's stub from below at the same x
    chan_rows = []
    for ch in range(nch):
        nets = chan_nets[ch]
        iv = {}
        for x, n, _ in chan_stubs[ch]:
            e = iv.setdefault(n, [x, x])
            e[0], e[1] = min(e[0], x), max(e[1], x)
        for n, (sx, c0, c1) in spines.items():
            if n in iv:
                iv[n][0], iv[n][1] = min(iv[n][0], sx), max(iv[n][1], sx)
        for n in iv:
            if iv[n][1] - iv[n][0] < 1.0:
                iv[n][1] = iv[n][0] + 1.0
        above = {n: set() for n in nets}
        st = chan_stubs[ch]
        for xa, na, sa in st:
            for xb, nb, sb in st:
                if sa == "above" and sb == "below" and na != nb and abs(xa - xb) < 0.45:
                    above[na].add(nb)
        trows, left = [], set(nets)
        while left:
            free = [n for n in left if not any(n in above[m] for m in left if m != n)]
            if not free:
                n0 = min(left)
                print(f"{name} channel {ch}: crossing stubs cannot all be ordered; {n0} taken first")
                free = [n0]
            row, end = [], -1e9
            prev = trows[-1] if trows else []
            for n in sorted(free, key=lambda n: iv[n][0]):
                beside = any(frozenset((n, m)) in APART and iv[n][0] < iv[m][1] + 2
                             and iv[m][0] < iv[n][1] + 2 for m in prev)
                if iv[n][0] - end >= 0.5 + 0.3 and not beside:
                    row.append(n)
                    end = iv[n][1]
            trows.append(row)      # a row left empty parts two nets kept apart
            left -= set(row)
        chan_rows.append((trows, iv))
    if os.environ.get("CORE_TRACKS"):
        for ch, (trows, iv) in enumerate(chan_rows):
            for i, r in enumerate(trows):
                print(name, ch, i, " ".join(f"{n}[{iv[n][0]:.1f},{iv[n][1]:.1f}]" for n in r))

    # ---- vertical positions, top-down from y = 0
    y = 0.0
    chan_y, chan_edge, row_y = [], [], []
    for ri in range(nch):
        trows, iv = chan_rows[ri]
        h = 2 * CH_MARGIN + max(0, len(trows) - 1) * TRK_P
        ytop = y
        chan_y.append({n: snap(ytop - CH_MARGIN - i * TRK_P) for i, r in enumerate(trows) for n in r})
        y = snap(ytop - h)
        chan_edge.append((ytop, y))
        if ri < len(rows):
            items, ymin, ymax = row_geo[ri]
            oy = snap(y - ymax)
            row_y.append(oy)
            y = oy + ymin
    cap_top = y

    # ---- place devices and blocks; their stubs
    stubs = []
    for ri, (items, ymin, ymax) in enumerate(row_geo):
        oy = row_y[ri]
        for d, ox in items:
            if isinstance(d, Block):
                t = db.DTrans(db.DTrans.M90 if d.mirror else db.DTrans.R0, db.DVector(ox, oy))
                top.insert(db.DCellInstArray(d.built.cell.cell_index(), t))
            else:
                top.insert(db.DCellInstArray(ly.cell(names[d.key()]).cell_index(), db.DTrans(ox, oy)))
            dev_local(d, ox, oy)
            for side, x, ye, w, net in dev_pins(d, ox, oy):
                ch = ri if side == "top" else ri + 1
                stubs.append((ch, snap(x), ye, w, net, "m1"))
    out_pins = []
    for net, (x, ch) in exp_x.items():
        ye = chan_edge[ch][0] if ch == 0 else chan_edge[ch][1]
        stubs.append((ch, x, ye, 0.26, net, "m1"))
        out_pins.append(("top" if ch == 0 else "bot", x, ye, 0.26, net))

    # ---- capacitors below the last channel, top edges aligned
    for c, ox, bb, capm, plate, m3, tnet, bnet in cap_geo:
        oy = snap(cap_top - 1.0 - bb.top)
        v = db.DVector(0, oy)
        capm, plate, m3 = capm.moved(v), plate.moved(v), m3.moved(v)
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(ox, oy)))
        # top plate: metal4 up past the capacitor, 1.6 um clear of capm, via3 down to metal3
        xt = snap(plate.left + 1.0)
        yv = snap(capm.top + 1.6)
        paint(top, "m4", box(xt - 0.5, plate.top - 0.5, xt + 0.5, yv + 0.2), tnet)
        via3(top, xt, yv, tnet)
        stubs.append((nch - 1, xt, yv, SP_W, tnet, "m3"))
        # bottom plate: its metal3 straight up at the right-hand side
        xb = snap(m3.right - 0.4)
        paint(top, "m3", box(xb - 0.4, m3.top - 0.5, xb + 0.4, m3.top + 0.2), bnet)
        stubs.append((nch - 1, xb, m3.top, SP_W, bnet, "m3"))

    for net, (sx, c0, c1) in spines.items():
        ytop, ybot = chan_y[c0][net], chan_y[c1][net]
        paint(top, "m3", box(sx - SP_W / 2, ybot - SP_W / 2, sx + SP_W / 2, ytop + SP_W / 2), net)

    # ---- stubs, vias (one per cluster of landings closer than a via pitch), tracks
    vias = {}
    for ch, x, ye, w, net, lay in stubs:
        yt = chan_y[ch][net]
        if lay == "m1":
            paint(top, "m1", box(x - w / 2, ye, x + w / 2, yt), net)
            vias.setdefault((ch, net, 1), []).append(x)
        else:
            paint(top, "m3", box(x - SP_W / 2, ye, x + SP_W / 2, yt), net)
            vias.setdefault((ch, net, 2), []).append(x)
    for net, (sx, c0, c1) in spines.items():
        for ch in range(c0, c1 + 1):
            if net in chan_y[ch]:
                vias.setdefault((ch, net, 2), []).append(sx)
    for (ch, net, v), xs in vias.items():
        yt = chan_y[ch][net]
        xs = sorted(xs)
        clusters = [[xs[0]]]
        for x in xs[1:]:
            if x - clusters[-1][-1] < (0.6 if v == 1 else SP_W + 0.35):
                clusters[-1].append(x)
            else:
                clusters.append([x])
        for c in clusters:
            if v == 1:
                via1(top, c[0], yt, net)
                if len(c) > 1:
                    paint(top, "m1", box(c[0] - V1_M1[0] / 2, yt - V1_M1[1] / 2,
                                         c[-1] + V1_M1[0] / 2, yt + V1_M1[1] / 2), net)
            else:
                via2(top, c[0], yt, net)
                if len(c) > 1:
                    paint(top, "m3", box(c[0] - SP_W / 2, yt - SP_W / 2,
                                         c[-1] + SP_W / 2, yt + SP_W / 2), net)
    labelled = set()
    for ch in range(nch):
        trows, iv = chan_rows[ch]
        for net in sorted(chan_y[ch]):
            x0, x1 = iv[net]
            yt = chan_y[ch][net]
            paint(top, "m2", box(x0 - 0.25, yt - TRK_W / 2, x1 + 0.25, yt + TRK_W / 2), net)
            if labels and net in PORTS and net not in labelled:
                b = box(x0 - 0.25, yt - TRK_W / 2, x0 + 0.35, yt + TRK_W / 2)
                top.shapes(LI["m2pin"]).insert(b)
                top.shapes(LI["m2pin"]).insert(db.DText(net, db.DTrans(b.center().x, b.center().y)))
                labelled.add(net)
            if labels and net in LABELS and net not in labelled:
                top.shapes(LI["m2txt"]).insert(db.DText(net, db.DTrans(x0, yt)))
                labelled.add(net)
    if labels:
        missing = [p for p in PORTS if p not in labelled]
        if missing:
            sys.exit(f"ports without a track: {missing}")
    bb = top.dbbox()
    bb = db.DBox(bb.left, min(bb.bottom, chan_edge[-1][1]), bb.right, max(bb.top, 0.0))
    return Built(top, bb, out_pins, [v[0] for v in spines.values()])


def own_check():
    """The wires drawn here (the devices' insides are the generators'): different nets touching
    on one metal, and the spacing of each metal's merged shapes, cell by cell."""
    space = {"m1": 0.14, "m2": 0.14, "m3": 0.30, "m4": 0.30}
    errs = 0
    for cell in sorted({c for c, _, _, _ in shapes_log}):
        for layer, sp in space.items():
            per_net = {}
            for c, l_, b_, n in shapes_log:
                if c == cell and l_ == layer:
                    per_net.setdefault(n, db.Region()).insert(db.Box.from_dbox(b_ * (1 / ly.dbu)))
            nets = sorted(per_net)
            allr = db.Region()
            for n in nets:
                per_net[n].merge()
                allr += per_net[n]
            for i, n in enumerate(nets):
                for n2 in nets[i + 1:]:
                    hit = per_net[n].sized(1) & per_net[n2]
                    if not hit.is_empty():
                        errs += 1
                        print(f"{cell}: short on {layer}: {n} / {n2} at {hit.bbox().to_dtype(ly.dbu)}")
            for ep in allr.merged().space_check(int(round(sp / ly.dbu))).each():
                errs += 1
                if errs <= 30:
                    print(f"{cell}: spacing on {layer} at {ep.bbox().to_dtype(ly.dbu)}")
    return errs


def main():
    devs = OTA_P + OTA_N + SW_P + SW_N + COMP_P + COMP_N
    keys = sorted({d.key() for d in devs}) + sorted({("cap", c[1], c[2]) for c in CAPS})
    names = make_devices(keys)
    ly.read(DEVGDS)
    lib = ly.cell("core_devices")
    pins = {k: cell_pins(ly.cell(n)) for k, n in names.items()}

    # the switch network: transmission gates of the sampling capacitor, the preset gate and the
    # complements of their clocks; the X switches at the left, beside the chopper and Ci, Cx
    sw = build("core_switches", [("p", SW_P[::-1]), ("n", SW_N[::-1])], pins, names,
               exports={"vdd": "top", "p1": "top", "sa": "top", "sb": "top", "run": "top",
                        "vss": "bot", "vr": "bot", "va": "bot", "vb": "bot", "vcm": "bot",
                        "x": "bot", "rp": "bot", "lp": "bot", "vt": "bot"})
    # one comparator; A is placed in mirror image beside B, so the input pairs meet on vt
    cmp = build("core_comp", [("p", COMP_P), ("n", COMP_N)], pins, names,
                exports={"vdd": "top", "vbp": "top", "in": "top", "vt": "top", "run": "top",
                         "vss": "bot", "out": "bot"})
    rows = [("p", OTA_P), ("n", OTA_N),
            ("b", [Block(sw), Block(cmp, {"in": "va", "out": "ca"}, mirror=True),
                   Block(cmp, {"in": "vb", "out": "cb"})])]
    core = build(TOP, rows, pins, names, caps=CAPS, labels=True)
    errs = own_check()

    top = core.cell
    ly.delete_cell(lib.cell_index())
    bb = top.dbbox()
    top.transform(db.DTrans(-bb.left, -bb.bottom))
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    bb = top.dbbox()
    print(f"{TOP}: {bb.width():.2f} x {bb.height():.2f} um, own conflicts {errs}")
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
