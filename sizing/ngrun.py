"""Shared plumbing of the sizing sweeps: corner model headers written from
$PDK_ROOT, one batch ngspice process a sweep, strict wrdata reading, and the
CSV writer with the provenance line.

Corners are the sign-off's: tt (27 C, res/cap nominal), ss (-40 C, res/cap
high), ff (85 C, res/cap low).
"""
import math
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing"
BUILD = ROOT / "build" / "sizing"

# corner: (fet section, res corner, cap corner, rescap file stem, sign-off temperature)
CORNERS = {
    "tt": ("tt", "nom", "nom", "res_typical__cap_typical", 27.0),
    "ss": ("ss", "high", "high", "res_high__cap_high", -40.0),
    "ff": ("ff", "low", "low", "res_low__cap_low", 85.0),
}
CORNER_ORDER = ("tt", "ss", "ff")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimError(RuntimeError):
    """An ngspice run or its output that cannot be trusted."""


def pdk_combined():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    comb = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not comb.is_dir():
        raise SimError(f"no sky130A combined models under {root}")
    return comb


def header_text(corner):
    """The model header the sign-off loads at this corner: process fet
    parameters, res and cap corner parameters, then the model files."""
    fet, res, cap, rescap, _ = CORNERS[corner]
    c = pdk_combined()
    cont = c / "continuous"
    lines = [
        f"* sizing header: process {fet}, res {res}, cap {cap} (same files signoff loads)",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{fet}.spice",
        f".include {cont}/parameters_res_{res}.spice",
        f".include {cont}/parameters_cap_{cap}.spice",
        f".include {cont}/models_global.spice",
        f".include {cont}/models_fet.spice",
        f".include {cont}/models_bjt.spice",
        f".include {cont}/models_diodes.spice",
        f".include {cont}/models_resistors.spice",
        f".include {cont}/models_capacitors.spice",
        f".include {c}/corners/{fet}.spice",
        f".include {c}/corners/{fet}/specialized_cells.spice",
        f".include {c}/rescap/{rescap}.spice",
        f".include {c}/rescap/{rescap}__lin.spice",
    ]
    for ln in lines[6:]:
        p = Path(ln.split(None, 1)[1])
        if not p.is_file():
            raise SimError(f"model file missing: {p}")
    return "\n".join(lines) + "\n"


def prepare():
    """Write the three corner headers and the .spiceinit into build/sizing/."""
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / ".spiceinit").write_text(SPICEINIT)
    for corner in CORNER_ORDER:
        (BUILD / f"{corner}.spice").write_text(header_text(corner))


def header_path(corner):
    p = BUILD / f"{corner}.spice"
    if not p.is_file():
        prepare()
    return p


def run_deck(name, text, timeout=600):
    """Run one deck as one batch ngspice process in build/sizing/. A non-zero
    exit, a timeout or an ngspice error line is an error."""
    prepare()
    deck = BUILD / f"{name}.sp"
    log = BUILD / f"{name}.log"
    deck.write_text(text)
    try:
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=BUILD,
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise SimError(f"{name}: ngspice timed out") from e
    log.write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    out = r.stdout + r.stderr
    bad = [ln for ln in out.splitlines()
           if ln.lower().startswith("error") or "no such vector" in ln.lower()
           or "is not available" in ln.lower() or "singular matrix" in ln.lower()
           or "timestep too small" in ln.lower()]
    if r.returncode != 0 or bad:
        raise SimError(f"{name}: ngspice failed (rc {r.returncode}): "
                       + "; ".join(bad[:5]) + f" (log {log})")
    return out


def read_wrdata(path, names, nrows=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: a header
    line of vector names, then rows of numbers. Returns {name: [floats]}.
    A missing file, a missing column, a short or ragged row, a row count other
    than nrows, or a non-finite number is an error."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"missing wrdata file {path}")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise SimError(f"{path}: no data rows")
    head = lines[0].split()
    cols = {}
    for n in names:
        if n not in head:
            raise SimError(f"{path}: no column {n!r} (has {head[:6]}...)")
        cols[n] = head.index(n)
    data = {n: [] for n in names}
    for i, ln in enumerate(lines[1:], 2):
        f = ln.split()
        if len(f) != len(head):
            raise SimError(f"{path}:{i}: {len(f)} fields, header has {len(head)}")
        for n, k in cols.items():
            try:
                v = float(f[k])
            except ValueError as e:
                raise SimError(f"{path}:{i}: not a number: {f[k]!r}") from e
            if not math.isfinite(v):
                raise SimError(f"{path}:{i}: non-finite {n}")
            data[n].append(v)
    got = len(lines) - 1
    if nrows is not None and got != nrows:
        raise SimError(f"{path}: {got} rows, expected {nrows}")
    return data


def write_csv(name, columns, rows):
    """Write sizing/NAME.csv: the provenance comment, the column names, rows."""
    path = SIZING / f"{name}.csv"
    out = [f"# made by sizing/{name}.py; remake with make tables", ",".join(columns)]
    for r in rows:
        if len(r) != len(columns):
            raise SimError(f"{name}: row of {len(r)} fields, {len(columns)} columns")
        out.append(",".join(fmt(v) for v in r))
    path.write_text("\n".join(out) + "\n")
    return path


def fmt(v):
    if isinstance(v, str):
        return v
    if isinstance(v, int):
        return str(v)
    return f"{v:.5g}"


def frange(a, b, step):
    """Inclusive float range with a count-bounded loop."""
    n = int(round((b - a) / step))
    return [round(a + k * step, 6) for k in range(n + 1)]
