import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import gen_rule_cases  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "rule_check.py")


def run(*args):
    p = subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)
    counts = {}
    for line in p.stdout.splitlines():
        name, _, value = line.partition(" = ")
        counts[name] = int(value)
    return p.returncode, counts, p.stderr


def test_dirty_counts(tmp_path):
    rc, counts, _ = run(gen_rule_cases.draw(tmp_path / "dirty.gds", True))
    assert rc == 0
    assert {k: v for k, v in counts.items() if v} == gen_rule_cases.DIRTY
    assert set(counts) >= {"LU.b", "M1.e", "M1.f", "M5.e", "M5.f", "TM2.bR"}


def test_clean(tmp_path):
    rc, counts, _ = run("--clean", gen_rule_cases.draw(tmp_path / "clean.gds", False))
    assert rc == 0
    assert counts and not any(counts.values())


def test_clean_flag_fails_on_violation(tmp_path):
    rc, _, _ = run("--clean", gen_rule_cases.draw(tmp_path / "dirty.gds", True))
    assert rc == 1


def test_missing_gds(tmp_path):
    rc, counts, err = run(tmp_path / "none.gds")
    assert rc == 2 and not counts and "no such file" in err


def test_unreadable_gds(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage, not a stream")
    rc, counts, err = run(bad)
    assert rc == 2 and not counts and "unreadable" in err
