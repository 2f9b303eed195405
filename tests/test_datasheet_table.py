"""Short tests of scripts/datasheet_table.py, the datasheet's rows table.

Inputs, written by hand in tests/cases/: sheet_values.csv, a signoff
values.csv with some rows (q_corners over its limit at ss_hot);
sheet_logs.json, post logs of the run folders beside it (the f0 and q rows'
16 samples with sample 5 giving no figure, thd at five corners with one over
the limit and one without a figure); a garbled values.csv and one with a row
that no configuration holds. A missing or garbled values.csv, an unknown row
and a datasheet without the markers must fail.
"""
import json
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "datasheet_table.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_table as dt  # noqa: E402

DOC = f"# Datasheet\n\ntext before\n\n{dt.BEGIN}\nold table\n{dt.END}\n\ntext after\n"


def run_dir(tmp_path, csv="sheet_values.csv"):
    """A spec folder: the values.csv and the run folders' logs."""
    spec = tmp_path / "spec"
    spec.mkdir()
    shutil.copy(os.path.join(CASES, csv), spec / "values.csv")
    with open(os.path.join(CASES, "sheet_logs.json")) as f:
        for path, text in json.load(f)["logs"].items():
            (spec / path).parent.mkdir(parents=True, exist_ok=True)
            (spec / path).write_text(text)
    doc = tmp_path / "datasheet.md"
    doc.write_text(DOC)
    return spec / "values.csv", doc


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)


def rows_of(doc):
    """{row name: its cells} of the table's lines."""
    found = {}
    for ln in doc.read_text().splitlines():
        if ln.startswith("| "):
            cells = [c.strip() for c in ln.strip().strip("|").split("|")]
            found[cells[0]] = cells
    return found


def test_table_from_values_and_logs(tmp_path):
    values, doc = run_dir(tmp_path)
    done = run(values, "the test run", "--doc", doc)
    assert done.returncode == 0, done.stderr
    text = doc.read_text()
    assert text.startswith("# Datasheet\n\ntext before\n\n" + dt.BEGIN)
    assert text.endswith(dt.END + "\n\ntext after\n")
    assert "old table" not in text and "from the test run;" in text
    rows = rows_of(doc)
    head = rows["row"]
    assert head[:8] == ["row", "limit", "tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "mismatch"]
    # from values.csv
    assert rows["f0_typical"][1] == "1.235 to 1.365 MHz"
    assert rows["f0_typical"][2] == "1.2686" and rows["f0_typical"][8] == "met"
    assert rows["f0_typical"][3] == "-"
    assert rows["i_pd"][6] == "0.69925" and rows["i_pd"][1] == "at most 1 uA"
    assert rows["noise"][8] == "unmet (stretch)"
    assert rows["q_corners (project)"][4] == "31.2 (unmet)"
    assert rows["q_corners (project)"][8] == "unmet"
    assert rows["gain_f0 (project)"][8] == "met"
    assert rows["f0_corners (project)"][9] == "extracted core"
    # from the run folders' logs
    f0 = rows["f0"]
    assert f0[7] == "16 samples at tt: 15 of 16: 1.253 to 1.298; no figure at sample 5"
    assert f0[8] == "unmet, from the run logs"
    assert rows["q"][7] == "16 samples at tt: 15 of 16: 11 to 85.07; 1 outside; no figure at sample 5"
    thd = rows["thd"]
    assert thd[2:7] == ["2.299", "2.673", "3.293 (unmet)", "1.93", "no figure"]
    assert "- thd at ff_hot: tone_post: the level is 11% short after three corrections" in text
    assert "- f0 at tt sample 5: ac_post: the phase rises" in text
    # no run folder: not run
    assert rows["wake"][8] == "not run" and rows["model_f0"][8] == "not run"
    assert rows["seq_routed"][9] == "flow" and rows["seq_reset"][9] == "RTL"


def test_rerun_replaces_the_table(tmp_path):
    values, doc = run_dir(tmp_path)
    assert run(values, "run one", "--doc", doc).returncode == 0
    assert run(values, "run two", "--doc", doc).returncode == 0
    text = doc.read_text()
    assert "run two" in text and "run one" not in text
    assert text.count(dt.BEGIN) == 1 and text.count(dt.END) == 1


def test_missing_values_fail(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text(DOC)
    done = run(tmp_path / "values.csv", "no run", "--doc", doc)
    assert done.returncode != 0 and "no such file" in done.stderr
    assert doc.read_text() == DOC


def test_garbled_values_fail(tmp_path):
    values, doc = run_dir(tmp_path, "sheet_values_garbled.csv")
    done = run(values, "garbled", "--doc", doc)
    assert done.returncode != 0 and "not a number" in done.stderr
    assert doc.read_text() == DOC


def test_empty_values_fail(tmp_path):
    values, doc = run_dir(tmp_path)
    values.write_text("row,where,value,unit,netlist\n")
    assert run(values, "empty", "--doc", doc).returncode != 0
    values.write_text("")
    assert run(values, "empty", "--doc", doc).returncode != 0
    assert doc.read_text() == DOC


def test_unknown_row_fails(tmp_path):
    values, doc = run_dir(tmp_path, "sheet_values_stray.csv")
    done = run(values, "stray", "--doc", doc)
    assert done.returncode != 0 and "f0_nominal" in done.stderr


def test_doc_without_markers_fails(tmp_path):
    values, doc = run_dir(tmp_path)
    doc.write_text("# Datasheet\n\nno table here\n")
    assert run(values, "no markers", "--doc", doc).returncode != 0
    assert doc.read_text() == "# Datasheet\n\nno table here\n"
