"""benches/stab.sp is generated: it must be what scripts/stab_bench.py writes
from the committed cells."""
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_stab_deck_is_current(tmp_path):
    shutil.copytree(os.path.join(ROOT, "cells"), tmp_path / "cells")
    (tmp_path / "scripts").mkdir()
    (tmp_path / "benches").mkdir()
    shutil.copy(os.path.join(ROOT, "scripts", "stab_bench.py"), tmp_path / "scripts")
    subprocess.run([sys.executable, str(tmp_path / "scripts" / "stab_bench.py")], check=True)
    with open(os.path.join(ROOT, "benches", "stab.sp")) as f:
        want = f.read()
    assert (tmp_path / "benches" / "stab.sp").read_text() == want, \
        "benches/stab.sp differs from what scripts/stab_bench.py writes: run it"
