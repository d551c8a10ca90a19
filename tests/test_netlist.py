import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_reference_netlist_matches_its_generator():
    run = subprocess.run([sys.executable, str(ROOT / "ip" / "batrim_ref.py"), "--check"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
