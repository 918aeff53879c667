"""Make every sizing table (make tables): gmid, ptriode, passives, delay.

Each table's script runs its own batch ngspice processes, one at a time, and
writes its CSV under sizing/; the model headers, decks, logs and raw wrdata go
to build/sizing/. Any failed simulation or unreadable output stops the run
with a non-zero exit.
"""
import sys
import time

import delay
import gmid
import ngrun
import passives
import ptriode


def main():
    ngrun.prepare()
    t_all = time.monotonic()
    for mod in (gmid, ptriode, passives, delay):
        t0 = time.monotonic()
        try:
            rc = mod.main()
        except ngrun.SimError as e:
            print(f"{mod.__name__}: {e}", file=sys.stderr)
            return 1
        if rc:
            return rc
        print(f"{mod.__name__}: {time.monotonic() - t0:.1f} s")
    print(f"all tables: {time.monotonic() - t_all:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
