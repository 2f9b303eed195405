#!/usr/bin/env python3
"""Write the rows table of doc/datasheet.md from a signoff run.

Usage: datasheet_table.py [--doc FILE] [--core CORE_VALUES_CSV] VALUES_CSV RUN_NAME

VALUES_CSV is the spec/values.csv that `signoff run signoff/aitpass.toml`
left (CORE_VALUES_CSV the one of signoff/ap_core.toml); RUN_NAME names the
run. The table replaces the lines between the two marker comments of the
datasheet: each row of the configuration (locked and project rows), its
limit, its figure at each corner and the span of its mismatch samples, met
or not, and where the figure comes from.

signoff writes no line for a row of which any run gave no value. For such a
row the figures of its other runs are read from the post or command log of
each run folder beside values.csv (the project's post scripts print their
figures last, on success only); a run with none is "no figure", and the
last line of its log is listed under the table. A deck-only bench has no such
log: its row then reads "no figure" at each of its runs.

Fails on a missing, empty or unparsable values.csv, a row it does not know,
or a datasheet without the markers.
"""
import argparse
import csv
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN = "<!-- rows: begin, written by scripts/datasheet_table.py -->"
END = "<!-- rows: end -->"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# where each bench's figure comes from
SOURCE = {
    "ac": "extracted core",
    "tone": "extracted core",
    "wake": "extracted core",
    "pd": "extracted core",
    "idd": "extracted core",
    "noise": "extracted core",
    "stab": "extracted core; local loops on schematic copies",
    "startup": "schematic: reference and pd_set",
    "core": "extracted core alone",
    "model": "model",
    "seq": "RTL",
    "seq_reset": "RTL",
    "seq_flow": "flow",
}


class TableError(Exception):
    pass


def load_config(path):
    """(corner names, [row dicts]) of a configuration and the file it includes;
    each row gets 'locked': True when it comes from the included limits."""
    with open(path, "rb") as f:
        own = tomllib.load(f)
    corners, rows = [], []
    if "include" in own:
        with open(os.path.join(ROOT, own["include"]), "rb") as f:
            lock = tomllib.load(f)
        corners = [c["name"] for c in lock.get("corner", [])]
        rows += [dict(r, locked=True) for r in lock.get("spec", [])]
    corners += [c["name"] for c in own.get("corner", [])]
    rows += [dict(r, locked=False) for r in own.get("spec", [])]
    return corners, rows


def read_values(path):
    """{row: [(where, value)]} from a signoff values.csv."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a signoff values.csv (header {reader.fieldnames})")
        found = {}
        for n, r in enumerate(reader, start=2):
            try:
                value = float(r["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}, line {n}: value {r['value']!r} is not a number") from None
            if not math.isfinite(value) or not r["row"] or not r["where"]:
                raise TableError(f"{path}, line {n}: unparsed line {r}")
            found.setdefault(r["row"], []).append((r["where"], value))
    if not found:
        raise TableError(f"{path}: no figures")
    return found


def folder_name(where):
    return re.sub(r"[^\w.+-]", "_", where)


def from_logs(spec_dir, bench, quantity, points):
    """{where: value or None} from the run folders' post or command logs, and
    {where: the log's last line} for the runs without a figure. None when no
    run of the row has a folder."""
    folders = [os.path.join(spec_dir, bench, folder_name(where)) for where in points]
    if not any(os.path.isdir(f) for f in folders):
        return None, {}
    got, why = {}, {}
    for where in points:
        folder = os.path.join(spec_dir, bench, folder_name(where))
        logs = [os.path.join(folder, name) for name in ("post.log", "command.log")]
        logs = [p for p in logs if os.path.isfile(p)]
        value, last = None, "no post or command log" if os.path.isdir(folder) else "not run"
        if logs:
            with open(logs[0], errors="replace") as f:
                lines = [ln.rstrip() for ln in f if ln.strip()]
            for ln in lines:
                m = FIGURE.match(ln)
                if m and m[1].lower() == quantity:
                    try:
                        value = float(m[2])
                    except ValueError:
                        value = None
            if value is not None and not math.isfinite(value):
                value = None
            last = lines[-1] if lines else "empty log"
        got[where] = value
        if value is None:
            why[where] = last
    return got, why


def fmt(v):
    return f"{v:.5g}"


def limit_text(row):
    unit = row.get("unit", "")
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        text = f"{fmt(lo)} to {fmt(hi)}"
    elif hi is not None:
        text = f"at most {fmt(hi)}"
    else:
        text = f"at least {fmt(lo)}"
    return text + (unit if unit == "%" else f" {unit}" if unit else "")


def within(row, v):
    lo, hi = row.get("min"), row.get("max")
    return (lo is None or v >= lo) and (hi is None or v <= hi)


def sample_no(where):
    m = re.search(r"sample (\d+)$", where)
    return int(m[1]) if m else None


def points_of(row, corners):
    """The runs a row asks for: its corners, or its samples at the typical corner."""
    n = row.get("samples", 0)
    if n:
        return [f"{corners[0]} sample {k}" for k in range(1, n + 1)]
    return list(row.get("corners", corners))


def row_cells(row, corners, values, spec_dir, notes):
    """(cells by corner, samples cell, status) of one row."""
    bench, quantity = row["figure"].split(".", 1)
    points = points_of(row, corners)
    if row["name"] in values:
        got = {}
        for where, v in values[row["name"]]:
            if where not in points:
                raise TableError(f"row {row['name']}: a figure at {where!r}, which the row does not ask for")
            got[where] = v
        missing = [p for p in points if p not in got]
        if missing:
            raise TableError(f"row {row['name']}: no figure at {', '.join(missing)} in values.csv")
        from_csv = True
    else:
        got, why = from_logs(spec_dir, bench, quantity.lower(), points)
        if got is None:
            return {}, "", "not run"
        for where in points:
            if got[where] is None:
                notes.append(f"{row['name']} at {where}: {why[where]}")
        from_csv = False
    present = {w: v for w, v in got.items() if v is not None}
    absent = [w for w in points if w not in present]
    outside = [w for w, v in present.items() if not within(row, v)]
    by_corner, samples = {}, ""
    if row.get("samples"):
        nums = [present[w] for w in points if w in present]
        parts = []
        if nums:
            span = f"{fmt(min(nums))} to {fmt(max(nums))}"
            if absent:
                span = f"{len(nums)} of {len(points)}: " + span
            parts.append(span)
        if outside:
            parts.append(f"{len(outside)} outside")
        if absent:
            parts.append("no figure at sample " + ", ".join(str(sample_no(w)) for w in absent))
        samples = "; ".join(parts)
    else:
        for w in points:
            if w in present:
                by_corner[w] = fmt(present[w]) + (" (unmet)" if w in outside else "")
            else:
                by_corner[w] = "no figure"
    if not absent and not outside:
        status = "met"
    else:
        status = "unmet"
    if row.get("stretch"):
        status += " (stretch)"
    if not from_csv:
        status += ", from the run logs"
    return by_corner, samples, status


def table(configs, run):
    """The markdown lines of the table. configs: [(config path, values csv path)]."""
    out = [BEGIN, "", f"Generated by `scripts/datasheet_table.py` from {run}; do not edit by hand.", ""]
    notes = []
    all_corners = []
    blocks = []
    for config, values_path in configs:
        values = read_values(values_path)
        corners, rows = load_config(os.path.join(ROOT, config))
        known = {r["name"] for r in rows}
        stray = sorted(set(values) - known)
        if stray:
            raise TableError(f"{values_path}: rows {', '.join(stray)} are not in {config}")
        for c in corners:
            if c not in all_corners:
                all_corners.append(c)
        blocks.append((config, values, corners, rows, os.path.dirname(os.path.abspath(values_path))))
    head = ["row", "limit", *all_corners, "mismatch", "status", "source"]
    out.append("| " + " | ".join(head) + " |")
    out.append("|" + "---|" * len(head))
    for config, values, corners, rows, spec_dir in blocks:
        cell = os.path.splitext(os.path.basename(config))[0]
        for row in rows:
            name = row["name"] if row["locked"] else f"{row['name']} (project)"
            if cell != "aitpass":
                name += f" ({cell})"
            by_corner, samples, status = row_cells(row, corners, values, spec_dir, notes)
            if samples:
                samples = f"{row['samples']} samples at {corners[0]}: {samples}"
            bench = row["figure"].split(".", 1)[0]
            cols = [name, limit_text(row)]
            cols += [by_corner.get(c, "-") for c in all_corners]
            cols += [samples or "-", status, SOURCE.get(bench, bench)]
            out.append("| " + " | ".join(c.replace("|", "/") for c in cols) + " |")
    out.append("")
    out.append("Rows:")
    out.append("")
    for config, values, corners, rows, spec_dir in blocks:
        out += [f"- {r['name']}: {r.get('about', r['figure'])}" for r in rows]
    out.append("")
    if notes:
        out.append("Runs that gave no figure, with the last line of their log:")
        out.append("")
        out += [f"- {n}" for n in notes]
        out.append("")
    out.append(END)
    return out


def splice(doc, lines):
    with open(doc) as f:
        text = f.read()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"{doc}: the markers {BEGIN!r} and {END!r} are not there once each, in order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    with open(doc, "w") as f:
        f.write(head + "\n".join(lines) + tail)


def main(argv):
    p = argparse.ArgumentParser(description="the datasheet's rows table from a signoff run")
    p.add_argument("values_csv")
    p.add_argument("run")
    p.add_argument("--core", help="the spec/values.csv of signoff/ap_core.toml")
    p.add_argument("--doc", default=os.path.join(ROOT, "doc", "datasheet.md"))
    a = p.parse_args(argv)
    configs = [("signoff/aitpass.toml", a.values_csv)]
    if a.core:
        configs.append(("signoff/ap_core.toml", a.core))
    try:
        splice(a.doc, table(configs, a.run))
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as e:
        print(f"datasheet_table: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
