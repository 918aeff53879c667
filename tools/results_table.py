"""Prints the README's results table from the report of the last
`signoff run signoff/lugsail_ring.toml` (build/signoff/lugsail_ring/report.json):
one line per row of the configuration, with the worst figure and where it
came from as the sign-off printed it. The README's table is pasted from this
script's output. In that run every bench of the IP simulates the extracted
ring_core (Magic, from build/gds/ring_core.gds) with the schematic tailbias,
vtoi and outbuf; benches of one block alone (bias_enable, vtoi_sweep,
stability) hold no ring_core and are schematic only.

    python3 tools/results_table.py [RUN_LABEL]
"""
import json
import sys

REPORT = "build/signoff/lugsail_ring/report.json"


def main():
    label = sys.argv[1] if len(sys.argv) > 1 else "signoff run"
    try:
        with open(REPORT) as fh:
            report = json.load(fh)
    except (OSError, ValueError) as e:
        sys.exit(f"no readable report at {REPORT}: {e}")
    spec = report["checks"]["spec"]
    print(f"| row | result | worst figure, limit, corner ({label}) |")
    print("|---|---|---|")
    for item in spec["items"]:
        print(f"| `{item['name']}` | {item['status']} | {item['text']} |")
    for note in spec.get("notes", []):
        if note.startswith("stretch row"):
            name = note.split()[2].rstrip(",")
            print(f"| `{name}` (stretch) | printed | {note.split(':', 1)[1].strip()} |")
    faults = report["checks"].get("faults")
    if faults:
        for item in faults["items"]:
            print(f"| fault `{item['name']}` | {item['status']} | {item['text']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
