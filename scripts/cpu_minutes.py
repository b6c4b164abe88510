"""Writes the review document's table of CPU-minutes from a sign-off run."""
import argparse
import collections
import os
import sys

from results_table import replace_between

BEGIN = ".. cpu-minutes: begin"
END = ".. cpu-minutes: end"


def runs(spec):
    """{bench: [minutes of each run]}: a run's time is its log's last write less its deck's, or for a
    command bench less its command line's (one ngspice thread a run, so on an unloaded machine its wall
    time is its CPU time; the flow's OpenROAD steps use up to four threads, which this counts as one)."""
    out = collections.defaultdict(list)
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        for run in os.listdir(folder):
            deck, log = (os.path.join(folder, run, f) for f in ("run.sp", "run.log"))
            if not os.path.exists(deck):          # a command bench: its log, from its command line's write
                deck, log = (os.path.join(folder, run, f) for f in ("command.log.cmd", "command.log"))
            start = deck
            if not os.path.exists(log):
                sys.exit(f"cpu_minutes: {log} is missing")
            out[bench].append((os.path.getmtime(log) - os.path.getmtime(start)) / 60.0)
    if not out:
        sys.exit(f"cpu_minutes: no runs under {spec}")
    return out


def table(per_bench, extra):
    rows = [(b, len(m), sum(m), max(m)) for b, m in per_bench.items()]
    rows += [(name, 1, minutes, minutes) for name, minutes in extra]
    rows.sort(key=lambda r: -r[2])
    w = max(len(r[0]) for r in rows + [("whole suite", 0, 0, 0)])
    line = f"{'=' * w}  ====  ===========  ========="
    out = [line, f"{'Bench':<{w}}  Runs  CPU-minutes  Longest", line]
    for b, n, total, longest in rows:
        out.append(f"{b:<{w}}  {n:>4}  {total:>11.1f}  {longest:>9.2f}")
    out.append(f"{'whole suite':<{w}}  {sum(r[1] for r in rows):>4}  {sum(r[2] for r in rows):>11.1f}")
    out.append(line)
    return out


def main():
    ap = argparse.ArgumentParser(description="Replaces what stands between the review document's "
                                 "markers with the table of a run's CPU-minutes, under a line naming the run.")
    ap.add_argument("spec", nargs="?", default="build/signoff/paced_ladder/spec")
    ap.add_argument("--doc", default="doc/design_review.rst")
    ap.add_argument("--run", required=True, help="words naming the run")
    ap.add_argument("--extra", action="append", default=[], metavar="NAME=MINUTES",
                    help="a step that is no bench run (the drawn array's checks), in CPU-minutes")
    ap.add_argument("--marker", default="cpu-minutes", help="the markers' name: .. NAME: begin and .. NAME: end")
    a = ap.parse_args()
    extra = []
    for e in a.extra:
        name, _, minutes = e.partition("=")
        extra.append((name, float(minutes)))
    body = ["", "", f"From {a.run}.", ""] + table(runs(a.spec), extra) + ["", ""]
    replace_between(a.doc, f".. {a.marker}: begin", f".. {a.marker}: end", "\n".join(body))


if __name__ == "__main__":
    main()
