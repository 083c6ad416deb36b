"""Sizing sweep of the sleep cells: header width and clamp width.

    python -m itsy_slice.slices.sweep [--jobs N] [--out build/slice/sweep]

Every point is the slice's schematic (the CDL written from the description,
no layout) with one header / clamp size, on the same benches as the sign-off
(slices/bench.py) at tt:
- active: the worst single-input delay over all 56 transitions, the mean
  switching energy and the mean active leakage (SLEEP = 0);
- sleep: the worst wake-up time over the 8 vectors (SLEEP falls -> outputs
  within 10 % of their value), the worst clamp time (SLEEP rises -> outputs
  within 10 % of 0 V) and the mean sleep leakage;
- the delay penalty against the same slice without a header (the switched
  rail tied to VPWR);
- the header cell's width, drawn by the row-cell builder.
Choice (stated in reports/slice.md): the narrowest header whose delay
penalty is at most 10 % and whose wake-up is at most 2 ns; the narrowest
clamp whose clamp time is at most 0.5 ns.
"""
from __future__ import annotations

import argparse
import json
import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import replace
from pathlib import Path

from ..library import BUILD
from . import fa, sleep
from .bench import simulate_active, simulate_sleep
from .model import Gate

HEADERS = [(1, 0.84), (2, 0.84), (2, 1.0), (3, 1.0), (4, 1.0), (5, 1.0), (6, 1.0)]
CLAMPS = [0.42, 0.64, 0.84]
MAX_PENALTY, MAX_WAKE, MAX_CLAMP = 0.10, 2e-9, 0.5e-9


def variant(header: tuple | None, clamp_w: float):
    """The slice description with another header (None: no header) and clamp width."""
    d = fa.description()
    gates = []
    for g in d.gates:
        if g.name == "hdr" and header is not None:
            g = Gate(g.name, sleep.header(header[1], header[0]), g.conns)
        elif g.cell.name.startswith(f"{sleep.LIB}__sleepclamp"):
            g = Gate(g.name, sleep.clamp(clamp_w), g.conns)
        gates.append(g)
    return replace(d, gates=tuple(gates))


def schematic(desc, header: bool, out: Path) -> Path:
    text = desc.cdl()
    if not header:      # the rail tied to VPWR: the reference for the delay penalty
        lines = [l for l in text.splitlines() if not l.startswith("Xhdr_MH_")]
        lines.insert(-1, "Vno_header VVPWR VPWR 0")
        text = "\n".join(lines) + "\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def point(args) -> dict:
    tag, header, clamp_w, wd = args
    wd = Path(wd)
    d = variant(header, clamp_w)
    net = schematic(d, header is not None, wd / f"{d.name}.spice")
    m = simulate_active(d, net, d.name, "tt", wd / "active")
    r = {"tag": tag, "header": header, "clamp_w": clamp_w, "delay": m.delay,
         "energy": m.energy_avg, "leak_active": m.leakage_avg}
    if header is not None:
        s = simulate_sleep(d, net, d.name, "tt", wd / "sleep")
        r.update(t_wake=max(s.t_wake.values()), t_clamp=max(s.t_clamp.values()),
                 leak_sleep=sum(s.leak_sleep.values()) / len(s.leak_sleep), errors=s.errors)
        r["header_width_um"] = sleep.draw_sleep_cell(sleep.header(header[1], header[0])).width / 1000
    return r


def run(jobs: int, out: Path, log=print) -> dict:
    pts = [("none", None, fa.CLAMP_W)]
    pts += [(f"h{n}x{w}", (n, w), fa.CLAMP_W) for n, w in HEADERS]
    hdr = (fa.HEADER_FINGERS, fa.HEADER_W)
    pts += [(f"c{w}", hdr, w) for w in CLAMPS if w != fa.CLAMP_W]
    res = {}
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(point, (t, h, c, str(out / t))): t for t, h, c in pts}
        for k, f in enumerate(as_completed(futs), 1):
            r = f.result()
            res[r["tag"]] = r
            log(f"[{k}/{len(pts)}] {r['tag']}: delay {r['delay'] * 1e12:.0f} ps"
                + (f", wake {r['t_wake'] * 1e12:.0f} ps, sleep leak {r['leak_sleep'] * 1e12:.1f} pW"
                   if "t_wake" in r else "") + f" ({time.time() - t0:.0f} s)")
    ref = res["none"]["delay"]
    for r in res.values():
        r["penalty"] = r["delay"] / ref - 1
    ok = [r for t, r in res.items() if t.startswith("h") and r["penalty"] <= MAX_PENALTY
          and r["t_wake"] <= MAX_WAKE]
    choice = min(ok, key=lambda r: r["header"][0] * r["header"][1]) if ok else None
    okc = [r for r in res.values() if r["header"] == list(hdr) or r["header"] == hdr]
    okc = [r for r in okc if r.get("t_clamp", 1) <= MAX_CLAMP]
    cchoice = min(okc, key=lambda r: r["clamp_w"]) if okc else None
    summary = {"points": res, "header_choice": choice and choice["header"],
               "clamp_choice": cchoice and cchoice["clamp_w"],
               "rule": {"max_penalty": MAX_PENALTY, "max_wake_s": MAX_WAKE, "max_clamp_s": MAX_CLAMP}}
    out.mkdir(parents=True, exist_ok=True)
    (out / "sweep.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m itsy_slice.slices.sweep", description=__doc__)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--out", default=str(BUILD / "slice" / "sweep"))
    a = ap.parse_args(argv)
    s = run(a.jobs, Path(a.out))
    print(f"header choice {s['header_choice']}, clamp choice {s['clamp_choice']} -> {a.out}/sweep.json")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
