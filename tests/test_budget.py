import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "budget"))
import jitter  # noqa: E402
import loop  # noqa: E402
import tables  # noqa: E402
from tables import TableError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "budget" / "tables"


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(CASE, folder)
    return folder


def edit_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number - 1] = text
    path.write_text("\n".join(lines) + "\n")


def drop_line(path, predicate):
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not predicate(line)]
    assert len(kept) == len(lines) - 1
    path.write_text("\n".join(kept) + "\n")


def run_loop(folder):
    return subprocess.run([sys.executable, str(ROOT / "budget" / "loop.py"), str(folder)],
                          capture_output=True, text=True)


# second-order loop: Icp K (1 + s tau) / (C2 N s^2), crossing and margin in closed form

def second_order(icp, gain, ratio, r2, c2):
    a = icp * gain / (c2 * ratio)
    tau = r2 * c2
    omega = math.sqrt((a ** 2 * tau ** 2 + math.sqrt(a ** 4 * tau ** 4 + 4 * a ** 2)) / 2)
    return omega / (2 * math.pi), omega, tau


def test_second_order_loop_matches_closed_form():
    icp, gain, ratio, r2, c2 = 40e-6, 400e6, 24, 16e3, 22e-12
    network = loop.Filter(r2, c2, 1e-21, 1e-3, 1e-21)
    fc, omega, tau = second_order(icp, gain, ratio, r2, c2)
    delay = 0.5 / 50e6
    found, margin = loop.crossover(icp, gain, ratio, network)
    assert found == pytest.approx(fc, rel=1e-4)
    assert margin == pytest.approx(math.degrees(math.atan(omega * tau) - omega * delay), abs=0.05)


def test_margin_includes_the_detector_delay():
    network = loop.Filter(16e3, 22e-12, 1e-21, 1e-3, 1e-21)
    _, with_delay = loop.crossover(40e-6, 400e6, 24, network)
    _, without = loop.crossover(40e-6, 400e6, 24, network, delay=0.0)
    fc = loop.crossover(40e-6, 400e6, 24, network)[0]
    assert without - with_delay == pytest.approx(360 * fc * 10e-9, rel=1e-3)


def test_third_order_filter_impedance():
    r2, c2, c1, r3, c3 = 16e3, 22e-12, 0.73e-12, 8.6e3, 0.43e-12
    network = loop.Filter(r2, c2, c1, r3, c3)
    freq = np.array([1e4, 1e6, 3e7])
    s = 2j * np.pi * freq
    q = c1 * (1 + s * r3 * c3) * (1 + s * r2 * c2) + c2 * (1 + s * r3 * c3) + c3 * (1 + s * r2 * c2)
    assert network.impedance(freq) == pytest.approx((1 + s * r2 * c2) / (s * q), rel=1e-9)


def test_third_pole_costs_margin():
    plain = loop.Filter(16e3, 22e-12, 1e-21, 1e-3, 1e-21)
    full = loop.Filter(16e3, 22e-12, 0.73e-12, 8.6e3, 0.43e-12)
    assert loop.crossover(40e-6, 400e6, 24, full)[1] < loop.crossover(40e-6, 400e6, 24, plain)[1] - 3


# tables and the calibration sweep

def test_case_passes_and_names_entries():
    result = run_loop(CASE)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("#"))
    assert 1.0 < float(figures["bw_min_mhz"]) <= float(figures["bw_max_mhz"]) < 4.0
    assert float(figures["pm_min_deg"]) > 50
    assert "# pm_min_deg set by n " in result.stdout


def test_missed_limit_is_reported_and_enforced(case):
    edit_line(case / "scalars.txt", 14, "r2 3000")
    result = run_loop(case)
    assert result.returncode == 0
    assert "loop_limits_met = 0" in result.stdout and "below" in result.stderr
    enforced = subprocess.run([sys.executable, str(ROOT / "budget" / "loop.py"), str(case), "--enforce"],
                              capture_output=True, text=True)
    assert enforced.returncode != 0


def test_missing_entry_fails(case):
    drop_line(case / "calibration.txt", lambda line: line.startswith("24 0 1 "))
    result = run_loop(case)
    assert result.returncode != 0
    assert "missing" in result.stderr and "n 24 band 0 phase 1" in result.stderr


def test_missing_entry_outside_window_is_reported(case):
    # n 13 in band 12 locks at 0.5155 V, between vlo and v1
    drop_line(case / "calibration.txt", lambda line: line.startswith("13 12 1 "))
    result = run_loop(case)
    assert result.returncode == 0, result.stderr
    assert "entries_unlocked_outside = 1" in result.stdout
    assert "not locked: n 13, band 12, phase 1" in result.stdout


def test_unlocked_entry_outside_window_is_reported(case):
    unlock(case / "calibration.txt", "13 12 2 ")
    result = run_loop(case)
    assert result.returncode == 0, result.stderr
    assert "entries_unlocked_outside = 1" in result.stdout


def unlock(path, prefix):
    lines = path.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(prefix))
    lines[index] = lines[index][:-1] + "0"
    path.write_text("\n".join(lines) + "\n")


def test_unlocked_entry_fails(case):
    unlock(case / "calibration.txt", "24 0 2 ")
    result = run_loop(case)
    assert result.returncode != 0
    assert "did not lock" in result.stderr


def test_repeated_entry_fails(case):
    path = case / "calibration.txt"
    path.write_text(path.read_text() + path.read_text().splitlines()[-1] + "\n")
    with pytest.raises(TableError, match="repeats"):
        loop.evaluate(case)


@pytest.mark.parametrize("name, number, text, message", [
    ("ring.txt", 5, "0 0.85 abc", "not a number"),
    ("ring.txt", 5, "0 0.85", "expected 3 fields"),
    ("ring.txt", 5, "0 0.85 nan", "not finite"),
    ("ring.txt", 5, "# late comment", "comment after"),
    ("pump.txt", 3, "1 0.57 5e-6 5e-6 1", "expected 4 fields"),
    ("scalars.txt", 3, "vlo", "expected 2 fields"),
    ("calibration.txt", 3, "12 15 0.5 3 0.6 1", "not an integer"),
])
def test_garbled_table_fails(case, name, number, text, message):
    edit_line(case / name, number, text)
    with pytest.raises(TableError, match=message):
        loop.evaluate(case)
    assert run_loop(case).returncode != 0


def test_short_band_fails(case):
    drop_line(case / "ring.txt", lambda line: line.startswith("7 0.70 "))
    drop_line(case / "ring.txt", lambda line: line.startswith("7 0.85 "))
    drop_line(case / "ring.txt", lambda line: line.startswith("7 1.00 "))
    with pytest.raises(TableError, match="band 7 has 4 points"):
        loop.evaluate(case)


def test_missing_file_fails(case):
    (case / "pump.txt").unlink()
    with pytest.raises(TableError, match="pump.txt"):
        loop.evaluate(case)


def test_missing_scalar_fails(case):
    drop_line(case / "scalars.txt", lambda line: line.startswith("r3 "))
    with pytest.raises(TableError, match="missing r3"):
        loop.evaluate(case)


def test_gain_is_the_local_slope():
    volts = np.array([0.5, 0.6, 0.7, 0.8, 0.9, 1.0])
    freqs = 1e9 + 2e8 * volts ** 2
    assert tables.slope_at(volts, freqs, 0.75, "test") == pytest.approx(4e8 * 0.75, rel=1e-2)
    with pytest.raises(TableError, match="outside"):
        tables.curve_at(volts, freqs, 1.05, "test")


# jitter

def test_flat_phase_noise_integral():
    freq = np.geomspace(10e3, 25e6, 300)
    density = jitter.dbc_to_phase(np.full(freq.size, -100.0))
    expected = math.sqrt(2e-10 * (25e6 - 10e3)) / (2 * math.pi * 1.2e9)
    assert jitter.integrated_jitter(freq, density, 1.2e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(9.37e-12, rel=1e-3)


def test_jitter_integral_rejects_bad_density():
    freq = np.geomspace(10e3, 25e6, 10)
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter(freq, np.full(10, np.nan), 1.2e9)
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter(freq[::-1], np.ones(10), 1.2e9)


def test_reference_profile():
    assert jitter.reference_dbc(np.array([1e3, 10e3, 1e6])) == pytest.approx([-130, -150, -160])


def test_white_flicker_fit():
    freq = np.geomspace(1e3, 1e9, 25)
    white, flicker = jitter.fit_white_flicker((freq, 2e-23 + 4e-17 / freq))
    assert white == pytest.approx(2e-23, rel=1e-3)
    assert flicker == pytest.approx(4e-17, rel=1e-3)


def test_sensitivity_of_a_known_shift(tmp_path):
    period, vdd = 1e-9, 1.8
    time = np.arange(0, 40e-9, 2e-12)
    kicks = np.array([5.25e-9, 13.5e-9, 21.75e-9])
    shifts = np.array([-2e-12, 1e-12, 0.5e-12])
    lag = np.zeros_like(time)
    for kick, shift in zip(kicks, shifts):
        lag[time > kick] += shift
    reference = vdd / 2 * (1 + np.sin(2 * np.pi * time / period))
    kicked = vdd / 2 * (1 + np.sin(2 * np.pi * (time - lag) / period))
    wave = np.column_stack([time, kicked, reference] + [reference] * 5)
    phases, values, found = jitter.sensitivity(wave, vdd, kicks, 1e-15)
    assert found == pytest.approx(period, rel=1e-6)
    assert phases == pytest.approx([0.25, 0.5, 0.75], abs=1e-6)
    assert values == pytest.approx(-2 * np.pi * shifts / period / 1e-15, rel=1e-3)


def run_jitter(folder, tmp_path, header):
    command = [sys.executable, str(ROOT / "budget" / "jitter.py"), str(folder), "--header", str(header),
               "--netlist", str(tmp_path / "cells.spice"), "--workdir", str(tmp_path / "work")]
    return subprocess.run(command, capture_output=True, text=True)


def test_jitter_fails_without_header(case, tmp_path):
    result = run_jitter(case, tmp_path, tmp_path / "missing.spice")
    assert result.returncode != 0
    assert "header" in result.stderr


def test_jitter_needs_a_lock_entry_at_1g2(case, tmp_path):
    path = case / "calibration.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("24 ")))
    header = tmp_path / "corner.spice"
    header.write_text(".temp 27\n")
    result = run_jitter(case, tmp_path, header)
    assert result.returncode != 0
    assert "N = 24" in result.stderr


def test_budget_shaping_of_known_sources():
    freq = np.geomspace(10e3, 25e6, 200)
    lock = {"n": 24, "gain": 4e8, "icp": 40e-6}
    network = loop.Filter(16e3, 22e-12, 0.73e-12, 8.6e3, 0.43e-12)
    quiet = (np.geomspace(1e3, 1e9, 10), np.full(10, 1e-40))
    phases = np.arange(8) / 8
    isf = (phases, np.full(8, 2e13))
    levels = (np.full(12, 2e-23), np.zeros(12))
    bias = (quiet, quiet, quiet)
    densities, free = jitter.budget(freq, lock, network, 27.0, isf, levels, bias, quiet, 200e-12)

    reference = 576 * jitter.dbc_to_phase(jitter.reference_dbc(freq))
    assert densities["reference"][0] == pytest.approx(reference[0], rel=0.02)
    assert densities["reference"][-1] < 0.01 * reference[-1]

    white = 3 * (2e13) ** 2 * 2e-23 / (2 * np.pi * freq) ** 2
    assert free["ring_white"] == pytest.approx(white, rel=1e-9)
    assert densities["ring_white"][-1] == pytest.approx(white[-1], rel=0.02)
    assert densities["ring_white"][0] < 1e-3 * white[0]
    assert np.all(free["ring_flicker"] == 0)


def test_kick_phases_and_periodic_interpolation():
    assert jitter.largest_gap([0.05, 0.35, 0.65, 0.95]) == pytest.approx(0.3)
    assert jitter.largest_gap([0.1, 0.12, 0.14]) == pytest.approx(0.96)
    grid = np.array([0.0, 0.5, 0.95])
    values = jitter.periodic(np.array([0.1, 0.6]), np.array([1.0, 3.0]), grid)
    assert values == pytest.approx([1.4, 2.6, 1.6])


def test_hand_made_code_follows_the_logic_rule():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_corner_tables",
                                                  ROOT / "tests" / "cases" / "budget" / "make_corner_tables.py")
    maker = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(maker)

    # 1.2 GHz at N = 24 with K/f = 0.35 /V: 288 counts, slope 28.2 counts per 0.28 V, code 0.792 * 288 / 28.2
    target = 24 * 50e6
    slope = 0.35 * target
    expected = math.floor(0.792 * 288 / (192 / (16 * 50e6) * slope * 0.28) + 0.5)
    assert maker.code_for("logic", 24, slope, target) == expected == 8
    assert maker.code_for("logic", 24, 0.01 * target, target) == 15
    assert maker.code_for("logic", 24, 100 * target, target) == 1


def test_admitted_entries_are_those_locking_inside_v1_v2():
    entries = [{"vlock": 0.50, "fc": 0.9e6, "pm": 53.0}, {"vlock": 0.60, "fc": 1.5e6, "pm": 56.0},
               {"vlock": 1.13, "fc": 2.0e6, "pm": 54.0}, {"vlock": 1.19, "fc": 1.2e6, "pm": 55.0}]
    admitted, outside = loop.split_admitted(entries, 0.57, 1.13)
    assert [entry["vlock"] for entry in admitted] == [0.60, 1.13]
    assert [entry["vlock"] for entry in outside] == [0.50, 1.19]
    low, high, worst = loop.extremes(admitted[::-1])
    assert (low["fc"], high["fc"], worst["pm"]) == (1.5e6, 2.0e6, 54.0)
    low, high, worst = loop.extremes(admitted)
    assert (low["fc"], high["fc"], worst["pm"]) == (1.5e6, 2.0e6, 54.0)
