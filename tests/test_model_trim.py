import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import run as model  # noqa: E402

TABLES = ROOT / "tests" / "cases" / "tables_tt"
BANDS_24 = [band for n, band in model.sweep_entries(TABLES) if n == 24]
BANDS_12 = [band for n, band in model.sweep_entries(TABLES) if n == 12]

# reads the gain counts of the sweep's calibration out of the real logic, beside an unchanged tb_cases
PROBE = """
module probe;
  always @(posedge tb_cases.pll.ctrl.u_search.done)
    #1 $display("gain_counts %0d %0d %0d", tb_cases.pll.ctrl.u_search.cal_v1,
                tb_cases.pll.ctrl.u_search.cal_mid, tb_cases.pll.ctrl.u_search.cal_v2);
endmodule
"""


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    for tool in ("verilator", "iverilog"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("build")
    saved = model.BUILD
    model.BUILD = folder
    probe = folder / "probe.sv"
    probe.write_text(PROBE)
    cases = folder / "tb_cases.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_cases", "-s", "probe", "-o", str(cases)]
                   + [str(path) for path in model.sources("tb_cases")] + [str(probe)], check=True)
    try:
        yield {"trim": model.build("tb_trim_code", "verilator"), "cases": cases}
    finally:
        model.BUILD = saved


def trim(images, tmp_path, tables, band, n, *extra, phase=0.5):
    plusargs = [f"tables={tables}", f"band={band}", f"n={n}", f"count_phase={phase}"] + list(extra)
    text, _ = model.simulate(images["trim"], "verilator", plusargs, tmp_path / f"trim_{band}_{n}.log")
    return {name: int(value) for name, value in model.figures_of(text).items()}


def calibration(images, tmp_path, n, band, phase):
    """Code and gain counts of one entry of the model's calibration sweep (Icarus, to spare a long build)."""
    plusargs = [f"tables={TABLES}", "case=sweep", f"n={n}", f"band={band}", f"phase={phase}"]
    text, _ = model.simulate(images["cases"], "icarus", plusargs, tmp_path / f"sweep_{n}_{band}_{phase}.log")
    entry = [line.split()[1:] for line in text.splitlines() if line.startswith("calibration ")]
    counts = [line.split()[1:] for line in text.splitlines() if line.startswith("gain_counts ")]
    assert entry and counts, "the sweep entry printed no calibration or no gain counts"
    n_seen, band_seen, _, code, _, locked = entry[0]
    assert (int(n_seen), int(band_seen), int(locked)) == (n, band, 1)
    return int(code), [int(count) for count in counts[-1]]


def step_tables(folder, band):
    """The loop bench's table form: one band, N = 24 alone, no comparator, window, force or bias values."""
    folder.mkdir()
    rows = [line for line in (TABLES / "ring.txt").read_text().splitlines()
            if line.split() and line.split()[0] == str(band)]
    (folder / "ring.txt").write_text("\n".join(rows) + "\n")
    shutil.copyfile(TABLES / "pump.txt", folder / "pump.txt")
    (folder / "divider.txt").write_text("24 1.03e-10\n")
    keep = ("vdd", "vlo", "v1", "vmid", "v2", "vhi", "pfd_reset", "r2", "c2", "c1", "r3", "c3")
    lines = [line for line in (TABLES / "scalars.txt").read_text().splitlines()
             if line.split() and line.split()[0] in keep]
    (folder / "scalars.txt").write_text("\n".join(lines) + "\n")
    return folder


# the model's cold start through the band override: the same code, and the same code again from its own counts
@pytest.mark.parametrize("n, band, phase", [(24, band, 0) for band in BANDS_24]
                         + [(12, BANDS_12[len(BANDS_12) // 2], 1)])
def test_code_equals_the_calibration(images, tmp_path, n, band, phase):
    code, counts = calibration(images, tmp_path, n, band, phase)
    found = trim(images, tmp_path, TABLES, band, n)
    assert found["trim_code"] == code
    assert found["trim_code_low"] <= code <= found["trim_code_high"]
    assert all(abs(theirs - ours) <= 1 for theirs, ours in zip(counts, counts_of(found)))
    given = trim(images, tmp_path, TABLES, band, n, f"count_v1={counts[0]}", f"count_mid={counts[1]}",
                 f"count_v2={counts[2]}")
    assert given["trim_code"] == code


def test_counts_and_target_as_the_logic_forms_them(images, tmp_path):
    found = trim(images, tmp_path, TABLES, 3, 24)
    assert counts_of(found) == [round(x) for x in mean_counts(3, 24)]
    assert found["trim_target"] == 24 * 24
    assert found["trim_value"] == 203


def test_step_table_gives_the_full_table_figures(images, tmp_path):
    for band in (2, 3):
        alone = step_tables(tmp_path / f"step_{band}", band)
        assert trim(images, tmp_path, alone, band, 24) == trim(images, tmp_path, TABLES, band, 24)


def test_runner_prints_the_code(images, tmp_path, capsys):
    model.run_trim(TABLES, tmp_path / "out", argparse.Namespace(band=2, n=24, count_phase=0.5))
    assert "trim_code = 5\n" in capsys.readouterr().out


def mean_counts(band, n):
    scalars = model.read_scalars(TABLES)
    curve = model.read_bands(TABLES)[band]
    return [length * model.interpolate(curve, scalars[tap]) / 16 / model.FREF
            for tap, length in (("v1", 192), ("vmid", 128), ("v2", 192))]


def counts_of(found):
    return [found["trim_count_v1"], found["trim_count_mid"], found["trim_count_v2"]]


# an early first ring16 edge counts one more than a late one, and either code stays in the range
def test_count_phase_moves_the_counts_within_the_range(images, tmp_path):
    mean = mean_counts(13, 12)
    assert all(0.02 < x % 1 < 0.98 for x in mean)
    early = trim(images, tmp_path, TABLES, 13, 12, phase=0.02)
    late = trim(images, tmp_path, TABLES, 13, 12, phase=0.98)
    assert counts_of(early) == [math.ceil(x) for x in mean]
    assert counts_of(late) == [math.floor(x) for x in mean]
    for found in (early, late):
        assert found["trim_code_low"] <= found["trim_code"] <= found["trim_code_high"]


def test_band_that_cannot_hold_the_ratio_fails(images, tmp_path):
    with pytest.raises(model.ModelError, match="lt_search"):
        trim(images, tmp_path, TABLES, 15, 24)


def test_step_table_without_the_band_fails(images, tmp_path):
    alone = step_tables(tmp_path / "step", 2)
    with pytest.raises(model.ModelError, match="band 3 has 0 points"):
        trim(images, tmp_path, alone, 3, 24)


def test_trim_run_needs_a_band(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run.py"), str(TABLES), str(tmp_path), "--trim"],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "needs --band" in result.stderr
