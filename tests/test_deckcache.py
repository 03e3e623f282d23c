import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ltsim  # noqa: E402

CELLS = """.subckt inner a b
r1 a b 1k
.ends inner
.subckt outer a b
xi a b
+ inner
.ends outer
.subckt unused a b
r1 a b 2k
.ends unused
"""

DECK = "* test deck\nxo 1 0 outer\nv1 1 0 1\n.end\n"


def key(tmp_path, cells=CELLS, deck=DECK, header="* header\n", params=None):
    (tmp_path / "h.spice").write_text(header)
    (tmp_path / "c.spice").write_text(cells)
    composed = ltsim.compose(deck, tmp_path / "h.spice", tmp_path / "c.spice", params or {})
    return ltsim.cache_key("deck", composed, tmp_path / "h.spice", tmp_path / "c.spice")


def test_key_follows_instantiated_cells(tmp_path):
    base = key(tmp_path)
    assert key(tmp_path, cells=CELLS.replace("2k", "3k")) == base
    assert key(tmp_path, cells=CELLS.replace("r1 a b 1k", "r1 a b 500")) != base


def test_key_follows_header_parameters_and_deck(tmp_path):
    base = key(tmp_path)
    assert key(tmp_path, header="* header\n.temp 125\n") != base
    assert key(tmp_path, params={"x": 1}) != base
    assert key(tmp_path, deck=DECK.replace("1\n.end", "2\n.end")) != base


def test_store_and_restore(tmp_path, monkeypatch):
    monkeypatch.setattr(ltsim, "CACHE", tmp_path / "cache")
    run = tmp_path / "run"
    run.mkdir()
    (run / "table.txt").write_text("1 2\n")
    (run / "deck.sp").write_text("* composed\n")
    ltsim.store("abc", run, "x = 1\n")
    again = tmp_path / "again"
    again.mkdir()
    assert ltsim.restore("abc", again) == "x = 1\n"
    assert (again / "table.txt").read_text() == "1 2\n"
    assert not (again / "deck.sp").exists()
    assert ltsim.restore("other", again) is None


def test_key_is_the_same_in_every_process(tmp_path):
    import os
    import subprocess
    import sys
    cells = CELLS + ".subckt third a b\nr1 a b 3k\n.ends third\n"
    deck = "* test deck\nxo 1 0 outer\nxt 1 0 third\nxi 1 0 inner\n.end\n"
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "c.spice").write_text(cells)
    (tmp_path / "d.sp").write_text(deck)
    script = ("import sys; from pathlib import Path; sys.path.insert(0, sys.argv[1]); import ltsim; "
              "d = Path(sys.argv[2]); c = ltsim.compose((d / 'd.sp').read_text(), d / 'h.spice', "
              "d / 'c.spice', {}); print(ltsim.cache_key('d', c, d / 'h.spice', d / 'c.spice'))")
    benches = str(Path(__file__).resolve().parent.parent / "benches")
    keys = {subprocess.run([sys.executable, "-c", script, benches, str(tmp_path)], capture_output=True,
                           text=True, env={**os.environ, "PYTHONHASHSEED": str(seed)}
                           ).stdout for seed in range(6)}
    assert len(keys) == 1 and len(next(iter(keys))) > 60
