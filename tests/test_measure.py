import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def square(freq, stop, step=5e-12, delay=0.0, level=1.8):
    time = np.arange(0, stop, step)
    value = np.where(np.sin(2 * math.pi * freq * (time - delay)) >= 0, level, 0.0)
    return time, value


def ramp_edges(period, count, start=0.0):
    return start + period * np.arange(count)


# edges and frequency

def test_crossings_interpolates_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, rising=False) == pytest.approx([1.75])


def test_frequency_of_known_square():
    time, value = square(1.2e9, 20e-9)
    edges = measure.crossings(time, value, 0.9)
    assert measure.frequency(edges) == pytest.approx(1.2e9, rel=2e-3)


def test_frequency_is_not_doubled_by_falling_edges():
    time, value = square(600e6, 20e-9)
    rising = measure.crossings(time, value, 0.9)
    assert measure.frequency(rising) == pytest.approx(600e6, rel=2e-3)


@pytest.mark.parametrize("time, value", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0, math.nan]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_crossings_rejects_garbled_waveform(time, value):
    with pytest.raises(MeasureError):
        measure.crossings(np.array(time), np.array(value), 0.5)


def test_crossings_tolerates_repeated_time_points():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    value = np.array([0.0, 0.2, 0.4, 1.0])
    assert measure.crossings(time, value, 0.7) == pytest.approx([1.5])


def test_frequency_needs_two_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9])


# phase error and lock

def test_phase_error_sign_is_feedback_minus_reference():
    ref = ramp_edges(20e-9, 10)
    late = ref + 0.3e-9
    early = ref - 0.3e-9
    _, error = measure.phase_errors(ref, late, 20e-9)
    assert error == pytest.approx(np.full(10, 0.3e-9))
    _, error = measure.phase_errors(ref, early, 20e-9)
    assert error == pytest.approx(np.full(10, -0.3e-9))


def test_phase_error_picks_nearest_edge():
    ref = np.array([100e-9])
    fb = np.array([81e-9, 99e-9, 119e-9])
    _, error = measure.phase_errors(ref, fb, 20e-9)
    assert error == pytest.approx([-1e-9])


def test_lock_time_after_last_excursion():
    ref = ramp_edges(20e-9, 100)
    errors = np.where(np.arange(100) < 30, 2e-9, 50e-12)
    errors[45] = -0.5e-9
    locked, when = measure.lock_time(ref, errors, 0.2e-9, 40)
    assert locked
    assert when == pytest.approx(ref[46])


def test_lock_fails_when_hold_too_short_or_last_edge_out():
    ref = ramp_edges(20e-9, 100)
    errors = np.full(100, 50e-12)
    errors[70] = 1e-9
    assert measure.lock_time(ref, errors, 0.2e-9, 40)[0] is False
    errors = np.full(100, 50e-12)
    errors[-1] = 1e-9
    assert measure.lock_time(ref, errors, 0.2e-9, 40)[0] is False


def test_lock_rejects_empty_input():
    with pytest.raises(MeasureError):
        measure.lock_time([], [], 0.2e-9, 40)


# spur

def modulated_edges(fout, fref, amplitude_rad, cycles):
    count = np.arange(int(cycles * fout / fref))
    ideal = count / fout
    return ideal + amplitude_rad / (2 * math.pi * fout) * np.sin(2 * math.pi * fref * ideal)


def test_spur_of_known_phase_modulation():
    # 10 mrad of phase modulation gives sidebands at 20 log10(0.005) = -46.0 dBc
    edges = modulated_edges(1.2e9, 50e6, 0.01, 40)
    assert measure.spur_dbc(edges, 50e6) == pytest.approx(-46.02, abs=0.2)


def test_spur_scales_with_amplitude_not_doubled():
    small = measure.spur_dbc(modulated_edges(1.2e9, 50e6, 0.01, 40), 50e6)
    large = measure.spur_dbc(modulated_edges(1.2e9, 50e6, 0.02, 40), 50e6)
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_spur_ignores_frequency_offset():
    edges = modulated_edges(1.2e9, 50e6, 0.01, 40) * (1 + 1e-4)
    assert measure.spur_dbc(edges, 50e6) == pytest.approx(-46.0, abs=0.3)


def test_spur_rejects_too_few_edges():
    with pytest.raises(MeasureError):
        measure.spur_dbc(np.arange(5) * 1e-9, 50e6)


# band table

def band_table(step=0.15, span=0.3):
    rows = []
    for band in range(4):
        centre = 1200e6 / (1 + step) ** band
        for vctrl in (0.5, 0.85, 1.2):
            rows.append([band, vctrl, centre * (1 + span * (vctrl - 0.85) / 0.7)])
    return np.array(rows)


def test_band_overlap_known_value():
    table = band_table()
    # band b at vlo: 0.85 x centre(b); band b + 1 at vhi: 1.15 x centre(b) / 1.15
    expected = 100 * (1.0 / 0.85 - 1)
    assert measure.band_overlap_min_pct(table, 600e6, 1200e6) == pytest.approx(expected, rel=1e-6)


def test_band_overlap_gap_is_negative_and_worst_in_either_order():
    table = band_table()
    wide_gap = table.copy()
    wide_gap[wide_gap[:, 0] == 2, 2] *= 0.6
    result = measure.band_overlap_min_pct(wide_gap, 400e6, 1300e6)
    assert result < 0
    reversed_rows = wide_gap[::-1]
    assert measure.band_overlap_min_pct(reversed_rows, 400e6, 1300e6) == pytest.approx(result)


def test_band_overlap_outside_range_is_left_out():
    table = band_table()
    table[table[:, 0] == 3, 2] *= 0.5
    inside = measure.band_overlap_min_pct(table, 900e6, 1300e6)
    assert inside > 0


def test_band_table_with_gap_in_bands_fails():
    table = band_table()
    table = table[table[:, 0] != 1]
    with pytest.raises(MeasureError):
        measure.band_overlap_min_pct(table, 600e6, 1200e6)


@pytest.mark.parametrize("frequency", [0.0, -1e6])
def test_band_table_with_a_dead_point_fails(frequency):
    table = band_table()
    table[5, 2] = frequency
    with pytest.raises(MeasureError, match="did not oscillate"):
        measure.band_curves(table)
    with pytest.raises(MeasureError):
        measure.band_overlap_min_pct(table, 600e6, 1200e6)


def test_read_table_rejects_short_line(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 0.5 1e9\n0 0.85\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, 3)


def test_read_table_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "none.txt", 3)


def test_pick_band_and_lock_voltage():
    table = band_table()
    band, vlock, gain = measure.pick_band(table, 1200e6, 0.85)
    assert band == 0
    assert vlock == pytest.approx(0.85)
    assert gain == pytest.approx(0.3 / 0.7, rel=1e-6)
    band, vlock, _ = measure.pick_band(table, 1100e6, 0.85)
    assert band == 1
    assert vlock > 0.85


# delay spread

def test_spread_in_both_orders():
    assert measure.spread([3.0, 1.0, 7.5]) == pytest.approx(6.5)
    assert measure.spread([7.5, 1.0, 3.0]) == pytest.approx(6.5)


def test_spread_rejects_empty():
    with pytest.raises(MeasureError):
        measure.spread([])


# deck composition

import ltsim  # noqa: E402


def test_compose_puts_parameters_after_the_decks_own():
    deck = "* title\n.param x=1\nv1 a 0 {x}\n.control\nop\n.endc\n.end\n"
    text = ltsim.compose(deck, "h.spice", "c.spice", {"x": 2}).splitlines()
    assert text[:3] == ["* title", ".include h.spice", ".include c.spice"]
    assert text.index(".param x=2") > text.index(".param x=1")
    assert text.index(".param x=2") < text.index(".control")


def test_compose_keeps_parameters_out_of_subcircuits():
    deck = "* title\n.subckt drive out\nr1 out 0 1k\n.ends drive\n.end\n"
    text = ltsim.compose(deck, "h", "c", {"x": 2}).splitlines()
    assert text.index(".param x=2") > text.index(".ends drive")


def test_compose_rejects_deck_without_title():
    with pytest.raises(ltsim.SimError):
        ltsim.compose(".param x=1\n.end\n", "h", "c", {})


def test_parse_figures_rejects_garbled_number():
    assert ltsim.parse_figures("a = 1.5e3\nnoise line\n") == {"a": 1500.0}
    with pytest.raises(ltsim.SimError):
        ltsim.parse_figures("a = $&a\n")


def test_read_figures_takes_only_figure_lines(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("a = 1.5e3\nb = -2\n")
    assert ltsim.read_figures(path) == {"a": 1500.0, "b": -2.0}
    path.write_text("a = 1.5e3\nmeasure line left in\n")
    with pytest.raises(ltsim.SimError, match="not a figure line"):
        ltsim.read_figures(path)


def run_tiny_deck(tmp_path, control):
    deck = tmp_path / "tiny.sp"
    deck.write_text("tiny deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n" + control + ".endc\n.end\n")
    (tmp_path / "h.spice").write_text("* no models\n")
    (tmp_path / "c.spice").write_text("* no cells\n")
    return ltsim.run_deck(deck, tmp_path / "run", header=tmp_path / "h.spice", netlist=tmp_path / "c.spice")


def test_run_deck_reads_the_figures_file_and_not_the_measure_lines(tmp_path):
    control = 'let x = 2\necho "x = $&x"\necho "y = $&x" >> figures.txt\n'
    assert run_tiny_deck(tmp_path, control) == {"y": 2.0}


def test_run_deck_without_figures_file_fails(tmp_path):
    with pytest.raises(ltsim.SimError, match="wrote no figures.txt"):
        run_tiny_deck(tmp_path, 'echo "x = 1"\n')


def test_run_deck_runs_again_every_time(tmp_path):
    control = 'echo "y = 1" >> figures.txt\n'
    run_tiny_deck(tmp_path, control)
    (tmp_path / "run" / "figures.txt").write_text("y = 5\n")
    assert run_tiny_deck(tmp_path, control) == {"y": 1.0}


# band curve for the fitted oscillator

import blocks  # noqa: E402


def test_merge_points_sorts_and_drops_near_duplicates():
    volts = np.array([0.5, 0.7, 0.9])
    freqs = np.array([1.0e9, 1.1e9, 1.2e9])
    curve = blocks.merge_points(volts, freqs, [(0.80, 1.15e9), (0.80005, 1.151e9)])
    assert [volt for volt, _ in curve[:4]] == pytest.approx([0.5, 0.7, 0.8, 0.9])
    assert len(curve) == blocks.PWL_POINTS
    assert all(b[0] > a[0] for a, b in zip(curve, curve[1:]))


def test_merge_points_rejects_too_many_points():
    volts = np.linspace(0.5, 1.2, 9)
    with pytest.raises(MeasureError):
        blocks.merge_points(volts, volts * 1e9, [(0.55, 0.55e9)])


# transistor-run judgement

def clock_trace(rising, period):
    """Square wave with 20 ps edges rising at the given times, as (time, value) on a shared grid."""
    points = []
    for edge in rising:
        points += [(edge - 10e-12, 0.0), (edge + 10e-12, 1.8),
                   (edge + period / 2 - 10e-12, 1.8), (edge + period / 2 + 10e-12, 0.0)]
    return np.array(points)


def step_wave(errors, out_freq=1.2e9):
    ref = 5e-9 + 20e-9 * np.arange(len(errors))
    grid = np.arange(0, ref[-1] + 20e-9, 4e-12)
    wave = {"time": grid}
    for name, edges, period in (("ref", ref, 20e-9), ("fb", ref + np.array(errors), 20e-9),
                                ("out", np.arange(2e-9, grid[-1], 1 / out_freq), 1 / out_freq)):
        trace = clock_trace(edges, period)
        wave[name] = np.interp(grid, trace[:, 0], trace[:, 1], left=0.0, right=0.0)
    wave["vctrl"] = np.full(grid.size, 0.85)
    wave["isupply"] = np.full(grid.size, 2e-3)
    return wave


def recovering(drift=-0.8e-12):
    errors = [k * drift for k in range(10)]
    hit = errors[-1] - 200e-12
    return errors + [hit * 0.85 ** k for k in range(48)]


def test_step_run_held_with_drift_before_the_step():
    result = blocks.judge_step(step_wave(recovering()), 1.8, 10, 40)
    assert result["held"]
    assert result["step_ps"] == pytest.approx(-200, abs=1)
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-4)


def test_step_run_reports_the_drift_before_the_step():
    result = blocks.judge_step(step_wave(recovering(-2e-12)), 1.8, 10, 40)
    assert result["prestep_drift_ps"] == pytest.approx(18, abs=0.1)
    assert blocks.judge_step(step_wave(recovering()), 1.8, 10, 40)["prestep_drift_ps"] == pytest.approx(7.2, abs=0.1)


def test_step_run_start_is_held_only_within_the_span_limit():
    assert blocks.judge_step(step_wave(recovering()), 1.8, 10, 40)["start_held"]
    assert not blocks.judge_step(step_wave(recovering(-2e-12)), 1.8, 10, 40)["start_held"]
    edge = [0.0] * 9 + [blocks.PRESTEP_LIMIT * 1.01] + recovering()[10:]
    assert not blocks.judge_step(step_wave(edge), 1.8, 10, 40)["start_held"]


def test_step_run_counts_its_reference_cycles():
    assert blocks.judge_step(step_wave(recovering()), 1.8, 10, 40)["cycles"] == 58


def test_operating_point_takes_the_core_nodes_of_the_initial_solution(tmp_path):
    log = tmp_path / "core_point.log"
    log.write_text("Note: Starting true gmin stepping\nInitial Transient Solution\n--------------------------\n\n"
                   "Node                                   Voltage\n----                                   -------\n"
                   "vdd                                        1.8\nxcore.fb                                   1.8\n"
                   "xcore.vctrl                            0.93695\nxcore.xring.n1                     0.61234\n"
                   "xcore.xring.a_12_3#                        0.5\nvmeter#branch                -0.00712\n\n"
                   "Node                                   Voltage\nxcore.late                                 1.0\n")
    assert blocks.operating_point(log) == {"xcore.fb": 1.8, "xcore.xring.n1": 0.61234}
    blocks.write_nodeset(tmp_path / "run", blocks.operating_point(log))
    assert (tmp_path / "run" / blocks.NODESET).read_text().splitlines()[1:] == [
        ".nodeset v(xcore.fb)=1.8", ".nodeset v(xcore.xring.n1)=0.61234"]


def test_operating_point_missing_is_a_failure(tmp_path):
    log = tmp_path / "core_point.log"
    log.write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(MeasureError):
        blocks.operating_point(log)


def test_prestep_drift_is_the_span_in_either_direction():
    rising = np.array([-5e-12, -3e-12, -4e-12, 2e-12, 1e-12])
    assert blocks.prestep_drift(rising) == pytest.approx(7e-12)
    assert blocks.prestep_drift(-rising[::-1]) == pytest.approx(7e-12)


def test_prestep_drift_refuses_a_garbled_track():
    with pytest.raises(MeasureError):
        blocks.prestep_drift([1e-12, float("nan"), 2e-12])
    with pytest.raises(MeasureError):
        blocks.prestep_drift([1e-12])


def test_step_run_wrong_sign_is_not_held():
    errors = [0.0] * 10 + [-200e-12 - 5e-12 * k for k in range(48)]
    assert not blocks.judge_step(step_wave(errors), 1.8, 10, 40)["held"]


def test_step_run_wrong_count_is_not_held():
    assert not blocks.judge_step(step_wave(recovering(), out_freq=1.19e9), 1.8, 10, 40)["held"]


def test_step_run_needs_cycles_after_the_step():
    with pytest.raises(MeasureError):
        blocks.judge_step(step_wave(recovering()[:30]), 1.8, 10, 40)


def test_short_step_run_gives_power_without_spur():
    result = blocks.judge_step(step_wave(recovering()[:35]), 1.8, 10, blocks.POWER_HOLD, spur=False)
    assert result["held"]
    assert result["spur_dbc"] is None
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-4)


# model against transistors

def test_model_error_is_largest_difference_over_the_step():
    transistor = np.array([-200e-12, -150e-12, -100e-12, -60e-12])
    model = np.array([-200e-12, -170e-12, -90e-12, -60e-12, 0.0])
    assert blocks.model_error_pct(transistor, model, -200e-12, before=0) == pytest.approx(10.0)
    assert blocks.model_error_pct(model[:4], transistor, 200e-12, before=0) == pytest.approx(10.0)


def test_model_error_takes_each_run_from_its_own_level_before_the_step():
    transistor = np.array([-17e-12, -17e-12, -217e-12, -167e-12, -117e-12])
    model = np.array([0.0, 0.0, -200e-12, -170e-12, -100e-12, 0.0])
    assert blocks.model_error_pct(transistor, model, -200e-12, before=2) == pytest.approx(10.0)


def test_model_error_needs_every_cycle_and_a_step():
    with pytest.raises(MeasureError):
        blocks.model_error_pct(np.zeros(5), np.zeros(3), 200e-12, before=0)
    with pytest.raises(MeasureError):
        blocks.model_error_pct(np.zeros(3), np.zeros(3), 0.0, before=0)
    with pytest.raises(MeasureError):
        blocks.model_error_pct(np.array([0.0, math.nan]), np.zeros(2), 200e-12, before=0)
    with pytest.raises(MeasureError):
        blocks.model_error_pct(np.zeros(5), np.zeros(5), 200e-12, before=5)


# tables for the models

def test_window_points_are_taps_and_midpoints_in_order():
    taps = {"vlo": 0.5, "v1": 0.57, "vmid": 0.85, "v2": 1.13, "vhi": 1.2}
    assert blocks.window_points(taps) == pytest.approx([0.5, 0.57, 0.71, 0.85, 0.99, 1.13, 1.2])


def test_written_tables_read_back_sorted(tmp_path):
    ring = band_table()[::-1]
    pump = np.array([[2, 0.5, 10e-6, 10.1e-6], [1, 0.85, 5e-6, 5.1e-6], [1, 0.5, 5e-6, 5e-6]])
    blocks.write_tables(tmp_path, ring, pump, {13: 101e-12, 12: 100e-12}, {"vdd": 1.8, "r2": 16e3})
    back = measure.read_table(tmp_path / "ring.txt", 3)
    assert back[0].tolist() == pytest.approx([0, 0.5, ring[:, 2][ring[:, 0] == 0].min()])
    assert measure.read_table(tmp_path / "pump.txt", 4)[:, 1].tolist() == pytest.approx([0.5, 0.85, 0.5])
    assert measure.read_table(tmp_path / "divider.txt", 2)[:, 0].tolist() == [12, 13]
    assert (tmp_path / "scalars.txt").read_text().splitlines()[1:] == ["vdd 1.8", "r2 16000"]
