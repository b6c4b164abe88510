"""Writes a table of results from a sign-off run into a document."""
import argparse
import datetime
import os
import re
import sys
import tomllib

BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
BLOCKS = ("pl_sampler", "pl_rstring", "pl_comp")
BLOCKS12 = ("pl_sampler", "pl12_rstring", "pl_comp")


def load_config(path, seen=None):
    """The configuration with its includes, as lists of benches and rows."""
    seen = seen or set()
    if path in seen:
        return [], []
    seen.add(path)
    data = tomllib.load(open(path, "rb"))
    benches, rows = list(data.get("bench", [])), list(data.get("spec", []))
    inc = data.get("include", [])
    for sub in [inc] if isinstance(inc, str) else inc:
        b, r = load_config(sub, seen)
        benches += b
        rows += r
    return benches, rows


# figures of command benches that the real-number model gives (its parameters from the bench's block
# runs), alone or against the transistors
MODEL = {"sndr.sndr_db", "linearity.dnl_min_lsb", "linearity.dnl_max_lsb", "linearity.inl_min_lsb",
         "linearity.inl_max_lsb", "linearity.missing_codes"}
AGAINST = {"dc.gap_lsb", "sndr.sampler_gap_db"}


def view_of(bench, layouts, figure):
    """Which view of each block a bench simulates: read from the cells its deck instantiates, or for
    a command bench from the cells it lists (the model's figures say so)."""
    if "command" in bench:
        if bench["name"] in ("logic", "logic12"):
            return "RTL"
        if bench["name"] == "flow":
            return "routed controller"
        cells = bench.get("cell", [])
        used = set([cells] if isinstance(cells, str) else cells)
        if not used:
            raise SystemExit(f"results_table: command bench {bench['name']} lists no cell and has no view")
    else:
        deck = re.sub(r"\n\+", " ", open(bench["deck"]).read())
        used = set(re.findall(r"^\s*x\S*\s[^\n]*?\b(pl(?:12)?_\w+)\s*$", deck, re.M | re.I))
        if "pl_core" in used:
            used |= {"pl_cdac", *BLOCKS}
        if "pl12_core" in used:
            used |= {"pl12_cdac", *BLOCKS12}
        if not used:
            raise SystemExit(f"results_table: no pl_ cell is instantiated in {bench['deck']}")
    cells = blocks_view(used, layouts)
    if "post" in bench and "power12" in bench["name"] and figure.split(".")[1] in ("i_ctrl_ua", "ctrl_annotated_pct"):
        return "synthesised controller (gate-level activity)"
    if figure.split(".")[0] == "power12" and figure.split(".")[1] == "i_total_ua":
        return cells + ", plus the synthesised controller"
    if figure in MODEL:
        return f"model (parameters from {cells})"
    if figure in AGAINST:
        return f"model against {cells}"
    return cells


def blocks_view(used, layouts):
    drawn = sorted(c for c in used if c in layouts)
    rest = sorted(c for c in used if c not in layouts and c not in ("pl_core", "pl12_core"))
    if drawn and rest:
        return "extracted " + ", ".join(drawn) + "; schematic " + ", ".join(rest)
    if drawn:
        return "extracted " + ", ".join(drawn)
    return "schematic"


def add_views(table, config):
    """Adds a column 'View' after 'Unit', matched to the table's rows by their words (about)."""
    benches, rows = load_config(config)
    layouts = {c["name"] for c in tomllib.load(open(config, "rb")).get("cell", []) if "layout" in c}
    by_bench = {b["name"]: b for b in benches}
    about = {}
    for r in rows:
        bench = by_bench.get(r["figure"].split(".")[0])
        about[r.get("about", r["name"])] = view_of(bench, layouts, r["figure"]) if bench else "not built"
    out = []
    for line in table.splitlines():
        cells = line.split(" | ")
        if line.startswith("| Row |"):
            cells.insert(4, "View")
        elif line.startswith("|---"):
            cells = ["|" + "---|" * line.count("|")]
        else:
            name = cells[0][2:]
            if name not in about:
                raise SystemExit(f"results_table: no row of {config} reads '{name}'")
            cells.insert(4, about[name])
        out.append(" | ".join(cells))
    return "\n".join(out)


def replace_between(path, begin, end, block):
    """Replaces what stands between the markers begin and end in a document (both kept)."""
    text = open(path).read()
    if begin not in text or end not in text:
        raise SystemExit(f"{os.path.basename(sys.argv[0])}: markers missing in {path}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    open(path, "w").write(head + begin + block + end + tail)


def main():
    ap = argparse.ArgumentParser(description="Replaces what stands between the markers '<!-- results: begin -->' and '<!-- results: end -->' with the run's table, under a line naming the run.")
    ap.add_argument("table", nargs="?", default="build/signoff/paced_ladder/spec/table.md")
    ap.add_argument("--run", default=None, help="the run that made the table, in words")
    ap.add_argument("--readme", default="README.md")
    ap.add_argument("--config", default=None, help="the run's configuration: adds the column View")
    ap.add_argument("--marker", default="results", help="the markers' name: <!-- NAME: begin --> and <!-- NAME: end -->")
    args = ap.parse_args()
    if not os.path.isfile(args.table):
        print(f"results_table: no table at {args.table}", file=sys.stderr)
        return 1
    table = open(args.table).read().strip()
    if not table.startswith("|"):
        print(f"results_table: {args.table} holds no table", file=sys.stderr)
        return 1
    if args.config:
        table = add_views(table, args.config)
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(args.table), datetime.timezone.utc)
    run = args.run or f"{args.table}, written {stamp:%Y-%m-%d %H:%M} UTC"
    replace_between(args.readme, f"<!-- {args.marker}: begin -->", f"<!-- {args.marker}: end -->",
                    f"\n*Generated by scripts/results_table.py from the run: {run}.*\n\n{table}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
