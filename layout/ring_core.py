#!/usr/bin/env python3
"""ring_core, drawn: three CML delay cells in one row, a band bank (and, when the schematic
has one, a fixed MIM) on each of the six ring nodes, the three local B inverters.

Writes build/gds/ring_core.gds (cell ring_core), matching circuit/ring_core.spice.
Usage: python3 layout/ring_core.py [--circuit DIR] [--out FILE]
DIR holds ring_core.spice and band_bank.spice (default circuit/, or the environment
variable RING_CORE_CIRCUIT); FILE defaults to build/gds/ring_core.gds.

Units are um on the kit's 5 nm grid. Each delay cell is mirror-symmetric about its own
vertical axis: the P side (OUTP's load, triode pfet and band bank) on the left, the N side
mirrored on the right, the pair and the tail on the axis. From the bottom up a cell holds
the bias lines, the tail row, the pair band (pair, triode pfets, loads and the bit-2 units),
the node channel (with the VDD and bit-2 lines under its lowest gap), the upper band (the
fixed MIM if any, bits 1 and 0) and its bit lines.

The six ring nodes run as met4 tracks through the node channel, right over the pair band,
with no shields. Every node has the same wiring: one track, as long as the longest need;
one output spine (met3), from its load up through the whole channel to its upper units;
one input stub (met3), from its gate tracks up through the whole channel. The tracks run in
phase order (X1P X2P X3P X1N X2N X3N), so that neighbours are 60 degrees apart and the two
sides of a node three tracks apart. Cell 1 is drawn mirrored (its P side on the right): the
crossed feedback then lands on cell 1's near side, and the longest need is two cell pitches
+ SPINE_X - STUB_X rather than + SPINE_X + STUB_X.

The MIM sizes are read from the schematic (XF1P in ring_core, if there is one, and XC0..XC2
in band_bank) and everything that depends on them is placed from computed positions; the
other sizes are the constants below.
"""

import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "gds" / "ring_core.gds"
CIRCUIT = Path(os.environ.get("RING_CORE_CIRCUIT", ROOT / "circuit"))

# --- sizes from the schematic -------------------------------------------------


def mim_size(path, name, required=True):
    """(W, L) of a cap_mim_m3_1 instance line in a schematic file (None if absent and not required)."""
    text = Path(path).read_text()
    line = re.search(rf"^{name}\s.*$", text, re.M | re.I)
    if not line:
        if required:
            sys.exit(f"{path}: no instance {name}")
        return None
    size = {key.lower(): float(value) for key, value in re.findall(r"\b([WL])\s*=\s*([\d.]+)", line[0], re.I)}
    return size["w"], size["l"]


def load_sizes(folder):
    """Read the MIM sizes: XF1P (the fixed node MIM, XF1P..XF3N; none if the line is gone)
    and the bank units XC0..XC2."""
    global MIM_FIXED, MIM_BANK
    MIM_FIXED = mim_size(Path(folder) / "ring_core.spice", "XF1P", required=False)
    MIM_BANK = [mim_size(Path(folder) / "band_bank.spice", f"XC{bit}") for bit in range(3)]


MIM_FIXED, MIM_BANK = None, []
load_sizes(CIRCUIT)

# --- other sizes (constants) --------------------------------------------------
PAIR_FINGER_W = 4.0    # XM1, XM2: W=16 nf=4, 4 um fingers
PAIR_NF = 4
TAIL_FINGER_W = 4.0    # XM4 W=112 nf=28 and XM3 W=32 nf=8: 4 um fingers, one row
TAIL_NF = 28           # XM4, L=0.5, split 14 + 14 about the axis
CASC_NF = 8            # XM3, L=0.15, in the middle of the tail row
L_TAIL = 0.5
L_MIN = 0.15
LOAD_W = 0.69          # XR1, XR2: res_high_po w=0.69 l=3.09
LOAD_L = 3.09
PFET_W = 4.0           # XM5, XM6: pfet_01v8 W=4 nf=1
SW_FINGER_W = 4.5      # XS0..XS2: 4.5 um fingers, nf 1, 2, 4
SW_NF = [1, 2, 4]
PU_W, PU_L = 0.42, 0.5  # XP0..XP2 weak pull-ups
INV_WN, INV_WP = 0.42, 0.84  # XIN0..2, XIP0..2

# --- layers (GDS layer, datatype) ---------------------------------------------
DNWELL, NWELL = (64, 18), (64, 20)
DIFF, TAP = (65, 20), (65, 44)
POLY, POLYRES, LICON = (66, 20), (66, 13), (66, 44)
LI, MCON = (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM = (89, 44)
NSDM, PSDM, NPC, RPM, LVTN = (93, 44), (94, 20), (95, 20), (86, 20), (125, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# --- design rules used for placement (sky130, um) -----------------------------
GATE_GAP = 0.33        # contacted diffusion between two gates
END_DIFF = 0.31        # contacted diffusion at a row's end
GRID = 0.005


def g(value):
    return round(round(value / GRID) * GRID, 3)


class Draw:
    """Rectangles and cut arrays into one gdstk cell."""

    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((g(x0), g(x1)))
        y0, y1 = sorted((g(y0), g(y1)))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty box on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, size, space, c, a0, a1, vertical):
        """A line of square cuts centred on c (x for a column, y for a row) inside
        [a0, a1] along the other axis; returns the cuts' extent along it."""
        pitch = size + space
        n = int((a1 - a0 - size) / pitch + 1e-6) + 1
        if n < 1:
            raise ValueError(f"no room for a cut on {layer} at {c} {a0} {a1}")
        start = g(a0 + (a1 - a0 - (n - 1) * pitch - size) / 2)
        for i in range(n):
            lo, hi = start + i * pitch, start + i * pitch + size
            if vertical:
                self.box(layer, c - size / 2, lo, c + size / 2, hi)
            else:
                self.box(layer, lo, c - size / 2, hi, c + size / 2)
        return start, start + (n - 1) * pitch + size

    def col(self, layer, size, space, xc, y0, y1):
        """A column of square cuts centred on xc inside [y0, y1]; returns the cuts' extent."""
        return self.cuts(layer, size, space, xc, y0, y1, vertical=True)

    def row(self, layer, size, space, yc, x0, x1):
        """A row of square cuts centred on yc inside [x0, x1]."""
        return self.cuts(layer, size, space, yc, x0, x1, vertical=False)

    # vias with their smallest legal landings; wires drawn by the caller add to them
    def via1(self, x, y, vertical=True):
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        a, b = (0.13, 0.165) if vertical else (0.165, 0.13)
        self.box(M1, x - a, y - b, x + a, y + b)
        self.box(M2, x - a, y - b, x + a, y + b)

    def via2(self, x, y, along_x=True):
        """via2 on a met2 wire running along x (or y): 0.04 and 0.085 of met2 around it."""
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        a, b = (0.185, 0.14) if along_x else (0.14, 0.185)
        self.box(M2, x - a, y - b, x + a, y + b)
        self.box(M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y, m3=True):
        """via3 with a 0.38 um met3 landing (0.09 around the cut, via3.5) and a 0.33 um met4
        one (0.065, m4.3); m3=False leaves the met3 out (a MIM's top plate: the cut lands on capm)."""
        self.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        if m3:
            self.box(M3, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.box(M4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def mcon_pad(self, x, y):
        """li to met1 at a point (on an li shape that the caller draws)."""
        self.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(M1, x - 0.13, y - 0.165, x + 0.13, y + 0.165)

    def poly_contact(self, x, y):
        """Poly pad with one licon, li and mcon stacked over it, and its NPC."""
        self.box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.mcon_pad(x, y)

    def sd(self, xc, y0, y1, m1=None):
        """Source/drain contacts on a diffusion [y0, y1]: licon column, li, mcon column,
        and a met1 strip 0.26 wide over [m1[0], m1[1]] (default: the diffusion)."""
        a, b = self.col(LICON, 0.17, 0.17, xc, y0 + 0.12, y1 - 0.12)
        self.box(LI, xc - 0.085, a - 0.08, xc + 0.085, b + 0.08)
        c, d = self.col(MCON, 0.17, 0.19, xc, a, b)
        lo, hi = m1 or (y0 + 0.08, y1 - 0.08)
        self.box(M1, xc - 0.13, min(lo, c - 0.06), xc + 0.13, max(hi, d + 0.06))

    def drain(self, xc, y0, y1, ys):
        """A drain contacted along its diffusion [y0, y1] by licons and li only, with met1
        (an mcon each) just where its wires leave, at the heights ys: the li carries the
        finger's current, and no met1 strip runs beside the sources' strips (a full strip
        coupled 94 aF/um to each neighbour 0.22 um away: the extraction's met1 sidewall)."""
        a, b = self.col(LICON, 0.17, 0.17, xc, y0 + 0.12, y1 - 0.12)
        self.box(LI, xc - 0.085, a - 0.08, xc + 0.085, b + 0.08)
        for y in ys:
            self.box(MCON, xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)
        self.box(M1, xc - 0.13, min(ys) - 0.165, xc + 0.13, max(ys) + 0.165)

    def label(self, layer, text, x, y):
        number, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (g(x), g(y)), layer=number, texttype=kind))


def strip(x0, lengths, gap=GATE_GAP, end=END_DIFF):
    """Diffusions and gates of a row of fingers from x0: ([(x0, x1)], [(x0, x1)])."""
    x = x0 + end
    diffs, gates = [(x0, x)], []
    for i, length in enumerate(lengths):
        gates.append((x, x + length))
        x += length
        width = end if i == len(lengths) - 1 else gap
        diffs.append((x, x + width))
        x += width
    return [(g(a), g(b)) for a, b in diffs], [(g(a), g(b)) for a, b in gates]


def mid(pair):
    return g((pair[0] + pair[1]) / 2)


# --- the delay cell, in its own frame: axis x = 0, the pair's diffusion from y = 0 ---
# Horizontal met2 wires, their y spans:
OUTP_BAR = (0.85, 1.15)     # B drains (XM2, OUTP) across the pair
OUTN_BAR = (2.55, 2.85)     # A drains (XM1, OUTN)
SIDE_BAR = (1.65, 2.05)     # each side: triode pfet drain, load head, node spine
INP_TRACK = (4.155, 4.515)  # A gates (outer fingers), first pad row
INN_TRACK = (4.9, 5.26)     # B gates (inner fingers), second pad row, 0.385 over the first: at
                            # 0.15 apart the two complementary tracks coupled 0.57 fF; with the
                            # B pads first, the upper row (longer poly, over the n-well ring)
                            # took 0.33 fF more than the lower, with the A pads first 0.12
                            # (Magic, dev runs)
VP_PAIR = (-0.555, -0.195)  # the triode pfets' gates
TAIL_BAR = (-1.95, -1.5)    # the pair's sources and the cascode's drains: port T1..T3
Y_T = -6.9                  # tail row diffusion from here, TAIL_FINGER_W high
MID_BAR = (-2.8, -2.4)      # cascode sources and bottom drains (met1 at the sides, met2 in the middle)
NC_LINE = (-8.2, -7.8)      # bias lines under the tail row, the length of the row
NB_LINE = (-8.8, -8.4)
VP_LINE = (-9.4, -9.0)
GUARD = 0.41                # p+ guard ring: tap, li and met1 this wide
CELL_Y0 = -10.1             # guard ring's lower edge (its met1 is the VSS rail)
# over the pair band: VDD just under the node channel, the bit-2 lines (the bit-2 units sit
# beside the loads) under the middle of its lowest gap
VDD_LINE = (6.4, 7.2)
LOW_LINES = {"B2": (8.3, 8.6), "B2B": (8.9, 9.2)}
# the pair block
HOLE_X = 3.085              # isolated p-well: |x| <= HOLE_X (p-tap + 0.13), y in HOLE_Y (n+ + 0.34)
HOLE_Y = (-0.34, 4.34)
DNW_ENCL = 1.03             # deep n-well beyond the hole (nwell.5a, inside part)
NW_X = 4.625                # n-well ring's outer edge: 0.4 beyond the deep n-well, 0.18 beyond the n-tap
NW_Y = (-1.77, 5.77)
PFET_X = 3.265              # triode pfet's diffusion starts here (0.18 inside the n-well)
LOAD_X = 5.6                # load resistor's centre line: its poly 0.81 from the n-tap (poly.9 asks 0.48)
LOAD_YC = 3.7               # and the middle of its body: lower head on SIDE_BAR, upper on VDD_LINE
SPINE_X = 4.9               # output spine (met3) of each side, up through the channel
STUB_X = 1.7                # input stubs (met3): INP at -STUB_X, INN at +STUB_X (1.4 to 2.9
                            # moved a node by 0.1 fF at most; the pair's two stubs couple less
                            # the farther apart, Magic, dev runs)
VP_X = 3.0                  # VP risers (met3) from the bias line to the pfets' gate line, one a side:
                            # one on the axis coupled 0.3 fF more to OUTP (its drains are the
                            # inner ones) than to OUTN (Magic, dev run)
SIDE_X0 = 6.46              # bit-2 unit starts here: its MIM 1.34 (capm.11) clear of the spine
SW_Y = 2.25                 # a unit's S wire (met2) height, the middle of its switch and MIM
CAPM_PLATE = 0.14           # met3 around capm (capm.3)
CAPM_VIA_SIDE = 0.6         # the bottom plate's margin that takes via2 (capm.8: 0.1 clear)
CAPM_CLEAR = 1.34           # capm to another plate's met3 (capm.11)
PAD_IN = 0.24               # a via3 on a top plate: its centre this far inside capm (capm.4: 0.14)
# the node channel: six met4 tracks 0.3 wide with gaps of TRACK_GAP; no shields (a VSS shield
# is node capacitance like any neighbour, and the neighbours here are 60 degrees apart). A gap
# of 1.0, 1.6, 2.0, 2.5 and 4.0 um gave the worst node 20.9, 19.5, 19.2, 19.1 and 19.9 fF (the
# channel's height goes into every spine and stub; Magic, dev runs of the track layout)
TRACK_W, TRACK_GAP = 0.3, 2.0
CH_Y0 = 7.5                 # lowest track's lower edge, 0.3 over the VDD line
N_TRACKS = 6
TRACK_ORDER = ["X1P", "X2P", "X3P", "X1N", "X2N", "X3N"]   # from the lowest up: phase order


def track_y(k):
    """(bottom, top) of node track k, from the lowest."""
    y0 = CH_Y0 + k * (TRACK_W + TRACK_GAP)
    return g(y0), g(y0 + TRACK_W)


CH_TOP = track_y(N_TRACKS - 1)[1]
STUB_TOP = g((track_y(N_TRACKS - 1)[0] + CH_TOP) / 2 + 0.19)   # every stub runs up to the top track's via pad
SPINE_VIA = g(CH_TOP - TRACK_W / 2 + 0.68)  # the spine's via3 up to the upper units: its met3 pad 0.3 over the top track's
SPINE_TOP = g(SPINE_VIA + 0.19)        # every spine runs up to here (met3)


def upper_frame():
    """The upper band's height (its units' frame origin), its four bit lines and the guard
    ring's upper edge: the lowest upper plate CAPM_CLEAR over the spines' met3."""
    low = upper_mim_y0()
    y_u = g(SPINE_TOP + CAPM_CLEAR - low + 0.005)
    lines = {name: (g(y_u + 5.3 + 0.6 * i), g(y_u + 5.6 + 0.6 * i)) for i, name in enumerate(("B1", "B1B", "B0", "B0B"))}
    return y_u, lines, g(y_u + 8.2)


def upper_mim_y0():
    """The upper units' common capm lower edge (unit frame): the tallest one centred on SW_Y."""
    return g(SW_Y - max((MIM_BANK[bit] if bit is not None else MIM_FIXED)[1] for bit in upper_bits()) / 2)


def upper_bits():
    """The upper band's units from the axis outwards: the fixed MIM (if any), bits 1 and 0."""
    return ([None] if MIM_FIXED else []) + [1, 0]


def pair_block(d):
    """Input pair with dummies and butted p-taps in the isolated p-well, the deep n-well,
    the n-well ring with the two triode pfets and their n-taps, and the pair's wiring."""
    n = 2 * PAIR_NF + 2
    x0 = -(n * L_MIN + (n - 1) * GATE_GAP + 2 * END_DIFF) / 2
    diffs, gates = strip(x0, [L_MIN] * n)
    w = PAIR_FINGER_W
    x_lo, x_hi = diffs[0][0], diffs[-1][1]
    d.box(DIFF, x_lo, 0, x_hi, w)
    d.box(NSDM, x_lo, -0.125, x_hi, w + 0.125)
    d.box(LVTN, gates[0][0] - 0.18, -0.18, gates[-1][1] + 0.18, w + 0.18)
    # roles: dummy, A A B B B B A A, dummy (A = XM1: gate INP, drain OUTN; B = XM2)
    half = PAIR_NF // 2
    roles = ["D"] + ["A"] * half + ["B"] * PAIR_NF + ["A"] * half + ["D"]
    nets = ["T"]
    for i in range(1, n):
        left, right = roles[i - 1], roles[i]
        drain = i % 2 == 0 and left == right and left != "D"
        nets.append(("DA" if left == "A" else "DB") if drain else "T")
    nets.append("T")
    for (a, b), net in zip(diffs, nets):
        xc = mid((a, b))
        if net == "T":
            d.sd(xc, 0, w, m1=(TAIL_BAR[0], w - 0.08))
            d.via1(xc, mid(TAIL_BAR))
        else:
            y_bar = mid(OUTN_BAR if net == "DA" else OUTP_BAR)
            d.drain(xc, 0, w, [y_bar])
            d.via1(xc, y_bar)
    # butted p-taps at both ends (the p-well's tie to TAIL), sharing li with the end diffusion
    for s in (-1, 1):
        a, b = diffs[-1] if s > 0 else (-diffs[0][1], -diffs[0][0])
        t0, t1 = b, b + 0.41
        xs = lambda x: s * x
        d.box(TAP, xs(t0), 0, xs(t1), w)
        d.col(LICON, 0.17, 0.17, xs(mid((t0, t1))), 0.12, w - 0.12)
        d.box(LI, xs(mid((a, b)) - 0.085), 0.135, xs(t1 - 0.06), w - 0.135)
        d.box(PSDM, xs(b), -0.125, xs(PFET_X + 2 * END_DIFF + L_MIN), w + 0.125)
    # gates: B pads on the first row, A pads on the second, dummies tied to the tail below
    for (a, b), role in zip(gates, roles):
        xc = mid((a, b))
        if role == "D":
            d.box(POLY, a, -0.21, b, w + 0.13)
            d.box(POLY, xc - 0.135, -0.54, xc + 0.135, -0.21)
            d.box(LICON, xc - 0.085, -0.46, xc + 0.085, -0.29)
            d.box(NPC, xc - 0.185, -0.56, xc + 0.185, -0.19)
            continue
        top = mid(INN_TRACK) if role == "B" else mid(INP_TRACK)   # A pads first, B second
        d.box(POLY, a, -0.13, b, top)
        d.poly_contact(xc, top)
        d.via1(xc, top)
    for i in (0, n - 1):
        left, right = mid(diffs[i]), mid(diffs[i + 1])
        d.box(LI, left - 0.085, -0.54, right + 0.085, -0.21)
        for xd in (left, right):
            d.box(LI, xd - 0.085, -0.54, xd + 0.085, 0.3)
    d.box(NPC, gates[1][0] - 0.11, INP_TRACK[0] - 0.005, gates[-2][1] + 0.11, INN_TRACK[1] + 0.005)
    # met2: drain bars over both pfet drains (so that the two are alike), gate tracks, tail bar
    reach = PFET_X + END_DIFF / 2 + 0.13
    d.box(M2, -reach, OUTP_BAR[0], reach, OUTP_BAR[1])
    d.box(M2, -reach, OUTN_BAR[0], reach, OUTN_BAR[1])
    xt = max(gates[-2][1] + 0.15, STUB_X + 0.185)     # the gate tracks reach the stubs
    d.box(M2, -xt, INN_TRACK[0], xt, INN_TRACK[1])
    d.box(M2, -xt, INP_TRACK[0], xt, INP_TRACK[1])
    xb = mid(diffs[-1]) + 0.13
    d.box(M2, -xb, TAIL_BAR[0], xb, TAIL_BAR[1])
    # the triode pfets in the n-well ring, each with an n-tap butted to its source
    for s in (-1, 1):
        xs = lambda x: s * x
        p0 = PFET_X
        gx0, gx1 = p0 + END_DIFF, p0 + END_DIFF + L_MIN
        p1 = gx1 + END_DIFF
        n1 = p1 + 0.41
        d.box(DIFF, xs(p0), 0, xs(p1), PFET_W)
        d.box(TAP, xs(p1), 0, xs(n1), PFET_W)
        d.box(NSDM, xs(p1), -0.125, xs(n1 + 0.125), PFET_W + 0.125)
        gxc = mid((gx0, gx1))
        d.box(POLY, xs(gx0), mid(VP_PAIR), xs(gx1), PFET_W + 0.13)
        d.poly_contact(xs(gxc), mid(VP_PAIR))
        d.via1(xs(gxc), mid(VP_PAIR))
        drain, source, tap = mid((p0, gx0)), mid((gx1, p1)), mid((p1, n1))
        d.drain(xs(drain), 0, PFET_W, [mid(SIDE_BAR), mid(OUTP_BAR if s < 0 else OUTN_BAR)])
        d.via1(xs(drain), mid(SIDE_BAR))
        d.via1(xs(drain), mid(OUTP_BAR if s < 0 else OUTN_BAR))
        d.sd(xs(source), 0, PFET_W, m1=(0.08, VDD_LINE[1]))
        d.via1(xs(source), mid(VDD_LINE))
        d.col(LICON, 0.17, 0.17, xs(tap), 0.12, PFET_W - 0.12)
        d.box(LI, xs(source), 0.135, xs(tap + 0.085), PFET_W - 0.135)
    for s in (-1, 1):       # each pfet's gate to its VP riser (no VP line under the pair)
        d.box(M2, s * (VP_X - 0.185), VP_PAIR[0], s * (PFET_X + 0.6), VP_PAIR[1])
    # wells: deep n-well, and the n-well ring (on VDD through the n-taps) around the hole
    hx, (hy0, hy1) = HOLE_X, HOLE_Y
    d.box(DNWELL, -hx - DNW_ENCL, hy0 - DNW_ENCL, hx + DNW_ENCL, hy1 + DNW_ENCL)
    d.box(NWELL, -NW_X, NW_Y[0], NW_X, hy0)
    d.box(NWELL, -NW_X, hy1, NW_X, NW_Y[1])
    d.box(NWELL, -NW_X, hy0, -hx, hy1)
    d.box(NWELL, hx, hy0, NW_X, hy1)


def tail_strip():
    """The tail row's diffusions and gates: XM4 (L=0.5) 14 + 14 fingers about XM3 (8)."""
    lengths = [L_TAIL] * (TAIL_NF // 2) + [L_MIN] * CASC_NF + [L_TAIL] * (TAIL_NF // 2)
    width = sum(lengths) + (len(lengths) - 1) * GATE_GAP + 2 * END_DIFF
    return strip(-width / 2, lengths)


def tail_row(d):
    """XM4 (L=0.5, 14 + 14 fingers) with XM3 (L=0.15, 8 fingers) between its halves, one
    diffusion; MID is shared at the joints. Gates joined by poly bars under the row."""
    diffs, gates = tail_strip()
    n = len(gates)
    y0, y1 = Y_T, Y_T + TAIL_FINGER_W
    d.box(DIFF, diffs[0][0], y0, diffs[-1][1], y1)
    d.box(NSDM, diffs[0][0] - 0.125, y0 - 0.125, diffs[-1][1] + 0.125, y1 + 0.125)
    lo, hi = TAIL_NF // 2, TAIL_NF // 2 + CASC_NF     # cascode diffusions lo..hi
    for i, (a, b) in enumerate(diffs):
        xc = mid((a, b))
        if i % 2 == 0:       # MID
            d.sd(xc, y0, y1, m1=(y0 + 0.08, MID_BAR[1]))
            if lo <= i <= hi:
                d.via1(xc, mid(MID_BAR))
        elif lo < i < hi:    # TAIL (cascode drains)
            d.sd(xc, y0, y1, m1=(y0 + 0.08, TAIL_BAR[1]))
            d.via1(xc, mid(TAIL_BAR))
        else:                # VSS (bottom device's sources), down to the guard ring
            d.sd(xc, y0, y1, m1=(CELL_Y0 + 0.2, y1 - 0.08))
    # MID: met1 over each half of XM4, met2 across the cascode
    d.box(M1, mid(diffs[0]) - 0.13, MID_BAR[0], mid(diffs[lo]) + 0.13, MID_BAR[1])
    d.box(M1, mid(diffs[hi]) - 0.13, MID_BAR[0], mid(diffs[-1]) + 0.13, MID_BAR[1])
    d.box(M2, mid(diffs[lo]) - 0.13, MID_BAR[0], mid(diffs[hi]) + 0.13, MID_BAR[1])
    # gates and the poly bars that join them, contacted under the MID and cascode diffusions
    bar = (y0 - 0.54, y0 - 0.13)
    for a, b in gates:
        d.box(POLY, a, bar[0], b, y1 + 0.13)
    groups = [(0, lo), (lo, hi), (hi, n)]
    for k, (first, last) in enumerate(groups):
        d.box(POLY, gates[first][0], bar[0], gates[last - 1][1], bar[1])
        line = NC_LINE if k == 1 else NB_LINE
        for i in range(first + 1, last):
            if i % 2:
                continue           # under MID diffusions only: XM4's VSS met1 goes down past the bar
            xc = mid(diffs[i])
            yc = g(bar[0] + 0.165)
            d.box(LICON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
            d.box(LI, xc - 0.085, yc - 0.165, xc + 0.085, yc + 0.165)
            d.box(MCON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
            d.box(M1, xc - 0.13, mid(line) - 0.165, xc + 0.13, yc + 0.165)
            d.via1(xc, mid(line))
        d.box(NPC, gates[first][0], bar[0] - 0.02, gates[last - 1][1], bar[1] - 0.06)
    return diffs[-1][1]


def load_resistor(d, xc, yc, w=LOAD_W, l=LOAD_L):
    """res_high_po: body [yc - l/2, yc + l/2], heads of 2.08 with one 0.19 x 2.0 licon each."""
    head = 2.08
    top = l / 2 + head
    d.box(POLY, xc - w / 2, yc - top, xc + w / 2, yc + top)
    d.box(POLYRES, xc - w / 2, yc - l / 2, xc + w / 2, yc + l / 2)
    d.box(PSDM, xc - w / 2 - 0.11, yc - top - 0.11, xc + w / 2 + 0.11, yc + top + 0.11)
    d.box(NPC, xc - w / 2 - 0.095, yc - top - 0.095, xc + w / 2 + 0.095, yc + top + 0.095)
    d.box(RPM, xc - w / 2 - 0.29, yc - top - 0.2, xc + w / 2 + 0.29, yc + top + 0.2)
    for s in (-1, 1):
        near, far = yc + s * l / 2, yc + s * top
        d.box(LICON, xc - 0.095, near, xc + 0.095, near + s * 2.0)
        d.box(LI, xc - w / 2, near - s * 0.08, xc + w / 2, far)
        lo, hi = sorted((near + s * 0.01, far - s * 0.1))
        for xm in (xc - 0.18, xc + 0.18):
            d.col(MCON, 0.17, 0.19, xm, lo, hi)
        d.box(M1, xc - 0.295, near - s * 0.055, xc + 0.295, far - s * 0.03)


def mim(d, x0, y0, w, l, via_side=1):
    """cap_mim_m3_1 with capm [x0, x0 + w] x [y0, y0 + l] (Magic reads w along x): met3
    bottom plate with a margin on via_side for via2. The top plate is taken up by single
    via3 pads (top_pad) where the node's wires come in, not by a met4 strip over the plate:
    met4 over the bottom plate couples 84 aF/um2 to it (the extraction's met4-met3 overlap),
    and a 0.6 um strip along a 4.7 um plate added 0.76 fF (Magic, dev run).
    Returns the x of the bottom plate's via2 column."""
    d.box(CAPM, x0, y0, x0 + w, y0 + l)
    left = CAPM_VIA_SIDE if via_side < 0 else CAPM_PLATE
    right = CAPM_VIA_SIDE if via_side > 0 else CAPM_PLATE
    d.box(M3, x0 - left, y0 - CAPM_PLATE, x0 + w + right, y0 + l + CAPM_PLATE)
    return g(x0 + w + 0.25) if via_side > 0 else g(x0 - 0.25)


def top_pad(d, x, y):
    """One via3 onto a MIM's top plate (capm) with its met4 landing."""
    d.via3(x, y, m3=False)


def unit_cell(lib, name, bit, reach_b, reach_bb, mim_y0=None):
    """One band unit (or the fixed MIM when bit is None): its switch's diffusion over
    [0, SW_FINGER_W], gate bar above, VSS bar below at [-1.0, -0.6]; the MIM over it, its
    middle at SW_Y. x grows outwards from the axis. reach_b and reach_bb are the unit-frame
    heights of the bit line and the B-bar line (both above the unit) its met1 goes to.
    The top plate is left bare: the side cell puts its via3 pads where its wires come in.
    mim_y0, if given, is the capm's lower edge (the upper band's units share one, so that
    one low jumper joins them). Returns (cell, width, capm box (x0, y0, x1, y1))."""
    cell = lib.new_cell(name)
    d = Draw(cell)
    w_mim, l_mim = MIM_FIXED if bit is None else MIM_BANK[bit]
    cx0 = CAPM_PLATE
    cy0 = g(SW_Y - l_mim / 2) if mim_y0 is None else mim_y0
    x_via = mim(d, cx0, cy0, w_mim, l_mim, via_side=1)
    y_via = g(min(max(SW_Y, cy0 + 0.1), cy0 + l_mim - 0.1))   # the plate's via2, on its margin
    right = cx0 + w_mim + CAPM_VIA_SIDE
    vss = (-1.0, -0.6)
    if bit is None:
        # bottom plate to VSS: via2 down to met2, via1 to a met1 drop onto the VSS bar
        d.via2(x_via, y_via, along_x=False)
        d.box(M2, x_via - 0.14, vss[1] + 0.3, x_via + 0.14, y_via + 0.2)
        d.via1(x_via, vss[1] + 0.5)
        d.box(M1, x_via - 0.13, vss[0], x_via + 0.13, vss[1] + 0.6)
        width = right
    else:
        nf = SW_NF[bit]
        xs0 = CAPM_PLATE + 0.1
        diffs, gates = strip(xs0, [L_MIN] * nf)
        sw = SW_FINGER_W
        d.box(DIFF, diffs[0][0], 0, diffs[-1][1], sw)
        d.box(NSDM, diffs[0][0] - 0.125, -0.125, diffs[-1][1] + 0.125, sw + 0.125)
        # nf = 1: VSS then S outwards; else VSS S VSS ... VSS
        roles = ["VSS", "S"] if nf == 1 else ["VSS" if i % 2 == 0 else "S" for i in range(nf + 1)]
        s_first = None
        for (a, b), role in zip(diffs, roles):
            xc = mid((a, b))
            if role == "S":
                d.sd(xc, 0, sw)
                d.via1(xc, SW_Y)
                s_first = xc if s_first is None else s_first
            else:
                d.sd(xc, 0, sw, m1=(vss[0] + 0.1, sw - 0.08))
        bar = (sw + 0.13, sw + 0.46)
        for a, b in gates:
            d.box(POLY, a, -0.13, b, bar[1])
        d.box(POLY, gates[0][0], bar[0], gates[-1][1], bar[1])
        # the gate contact over the middle diffusion (nf > 1) or on the finger (nf = 1)
        xg = mid(gates[0]) if nf == 1 else mid(diffs[nf // 2])
        yg = mid(bar)
        d.poly_contact(xg, yg)
        d.box(M1, xg - 0.13, yg, xg + 0.13, reach_b + 0.165)
        d.via1(xg, reach_b)
        # weak pull-up: W across x, L along y, source on the S wire, drain and gate to B-bar
        px = g(diffs[-1][1] + 0.45)
        ys = SW_Y
        d.box(DIFF, px, ys - 0.155, px + PU_W, ys + 0.155 + PU_L + 0.31)
        d.box(NSDM, diffs[-1][1], ys - 0.28, px + PU_W + 0.125, ys + 0.155 + PU_L + 0.31 + 0.125)
        d.box(POLY, px - 0.13, ys + 0.155, px + PU_W + 0.435, ys + 0.155 + PU_L)
        xpc = px + PU_W / 2
        yd = g(ys + 0.155 + PU_L + 0.155)
        d.box(LICON, xpc - 0.085, ys - 0.085, xpc + 0.085, ys + 0.085)
        d.box(LI, xpc - 0.085, ys - 0.165, xpc + 0.085, ys + 0.165)
        d.mcon_pad(xpc, ys)
        d.via1(xpc, ys)
        d.box(LICON, xpc - 0.085, yd - 0.085, xpc + 0.085, yd + 0.085)
        xgp = g(px + PU_W + 0.3)
        ygp = g(ys + 0.155 + PU_L / 2)
        d.box(LICON, xgp - 0.085, ygp - 0.085, xgp + 0.085, ygp + 0.085)
        d.box(NPC, xgp - 0.185, ygp - 0.185, xgp + 0.185, ygp + 0.185)
        d.box(LI, xgp - 0.085, ygp - 0.165, xgp + 0.085, yd + 0.085)
        d.box(LI, xpc - 0.165, yd - 0.085, xgp + 0.085, yd + 0.085)
        d.box(MCON, xpc - 0.085, yd - 0.085, xpc + 0.085, yd + 0.085)
        d.box(M1, xpc - 0.13, yd - 0.145, xpc + 0.13, reach_bb + 0.165)
        d.via1(xpc, reach_bb)
        # S wire from the switch to the plate's via2 and the pull-up's source
        x_end = max(x_via, xpc) + 0.185
        d.box(M2, s_first - 0.13, SW_Y - 0.2, x_end, SW_Y + 0.2)
        d.via2(x_via, y_via, along_x=y_via == SW_Y)
        if y_via != SW_Y:                      # a plate that ends under the S wire: a met2 jog
            d.box(M2, x_via - 0.14, min(y_via, SW_Y) - 0.2, x_via + 0.14, max(y_via, SW_Y) + 0.2)
        width = max(right, xgp + 0.3)
    d.box(M1, 0, vss[0], width, vss[1])
    return cell, g(width), (cx0, cy0, g(cx0 + w_mim), g(cy0 + l_mim))


def guard_ring(d, x0, y0, x1, y1, w=GUARD, shared_right=False):
    """p+ substrate ring (tap, li, met1), w wide, outer edges at the box. shared_right:
    the right side is another ring's left side, whose cuts it keeps."""
    for a, b, c, e in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
        for layer in (TAP, LI, M1):
            d.box(layer, a, b, c, e)
    d.box(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
    d.box(PSDM, x0 - 0.125, y1 - w - 0.125, x1 + 0.125, y1 + 0.125)
    d.box(PSDM, x0 - 0.125, y0 - 0.125, x0 + w + 0.125, y1 + 0.125)
    d.box(PSDM, x1 - w - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    xe = x1 - w - 0.3 if shared_right else x1 - 0.12
    for yc in (y0 + w / 2, y1 - w / 2):
        d.row(LICON, 0.17, 0.17, g(yc), x0 + 0.12, xe)
        d.row(MCON, 0.17, 0.19, g(yc), x0 + 0.12, xe)
    for xc in (x0 + w / 2,) if shared_right else (x0 + w / 2, x1 - w / 2):
        d.col(LICON, 0.17, 0.17, g(xc), y0 + w + 0.17, y1 - w - 0.17)
        d.col(MCON, 0.17, 0.19, g(xc), y0 + w + 0.19, y1 - w - 0.19)


def side_cell(lib, half=None):
    """The N side of a delay cell (x > 0); the P side is its mirror image. With the cell's
    half width, the units' VSS bars reach the guard ring.
    Returns (cell, the x that the cell's guard ring must clear)."""
    cell = lib.new_cell("delay_side")
    d = Draw(cell)
    load = lib.new_cell("load_res")
    load_resistor(Draw(load), LOAD_X, LOAD_YC)
    cell.add(gdstk.Reference(load))
    drain_x = PFET_X + END_DIFF / 2
    d.box(M2, drain_x - 0.13, SIDE_BAR[0], LOAD_X + 0.33, SIDE_BAR[1])
    d.via1(LOAD_X, mid(SIDE_BAR))
    d.via1(LOAD_X, mid(VDD_LINE))
    # the output spine: from the side bar up through the channel to the upper units
    d.via2(SPINE_X, mid(SIDE_BAR))
    d.box(M3, SPINE_X - 0.15, mid(SIDE_BAR) - 0.25, SPINE_X + 0.15, SPINE_TOP)
    # bit 2 beside the load, its top plate on met4 to the spine at SW_Y
    lines = {name: mid(span) for name, span in LOW_LINES.items()}
    u2, w2, box2 = unit_cell(lib, "unit_b2", 2, lines["B2"], lines["B2B"])
    cell.add(gdstk.Reference(u2, (SIDE_X0, 0)))
    pad = g(SIDE_X0 + box2[0] + PAD_IN)
    d.via3(SPINE_X, SW_Y)
    d.box(M4, SPINE_X, SW_Y - 0.15, pad, SW_Y + 0.15)
    top_pad(d, pad, SW_Y)
    extent = SIDE_X0 + w2
    if half is not None:
        d.box(M1, SIDE_X0 + w2 - 0.3, -1.0, half - GUARD / 2, -0.6)
    # upper band over the channel: the fixed MIM (if any), then bits 1 and 0, outwards
    y_u, top_lines, _ = upper_frame()
    x = 0.7
    plates = []
    for bit in upper_bits():
        name = "unit_fixed" if bit is None else f"unit_b{bit}"
        reach_b = mid(top_lines[f"B{bit}"]) - y_u if bit is not None else 0
        reach_bb = mid(top_lines[f"B{bit}B"]) - y_u if bit is not None else 0
        unit, width, box = unit_cell(lib, name, bit, reach_b, reach_bb, upper_mim_y0())
        cell.add(gdstk.Reference(unit, (x, y_u)))
        plates.append(tuple(g(v) for v in (x + box[0], y_u + box[1], x + box[2], y_u + box[3])))
        x = g(x + width + CAPM_CLEAR)
    extent = max(extent, x - CAPM_CLEAR)
    if half is not None:
        d.box(M1, 0, y_u - 1.0, half - GUARD / 2, y_u - 0.6)
    # the upper plates joined by met4 jumpers across the gaps, low on the plates (their lower
    # edges are level); the spine's riser (met4) goes up onto the plate over it, or into a jumper
    yj = g(y_u + upper_mim_y0() + PAD_IN)
    for (_, _, a, _), (b, _, _, _) in zip(plates, plates[1:]):
        top_pad(d, a - PAD_IN, yj)
        top_pad(d, b + PAD_IN, yj)
        d.box(M4, a - PAD_IN, yj - 0.165, b + PAD_IN, yj + 0.165)
    d.via3(SPINE_X, SPINE_VIA)
    over = [p for p in plates if p[0] + PAD_IN <= SPINE_X <= p[2] - PAD_IN]
    if over:
        y_pad = g(over[0][1] + PAD_IN)
        d.box(M4, SPINE_X - 0.15, SPINE_VIA, SPINE_X + 0.15, y_pad)
        top_pad(d, SPINE_X, y_pad)
    else:
        d.box(M4, SPINE_X - 0.15, SPINE_VIA, SPINE_X + 0.15, yj + 0.165)
        inner, outer = plates[0][0] + PAD_IN, plates[-1][2] - PAD_IN
        if SPINE_X < inner or SPINE_X > outer:          # beside the band: a bar to the nearest plate
            end = inner if SPINE_X < inner else outer
            top_pad(d, end, yj)
            d.box(M4, min(SPINE_X, end), yj - 0.165, max(SPINE_X, end), yj + 0.165)
    return cell, extent


def delay_cell(lib, half):
    """One delay cell: the pair block and the tail row on the axis, the N side and its
    mirror image the P side, the bus lines, the input stubs and the guard ring.
    Returns (cell, its side cell)."""
    cell = lib.new_cell("delay_cell")
    d = Draw(cell)
    pair_block(d)
    tail_end = tail_row(d)
    side, _ = side_cell(lib, half)
    cell.add(gdstk.Reference(side))
    cell.add(gdstk.Reference(side, rotation=3.141592653589793, x_reflection=True))
    _, top_lines, y1 = upper_frame()
    for span in [VDD_LINE, *LOW_LINES.values(), *top_lines.values(), NC_LINE, NB_LINE, VP_LINE]:
        d.box(M2, -half, span[0], half, span[1])
    # input stubs up through the channel, both from the lower gate track (each crosses the
    # other side's gate track once), and VP from the bias line to the pfets' gates
    for s, track in ((-1, INP_TRACK), (1, INN_TRACK)):
        d.box(M3, s * STUB_X - 0.15, mid(INP_TRACK) - 0.25, s * STUB_X + 0.15, STUB_TOP)
        d.via2(s * STUB_X, mid(track))
    for s in (-1, 1):
        d.box(M3, s * VP_X - 0.15, mid(VP_LINE) - 0.25, s * VP_X + 0.15, mid(VP_PAIR) + 0.25)
        d.via2(s * VP_X, mid(VP_LINE))
        d.via2(s * VP_X, mid(VP_PAIR))
    guard_ring(d, -half, CELL_Y0, half, y1)
    assert tail_end + 0.3 <= half - GUARD
    return cell, side


def inverters(top, x_left, x_right, y1):
    """XIN0..2 / XIP0..2 in a ringed block left of the first cell: gates on B0..B2, outputs
    on B0B..B2B (their lines' pieces in the block, BLOCK_LINES), nfets under them, pfets
    (own n-well) over them."""
    d = Draw(top)
    n0, p0 = 5.2, 11.9                     # nfet and pfet diffusions' lower edges
    cols = [g(x_left + 2.0 + 1.4 * k) for k in range(3)]
    xv = g(x_left + 0.9)                   # VDD drop from the pfets' rail to the VDD line
    for k, gx in enumerate(cols):
        bit_in, bit_out = mid(BLOCK_LINES[f"B{k}"]), mid(BLOCK_LINES[f"B{k}B"])
        for y0, wdt in ((n0, INV_WN), (p0, INV_WP)):
            d.box(DIFF, gx - 0.385, y0, gx + 0.385, y0 + wdt)
        d.box(POLY, gx - 0.075, n0 - 0.13, gx + 0.075, p0 + INV_WP + 0.13)
        d.box(POLY, gx - 0.635, bit_in - 0.165, gx + 0.075, bit_in + 0.165)
        d.poly_contact(gx - 0.5, bit_in)
        d.via1(gx - 0.5, bit_in)
        d.sd(gx - 0.23, n0, n0 + INV_WN, m1=(4.3, n0 + INV_WN - 0.05))
        d.sd(gx + 0.23, n0, n0 + INV_WN, m1=(n0 + 0.05, p0 + 0.5))
        d.sd(gx - 0.23, p0, p0 + INV_WP, m1=(p0 + 0.08, p0 + 1.6))
        d.sd(gx + 0.23, p0, p0 + INV_WP)
        d.via1(gx + 0.23, bit_out)
    xa, xb = cols[0] - 0.385, cols[-1] + 0.385
    d.box(NSDM, xa - 0.125, n0 - 0.125, xb + 0.125, n0 + INV_WN + 0.125)
    d.box(PSDM, xa - 0.125, p0 - 0.125, xb + 0.125, p0 + INV_WP + 0.125)
    # n-tap rail over the pfets (VDD), their n-well, and the drop to the VDD line
    t0, t1 = p0 + 1.3, p0 + 1.71
    d.box(TAP, xa, t0, xb, t1)
    d.box(NSDM, xa - 0.125, t0 - 0.125, xb + 0.125, t1 + 0.125)
    d.row(LICON, 0.17, 0.17, mid((t0, t1)), xa + 0.12, xb - 0.12)
    d.box(LI, xa, t0, xb, t1)
    d.row(MCON, 0.17, 0.19, mid((t0, t1)), xa + 0.12, xb - 0.12)
    d.box(M1, xv - 0.13, t0, xb, t1)
    d.box(NWELL, xa - 0.3, p0 - 0.3, xb + 0.3, t1 + 0.3)
    d.box(M1, xv - 0.13, mid(VDD_LINE), xv + 0.13, t1)
    d.via1(xv, mid(VDD_LINE))
    # the nfets' sources to the ring
    d.box(M1, x_left + 0.2, 4.2, xb, 4.6)
    guard_ring(d, x_left, CELL_Y0, x_right, y1, shared_right=True)


# the six bit lines where they pass the inverters' block (bit 2's go on through the cells;
# bits 1 and 0 jog up there to the upper band's lines)
BLOCK_LINES = {**LOW_LINES, "B1": (7.5, 7.8), "B1B": (9.6, 9.9), "B0": (10.2, 10.5), "B0B": (10.8, 11.1)}
X_INV = -8.4                # the inverters' block, left of cell 1
X_JOG = -2.6                # the bit-1 and bit-0 lines' jogs (met3), 0.8 apart from here
MIRROR = (-1, 1, 1)         # cell 1 drawn mirrored (P side on the right), cells 2 and 3 upright


def build():
    lib = gdstk.Library("ring_core", unit=1e-6, precision=1e-9)
    probe = gdstk.Library()
    _, extent = side_cell(probe)
    # half a cell: the tail row's guard ring clearance, or the outer MIM plates 0.7 in from
    # the edge so that two cells' plates stand 1.4 apart (capm.11 across the joint)
    half = g(max(14.4, extent + 0.7))
    half = g(-(-half // 0.1) * 0.1)        # on a 0.1 um step
    cell, _ = delay_cell(lib, half)
    top = lib.new_cell("ring_core")
    d = Draw(top)
    centres = [g((2 * k + 1) * half) for k in range(3)]
    for cx, s in zip(centres, MIRROR):
        top.add(gdstk.Reference(cell, (cx, 0)) if s > 0 else
                gdstk.Reference(cell, (cx, 0), rotation=3.141592653589793, x_reflection=True))
    _, top_lines, y1 = upper_frame()
    inverters(top, X_INV, GUARD, y1)
    for span in [VDD_LINE, *LOW_LINES.values(), NC_LINE, NB_LINE, VP_LINE]:
        d.box(M2, X_INV + 0.6, span[0], 0, span[1])
    for i, name in enumerate(("B1", "B1B", "B0", "B0B")):
        xj = g(X_JOG + 0.8 * i)
        low, high = BLOCK_LINES[name], top_lines[name]
        d.box(M2, X_INV + 0.6, low[0], xj + 0.185, low[1])
        d.box(M2, xj - 0.185, high[0], 0, high[1])
        d.box(M3, xj - 0.15, mid(low), xj + 0.15, mid(high))
        d.via2(xj, mid(low))
        d.via2(xj, mid(high))
    # where each node's wires meet the channel: its output spine in cell k and its input
    # stub in cell k + 1 (cell 1 crossed: INP = X3N, INN = X3P). Cell 1 is drawn mirrored
    # (its P side on the right), so the crossed feedback runs from cell 3's N spine to a stub
    # on cell 1's near side: every node then needs 2 pitches + SPINE_X - STUB_X at most
    # (with cell 1 upright, 2 pitches + SPINE_X + STUB_X)
    inputs = {0: ("X3N", "X3P"), 1: ("X1P", "X1N"), 2: ("X2P", "X2N")}   # (INP, INN)
    ends = {net: [] for net in TRACK_ORDER}
    for k, cx in enumerate(centres):
        s = MIRROR[k]
        for x, net in ((cx - s * SPINE_X, f"X{k + 1}P"), (cx + s * SPINE_X, f"X{k + 1}N"),
                       (cx - s * STUB_X, inputs[k][0]), (cx + s * STUB_X, inputs[k][1])):
            ends[net].append(g(x))
            d.via3(x, mid(track_y(TRACK_ORDER.index(net))))
    # node tracks (met4), all as long as the longest need, each placed over its own two ends
    # with its extra length shared out on both sides where the channel allows
    x_l = min(min(v) for v in ends.values()) - 0.19
    x_r = max(max(v) for v in ends.values()) + 0.19
    length = g(max(max(v) - min(v) for v in ends.values()) + 0.38)
    spans = {}
    for k, net in enumerate(TRACK_ORDER):
        y0, y1_ = track_y(k)
        x0 = g(min(max((min(ends[net]) + max(ends[net]) - length) / 2, x_l), x_r - length))
        spans[net] = (x0, g(x0 + length))
        d.box(M4, x0, y0, x0 + length, y1_)
    for k, cx in enumerate(centres):
        d.label(M2, f"T{k + 1}", cx, mid(TAIL_BAR))
    # ports
    xl = X_INV + 0.8
    for name, span in (("VDD", VDD_LINE), ("B2", LOW_LINES["B2"]), ("B1", BLOCK_LINES["B1"]),
                       ("B0", BLOCK_LINES["B0"]), ("NB", NB_LINE), ("NC", NC_LINE), ("VP", VP_LINE)):
        d.label(M2, name, xl, mid(span))
    d.label(M1, "VSS", X_INV + 1.0, CELL_Y0 + GUARD / 2)
    for name in ("X3P", "X3N"):
        d.label(M4, name, spans[name][1] - 0.5, mid(track_y(TRACK_ORDER.index(name))))
    return lib, top, half


def well_figures():
    """The drawn isolated p-well of one delay cell: (area um2, perimeter um)."""
    w, h = 2 * HOLE_X, HOLE_Y[1] - HOLE_Y[0]
    return round(w * h, 3), round(2 * (w + h), 3)


def main(argv):
    out, folder = OUT, CIRCUIT
    args = list(argv)
    while args:
        key = args.pop(0)
        if key in ("--out", "--circuit") and args:
            value = Path(args.pop(0)).resolve()
            out, folder = (value, folder) if key == "--out" else (out, value)
        else:
            sys.exit(__doc__)
    load_sizes(folder)
    lib, top, half = build()
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    area, perim = well_figures()
    shown = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    print(f"wrote {shown}: ring_core {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2; "
          f"cell pitch {2 * half:.2f} um")
    print(f"isolated p-well of each delay cell: area {area} um2, perimeter {perim} um")
    fixed = f"fixed {MIM_FIXED[0]} x {MIM_FIXED[1]}" if MIM_FIXED else "no fixed MIM"
    print(f"MIMs read from {folder}: {fixed}, bank " + ", ".join(f"{w} x {l}" for w, l in MIM_BANK))


if __name__ == "__main__":
    main(sys.argv[1:])
