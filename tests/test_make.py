import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("target", ["loop", "blocks", "model"])
def test_unknown_corner_stops_with_clear_error(target):
    result = subprocess.run(["make", "-s", target, "CORNER=nokit"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "unknown corner 'nokit'" in result.stderr
    assert "signoff sim" not in result.stdout


def test_blocks_script_rejects_unknown_corner():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/blocks.py", "loop", "--corner", "nokit"],
                            cwd=ROOT, capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "nokit" in result.stderr
