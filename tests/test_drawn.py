import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ltsim  # noqa: E402


def project(tmp_path, monkeypatch):
    for folder in ("analog", "layout", "build/extracted"):
        (tmp_path / folder).mkdir(parents=True)
    (tmp_path / "analog" / "lt_ring.sp").write_text(".subckt lt_ring a\n.ends lt_ring\n")
    (tmp_path / "analog" / "lt_cp.sp").write_text(".subckt lt_cp a\n.ends lt_cp\n")
    (tmp_path / "layout" / "ring.py").write_text("")
    monkeypatch.setattr(ltsim, "ROOT", tmp_path)
    return tmp_path


def age(path, seconds):
    stamp = path.stat().st_mtime - seconds
    os.utime(path, (stamp, stamp))


def test_undrawn_cell_keeps_its_schematic(tmp_path, monkeypatch):
    root = project(tmp_path, monkeypatch)
    assert ltsim.drawn(root / "analog" / "lt_cp.sp") == root / "analog" / "lt_cp.sp"


def test_drawn_cell_takes_its_extraction(tmp_path, monkeypatch):
    root = project(tmp_path, monkeypatch)
    for path in (root / "analog" / "lt_ring.sp", root / "layout" / "ring.py"):
        age(path, 60)
    (root / "build" / "extracted" / "lt_ring.spice").write_text("* extracted\n")
    assert ltsim.drawn(root / "analog" / "lt_ring.sp") == root / "build" / "extracted" / "lt_ring.spice"


def test_missing_extraction_fails(tmp_path, monkeypatch):
    root = project(tmp_path, monkeypatch)
    with pytest.raises(ltsim.SimError, match="not extracted"):
        ltsim.drawn(root / "analog" / "lt_ring.sp")


def test_extraction_older_than_its_script_fails(tmp_path, monkeypatch):
    root = project(tmp_path, monkeypatch)
    extracted = root / "build" / "extracted" / "lt_ring.spice"
    extracted.write_text("* extracted\n")
    age(extracted, 60)
    with pytest.raises(ltsim.SimError, match="older than"):
        ltsim.drawn(root / "analog" / "lt_ring.sp")
