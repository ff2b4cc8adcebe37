import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import logic  # noqa: E402
import linear_loop  # noqa: E402

PERIOD = logic.REFERENCE_PERIOD
NOMINAL = {"f_coarse16_ghz": 3.157, "coarse_step_mhz": 19.1, "track_unit_khz": 170.3, "prop_half_unit_khz": 85.3,
           "restart_delay_ns": 0.5, "detector_offset_ps": 33.9, "swing_v": 0.55, "swing_step": 0.1, "trip_v": 0.85}


def trace(stop=2e-6, codes=None, **nodes):
    """A trace in which every watched node sits at 0 unless given as [(time, level), ...]."""
    changes = {}
    for node in logic.WATCHED:
        rows = [(0.0, 0)] + sorted(nodes.get(node, []))
        changes[node] = (np.array([time for time, _ in rows]), np.array([level for _, level in rows]))
    grid = np.linspace(0, stop, 11)
    values = {"time": grid, **{name: np.full(grid.shape, value) for name, value in
                               {"coarse_code": 16, "track_code": 128, "prop_code": 4, "tune": 0, **(codes or {})}.items()}}
    return logic.Trace(changes, values, stop)


# CASE FILE

def test_the_project_cases_load_and_include_one_that_cannot_calibrate():
    nominal, cases = logic.load_cases()
    assert len(cases) >= 6
    outside = [case for case in cases if not 0 <= logic.nearest_band(logic.model_of(case, nominal)) <= 31]
    assert outside and all(any(check["kind"] == "lock_never" for check in case["checks"]) for case in outside)


def test_target_placement_known_answer():
    model = logic.model_of({"target": [2.3, 128]}, NOMINAL)
    assert model["f16"] == pytest.approx(3.2e9 - 13.7 * 19.1e6)
    assert logic.nearest_band(model) == 2
    assert logic.frequency(model, 2.3, 128) == pytest.approx(3.2e9)
    # A higher tracking code adds capacitance, so the band holding the target at track 250 is the next one.
    assert logic.nearest_band(logic.model_of({"target": [16, 250]}, NOMINAL)) == 17


GOOD_MODEL = ('[model]\nf_coarse16_ghz = 3.157\ncoarse_step_mhz = 19.1\ntrack_unit_khz = 170.3\nprop_half_unit_khz = 85.3\n'
              'restart_delay_ns = 0.5\ndetector_offset_ps = 33.9\nswing_v = 0.55\nswing_step = 0.1\ntrip_v = 0.85\n')


@pytest.mark.parametrize("line", [
    "track_unit_khz = -170.0",
    "drift_mhz = [[0.0, 0.0], [0.0, 5.0]]",
    "drift_mhz = [[10.0, 0.0], [5.0, 5.0]]",
    "unit_change = [[0.0]]",
    'unit_change = "0.1"',
])
def test_a_garbled_drift_or_unit_is_refused(tmp_path, line):
    path = tmp_path / "cases.toml"
    path.write_text(GOOD_MODEL + f'[[case]]\nname = "a"\ntarget = [16, 128]\n{line}\nstop_us = 1\n'
                    'checks = [{ kind = "lock_never" }]\n')
    with pytest.raises(ValueError):
        logic.load_cases(path)


def test_a_case_unit_and_its_change_pivot_on_the_target():
    path_case = {"target": [24, 93], "track_unit_khz": 190.0}
    model = logic.model_of(path_case, NOMINAL)
    assert model["unit"] == pytest.approx(190e3)
    assert model["pivot"] == 93
    assert logic.frequency(model, 24, 93) == pytest.approx(3.2e9)
    assert logic.frequency(model, 24, 9) - 3.2e9 == pytest.approx(84 * 190e3)
    text = logic.oscillator(model) + logic.drift_source({"drift_mhz": [[0.0, 0.0], [100.0, -20.0]],
                                                          "unit_change": [[0.0, 0.0], [100.0, 0.25]]})
    assert "-0.190000000*v(unit_change)*(v(track_code)-93)" in text.replace(" ", "")
    assert "vdrift drift vss pwl(0.000000000e+00 0 1.000000000e-04 -20)" in text
    assert "vunit_change unit_change vss pwl(0.000000000e+00 0 1.000000000e-04 0.25)" in text


def test_drift_and_unit_change_default_to_none():
    text = logic.drift_source({})
    assert "vdrift drift vss pwl(0.000000000e+00 0)" in text
    assert "vunit_change unit_change vss pwl(0.000000000e+00 0)" in text


@pytest.mark.parametrize("text", [
    "",
    "[model]\nf_coarse16_ghz = 3.157\n",
    '[model]\nf_coarse16_ghz = 3.157\ncoarse_step_mhz = 19.1\ntrack_unit_khz = 170.3\nprop_half_unit_khz = 85.3\n'
    'restart_delay_ns = 0.5\ndetector_offset_ps = 33.9\nswing_v = 0.55\nswing_step = 0.1\ntrip_v = 0.85\n'
    '[[case]]\nname = "a"\nstop_us = 1\nchecks = [{ kind = "lock_never" }]\n',
    '[model]\nf_coarse16_ghz = 3.157\ncoarse_step_mhz = 19.1\ntrack_unit_khz = 170.3\nprop_half_unit_khz = 85.3\n'
    'restart_delay_ns = 0.5\ndetector_offset_ps = 33.9\nswing_v = 0.55\nswing_step = 0.1\ntrip_v = 0.85\n'
    '[[case]]\nname = "a"\ntarget = [16, 128]\nstop_us = 1\nchecks = [{ kind = "lock_nevr" }]\n',
    '[model]\nf_coarse16_ghz = 3.157\ncoarse_step_mhz = 19.1\ntrack_unit_khz = 170.3\nprop_half_unit_khz = 85.3\n'
    'restart_delay_ns = 0.5\ndetector_offset_ps = 33.9\nswing_v = 0.55\nswing_step = 0.1\ntrip_v = 0.85\n'
    '[[case]]\nname = "a"\ntarget = [16, 128]\nread = 8\nstop_us = 1\n'
    'checks = [{ kind = "lock_never" }]\n',
    '[model]\nf_coarse16_ghz = -3.157\ncoarse_step_mhz = 19.1\ntrack_unit_khz = 170.3\nprop_half_unit_khz = 85.3\n'
    'restart_delay_ns = 0.5\ndetector_offset_ps = 33.9\nswing_v = 0.55\nswing_step = 0.1\ntrip_v = 0.85\n'
    '[[case]]\nname = "a"\ntarget = [16, 128]\nstop_us = 1\nchecks = [{ kind = "lock_never" }]\n',
    '[model]\nf_coarse16_ghz = 3.157\ncoarse_step_mhz = 19.1\ntrack_unit_khz = 170.3\nprop_half_unit_khz = 85.3\n'
    'restart_delay_ns = 0.5\ndetector_offset_ps = 33.9\nswing_step = 0.1\ntrip_v = 0.85\n'
    '[[case]]\nname = "a"\ntarget = [16, 128]\nstop_us = 1\nchecks = [{ kind = "lock_never" }]\n',
    '[model]\nf_coarse16_ghz = 3.157\ncoarse_step_mhz = 19.1\ntrack_unit_khz = 170.3\nprop_half_unit_khz = 85.3\n'
    'restart_delay_ns = 0.5\ndetector_offset_ps = 33.9\nswing_v = 0.55\nswing_step = 0.1\ntrip_v = 0.85\n'
    '[[case]]\nname = "a"\ntarget = [16, 128]\nswing_v = -0.5\nstop_us = 1\nchecks = [{ kind = "lock_never" }]\n',
])
def test_a_garbled_case_file_is_refused(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        logic.load_cases(path)


# STIMULUS

def test_a_write_is_held_across_exactly_one_reference_edge():
    starts = logic.reference_edges({}, 3e-6)
    rows = logic.port_schedule({"name": "w", "events": [{"at_us": 1.0, "write": [0, 0x05]}]}, starts)
    up = [time for time, level in rows if level["wr"] == 1]
    down = [time for time, level in rows[1:] if level["wr"] == 0 and time > up[0]]
    assert len(up) == 1
    sampled = starts[(starts + logic.REFERENCE_EDGE / 2 > up[0]) & (starts + logic.REFERENCE_EDGE / 2 < down[0])]
    assert sampled.size == 1
    level = dict(rows[[time for time, _ in rows].index(up[0])][1])
    assert [level[f"wdata{bit}"] for bit in range(8)] == [1, 0, 1, 0, 0, 0, 0, 0]
    assert [level[f"addr{bit}"] for bit in range(3)] == [0, 0, 0]


def test_the_read_address_is_held_between_writes():
    starts = logic.reference_edges({}, 3e-6)
    rows = logic.port_schedule({"name": "r", "read": 5, "events": [{"at_us": 1.0, "write": [1, 0x45]}]}, starts)
    addresses = [sum(level[f"addr{bit}"] << bit for bit in range(3)) for _, level in rows]
    writing = [level["wr"] for _, level in rows]
    assert [address for address, wr in zip(addresses, writing) if not wr] == [5] * (len(rows) - 1)
    assert [address for address, wr in zip(addresses, writing) if wr] == [1]


def test_reference_gap_removes_edges_and_a_write_inside_it_is_refused():
    case = {"name": "g", "reference_gaps_us": [[1.0, 100.0]]}
    starts = logic.reference_edges(case, 2e-6)
    assert starts[-1] < 1e-6 and starts[-1] > 1e-6 - PERIOD - 1e-12
    with pytest.raises(ValueError):
        logic.port_schedule(dict(case, events=[{"at_us": 1.5, "write": [0, 1]}]), starts)


# EVENTS

def test_events_are_read_with_unknown_levels():
    text = "Time or Step\nlock\n\n0.000000000e+00    0s\n1.5e-09    Uu\n2.0e-09    1s\n"
    times, levels = logic.read_events(text)
    assert list(times) == [0.0, 1.5e-9, 2.0e-9] and list(levels) == [0, -1, 1]


@pytest.mark.parametrize("text", ["", "Time or Step\nlock\n", "1.0e-9 1s\n0.5e-9 0s\n"])
def test_garbled_events_are_refused(text):
    with pytest.raises(ValueError):
        logic.read_events(text)


# CHECKS

def test_lock_time_and_limit():
    release = logic.release_time()
    passed, figure = logic.check_lock_within(trace(lock=[(release + 11e-6, 1)], stop=16e-6), {}, {}, limit_us=15.0)
    assert passed and "11.00 us" in figure
    passed, _ = logic.check_lock_within(trace(lock=[(release + 15.5e-6, 1)], stop=16e-6), {}, {}, limit_us=15.0)
    assert not passed
    passed, figure = logic.check_lock_within(trace(), {}, {}, limit_us=15.0)
    assert not passed and "never" in figure


def first_edge_trace(divided):
    """A restart 0.4 ns after a reference edge, lock later, and the first divided edge at the given time."""
    reference = [(1.0e-6 + k * PERIOD, 1) for k in range(1, 4)] + [(1.0e-6 + k * PERIOD + PERIOD / 2, 0) for k in range(1, 4)]
    return trace(div_rst=[(0.5e-6, 1), (1.0e-6 + 0.4e-9, 0)], ref_a=reference, fb=[(divided, 1), (divided + 5e-9, 0)],
                 lock=[(1.5e-6, 1)])


def test_first_edge_known_answer_and_sign():
    error, figure = logic.read_first_edge(first_edge_trace(1.0e-6 + PERIOD - 100e-12), {}, {"offset": 0.0})
    assert error == pytest.approx(100e-12, abs=1e-15) and "+100.0 ps" in figure
    error, figure = logic.read_first_edge(first_edge_trace(1.0e-6 + PERIOD + 200e-12), {}, {"offset": 0.0})
    assert error == pytest.approx(-200e-12, abs=1e-15) and "-200.0 ps" in figure
    # The detector flips 50 ps after the reference edge, so an edge 200 ps late is 150 ps from its threshold.
    error, _ = logic.read_first_edge(first_edge_trace(1.0e-6 + PERIOD + 200e-12), {}, {"offset": 50e-12})
    assert error == pytest.approx(-150e-12, abs=1e-15)


def test_first_edge_without_a_restart_cannot_be_read():
    with pytest.raises(ValueError):
        logic.read_first_edge(trace(ref_a=[(1.0e-6, 1)], fb=[(1.1e-6, 1)]), {}, {"offset": 0.0})
    (name, passed, figure), = logic.judge(trace(), {"checks": [{"kind": "first_edge"}]}, {"offset": 0.0})[0]
    assert passed is False and "could not be made" in figure


def test_first_edge_is_read_and_not_judged():
    results, readings = logic.judge(first_edge_trace(1.0e-6 + PERIOD + 200e-12), {"checks": [{"kind": "first_edge"}]},
                                    {"offset": 0.0})
    assert results[0][1] is None and readings["first_edge"] == pytest.approx(-200e-12, abs=1e-15)


def test_worst_distance_known_answer():
    assert logic.worst_distance({"a": 183e-12}) == (pytest.approx(183e-12), "a")


@pytest.mark.parametrize("errors, worst", [
    ({"a": 183e-12, "b": -235e-12}, "b"), ({"b": -235e-12, "a": 183e-12}, "b"),
    ({"a": 235e-12, "b": -183e-12}, "a"), ({"b": -183e-12, "a": 235e-12}, "a"),
])
def test_worst_distance_takes_the_largest_either_side_in_either_order(errors, worst):
    assert logic.worst_distance(errors) == (pytest.approx(235e-12), worst)


@pytest.mark.parametrize("errors", [{}, {"a": 120e-12, "b": None}, {"a": None, "b": 300e-12}, {"a": float("nan")}])
def test_worst_distance_with_a_case_unread_fails(errors):
    with pytest.raises(ValueError):
        logic.worst_distance(errors)


def test_band_step_catches_a_step_the_wrong_way():
    grid_codes = {"coarse_code": np.array([16] * 5 + [15] * 6)}
    passed, figure = logic.check_band_step(trace(codes=grid_codes), {}, {}, after_us=0.1, step=1)
    assert not passed and "coarse 16" in figure and "15 at the end" in figure
    passed, _ = logic.check_band_step(trace(codes={"coarse_code": np.array([16] * 5 + [17] * 6)}), {}, {},
                                      after_us=0.1, step=1)
    assert passed


def band_search_trace(track, state_from=0.6e-6, state_to=1.4e-6, unknown=False):
    """Reference edges every 100 ns, STATUS reading the band search's state between the two times."""
    edges = [(step * 100e-9 + 1e-9, level) for step in range(20) for level in (1,)] + \
            [(step * 100e-9 + 6e-9, 0) for step in range(20)]
    state = [(state_from, 1), (state_to, 0)]
    nodes = {"ref_a": edges, "rdata5": state}
    if unknown:
        nodes["rdata7"] = [(1.0e-6, -1)]
    return trace(codes={"track_code": np.array(track)}, **nodes)


def test_band_search_code_known_answer():
    mid = [200, 200, 200, 128, 128, 128, 128, 128, 200, 200, 200]
    passed, figure = logic.check_band_search_code(band_search_trace(mid), {}, {}, after_us=0.1)
    assert passed and "128 to 128 over 8 edges" in figure


@pytest.mark.parametrize("track", [
    [200] * 11,                                              # left at the last tracking code
    [200, 200, 200, 128, 128, 127, 128, 128, 200, 200, 200],  # a unit off in the middle
])
def test_band_search_code_catches_a_code_off_mid(track):
    passed, figure = logic.check_band_search_code(band_search_trace(track), {}, {}, after_us=0.1)
    assert not passed and "128 expected" in figure


def test_band_search_code_without_a_search_or_with_unknown_status_fails():
    passed, figure = logic.check_band_search_code(band_search_trace([128] * 11), {}, {}, after_us=1.5)
    assert not passed and "no band search" in figure
    with pytest.raises(ValueError):
        logic.check_band_search_code(band_search_trace([128] * 11, unknown=True), {}, {}, after_us=0.1)
    with pytest.raises(ValueError):
        logic.check_band_search_code(band_search_trace([128] * 11), {"read": 5}, {}, after_us=0.1)


def test_fall_at_end_reads_the_code_before_lock_falls():
    codes = {"track_code": np.array([200, 230, 245, 249, 249, 120, 120, 120, 120, 120, 120])}
    passed, figure = logic.check_fall_at_end(trace(lock=[(0.1e-6, 1), (0.7e-6, 0)], codes=codes), {}, {})
    assert passed and "tracking code 249" in figure
    passed, figure = logic.check_fall_at_end(trace(lock=[(0.1e-6, 1), (0.201e-6, 0)], codes=codes), {}, {})
    assert not passed and "tracking code 230" in figure


def test_lock_clears_counts_periods_from_the_last_reference_edge():
    edges = [(k * PERIOD, 1) for k in range(1, 101)] + [(k * PERIOD + PERIOD / 2, 0) for k in range(1, 101)]
    case = {"reference_gaps_us": [[1.005, 100.0]]}
    fast = trace(ref_a=edges, lock=[(0.1e-6, 1), (1.0e-6 + 4.2 * PERIOD, 0)])
    passed, figure = logic.check_lock_clears_after_reference(fast, case, {}, periods=5.0)
    assert passed and "4.20" in figure
    slow = trace(ref_a=edges, lock=[(0.1e-6, 1), (1.0e-6 + 9 * PERIOD, 0)])
    assert not logic.check_lock_clears_after_reference(slow, case, {}, periods=5.0)[0]


def ordered_change(pden_first=True, stop_after_ack=True, off_before_stop=True):
    """Select d4 from clk_hs, then power down, as the logic should do it unless told otherwise."""
    t = 1e-6
    nodes = {"lock": [(0.1e-6, 1)], "en_osc": [(0.05e-6, 1)], "ack0": [(0.2e-6, 1), (t + 40e-9, 0)],
             "enable0": [(0.2e-6, 1), (t + 35e-9, 0)], "ack2": [(t + 80e-9, 1), (t + 520e-9, 0)],
             "enable2": [(t + 75e-9, 1), (t + 515e-9, 0)]}
    nodes["pden1"] = [(t if pden_first else t + 20e-9, 1), (t + 600e-9 if stop_after_ack else t + 510e-9, 0)]
    nodes["sel1"] = [(t + 10e-9, 1)]
    nodes["off"] = [(t + 500e-9, 1)]
    nodes["en_osc"].append((t + 700e-9 if off_before_stop else t + 505e-9, 0))
    return trace(**nodes)


def test_mode_order_passes_the_right_order():
    passed, figure = logic.check_mode_order(ordered_change(), {}, {})
    assert passed and figure.startswith("0 of 3 steps"), figure


def test_mode_order_fails_with_nothing_to_judge():
    passed, figure = logic.check_mode_order(trace(off=[(0.0, 1)]), {}, {})
    assert not passed and "no selection" in figure


@pytest.mark.parametrize("fault", [{"pden_first": False}, {"stop_after_ack": False}, {"off_before_stop": False}])
def test_mode_order_catches_each_swapped_step(fault):
    passed, figure = logic.check_mode_order(ordered_change(**fault), {}, {})
    assert not passed and "out of order" in figure


def test_mode_order_catches_a_selection_without_lock():
    nodes = {"en_osc": [(0.05e-6, 1)], "lock": [(0.5e-6, 1)], "off": [(0.0, 1), (0.29e-6, 0)], "ack0": [(0.3e-6, 1)]}
    passed, figure = logic.check_mode_order(trace(**nodes), {}, {})
    assert not passed and "without lock" in figure


def test_selected_reads_every_acknowledge():
    passed, _ = logic.check_selected(trace(ack3=[(1e-6, 1)]), {}, {}, at_us=1.5, input=3)
    assert passed
    passed, figure = logic.check_selected(trace(ack3=[(1e-6, 1)], ack0=[(1e-6, 1)]), {}, {}, at_us=1.5, input=3)
    assert not passed and "[1, 0, 0, 1, 0]" in figure


def test_a_check_that_cannot_be_made_fails():
    case = {"checks": [{"kind": "lock_clears", "periods": 5.0}]}
    ((name, passed, figure),), readings = logic.judge(trace(ref_a=[(1e-6, 1)]), case, {})
    assert not passed and "could not be made" in figure and readings == {}


# PROPORTIONAL PATH

START = 1e-6                 # first reference edge of the made-up period readings


def periods(count, pairs=None, early=None, track=None, gear=None, fb_errors=None, gear_fall=None, rdata=None):
    """A trace of reference periods from START: pairs (prop_en), the bank code and rdata set on each edge, the
    decision early holds on it, and the gear, each a list with one value a period. fb_errors puts a divided edge
    that far early of each reference edge (no detector offset)."""
    edges = START + np.arange(count) * PERIOD
    nodes = {"ref_a": [(edge, 1) for edge in edges] + [(edge + PERIOD / 2, 0) for edge in edges]}
    for prefix, width, values in (("prop_en", 4, pairs), ("rdata", 8, rdata)):
        if values is None:
            continue
        for bit in range(width):
            nodes[f"{prefix}{bit}"] = [(edge + 0.5e-9, int(value) >> bit & 1 if value >= 0 else -1)
                                       for edge, value in zip(edges, values)]
    if early is not None:
        nodes["early"] = [(edge - PERIOD / 2, value) for edge, value in zip(edges, early)]
    if gear is not None:
        nodes["status3"] = [(edge + 0.5e-9, value) for edge, value in zip(edges, gear)]
    if gear_fall is not None:
        nodes["status3"] = [(0.1e-6, 1), (gear_fall, 0)]
    if fb_errors is not None:
        nodes["fb"] = [(edge - error, 1) for edge, error in zip(edges, fb_errors)] + \
                      [(edge - error + 5e-9, 0) for edge, error in zip(edges, fb_errors)]
    stop = edges[-1] + PERIOD
    changes = {}
    for node in logic.WATCHED:
        rows = [(0.0, 0)] + sorted(nodes.get(node, []))
        changes[node] = (np.array([time for time, _ in rows]), np.array([level for _, level in rows]))
    grid = np.concatenate([[0.0], np.ravel(np.column_stack([edges + 0.5e-9, edges + PERIOD - 0.5e-9])), [stop]])
    codes = np.full(count, 128.0) if track is None else np.asarray(track, float)
    values = {"time": grid, "track_code": np.concatenate([[codes[0]], np.repeat(codes, 2), [codes[-1]]])}
    for name in ("coarse_code", "prop_code", "tune"):
        values[name] = np.zeros(grid.shape)
    return logic.Trace(changes, values, stop)


def modulated(setting, count, phase=0):
    """prop_en of the tracking gear's step modulator: a second pair on each carry of a 3-bit accumulator."""
    values = []
    for _ in range(count):
        phase += 5 + setting
        values.append(0b0011 if phase >= 8 else 0b0001)
        phase %= 8
    return values


def step_case(settings, spacing=100):
    return {"events": [{"at_us": (START + index * spacing * PERIOD) * 1e6 - 0.005, "write": [1, 0x44 | setting]}
                       for index, setting in enumerate(settings)]}


def test_step_settings_known_answer():
    sequence = sum((modulated(setting, 100) for setting in range(4)), [])
    passed, figure = logic.check_step_settings(periods(400, pairs=sequence, gear=[0] * 400), step_case(range(4)), {})
    assert passed, figure
    assert "setting 0: 1.6" in figure and "setting 3: 2.0000" in figure


@pytest.mark.parametrize("fault", ["swapped", "doubled", "three_pairs"])
def test_step_settings_catch_a_wrong_rate_or_pair_count(fault):
    settings = [0, 1, 2, 3]
    if fault == "swapped":
        sequence = sum((modulated(setting, 100) for setting in reversed(settings)), [])
    elif fault == "doubled":
        # Twice the pairs: the modulator's carry drives two bits each
        sequence = [0b1111 if value == 0b0011 else 0b0011 for setting in settings for value in modulated(setting, 100)]
    else:
        sequence = sum((modulated(setting, 100) for setting in settings), [])
        sequence[250] = 0b0111
    passed, _ = logic.check_step_settings(periods(400, pairs=sequence, gear=[0] * 400), step_case(settings), {})
    assert not passed


def test_step_settings_without_a_write_or_with_unknown_lines_fail():
    sequence = modulated(1, 100)
    with pytest.raises(ValueError):
        logic.check_step_settings(periods(100, pairs=sequence, gear=[0] * 100), {"events": []}, {})
    sequence[40] = -1
    passed, figure = logic.check_step_settings(periods(100, pairs=sequence, gear=[0] * 100), step_case([1]), {})
    assert not passed and "2 readings not 1 or 2 pairs" in figure


def alternating(count, first=1):
    return [(first + index) % 2 for index in range(count)]


# Period 0 idle, period 1 opens the stretch. A run of sixteen slews from decision 12 and ends at 18. The runs of
# fourteen late decisions (twelve reached at 29) and of fifteen early ones (twelve reached at 81, 63 edges after
# the end) fall inside the hold-off, and the latter slews from period 82. A run of thirteen at 156 slews again.
SLEW_DECISIONS = ([0, 0] + [1] * 16 + [0] * 14 + alternating(38) + [1] * 15 + [0] + alternating(70) + [1] * 13
                  + [0, 1, 0])
SLEW_CASE = {"read": logic.TRACK_ADDRESS}
BASE = 130
RESET_SLEW = 4 * (linear_loop.gear_reset() >> 6 & 3)  # units of the reset GEAR's slew


def slewed(decisions, units=RESET_SLEW, start_run=12, holdoff=64, sign=1, linger=0):
    """Bank codes as the logic should set them on the integrator's BASE units: the stretch opens at period 1,
    whose decision is not counted, the fraction modulator's bit alternates, and the offset comes on from the
    start_run-th agreeing decision unless an episode ended fewer than holdoff edges before. linger keeps each
    episode's offset that many periods too long."""
    offsets, run, ended, slewing = [0, 0], 0, None, False
    for index in range(2, len(decisions)):
        run = run + 1 if run and decisions[index] == decisions[index - 1] else 1
        on = run >= start_run and (ended is None or index - ended >= holdoff)
        if slewing and not on:
            ended = index
        slewing = on
        offsets.append(sign * (units if decisions[index] else -units) if on else 0)
    if linger:
        for index in [index for index in range(1, len(offsets)) if offsets[index] == 0 and offsets[index - 1]]:
            offsets[index:index + linger] = [offsets[index - 1]] * len(offsets[index:index + linger])
    return [BASE + index % 2 + offset for index, offset in enumerate(offsets)]


def slew_trace(codes, decisions=SLEW_DECISIONS, pairs=None, rdata=None):
    count = len(decisions)
    pairs = [0] + [logic.ACQUISITION_PAIRS] * (count - 1) if pairs is None else pairs
    return periods(count, pairs=pairs, early=decisions, track=codes, rdata=[BASE] * count if rdata is None else rdata)


def gear_written(value):
    return dict(SLEW_CASE, events=[{"at_us": 0.1, "write": [logic.GEAR_ADDRESS, value]}])


def test_slew_known_answer():
    passed, figure = logic.check_slew(slew_trace(slewed(SLEW_DECISIONS)), SLEW_CASE, {})
    assert passed, figure
    assert figure.startswith(f"3 slew episodes of {RESET_SLEW} units (GEAR {linear_loop.gear_reset():#04x}), on at decision [12, 13]"
                             " of a run and off at"
                             " decision [1]; 2 runs of 12 kept off by the hold-off, 0 slews started inside it,"
                             " shortest wait 64 edges; 0 periods differ")


def test_slew_size_is_read_from_the_gear_written():
    assert RESET_SLEW != 12
    passed, figure = logic.check_slew(slew_trace(slewed(SLEW_DECISIONS, units=12)), gear_written(0xc5), {})
    assert passed and "of 12 units (GEAR 0xc5)" in figure
    passed, _ = logic.check_slew(slew_trace(slewed(SLEW_DECISIONS)), gear_written(0xc5), {})
    assert not passed


@pytest.mark.parametrize("codes", [
    slewed(SLEW_DECISIONS, sign=-1),                           # sign swapped
    slewed(SLEW_DECISIONS, units=RESET_SLEW * 3 // 2),         # one and a half times the slew
    slewed(SLEW_DECISIONS, units=RESET_SLEW // 2),             # half the slew
    slewed(SLEW_DECISIONS, start_run=11),                      # on a decision early
    slewed(SLEW_DECISIONS, start_run=13),                      # on a decision late
    slewed(SLEW_DECISIONS, linger=1),                          # off a decision late
    slewed(SLEW_DECISIONS, holdoff=63),                        # hold-off an edge short
    slewed(SLEW_DECISIONS, holdoff=65),                        # hold-off an edge long
])
def test_slew_catches_a_wrong_sign_size_start_or_end(codes):
    passed, _ = logic.check_slew(slew_trace(codes), SLEW_CASE, {})
    assert not passed


def test_slew_inside_the_hold_off_fails():
    passed, figure = logic.check_slew(slew_trace(slewed(SLEW_DECISIONS, holdoff=0)), SLEW_CASE, {})
    assert not passed
    assert "2 slews started inside it, shortest wait 11 edges" in figure


def test_slew_held_in_the_tracking_gear_fails():
    pairs = [0] + [0b0011] * (len(SLEW_DECISIONS) - 1)
    passed, figure = logic.check_slew(slew_trace(slewed(SLEW_DECISIONS), pairs=pairs), SLEW_CASE, {})
    assert not passed and "held in" in figure


@pytest.mark.parametrize("fault", ["decision", "rdata", "between_units", "no_read", "slew_off", "late_write"])
def test_slew_with_garbled_readings_or_setting_fails(fault):
    decisions, codes, rdata, case = list(SLEW_DECISIONS), slewed(SLEW_DECISIONS), [BASE] * len(SLEW_DECISIONS), SLEW_CASE
    if fault == "decision":
        decisions[4] = -1
    elif fault == "rdata":
        rdata[30] = -1
    elif fault == "between_units":
        codes[30] += 0.5
    elif fault == "no_read":
        case = {}
    elif fault == "slew_off":
        case = gear_written(0x05)
    else:
        case = dict(SLEW_CASE, events=[{"at_us": START * 1e6 + 0.05, "write": [logic.GEAR_ADDRESS, 0x45]}])
    with pytest.raises(ValueError):
        logic.check_slew(slew_trace(codes, decisions=decisions, rdata=rdata), case, {})


def test_slew_that_never_comes_on_fails():
    codes = [BASE + index % 2 for index in range(len(SLEW_DECISIONS))]
    passed, figure = logic.check_slew(slew_trace(codes), SLEW_CASE, {})
    assert not passed and "never came on" in figure


def shift_errors(jump=0.0):
    """Divided edges dithering by 0.3 ps in acquisition, then by 0.1 ps in tracking from period 40 on."""
    return [(0.3e-12 if index % 2 else -0.3e-12) if index < 40 else (0.1e-12 if index % 2 else -0.1e-12) + jump
            for index in range(60)]


def test_shift_phase_known_answer():
    trace = periods(60, fb_errors=shift_errors(), gear_fall=START + 39.5 * PERIOD)
    passed, figure = logic.check_shift_phase(trace, {}, {"offset": 0.0})
    assert passed, figure
    assert "steps up to 0.40 ps after, 0.60 ps before" in figure


@pytest.mark.parametrize("jump", [2e-12, -2e-12])
def test_shift_phase_catches_a_phase_step_either_way(jump):
    trace = periods(60, fb_errors=shift_errors(jump), gear_fall=START + 39.5 * PERIOD)
    passed, _ = logic.check_shift_phase(trace, {}, {"offset": 0.0})
    assert not passed


def test_shift_phase_without_a_shift_or_edges_fails():
    with pytest.raises(ValueError):
        logic.check_shift_phase(periods(60, fb_errors=shift_errors()), {}, {"offset": 0.0})
    with pytest.raises(ValueError):
        logic.check_shift_phase(periods(60, fb_errors=shift_errors(), gear_fall=START + 10.5 * PERIOD), {},
                                {"offset": 0.0})


# AMPLITUDE SEARCH

LAW = {"swing_step": 0.1, "trip": 0.85}


@pytest.mark.parametrize("swing, trials, code", [(0.8, [7, 3, 1, 0], 1), (0.37, [7, 11, 13, 12], 13),
                                                 (0.65, [7, 3, 5, 4], 4), (2.0, [7, 3, 1, 0], 0),
                                                 (0.1, [7, 11, 13, 14], 15)])
def test_search_trials_known_answer(swing, trials, code):
    assert logic.search_trials(dict(LAW, swing=swing)) == (trials, code)


def test_the_binary_search_ends_on_the_smallest_reaching_code_for_every_code():
    for target in range(16):
        # A swing that puts the trip a tenth of a step above code target - 1
        swing = 0.85 / (1 + 0.1 * (target - 0.9))
        model = dict(LAW, swing=swing)
        assert logic.smallest_code(model) == target
        assert logic.search_trials(model)[1] == target


def amp_nodes(changes):
    """amp0..amp3 rows from (time, code) changes."""
    return {f"amp{bit}": [(time, code >> bit & 1) for time, code in changes] for bit in range(4)}


def search_trace(trials, final, band=31, width=5, spacing=15, first=40, start="reset", shift=0):
    """A run with one amplitude search: the logic leaves reset on the first reference edge after the release, and
    the search's steps start first cycles later, spacing apart, each with settle_n low for width cycles. shift
    moves the divider's release after the search by that many cycles."""
    leave = logic.DELAY + 3 * PERIOD
    edges = logic.DELAY + np.arange(400) * PERIOD
    starts = [leave + (first + spacing * index) * PERIOD + 0.4e-9 for index in range(len(trials))]
    end = starts[0] + logic.AMP_STEPS * logic.AMP_STEP * PERIOD
    pulses = [(start, 0) for start in starts] + [(start + width * PERIOD, 1) for start in starts]
    codes = list(zip(starts, trials))
    if final != trials[-1]:
        pulses += [(end, 0), (end + width * PERIOD, 1)]
        codes.append((end, final))
    release = end + (1 + shift) * PERIOD
    divider = [(0.0, 1), (release, 0)] if start == "reset" else [(release - PERIOD, 1), (release, 0)]
    nodes = {"ref_a": [(edge, 1) for edge in edges] + [(edge + PERIOD / 2, 0) for edge in edges],
             "settle_n": [(1e-9, 1)] + pulses, "en_osc": [(1e-9, 1)], "div_rst": divider,
             **amp_nodes([(1e-9, 7)] + codes)}
    return trace(stop=edges[-1], codes={"coarse_code": band}, **nodes)


def test_amp_search_known_answer():
    model = dict(LAW, swing=0.37)
    passed, figure = logic.check_amp_search(search_trace([7, 11, 13, 12], 13), {}, model)
    assert passed, figure
    assert "codes [7, 11, 13, 12]" in figure and "cycles 40.0 to 100.0" in figure


@pytest.mark.parametrize("fault", [dict(trials=[7, 3, 1, 0], final=1), dict(final=12), dict(band=16),
                                   dict(width=10), dict(width=2), dict(spacing=7), dict(first=20), dict(shift=3)])
def test_amp_search_catches_a_wrong_code_band_pulse_or_timing(fault):
    settings = dict(trials=[7, 11, 13, 12], final=13) | fault
    case = {"checks": [{"kind": "amp_search", "bands": [31]}]}
    ((_, passed, figure),), _ = logic.judge(search_trace(**settings), case, dict(LAW, swing=0.37))
    assert not passed, figure


def test_amp_search_counts_the_searches():
    with pytest.raises(ValueError):
        logic.check_amp_search(search_trace([7, 11, 13, 12], 13), {}, dict(LAW, swing=0.37), bands=[31, 16])
    with pytest.raises(ValueError):
        logic.check_amp_search(search_trace([7, 11, 13], 13), {}, dict(LAW, swing=0.37))


def locked_trace(amp_changes, settle=()):
    return trace(stop=10e-6, lock=[(2e-6, 1), (6e-6, 0), (7e-6, 1)], settle_n=[(1e-9, 1)] + list(settle),
                 **amp_nodes([(1e-9, 5)] + amp_changes))


def test_amp_fixed_passes_changes_outside_lock_and_catches_one_inside():
    passed, figure = logic.check_amp_fixed(locked_trace([(6.5e-6, 9)], [(6.5e-6, 0), (6.55e-6, 1)]), {}, {})
    assert passed, figure
    for changes, settle in (([(4e-6, 9)], ()), ([], [(8e-6, 0), (8.05e-6, 1)])):
        passed, figure = logic.check_amp_fixed(locked_trace(changes, settle), {}, {})
        assert not passed, figure


def test_amp_fixed_without_lock_fails():
    passed, _ = logic.check_amp_fixed(trace(), {}, {})
    assert not passed


def test_amp_held_reads_the_code_and_the_register():
    rdata = [(1e-9, 0x1c >> bit & 1) for bit in range(8)]
    nodes = {**amp_nodes([(1e-9, 7), (0.12e-6, 12)]), "settle_n": [(1e-9, 1), (0.12e-6, 0), (0.17e-6, 1)],
             **{f"rdata{bit}": [row] for bit, row in enumerate(rdata)}}
    case = {"read": 7}
    assert logic.check_amp_held(trace(**nodes), case, {}, value=12, after_us=0.2)[0]
    assert not logic.check_amp_held(trace(**nodes), case, {}, value=12, after_us=0.15)[0]
    assert not logic.check_amp_held(trace(**nodes), case, {}, value=7, after_us=0.2)[0]
    late = dict(nodes, **amp_nodes([(1e-9, 7), (0.12e-6, 12), (1e-6, 13)]))
    assert not logic.check_amp_held(trace(**late), case, {}, value=12, after_us=0.2)[0]
    unread = dict(nodes, **{f"rdata{bit}": [] for bit in range(8)})
    assert not logic.check_amp_held(trace(**unread), case, {}, value=12, after_us=0.2)[0]


def test_amp_search_after_a_relock_is_judged_at_its_band_without_the_start_wait():
    trace = search_trace([7, 3, 5, 4], 4, band=16, first=77, start="test_load")
    passed, figure = logic.check_amp_search(trace, {"start": "test_load"}, dict(LAW, swing=0.65), bands=[16])
    assert passed, figure
    assert "next probe 0.00 periods" in figure
    assert not logic.check_amp_search(trace, {"start": "test_load"}, dict(LAW, swing=0.65), bands=[31])[0]


def pwl_points(text):
    body = text.split("pwl(", 1)[1].split(")", 1)[0].split()
    return [float(time) for time in body[0::2]]


def test_a_regular_reference_repeats_its_last_period():
    stop = 2e-6
    starts = logic.reference_edges({}, stop, shift=40e-12, shifted_from=10)
    text = logic.reference_source(starts, stop)
    times = pwl_points(text)
    # the first ten edges, the shifted one that opens the regular run, and the end of its period
    assert len(times) == 1 + 6 * 11 + 1
    repeat = float(text.split("r=", 1)[1].split()[0])
    assert repeat == pytest.approx(starts[10])
    assert times[-1] == pytest.approx(starts[10] + PERIOD)


def test_a_reference_that_stops_before_the_end_is_written_out():
    stop = 2e-6
    starts = logic.reference_edges({"reference_gaps_us": [[1.0, 3.0]]}, stop)
    text = logic.reference_source(starts, stop)
    assert "r=" not in text
    assert len(pwl_points(text)) == 1 + 6 * starts.size
    assert "r=" not in logic.reference_source(logic.reference_edges({}, stop))


def test_the_ramp_cases_take_the_logic_cases_blocks():
    ramps_model, ramps = logic.load_cases(logic.CASES.parent / "ramp.toml")
    nominal, _ = logic.load_cases()
    assert ramps_model == nominal
    assert {case["name"] for case in ramps} == {"heating_ff", "cooling_ff"}
    for case in ramps:
        assert case["drift_mhz"][-1][0] - case["drift_mhz"][1][0] >= 100.0
