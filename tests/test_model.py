import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import run as model  # noqa: E402

TABLES = ROOT / "tests" / "cases" / "model_check"
CHECK = ROOT / "tests" / "cases" / "tb_model_check.sv"


@pytest.fixture(scope="module")
def check_image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    image = tmp_path_factory.mktemp("model") / "check.vvp"
    sources = [ROOT / "model" / "lt_model_pkg.sv", ROOT / "model" / "lt_lpf_m.sv", CHECK]
    subprocess.run(["iverilog", "-g2012", "-s", "tb_model_check", "-o", str(image)] + [str(s) for s in sources],
                   check=True)
    return image


def run_check(image, tables):
    result = subprocess.run(["vvp", "-n", str(image), f"+tables={tables}"], capture_output=True, text=True)
    return result.returncode, result.stdout, model.figures_of(result.stdout)


def table_copy(tmp_path, name=None, text=None):
    folder = tmp_path / "tables"
    shutil.copytree(TABLES, folder)
    if name is not None:
        if text is None:
            (folder / name).unlink()
        else:
            (folder / name).write_text(text)
    return folder


# block models against the table and circuit theory

def test_models_give_known_answers(check_image):
    code, _, found = run_check(check_image, TABLES)
    assert code == 0
    assert found["ring_b1_085"] == pytest.approx(1228e6, rel=1e-9)
    assert found["ring_b1_0775"] == pytest.approx((1139e6 + 1228e6) / 2, rel=1e-9)
    unit = 40.27e-6 * (1 + 0.043 * 0.0)
    assert found["pump_up_8_085"] == pytest.approx(unit * 1.0013, rel=1e-4)
    assert found["pump_dn_8_085"] == pytest.approx(unit * 0.9987, rel=1e-4)


def test_filter_conserves_charge(check_image):
    _, _, found = run_check(check_image, TABLES)
    total = 0.73e-12 + 21.9e-12 + 0.433e-12
    assert found["charge_share_v"] == pytest.approx(1e-12 / total, rel=2e-3)


def test_force_settles_to_five_millivolts(check_image):
    _, _, found = run_check(check_image, TABLES)
    assert 0 < -found["force_error_v"] <= 5e-3


@pytest.mark.parametrize("name, text, message", [
    ("ring.txt", None, "ring.txt: missing"),
    ("ring.txt", "0 0.5 1e9\n0 0.6 1.1e9 9\n", "4 fields where 3"),
    ("ring.txt", "0 0.5 1e9\n0 0.6x 1.1e9\n", "is not a number"),
    ("ring.txt", "0 0.5 nan\n", "is not a number"),
    ("ring.txt", "0 0.5 1e9\n0 0.6\n", "2 fields where 3"),
    ("ring.txt", "".join(f"{b} {v} {1e9 - b * 1e7 + v * 1e8}\n" for b in range(16)
                         for v in (0.5, 0.7, 0.9, 1.2)), "fewer than five"),
    ("pump.txt", "1 0.5 5e-6 5e-6\n# late\n", "comment after"),
    ("divider.txt", "12 97e-12\n", "no delay for N = 13"),
    ("scalars.txt", "vdd 1.8\n", "no value for vlo"),
])
def test_bad_tables_fail_with_file_named(check_image, tmp_path, name, text, message):
    code, output, _ = run_check(check_image, table_copy(tmp_path, name, text))
    assert code != 0
    assert "model error" in output and name in output and message in output


# runner

def test_sweep_entries_follow_the_window():
    entries = model.sweep_entries(TABLES)
    assert [band for n, band in entries if n == 24] == [0, 1, 2, 3]
    assert [band for n, band in entries if n == 12] == [10, 11, 12, 13, 14, 15]


def test_cut_tables_hold_no_band_at_24(tmp_path):
    cut = model.write_cut_tables(TABLES, tmp_path / "cut")
    assert all(n != 24 for n, _ in model.sweep_entries(cut))
    assert any(n == 23 for n, _ in model.sweep_entries(cut))


@pytest.mark.parametrize("text", ["0 0.5\n", "0 0.5 fast\n", "0 0.5 inf\n"])
def test_runner_refuses_garbled_ring_table(tmp_path, text):
    folder = table_copy(tmp_path, "ring.txt", text)
    with pytest.raises(model.ModelError, match="ring.txt"):
        model.sweep_entries(folder)


def test_runner_needs_scalars(tmp_path):
    with pytest.raises(model.ModelError, match="scalars.txt: missing"):
        model.sweep_entries(table_copy(tmp_path, "scalars.txt"))


def test_interpolation_between_points_and_beyond():
    points = [(0.5, 100.0), (1.0, 200.0)]
    assert model.interpolate(points, 0.75) == pytest.approx(150.0)
    assert model.interpolate(points, 0.25) == pytest.approx(100.0)
    assert model.interpolate(points, 2.0) == pytest.approx(200.0)


def test_figures_are_parsed_and_others_ignored():
    text = "relock_us = 2.43\n# note = 3\ncoldstart_us = -1.5e-1\nfailures = 0\n"
    assert model.figures_of(text) == {"relock_us": 2.43, "coldstart_us": -0.15, "failures": 0.0}
