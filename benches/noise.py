"""noise: phase noise at 1 MHz offset, an ESTIMATE from ngspice .noise on the
delay cell (ngspice has no periodic noise analysis and its devices are silent
in transient). Prints pn_1mhz_dbc_hz, its three parts pn_cell_dbc_hz (the
delay cell's own white part L_w), pn_vp_dbc_hz (vtoi's, L_VP) and pn_nb_dbc_hz
(tailbias's, L_NB), and kvco_local_mhz_v (the local Kvco at 0.8 V that L_VP
uses), all the same estimate; on lines starting with '#', the numbers behind
them.

Point: VCTRL 0.8 V, band code CODE (fixed, no trim: only tuning and carrier
trim), the corner's supply and temperature.

Runs, all in one ngspice process (libngspice):
1. Transients of the whole IP in its fixture (benches/vco.py): VCTRL 0.75,
   0.80, 0.85 V, and at 0.80 V the reference 1 uA below and above its 20 uA
   (a fixture source beside IREF). They give f0 and the differential slew
   rate SR at the zero crossings of the ring nodes X1 and X2 (at 0.80 V),
   Kvco = df/dVCTRL and K_I = df/dIREF (central differences).
2. .noise on a noise fixture (NOISE_DECK): the real tailbias and vtoi at
   VCTRL 0.8 V feeding three delay cells A -> B -> C. A has its inputs tied to
   its own OUTP, so it sits at the balanced level of a ring node and drives
   both inputs of B with it: B is at the operating point of a ring stage at
   its crossing (pair balanced), and sees no differential input. B is loaded
   by C and every node carries what ring_core puts on its ring node X1P: a
   band_bank at CODE, and the fixed node MIM and any other capacitance on X1P
   (the extracted wiring, once ring_core is drawn) as read from ring_core in
   the netlist the bench is given (node_load). Each cell's TAIL carries what
   lugsail_ring hangs on ring_core's T1 (the isolated p-well's junction to
   the deep n-well), read from circuit/lugsail_ring.spice, and any capacitance
   on T1 inside ring_core (tail_load). The fixture resistors of the VCTRL and
   IREF sources are noiseless (noisy=0): their noise is the PLL's and the
   reference's, not the IP's.

Formulas (McNeill, "Jitter in ring oscillators"; Hajimiri, Limotyrakis and
Lee, "Jitter and phase noise in ring oscillators"):
  white part, from the stage's own noise:
    sigma_v^2  = integral of S_v(f) df over F_LO..F_HI, S_v the differential
                 output noise density of B (V^2/Hz)
    sigma_td   = sigma_v / SR                      jitter of one stage edge
    sigma_T^2  = 2 N sigma_td^2, N = 3             2N independent edges a period
    kappa^2    = sigma_T^2 / T0 = sigma_T^2 f0     (s)
    L_w(df)    = f0^2 kappa^2 / df^2               (1/Hz)
  bias part, low-frequency noise on the control and bias lines taken as
  frequency modulation (narrow-band FM: L = S_f / (2 df^2)):
    S_vin      = S_VP(df) / G_VP^2, S_VP the noise density at VP and G_VP =
                 dVP/dVCTRL at 1 kHz: vtoi's noise referred to VCTRL
    S_iin      = S_NB(df) / Z_NB^2, S_NB the noise density at NB and Z_NB =
                 dV(NB)/dIREF at 1 kHz: tailbias's noise referred to IREF
    L_b(df)    = (Kvco^2 S_vin + K_I^2 S_iin) / (2 df^2)
  estimate:   L(1 MHz) = 10 log10(L_w + L_b) dBc/Hz.

Left out (so it is an estimate): the time-varying noise gain of the stage
(ISF), upconverted flicker noise of the pair and loads, the noise of each
tail's own devices and of the NC branch, the output buffer's noise.

It exits non-zero when a simulation fails (tools/spice.py raises SpiceError on
an ngspice error line), when an operating point falls back to a transient
one, when B is not balanced, when f(VCTRL) does not rise through 0.8 V, or
when the poly loads make no noise.
"""
import math
import os
import sys

import numpy as np

import vco
from vco import M, SpiceError

CODE = 3
VCTRL = 0.8
DV = 0.05            # V: VCTRL step of the Kvco difference
DI = 1e-6            # A: IREF step of the K_I difference
N_STAGES = 3
TSTOP_NS = 16.0
SETTLE_NS = 8.0
F_OFS = 1e6          # offset of the figure
F_LO, F_HI = 1e7, 2e11   # integration band of the stage noise (above the flicker corner)
K_B = 1.380649e-23

# the fixture's extra source beside IREF (zero except in the K_I runs)
EXTRA = """.param diref=0
IDREF 0 iref {diref}
"""

NOISE_DECK = """* lugsail-ring noise fixture (written by benches/noise.py)
.include {header}
.include {netlist}
* lugsail_ring, not instanced: it brings what it includes for the tail loads
.include {top}
VDD vdd 0 {vdd}
* control: the loop-filter source, its resistor noiseless (the PLL's noise)
VCT vct_src 0 dc {vctrl} ac 1
RCT vct_src vctrl 10k noisy=0
CCT vctrl 0 10p
* reference: 20 uA || 1 MOhm || 1 pF, the resistor noiseless
IREF 0 iref dc 20u ac 1
RREF iref 0 1Meg noisy=0
CREF iref 0 1p
VEN en 0 {vdd}
XBIAS vdd 0 en iref nb nc iofs tailbias
XVTOI vdd 0 en vctrl iofs vp vtoi
* band code {code}, static, and its B-bar lines (ring_core's local inverters)
VB2 b2 0 {b2}
VB1 b1 0 {b1}
VB0 b0 0 {b0}
VB2B b2b 0 {b2b}
VB1B b1b 0 {b1b}
VB0B b0b 0 {b0b}
{cells}
* A: inputs on its own OUTP, the balanced level of a ring node
XA vdd 0 ap ap ap an nb nc vp ta delay_cell
* B: the stage whose output noise is measured, both inputs at the balanced level
XB vdd 0 ap ap bp bn nb nc vp tb delay_cell
* C: the next stage, B's load
XC vdd 0 bp bn cp cn nb nc vp tc delay_cell
* the loads of ring_core's ring node X1P on every node, of its tail T1 on
* every tail (read from the netlists, see node_load and tail_load)
{loads}
.end
"""

MIM = "sky130_fd_pr__cap_mim_m3_1"


def read_subckts(path, seen=None):
    """{name: (ports, [element lines])} of every .subckt in a SPICE file (names,
    nodes and models in lower case; continuation lines joined, comments
    dropped, .include files followed). A missing file raises SpiceError."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return {}
    seen.add(path)
    try:
        with open(path) as fh:
            raw = fh.read().splitlines()
    except OSError as exc:
        raise SpiceError(f"cannot read {path}: {exc}") from exc
    lines = []
    for ln in raw:
        ln = ln.split("$")[0].rstrip() if " $" in ln else ln.rstrip()
        if not ln.strip() or ln.lstrip().startswith("*"):
            continue
        if ln.lstrip().startswith("+") and lines:
            lines[-1] += " " + ln.lstrip()[1:]
        else:
            lines.append(ln.strip())
    out, cur = {}, None
    for ln in lines:
        words = ln.lower().split()
        if words[0] == ".include":
            inc = ln.split(None, 1)[1].strip().strip("'\"")
            out.update(read_subckts(os.path.join(os.path.dirname(path), inc), seen))
        elif words[0] == ".subckt":
            cur = (words[2:], [])
            out[words[1]] = cur
        elif words[0] == ".ends":
            cur = None
        elif cur is not None and not words[0].startswith("."):
            cur[1].append(ln)
    return out


def element(line):
    """(name, nodes, model or value, params) of an element line; for an
    instance the model is the last word before its parameters."""
    words = line.split()
    plain = [w for w in words if "=" not in w]
    params = [w for w in words if "=" in w]
    name = plain[0].lower()
    if name[0] == "c":
        return name, [n.lower() for n in plain[1:3]], plain[3] if len(plain) > 3 else "", params
    return name, [n.lower() for n in plain[1:-1]], plain[-1].lower(), params


def caps_on(cells, cell, net):
    """The capacitors on one net of a cell, as (kind, other node, text): each
    MIM of the kit (kind 'mim', text its model and parameters) and each plain
    capacitor (kind 'c', text its value and parameters). Devices and cell
    instances on the net are not loads here (the fixture has its own)."""
    if cell not in cells:
        raise SpiceError(f"no .subckt {cell} in the netlist")
    found = []
    for line in cells[cell][1]:
        name, nodes, model, params = element(line)
        if net not in nodes:
            continue
        if name[0] == "c":
            other = nodes[1] if nodes[0] == net else nodes[0]
            found.append(("c", other, " ".join([model] + params)))
        elif name[0] == "x" and model == MIM and len(nodes) == 2:
            other = nodes[1] if nodes[0] == net else nodes[0]
            found.append(("mim", other, " ".join([MIM] + params)))
    return found


def node_load(cells):
    """What ring_core (in the netlist the bench is given) puts on its ring
    node X1P besides the cells' own devices and the band bank: its fixed node
    MIM (to VSS) and any other capacitance (the extracted wiring of a drawn
    core). Returns SPICE lines with {n} for the fixture's node. A MIM from X1P
    to another net is a band bank's unit in a flat (extracted) ring_core: the
    fixture's band_bank stands for it. A plain capacitor to a net other than
    VSS is put to ground: the fixture has no such net. A ring_core without a
    fixed MIM from X1P to VSS raises SpiceError."""
    lines, mims = [], 0
    for k, (kind, other, text) in enumerate(caps_on(cells, "ring_core", "x1p")):
        if kind == "mim":
            if other != "vss":
                continue
            lines.append(f"XF{k}{{n}} {{n}} 0 {text}")
            mims += 1
        else:
            lines.append(f"CW{k}{{n}} {{n}} 0 {text}")
    if mims == 0:
        raise SpiceError("ring_core: no fixed node MIM from X1P to VSS in the netlist")
    return lines


def tail_load(cells, top_path):
    """What the level above hangs on ring_core's first tail T1 (the elements
    of lugsail_ring on T1 other than ring_core itself: the p-well junction),
    with any capacitance on T1 inside ring_core. Returns SPICE lines with {n}
    for the fixture's tail; lugsail_ring's VDD and VSS become vdd and 0, and
    any other net of such an element raises SpiceError."""
    top = read_subckts(top_path).get("lugsail_ring")
    if top is None:
        raise SpiceError(f"no .subckt lugsail_ring in {top_path}")
    _ports, body = top
    core = [element(ln) for ln in body if element(ln)[2] == "ring_core"]
    if len(core) != 1:
        raise SpiceError(f"lugsail_ring holds {len(core)} ring_core instances, not 1")
    core_ports = cells["ring_core"][0]
    if "t1" not in core_ports:
        raise SpiceError("ring_core has no port T1")
    t1 = core[0][1][core_ports.index("t1")]
    lines = []
    for ln in body:
        name, nodes, model, params = element(ln)
        if t1 not in nodes or model == "ring_core":
            continue
        mapped = []
        for node in nodes:
            if node == t1:
                mapped.append("{n}")
            elif node in ("vdd", "vss"):
                mapped.append({"vdd": "vdd", "vss": "0"}[node])
            else:
                raise SpiceError(f"lugsail_ring: {name} on the tail ties it to {node}, "
                                 "which the noise fixture does not have")
        words = ln.split()
        lines.append(" ".join([f"{words[0]}{{n}}"] + mapped + words[1 + len(nodes):]))
    for k, (kind, other, text) in enumerate(caps_on(cells, "ring_core", "t1")):
        prefix = "XT" if kind == "mim" else "CT"
        lines.append(f"{prefix}{k}{{n}} {{n}} 0 {text}")
    return lines


def at_freq(freq, dens, f):
    """A noise density (V or A per rtHz) at f, log-log between sweep points."""
    freq, dens = np.asarray(freq), np.asarray(dens)
    if not freq[0] <= f <= freq[-1] or np.any(dens <= 0):
        raise SpiceError(f"noise sweep {freq[0]:g}..{freq[-1]:g} Hz does not give {f:g} Hz")
    return float(np.exp(np.interp(math.log(f), np.log(freq), np.log(dens))))


BAD = ("transient op", "gmin stepping failed", "source stepping failed", "aborted",
       "without convergence", "not in circuit")


def check_lines(what, lines):
    """An analysis whose operating point fell back to a transient one, or that
    ngspice aborted with only a warning, is a failed simulation."""
    bad = [ln for ln in lines if any(b in ln.lower() for b in BAD)]
    if bad:
        raise SpiceError(f"{what}: " + " | ".join(bad[:3]))


def device_totals(names):
    """The per-device totals among ngspice's noise vectors: a name is a part
    (onoise_r.x.rbody_thermal, onoise.m.x.msky130_fd_pr__nfet_01v8.id) when
    another name is its prefix followed by '.' or '_'."""
    full = set(names)
    out = []
    for n in names:
        parts = [n[:k] for k in range(len(n)) if n[k] in "._"]
        if not any(p in full for p in parts):
            out.append(n)
    return out


def top_devices(freq, dev, total_sq, f=None, count=4):
    """The largest device shares of a noise run: of the density squared at f,
    or of the integral over the sweep when f is None."""
    share = {}
    for n, d in dev.items():
        v = at_freq(freq, d, f) ** 2 if f else float(np.trapezoid(d ** 2, freq))
        label = n.split(".", 1)[1] if n.startswith("onoise.") else n[len("onoise_"):]
        share[label] = v / total_sq
    return sorted(share.items(), key=lambda kv: -kv[1])[:count]


def noise_run(ng, out, src, f_start, f_stop, pts=10):
    """One .noise run: (freq, {'onoise', 'inoise'} densities, {device: onoise
    density}) of its spectrum plot, and onoise_total of its total plot."""
    check_lines(f"noise {out}", ng.cmd(f"noise {out} {src} dec {pts} {f_start:g} {f_stop:g} 1"))
    total = float(ng.vec("onoise_total")[0])
    ng.cmd("setplot previous")          # the spectrum plot (noise1 kind)
    freq = ng.vec("frequency")
    spec = {"onoise": ng.vec("onoise_spectrum"), "inoise": ng.vec("inoise_spectrum")}
    names = [ln.split(":")[0].strip() for ln in ng.cmd("display")
             if ln.strip().startswith("onoise") and ":" in ln]
    names = [n for n in names if n != "onoise_spectrum"]
    dev = {n: ng.vec(n) for n in device_totals(names)}
    return freq, spec, dev, total


def main():
    name, _process, vdd, temp = vco.corner()
    sdir = vco.env("SIGNOFF_DIR")
    print("# ESTIMATE: phase noise from .noise on the delay cell (stage noise as jitter, "
          "bias noise as FM); not a periodic noise analysis")
    bench = vco.Vco("noise", save_ring=True, extra=EXTRA)
    settle = SETTLE_NS * 1e-9

    def run(vctrl, diref=0.0):
        bench.ng.cmd(f"alterparam diref={diref:g}")
        w = bench.tran(TSTOP_NS, vctrl, CODE, vdd, temp)
        f = M.frequency(w["time"], w["v(xdut.xcore.x2p)"] - w["v(xdut.xcore.x2n)"], settle)
        return w, f

    # --- transients of the whole IP ------------------------------------------
    w0, f0 = run(VCTRL)
    f_m = run(VCTRL - DV)[1]
    f_p = run(VCTRL + DV)[1]
    f_il = run(VCTRL, -DI)[1]
    f_ih = run(VCTRL, +DI)[1]
    if not f_m < f0 < f_p:
        raise M.MeasureError(f"f(VCTRL) does not rise through {VCTRL} V: {f_m / 1e6:.1f}, "
                             f"{f0 / 1e6:.1f}, {f_p / 1e6:.1f} MHz at {VCTRL - DV:g}, {VCTRL:g}, "
                             f"{VCTRL + DV:g} V; no Kvco")
    kvco = (f_p - f_m) / (2 * DV)
    k_i = (f_ih - f_il) / (2 * DI)
    slopes = np.concatenate([
        M.crossing_slopes(w0["time"], w0[f"v(xdut.xcore.x{k}p)"] - w0[f"v(xdut.xcore.x{k}n)"],
                        settle) for k in (1, 2)])
    sr = float(np.mean(slopes))
    swing = min(vco.ring_swings(w0, settle)[:2])
    print(f"# {name}, {vdd:.2f} V, {temp:g} C, code {CODE}, VCTRL {VCTRL} V: "
          f"f0 = {f0 / 1e6:.1f} MHz, ring swing {swing:.3f} Vpp")
    print(f"# f({VCTRL - DV:.2f} V) = {f_m / 1e6:.1f} MHz, f({VCTRL + DV:.2f} V) = "
          f"{f_p / 1e6:.1f} MHz: Kvco = {kvco / 1e6:.1f} MHz/V")
    print(f"# f(IREF -1 uA) = {f_il / 1e6:.2f} MHz, f(IREF +1 uA) = {f_ih / 1e6:.2f} MHz: "
          f"K_I = {k_i * 1e-12:.3f} MHz/uA")
    print(f"# slew at X1/X2 crossings: mean {sr * 1e-9:.2f} V/ns "
          f"({slopes.size} crossings, {slopes.min() * 1e-9:.2f}..{slopes.max() * 1e-9:.2f})")

    # --- .noise on the fixture, in the same ngspice process -------------------
    bits = [(CODE >> k) & 1 for k in (2, 1, 0)]
    netlist = vco.env("SIGNOFF_NETLIST")
    cells = read_subckts(netlist)
    # the ring node's load as ring_core has it: a band bank at CODE (the fixture
    # sets the code), then the fixed node MIM and any wiring read from ring_core
    node = node_load(cells)
    # the tail's: lugsail_ring's p-well junction on T1, and ring_core's wiring
    top = os.path.join(vco.ROOT, "circuit", "lugsail_ring.spice")
    tail = tail_load(cells, top)
    print("# ring node load read from ring_core (X1P): "
          + "; ".join(ln.replace("{n}", "N") for ln in node))
    print("# tail load read from lugsail_ring and ring_core (T1): "
          + ("; ".join(ln.replace("{n}", "T") for ln in tail) if tail else "none"))
    loads = []
    for n in ("ap", "an", "bp", "bn", "cp", "cn"):
        loads.append(f"XBK{n} {n} 0 b2 b1 b0 b2b b1b b0b band_bank")
        loads += [ln.replace("{n}", n) for ln in node]
    for n in ("ta", "tb", "tc"):
        loads += [ln.replace("{n}", n) for ln in tail]
    # the delay cell and band bank come with ring_core's schematic; an
    # extracted ring_core is flat, and then the fixture takes them from circuit/
    own = [f".include {os.path.join(vco.ROOT, 'circuit', c + '.spice')}"
           for c in ("delay_cell", "band_bank") if c not in cells]
    text = NOISE_DECK.format(
        header=vco.env("SIGNOFF_HEADER"), netlist=netlist, top=top, vdd=vdd,
        vctrl=VCTRL, code=CODE, loads="\n".join(loads), cells="\n".join(own),
        b2=vdd * bits[0], b1=vdd * bits[1], b0=vdd * bits[2],
        b2b=vdd * (1 - bits[0]), b1b=vdd * (1 - bits[1]), b0b=vdd * (1 - bits[2]))
    deck = os.path.join(sdir, "noise_fixture.sp")
    with open(deck, "w") as f:
        f.write(text)
    ng = bench.ng
    ng.source(deck)
    ng.cmd(f"option temp={temp:g}")
    check_lines("op", ng.cmd("op"))
    vbp, vbn, vap = (float(ng.vec(n)[0]) for n in ("v(bp)", "v(bn)", "v(ap)"))
    vvp, vnb, vtb = (float(ng.vec(n)[0]) for n in ("v(vp)", "v(nb)", "v(tb)"))
    idd = -float(ng.vec("vdd#branch")[0])
    print(f"# fixture op: V(ap) {vap:.4f}, V(bp) {vbp:.4f}, V(bn) {vbn:.4f}, "
          f"V(TAIL of B) {vtb:.4f}, V(VP) {vvp:.4f}, V(NB) {vnb:.4f} V, "
          f"I(VDD) {idd * 1e3:.3f} mA")
    if abs(vbp - vbn) > 1e-3 or not 0.1 < vdd - vbp < 1.0:
        raise SpiceError("noise fixture: stage B is not at a balanced ring operating point")

    # white part: stage B's differential output noise as edge jitter
    freq, spec, dev, total = noise_run(ng, "v(bp,bn)", "vct", F_LO, F_HI, pts=20)
    sigma_v = math.sqrt(float(np.trapezoid(spec["onoise"] ** 2, freq)))
    if abs(sigma_v - total) > 0.02 * total:
        raise SpiceError(f"integral {sigma_v:g} V against ngspice's onoise_total {total:g} V")
    poly = {n: float(np.trapezoid(d ** 2, freq)) for n, d in dev.items()
            if n.startswith("onoise_r.xb.xr")}
    if len(poly) < 4 or min(poly.values()) <= 0:
        raise SpiceError(f"the poly loads of B make no noise in .noise: {sorted(poly)}")
    print("# B's output noise by device (share of sigma_v^2): " + ", ".join(
        f"{n} {100 * v:.1f} %" for n, v in top_devices(freq, dev, sigma_v ** 2)))
    print(f"# poly loads of B (heads and bodies): {100 * sum(poly.values()) / sigma_v ** 2:.1f} %"
          f" of sigma_v^2; S_v at 100 MHz {at_freq(freq, spec['onoise'], 1e8) * 1e9:.2f} nV/rtHz")
    sigma_td = sigma_v / sr
    sigma_t = math.sqrt(2 * N_STAGES) * sigma_td
    kappa2 = sigma_t ** 2 * f0
    l_w = f0 ** 2 * kappa2 / F_OFS ** 2
    print(f"# sigma_v = {sigma_v * 1e3:.3f} mV rms ({F_LO:g}..{F_HI:g} Hz), "
          f"sigma_td = {sigma_td * 1e15:.1f} fs, sigma_T = {sigma_t * 1e15:.1f} fs, "
          f"kappa = {math.sqrt(kappa2):.4g} s^0.5")
    print(f"# white part L_w(1 MHz) = {10 * math.log10(l_w):.1f} dBc/Hz")

    # bias part: vtoi's noise at VP referred to VCTRL, tailbias's at NB to IREF
    freq, spec, dev, _t = noise_run(ng, "v(vp)", "vct", 1e3, 1e7, pts=10)
    s_vp = at_freq(freq, spec["onoise"], F_OFS) ** 2
    top_vp = top_devices(freq, dev, s_vp, F_OFS, 3)
    g_vp = at_freq(freq, spec["onoise"], 1e3) / at_freq(freq, spec["inoise"], 1e3)
    s_vin = s_vp / g_vp ** 2
    freq, spec, dev, _t = noise_run(ng, "v(nb)", "iref", 1e3, 1e7, pts=10)
    s_nb = at_freq(freq, spec["onoise"], F_OFS) ** 2
    top_nb = top_devices(freq, dev, s_nb, F_OFS, 3)
    z_nb = at_freq(freq, spec["onoise"], 1e3) / at_freq(freq, spec["inoise"], 1e3)
    s_iin = s_nb / z_nb ** 2
    l_vp = kvco ** 2 * s_vin / (2 * F_OFS ** 2)
    l_nb = k_i ** 2 * s_iin / (2 * F_OFS ** 2)
    print(f"# VP: {math.sqrt(s_vp) * 1e9:.2f} nV/rtHz at 1 MHz, dVP/dVCTRL {g_vp:.3f}, "
          f"at VCTRL {math.sqrt(s_vin) * 1e9:.2f} nV/rtHz: L_VP {10 * math.log10(l_vp):.1f} dBc/Hz")
    print(f"# NB: {math.sqrt(s_nb) * 1e9:.2f} nV/rtHz at 1 MHz, dNB/dIREF {z_nb / 1e3:.2f} kOhm, "
          f"at IREF {math.sqrt(s_iin) * 1e12:.3f} pA/rtHz: L_NB {10 * math.log10(l_nb):.1f} dBc/Hz")
    for what, top in (("VP", top_vp), ("NB", top_nb)):
        print(f"# {what} noise at 1 MHz by device: "
              + ", ".join(f"{n} {100 * v:.1f} %" for n, v in top))
    pn = 10 * math.log10(l_w + l_vp + l_nb)
    print(f"# ESTIMATE: L(1 MHz) = 10 log10(L_w + L_VP + L_NB) at f0 {f0 / 1e6:.1f} MHz; "
          "each part below is the same estimate, not a periodic noise analysis")
    print(f"pn_cell_dbc_hz = {10 * math.log10(l_w):.2f}")
    print(f"pn_vp_dbc_hz = {10 * math.log10(l_vp):.2f}")
    print(f"pn_nb_dbc_hz = {10 * math.log10(l_nb):.2f}")
    print(f"kvco_local_mhz_v = {kvco / 1e6:.1f}")
    print(f"pn_1mhz_dbc_hz = {pn:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, M.MeasureError) as e:
        print(f"noise: {e}", file=sys.stderr)
        sys.exit(1)
