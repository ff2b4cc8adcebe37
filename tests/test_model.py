import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(1, str(ROOT / "model"))
import counter  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

PERIOD = model.REFERENCE_PERIOD


# EVENTS

LISTING = """
**** Results Data ****

Time or Step
lock


0.000000000e+00    Us
2.500000000e-08    0s
7.250000000e-06    1s
7.300000000e-06    0s
8.000000000e-06    1s



**** Messages ****


**** Statistics ****

Operating point analog/event alternations:  1
Operating point load calls:                 669
Transient analysis load calls:              14446473
"""


def test_events_are_read_with_unknown_levels():
    times, levels = model.event_levels(LISTING)
    assert list(levels) == [-1, 0, 1, 0, 1]
    assert times[2] == pytest.approx(7.25e-6)


def test_first_rise_is_after_the_given_instant():
    times, levels = model.event_levels(LISTING)
    assert model.first_rise(times, levels, 1e-6) == pytest.approx(7.25e-6)
    assert model.first_rise(times, levels, 7.26e-6) == pytest.approx(8.0e-6)
    assert model.first_rise(times, levels, 9e-6) is None


def test_a_garbled_or_empty_listing_fails():
    with pytest.raises(ValueError):
        model.event_levels("lock\n0.0 high\n")
    with pytest.raises(ValueError):
        model.event_levels("")
    with pytest.raises(ValueError):
        model.event_levels(LISTING.split("0.000000000e+00")[0])


@pytest.mark.parametrize("line", ["7.250000000e-06    1", "7.25O000000e-06    1s", "7.250000000e-06    1s    0s",
                                  "simulation interrupted"])
def test_a_garbled_line_fails_the_listing(line):
    with pytest.raises(ValueError):
        model.event_levels(LISTING.replace("7.250000000e-06    1s", line))


def test_falling_event_times_fail():
    with pytest.raises(ValueError):
        model.event_levels(LISTING.replace("7.300000000e-06", "7.200000000e-06"))


# LOCK FROM EVENTS

RELEASE = 25.05e-9


def listing(node, rows):
    return f"\n**** Results Data ****\n\nTime or Step\n{node}\n\n\n" + "".join(
        f"{time:.9e}    {level}\n" for time, level in rows)


def lock_events(lock, held):
    """Events of rst_n (released at RELEASE), lock and lock_held, each listed as ngspice's eprint writes it."""
    start = [(0.0, "Us"), (1e-9, "0s")]
    rows = {"rst_n": start + [(RELEASE, "1s")], "lock": start + lock, "lock_held": start + held}
    return {node: model.event_levels(listing(node, found)) for node, found in rows.items()}


def test_lock_time_is_counted_from_the_release():
    events = lock_events([(12.72e-6, "1s")], [(12.72e-6 + model.LOCK_MARGIN, "1s")])
    assert model.lock_time(events) == pytest.approx(12.72e-6 - RELEASE, rel=1e-9)


def test_a_lock_flag_before_the_release_is_not_lock():
    events = lock_events([(5e-9, "1s"), (20e-9, "0s"), (9.5e-6, "1s")], [(9.5e-6 + model.LOCK_MARGIN, "1s")])
    assert model.lock_time(events) == pytest.approx(9.5e-6 - RELEASE, rel=1e-9)


@pytest.mark.parametrize("lock, held", [
    ([], []),
    ([(12.72e-6, "1s"), (13.0e-6, "0s"), (13.5e-6, "1s")], [(13.5e-6 + model.LOCK_MARGIN, "1s")]),
    ([(15.9e-6, "1s")], []),
])
def test_a_run_that_never_locks_or_drops_lock_fails(lock, held):
    with pytest.raises(model.NoLock):
        model.lock_time(lock_events(lock, held))


def test_a_lock_held_flag_off_the_margin_fails():
    with pytest.raises(ValueError):
        model.lock_time(lock_events([(12.72e-6, "1s")], [(12.72e-6 + model.LOCK_MARGIN / 2, "1s")]))


def test_a_run_without_a_release_fails():
    events = lock_events([(12.72e-6, "1s")], [(12.72e-6 + model.LOCK_MARGIN, "1s")])
    events["rst_n"] = model.event_levels(listing("rst_n", [(0.0, "0s")]))
    with pytest.raises(ValueError):
        model.lock_time(events)


def run_result(lock_us):
    return {"lock_us": lock_us, "band": 16, "cpu_s": 100.0}


def test_lock_summary_gives_the_slowest_run_in_either_order():
    for times in ((9.1, 12.7), (12.7, 9.1)):
        outcomes = {(16, 128, phase): run_result(time) for phase, time in zip((0, 90), times)}
        lines, slowest, failures = model.lock_summary(outcomes)
        assert slowest == 12.7 and not failures and len(lines) == 2


def test_a_run_that_never_locks_leaves_no_lock_time():
    outcomes = {(2, 80, 0): run_result(9.1), (29, 190, 270): model.NoLock("the lock flag never rose"),
                (16, 128, 90): run_result(12.7)}
    lines, slowest, failures = model.lock_summary(outcomes)
    assert slowest is None
    assert len(lines) == 2
    assert failures == ["lock run at coarse 29, phase 270: the lock flag never rose"]


BLOCKS = {"threshold_s": 0.8e-12, "restart_delay_s": 115e-12, "stage_delay_s": 154e-12}


def test_lock_deck_stops_once_the_lock_flag_has_held_for_the_margin():
    run = model.lock_settings(BLOCKS, EVENT_FIT, 16, 128, 90, 0.5e-12, 11)
    text = model.deck(run)
    assert "alock_held lock lock_held model_lock_held" in text
    assert f"rise_delay={model.LOCK_MARGIN:.6e}" in text
    assert "alock_level [lock_held] [lock_level] model_level" in text
    assert "stop when v(lock_level) > 0.9000" in text
    assert f"{model.release_time() + model.LOCK_SPAN + model.LOCK_MARGIN:.6e}" in text.split("tran ", 1)[1].split()[1]
    assert "clk_fb clk_hs vdda vss osc_model_events" in text and "pre_osdi" not in text


def test_lock_runs_jitter_the_reference_from_their_seed():
    nominal = model.lock_settings(BLOCKS, EVENT_FIT, 16, 128, 90)["edges"]
    first = model.lock_settings(BLOCKS, EVENT_FIT, 16, 128, 90, 0.5e-12, 11)["edges"]
    again = model.lock_settings(BLOCKS, EVENT_FIT, 16, 128, 90, 0.5e-12, 11)["edges"]
    other = model.lock_settings(BLOCKS, EVENT_FIT, 16, 128, 90, 0.5e-12, 12)["edges"]
    assert np.array_equal(first, again) and not np.array_equal(first, other)
    assert np.std(first - nominal) == pytest.approx(0.5e-12, rel=0.1)
    assert np.all(np.diff(nominal) == pytest.approx(PERIOD))


# WORST LOCK TIME

def test_worst_is_the_largest_in_either_order():
    assert model.worst([4.0, 9.5]) == 9.5
    assert model.worst([9.5, 4.0]) == 9.5


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        model.worst([])


# PHASE ERRORS AND THE TONE

def test_paired_error_is_positive_when_the_divided_edge_comes_first():
    reference = np.arange(1, 4) * PERIOD
    divided = reference - np.array([30e-12, -5e-12, 0.0])
    assert np.allclose(model.paired_errors(reference, divided), [30e-12, -5e-12, 0.0], atol=1e-18)


def test_paired_error_fails_without_a_divided_edge_nearby():
    with pytest.raises(ValueError):
        model.paired_errors(np.array([1.0, 2.0]) * PERIOD, np.array([1.0, 2.6]) * PERIOD)


def test_tone_finds_amplitude_and_phase_beside_an_offset_and_a_drift():
    times = np.arange(600) * PERIOD
    values = 2e-12 * np.sin(2 * math.pi * 1e6 * times + 0.3) + 5e-12 + 1e-9 * times
    found = model.tone(times, values, 1e6)
    assert abs(found) == pytest.approx(2e-12, rel=1e-6)
    # sin(x + 0.3) is cos(x + 0.3 - pi/2)
    assert np.angle(found) == pytest.approx(0.3 - math.pi / 2, abs=1e-6)


def test_tone_needs_finite_samples():
    times = np.arange(20) * PERIOD
    with pytest.raises(ValueError):
        model.tone(times, np.full(20, np.nan), 1e6)
    with pytest.raises(ValueError):
        model.tone(times[:4], np.zeros(4), 1e6)


# LINEARISED LOOP

def test_error_response_matches_the_loop_by_hand():
    # the windowed step moves the next divided edge, the integral the one after
    gain, step, integral = 5e11, 0.118e-12, 0.53e-12 / 256
    z = np.exp(2j * math.pi * 1e6 * PERIOD)
    open_loop = gain / (z - 1) * (step + integral / (z - 1))
    assert model.error_response(1e6, gain, step, integral) == pytest.approx(1 / (1 + open_loop), rel=1e-9)
    late = gain / (z - 1) / z * (step + integral / (z - 1))
    assert model.error_response(1e6, gain, step, integral) != pytest.approx(1 / (1 + late), rel=1e-3)


def test_more_detector_gain_means_less_error_at_one_megahertz():
    low = abs(model.error_response(1e6, 2e11, 0.118e-12, 0.53e-12 / 256))
    high = abs(model.error_response(1e6, 4e11, 0.118e-12, 0.53e-12 / 256))
    assert high < low


def test_mean_response_weighs_each_run_by_its_cycles():
    runs = [{"error": 0.2 + 0.1j, "cycles": 1000, "cpu_s": 10.0, "sigma_s": 0.6e-12},
            {"error": 0.5 - 0.2j, "cycles": 500, "cpu_s": 5.0, "sigma_s": 0.9e-12}]
    found = model.mean_response(runs)
    assert found["error"] == pytest.approx(0.3 + 0.0j)
    assert found["cycles"] == 1500 and found["cpu_s"] == pytest.approx(15.0)
    assert found["sigma_s"] == pytest.approx(math.sqrt((1000 * 0.36 + 500 * 0.81) / 1500) * 1e-12)
    assert model.mean_response(runs[::-1])["error"] == pytest.approx(found["error"])
    with pytest.raises(ValueError):
        model.mean_response([])
    with pytest.raises(ValueError):
        model.mean_response([dict(runs[0], cycles=0)])


def test_gain_for_inverts_the_error_response():
    gain = math.sqrt(2 / math.pi) / 0.65e-12
    magnitude = abs(model.error_response(1e6, gain, 0.118e-12, 0.53e-12 / 256))
    assert model.gain_for(magnitude, 1e6, 0.118e-12, 0.53e-12 / 256) == pytest.approx(gain, rel=1e-6)
    with pytest.raises(ValueError):
        model.gain_for(1.2, 1e6, 0.118e-12, 0.53e-12 / 256)


# OSCILLATOR FIT

def tank():
    found = {"l_tank": 1e-9, "c_fixed": 2.0e-12, "c_track": 0.27e-15, "c_prop": 0.137e-15, "push": 0.004, "vdda_nom": 1.8}
    found.update({f"c_coarse{bit}": 31e-15 * 2 ** bit * (1 + 0.01 * bit) for bit in range(5)})
    return found


def test_trapezoidal_ratio_of_even_steps():
    step, frequency = 5e-12, 3.2e9
    time = np.arange(0, 2001) * step
    w = 2 * math.pi * frequency
    expected = 2 * math.atan(w * step / 2) / (w * step)
    assert fit.trapezoidal_ratio(time, frequency, 0.0, 1e-8) == pytest.approx(expected, rel=1e-12)
    # (wh)^2 / 12 at 5 ps and 3.2 GHz is about 842 ppm
    assert 1 - expected == pytest.approx(842e-6, rel=0.01)


def test_trapezoidal_ratio_needs_steps():
    with pytest.raises(ValueError):
        fit.trapezoidal_ratio([0.0, 1e-12], 3.2e9, 5e-9, 6e-9)


def test_solve_recovers_the_tank_from_its_frequencies():
    known = tank()
    bank = [fit.frequency_of(known, *state) for state in fit.bank_states()]
    fine = [fit.frequency_of(known, *state[:3], state[3] if len(state) == 4 else 0.0) for state in fit.fine_states()]
    found = fit.solve(bank, fine, 1.8)
    for name in ["c_fixed", "c_track", "c_prop"] + [f"c_coarse{bit}" for bit in range(5)]:
        assert found[name] == pytest.approx(known[name], rel=1e-6), name
    assert found["push"] == pytest.approx(known["push"], rel=1e-3)


def test_solve_fails_on_a_bank_that_tunes_the_wrong_way():
    known = tank()
    bank = [fit.frequency_of(known, *state) for state in fit.bank_states()]
    fine = [fit.frequency_of(known, *state[:3], state[3] if len(state) == 4 else 0.0) for state in fit.fine_states()]
    bank[0], bank[6] = bank[6], bank[0]
    with pytest.raises(ValueError):
        fit.solve(bank, fine, 1.8)
    with pytest.raises(ValueError):
        fit.solve(bank[:-1], fine, 1.8)


def test_gains_are_positive_frequency_drops():
    found = fit.gains(tank(), 16, 128)
    assert found["ktrack_hz"] > 0 and found["kprop_hz"] > 0
    # one unit of 0.27 fF in about 2.5 pF at 3.2 GHz is f C_unit / 2C, about 170 kHz
    assert 120e3 < found["ktrack_hz"] < 250e3
    assert found["kprop_hz"] == pytest.approx(found["ktrack_hz"] * 0.137 / 0.27, rel=0.01)


def test_fixed_capacitance_puts_the_target_at_the_codes():
    known = tank()
    for coarse, track in ((2, 80), (16, 128), (29, 190)):
        moved = dict(known, c_fixed=fit.fixed_for(known, coarse, track))
        assert fit.frequency_of(moved, coarse, track, 4) == pytest.approx(3.2e9, rel=1e-12)
        near_coarse, near_track = fit.nearest_codes(moved)
        assert abs(near_coarse - coarse) <= 1
        assert abs(fit.frequency_of(moved, near_coarse, near_track, 4) - 3.2e9) < fit.gains(moved, near_coarse, near_track)["ktrack_hz"]


# DIVIDER TIMING

def test_release_window_brackets_the_restart_delay():
    period = 1 / 3.2e9
    clock = np.arange(0, 200) * period
    releases = measure.release_times(8, 4e-9, 2e-9, period)
    delay, chain = 117e-12, 770e-12
    counted = [clock[clock >= release + delay][0] for release in releases]
    first_stage = np.array([edge + 150e-12 for edge in counted])
    divided = np.array([edge + chain for edge in counted])
    low, high, found_chain = measure.release_window(releases, clock, first_stage, divided)
    assert low < delay <= high
    assert high - low <= period / 8 + 1e-15
    assert found_chain == pytest.approx(chain)


def test_release_window_fails_without_a_restart():
    period = 1 / 3.2e9
    clock = np.arange(0, 50) * period
    with pytest.raises(ValueError):
        measure.release_window([20e-9], clock, np.array([1e-9]), np.array([1e-9]))


# THERMOMETER COUNT

def evaluate(gates, inputs):
    """Levels of every gate output for the given input levels, from the netlist lines."""
    levels = dict(inputs)
    pattern = re.compile(r"^a(\S+) (?:\[(.*?)\]|(\S+))\s*(?:\n\+)?\s*(\S+) osc_count_(\w+)$", re.S)
    for gate in gates:
        match = pattern.match(gate)
        assert match, gate
        names = (match[2] or match[3]).replace("\n+", " ").split()
        values = [1 - levels[name[1:]] if name.startswith("~") else levels[name] for name in names]
        levels[match[4]] = {"and": all(values), "or": any(values), "buffer": values[0]}[match[5]]
    return levels


@pytest.mark.parametrize("units", [8, 256])
def test_thermometer_count_is_exact(units):
    lines = [f"line{unit}" for unit in range(units)]
    gates, bits = counter.thermometer_bits("count", units, lines)
    for on in range(units + 1):
        levels = evaluate(gates, {line: int(index < on) for index, line in enumerate(lines)})
        assert sum(int(levels[bit]) << position for position, bit in enumerate(bits)) == on


def test_proportional_lines_are_summed_line_by_line():
    # Inside the window a late decision turns off the centre-on lines from the bottom, which is no thermometer code,
    # so each line must reach the sum on its own, with equal weight, and the weight must count them and the ground.
    text = counter.digital_oscillator()
    resistors = re.findall(r"^r(prop\d+) a_prop\d+ prop_sum (\S+)$", text, re.M)
    assert sorted(name for name, _ in resistors) == [f"prop{line}" for line in range(8)]
    assert {value for _, value in resistors} == {"64k"}
    assert re.search(r"^rprop_ground prop_sum vss 64k$", text, re.M)
    assert "prop_weight=9" in text and "count_prop" not in text


# EVENT OSCILLATOR

EVENT_TANK = {"l_tank": 1e-9, "vdda_nom": 1.8, "c_fixed": 2.079e-12, "c_track": 2.488e-16, "c_prop": 1.243e-16,
              "push": -7.84e-4, **{f"c_coarse{bit}": 2.43e-14 * 2 ** bit for bit in range(5)}}


EVENT_FIT = dict(EVENT_TANK, coarse=13, track=169)


def event_deck(phase, coarse, steps, stop):
    """The event core alone on analog code levels: coarse bits, a tracking code that changes at the given times,
    four proportional units, and en rising at 1 ns."""
    points = " ".join(f"{time:.6e} {1.8 * code / 256:.9f} {time + 20e-12:.6e} {1.8 * code / 256:.9f}"
                      for time, code in steps)
    bits = "\n".join(f"vcoarse{bit} coarse{bit} 0 {1.8 * (coarse >> bit & 1)}" for bit in range(5))
    return f"""event oscillator
.include "{ROOT / 'model' / 'osc_model.sp'}"
vdda vdda 0 1.8
ven en 0 pwl(0 0 1e-9 0 1.02e-9 1.8)
{bits}
vtrack track_sum 0 pwl({points})
vprop prop_sum 0 {1.8 * 4 / 8}
xcore en coarse0 coarse1 coarse2 coarse3 coarse4 track_sum prop_sum fb hs vdda 0 osc_model_event_core
+ {fit.model_parameters(EVENT_TANK)} track_weight=256 prop_weight=8 phase={phase}
.control
tran 20p {stop:.6e}
eprint fb > fb.events
.endc
.end
"""


def event_edges(place, phase, coarse, steps, stop):
    place.mkdir(parents=True, exist_ok=True)
    (place / "event.sp").write_text(event_deck(phase, coarse, steps, stop))
    done = subprocess.run(["ngspice", "-b", "event.sp"], cwd=place, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return model.rising_edges(*model.event_levels((place / "fb.events").read_text()))


@pytest.mark.parametrize("phase, share", [(0, 0.75), (90, 0.5), (180, 0.25)])
def test_event_oscillator_keeps_the_model_frequency_and_phase(tmp_path, phase, share):
    rises = event_edges(tmp_path, phase, 13, [(0.0, 169)], 6e-9)
    period = 1 / fit.frequency_of(EVENT_TANK, 13, 169, 4)
    # The outputs follow en from 1 ns, and each edge leaves the gate 1 ps after its instant.
    expected = (np.arange(40) + share) * period + 1e-12
    expected = expected[(expected > 1.1e-9) & (expected < 6e-9)]
    assert rises[rises > 1.1e-9][:expected.size] == pytest.approx(expected, abs=1e-15)


def test_event_oscillator_follows_a_code_step(tmp_path):
    rises = event_edges(tmp_path, 90, 13, [(0.0, 169), (3e-9, 177)], 8e-9)
    before, after = (1 / fit.frequency_of(EVENT_TANK, 13, code, 4) for code in (169, 177))
    assert np.mean(np.diff(rises[(rises > 1.1e-9) & (rises < 3e-9)])) == pytest.approx(before, rel=1e-9)
    assert np.mean(np.diff(rises[rises > 3.1e-9])) == pytest.approx(after, rel=1e-9)
    assert after > before


# DIVIDER MODEL

CLOCK_PERIOD = 312.5e-12
RESTART_DELAY = 125e-12
STAGE_DELAY = 154e-12
TRIAL = 15e-9                # hold and count of one restart


def divider_deck(model_file, offsets, preset):
    """div_model on an ideal 3.2 GHz clock, restarted once per trial with rst rising at each offset after a clock
    edge, and its outputs listed as events."""
    points = ["0 0"]
    for index, offset in enumerate(np.repeat(offsets, 2)):
        # Every other hold is one clock period longer, so the stages meet the reset in either state.
        rise = (index + 1) * TRIAL + offset
        fall = rise + 3e-9 + index % 2 * CLOCK_PERIOD
        points += [f"{rise - 5e-12:.6e} 0", f"{rise:.6e} 1.8", f"{fall:.6e} 1.8", f"{fall + 5e-12:.6e} 0"]
    bits = " ".join(f"pre{bit}" for bit in range(5))
    levels = "\n".join(f"vpre{bit} pre{bit}_level 0 {1.8 * (preset >> bit & 1)}" for bit in range(5))
    return f"""divider model restart
.include "{model_file}"
vclock clock_level 0 pulse(0 1.8 {CLOCK_PERIOD / 2:.6e} 1p 1p {CLOCK_PERIOD / 2 - 1e-12:.6e} {CLOCK_PERIOD:.6e})
vreset rst_level 0 pwl({' '.join(points)})
{levels}
abridge [clock_level rst_level {' '.join(f'pre{bit}_level' for bit in range(5))}] [clk rst {bits}] sense
.model sense adc_bridge in_low=0.9 in_high=0.9
xdivider clk rst {bits} fb fbb q4 div_model restart_delay={RESTART_DELAY} stage_delay={STAGE_DELAY}
.control
tran 10p {(2 * len(offsets) + 2) * TRIAL:.6e}
eprint fb > fb.events
eprint rst > rst.events
.endc
.end
"""


def divider_first_edges(model_file, offsets, preset, place):
    place.mkdir(parents=True, exist_ok=True)
    (place / "divider.sp").write_text(divider_deck(model_file, offsets, preset))
    done = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=place, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    fb = model.event_levels((place / "fb.events").read_text())
    rst = model.event_levels((place / "rst.events").read_text())
    falls = rst[0][1:][(rst[1][1:] == 0) & (rst[1][:-1] == 1)]
    rises = model.rising_edges(*fb)
    return [(fall, rises[(rises > fall) & (rises < fall + TRIAL - 3.5e-9)]) for fall in falls]


def test_divider_model_restarts_at_any_phase_of_the_clock(tmp_path):
    # On this ideal clock the stuck stage seen in the closed loop does not appear with the old 10 ps preset
    # delay either, so the test checks only that a restart at any phase of the clock counts from its preset.
    offsets = np.arange(0, CLOCK_PERIOD, 10e-12)
    for preset in (16, 27):
        found = divider_first_edges(ROOT / "model" / "div_model.sp", offsets, preset, tmp_path / f"preset{preset}")
        assert len(found) == 2 * len(offsets)
        for fall, rises in found:
            assert rises.size, f"preset {preset}: no divided edge after the release at {fall * 1e9:.3f} ns"
            # The preset counts down to the wrap, so the first edge comes preset + 1 clock edges after the release.
            delay = rises[0] - fall - RESTART_DELAY
            assert preset * CLOCK_PERIOD < delay < (preset + 2) * CLOCK_PERIOD + 5 * STAGE_DELAY


def test_analysis_seconds_are_read_from_the_listing():
    assert model.analysis_seconds("Total analysis time (seconds) = 127.367\nTotal elapsed time (seconds) = 128.2") == 127.367
    with pytest.raises(ValueError):
        model.analysis_seconds("Total elapsed time (seconds) = 128.2")


def test_mean_code_carries_the_fraction_either_way():
    # 110 kHz fast at code 131 with 330 kHz a unit: a third of a unit more
    assert model.mean_code({"track": 131, "f0": 3.2e9 + 110e3, "ktrack": 330e3}) == (131, 1365)
    # 110 kHz slow: two thirds of a unit above code 130
    assert model.mean_code({"track": 131, "f0": 3.2e9 - 110e3, "ktrack": 330e3}) == (130, 2731)
    assert model.mean_code({"track": 131, "f0": 3.2e9, "ktrack": 330e3}) == (131, 0)
    with pytest.raises(ValueError):
        model.mean_code({"track": 255, "f0": 3.2e9 + 1e6, "ktrack": 330e3})
