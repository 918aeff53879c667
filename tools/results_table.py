"""Prints the README's results table from the report of the last
`signoff run signoff/lugsail_ring.toml` (build/signoff/lugsail_ring/report.json):
one line per row of the configuration, with the worst figure and where it
came from as the sign-off printed it. The README's table is pasted from this
script's output. In that run every bench of the IP simulates the extracted
ring_core (Magic, from build/gds/ring_core.gds) with the schematic tailbias,
vtoi and outbuf; benches of one block alone (bias_enable, vtoi_sweep,
stability) hold no ring_core and are schematic only.

    python3 tools/results_table.py [RUN_LABEL] [--source]

With --source (the datasheet's table) each line also says where its figure
comes from, by the bench that prints it: the model bench's figures are the
model's (model_agreement compares the model with the extracted core);
the noise bench's is an estimate from .noise on the delay cell with the
extracted core's loads; bias_enable, vtoi_sweep and stability are schematic;
every other bench runs the extracted core.
"""
import json
import sys
import tomllib

REPORT = "build/signoff/lugsail_ring/report.json"
CONFIGS = ("signoff/lugsail_ring.toml", "signoff/lugsail_ring.limits.toml")
SCHEMATIC = ("bias_enable", "vtoi_sweep", "stability")


def sources():
    """{row: where its figure comes from}, from the rows' figure names."""
    out = {}
    for path in CONFIGS:
        with open(path, "rb") as fh:
            for row in tomllib.load(fh).get("spec", []):
                bench = row["figure"].split(".")[0]
                if row["name"] == "model_agreement":
                    out[row["name"]] = "model against extracted core"
                elif bench == "model":
                    out[row["name"]] = "model"
                elif bench == "noise":
                    out[row["name"]] = "estimate (.noise on the delay cell, extracted loads)"
                elif bench in SCHEMATIC:
                    out[row["name"]] = "schematic"
                else:
                    out[row["name"]] = "extracted core"
    return out


def main():
    args = [a for a in sys.argv[1:] if a != "--source"]
    src = sources() if "--source" in sys.argv[1:] else None
    label = args[0] if args else "signoff run"
    try:
        with open(REPORT) as fh:
            report = json.load(fh)
    except (OSError, ValueError) as e:
        sys.exit(f"no readable report at {REPORT}: {e}")
    spec = report["checks"]["spec"]
    def line(name, shown, status, text):
        if src is None:
            print(f"| {shown} | {status} | {text} |")
        else:
            print(f"| {shown} | {status} | {text} | {src.get(name, '')} |")
    print(f"| row | result | worst figure, limit, corner ({label}) |" + (" from |" if src else ""))
    print("|---|---|---|" + ("---|" if src else ""))
    for item in spec["items"]:
        line(item["name"], f"`{item['name']}`", item["status"], item["text"])
    for note in spec.get("notes", []):
        if note.startswith("stretch row"):
            name = note.split()[2].rstrip(",")
            line(name, f"`{name}` (stretch)", "printed", note.split(":", 1)[1].strip())
    faults = report["checks"].get("faults")
    if faults:
        for item in faults["items"]:
            caught = item["text"].split("spec:")[1].split(":")[0] if "spec:" in item["text"] else ""
            line(caught, f"fault `{item['name']}`", item["status"], item["text"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
