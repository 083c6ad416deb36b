"""python -m itsy_slice.pathcheck [--corners tt ss] [--threads 2]: the path check into reports/."""
from __future__ import annotations

import argparse
import sys
import time

from . import check, report


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.pathcheck", description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=list(check.CORNERS), choices=list(check.CORNERS))
    ap.add_argument("--threads", type=int, default=2, help="OpenROAD threads (default 2)")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    built = check.build_chain(threads=a.threads)
    print(f"[pathcheck] chains placed and routed ({built['pnr']['wall_s']} s)", flush=True)
    netlists = check.cells_netlists()
    results = {}
    for c in a.corners:
        results[c] = check.run_corner(c, built, netlists)
        r = results[c]
        print(f"[pathcheck] {c}: {len(r['timing_failures'])} timing failures, chain energy gap "
              f"{100 * r['chain_energy']['liberty']['gap']:+.1f} % ({r['wall_s']} s)", flush=True)
    rec = report.record(results, built)
    report.write(rec)
    print(f"[pathcheck] wrote {report.JSON.relative_to(check.REPO)} and {report.MD.relative_to(check.REPO)} "
          f"in {time.monotonic() - t0:.0f} s")
    return 1 if report.failures(rec) else 0


if __name__ == "__main__":
    sys.exit(main())
