# Cases of the logic bench (bench/logic.py). Times are from the start of the run, and rst_n rises at 26 ns.

# Blocks at tt, from the tables under Results in the project overview (schematic, by hand at tt). The
# oscillator has 3.157 GHz at coarse 16, track 128, prop 4, a coarse step of 19.1 MHz near code 16, a
# tracking unit of 330.1 kHz (the extracted core's, osc bench by hand, run unit/osc_tt) and a proportional
# half-unit of 85.3 kHz, and the model is linear in every code.
# Each case shifts the whole table so that 3.2 GHz falls at its target [coarse, track]. The divider's restart
# latency (preset 0) and the detector's timing offset come from the divider table and the detector table.
[model]
f_coarse16_ghz = 3.157
coarse_step_mhz = 19.1
track_unit_khz = 330.1
prop_half_unit_khz = 85.3
restart_delay_ns = 1.186     # every case that sets none
detector_offset_ps = 33.9
# Amplitude detector's law: swing = swing_v * (1 + swing_step * code), compared with trip_v. A case may set its own
# swing_v. The default puts the smallest code that reaches the trip at 6.
swing_v = 0.55
swing_step = 0.1
trip_v = 0.85

# A check's kind names its function in the bench, and its other keys are the function's settings.
# Registers: CTRL 0 (enable 1, bypass 2, out_sel 4 times), GEAR 1, STATUS 3, COARSE 4 (override 0x20), TRACK 5,
# AMP 7 (override 0x10).
# A case reads STATUS between writes unless its read key names another address.
# Status pins: 0 lol, 1 cal_fail, 2 ref_lost, 3 gear. Acknowledges: 0 clk_hs, 1 d2, 2 d4, 3 d8, 4 reference.

# LOCK FROM RESET

[[case]]
name = "mid_range"
about = "lock from reset with 3.2 GHz at coarse 16, track 128"
target = [16, 128]
stop_us = 15.1
checks = [
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "band", within = 0 },
  { kind = "track_inside", margin = 16 },
  { kind = "lock_holds" },
  { kind = "status_never", bit = 1 },
  { kind = "first_edge" },
  { kind = "mode_order" },
  { kind = "selected", input = 0 },
  { kind = "shift_phase" },
  { kind = "amp_search", bands = [31] },
  { kind = "amp_fixed" },
]

[[case]]
name = "mid_range_phase"
about = "lock from reset with 3.2 GHz 0.4 of a step from band 16 toward band 17, another oscillator phase"
target = [16.4, 128]
phase_deg = 137
stop_us = 15.1
checks = [
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "band", within = 0 },
  { kind = "track_inside", margin = 16 },
  { kind = "lock_holds" },
  { kind = "status_never", bit = 1 },
  { kind = "first_edge" },
]

[[case]]
name = "near_code_2"
about = "band search with the target near coarse code 2"
target = [2.3, 128]
stop_us = 15.1
checks = [
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "band", within = 1 },
  { kind = "lock_holds" },
  { kind = "status_never", bit = 1 },
]

[[case]]
name = "near_code_29"
about = "band search with the target near coarse code 29"
target = [28.7, 128]
stop_us = 15.1
checks = [
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "band", within = 1 },
  { kind = "lock_holds" },
  { kind = "status_never", bit = 1 },
]

[[case]]
name = "restart_latency"
about = "1 ns of divider restart latency, calibrated by the preset"
target = [16, 100]
restart_delay_ns = 1.0
stop_us = 15.1
checks = [
  { kind = "first_edge" },
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "status_never", bit = 1 },
]

[[case]]
name = "tracking_end"
about = "target at tracking code 250 of band 16, 192 of band 17 and 134 of band 18"
target = [16, 250]
stop_us = 15.1
checks = [
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "band", allowed = [18] },
  { kind = "track_inside", margin = 9 },
  { kind = "status_never", bit = 1 },
  { kind = "lock_holds" },
]

# Lock from reset over the bank, at other oscillator phases and restart latencies (1.426 ns is the longest in
# the divider table).

[[case]]
name = "sweep_5"
about = "lock from reset with 3.2 GHz at coarse 5.3, oscillator phase 45 degrees"
target = [5.3, 128]
phase_deg = 45
stop_us = 15.1
checks = [
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "band", within = 0 },
  { kind = "lock_holds" },
  { kind = "status_never", bit = 1 },
  { kind = "first_edge" },
]

[[case]]
name = "sweep_10"
about = "lock from reset with 3.2 GHz at coarse 9.7, oscillator phase 300 degrees, restart latency 0.8 ns"
target = [9.7, 128]
phase_deg = 300
restart_delay_ns = 0.8
stop_us = 15.1
checks = [
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "band", within = 0 },
  { kind = "lock_holds" },
  { kind = "status_never", bit = 1 },
  { kind = "first_edge" },
]

[[case]]
name = "sweep_12"
about = "lock from reset with 3.2 GHz at coarse 12.35, oscillator phase 200 degrees"
target = [12.35, 128]
phase_deg = 200
stop_us = 15.1
checks = [
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "band", within = 0 },
  { kind = "lock_holds" },
  { kind = "status_never", bit = 1 },
  { kind = "first_edge" },
]

[[case]]
name = "sweep_20"
about = "lock from reset with 3.2 GHz at coarse 20.2, oscillator phase 90 degrees, restart latency 1.426 ns"
target = [20.2, 128]
phase_deg = 90
restart_delay_ns = 1.426
stop_us = 15.1
checks = [
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "band", within = 0 },
  { kind = "lock_holds" },
  { kind = "status_never", bit = 1 },
  { kind = "first_edge" },
]

[[case]]
name = "sweep_25"
about = "lock from reset with 3.2 GHz at coarse 24.8, oscillator phase 160 degrees"
target = [24.8, 128]
phase_deg = 160
stop_us = 15.1
checks = [
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "band", within = 0 },
  { kind = "lock_holds" },
  { kind = "status_never", bit = 1 },
  { kind = "first_edge" },
]

[[case]]
name = "sweep_27"
about = "lock from reset with 3.2 GHz at coarse 27.3, oscillator phase 10 degrees"
target = [27.3, 128]
phase_deg = 10
stop_us = 15.1
checks = [
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "band", within = 0 },
  { kind = "lock_holds" },
  { kind = "status_never", bit = 1 },
  { kind = "first_edge" },
]

[[case]]
name = "sweep_1"
about = "lock from reset with 3.2 GHz at coarse 1.3, oscillator phase 250 degrees"
target = [1.3, 128]
phase_deg = 250
stop_us = 15.1
checks = [
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "band", within = 0 },
  { kind = "lock_holds" },
  { kind = "status_never", bit = 1 },
  { kind = "first_edge" },
]

[[case]]
name = "sweep_15"
about = "lock from reset with 3.2 GHz at coarse 15.2, oscillator phase 330 degrees"
target = [15.2, 128]
phase_deg = 330
stop_us = 15.1
checks = [
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "band", within = 0 },
  { kind = "lock_holds" },
  { kind = "status_never", bit = 1 },
  { kind = "first_edge" },
]

[[case]]
name = "sweep_18"
about = "lock from reset with 3.2 GHz at coarse 18.3, oscillator phase 120 degrees, restart latency 0.6 ns"
target = [18.3, 128]
phase_deg = 120
restart_delay_ns = 0.6
stop_us = 15.1
checks = [
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "band", within = 0 },
  { kind = "lock_holds" },
  { kind = "status_never", bit = 1 },
  { kind = "first_edge" },
]

[[case]]
name = "sweep_30"
about = "lock from reset with 3.2 GHz at coarse 29.8, oscillator phase 75 degrees"
target = [29.8, 128]
phase_deg = 75
stop_us = 15.1
checks = [
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "band", within = 0 },
  { kind = "lock_holds" },
  { kind = "status_never", bit = 1 },
  { kind = "first_edge" },
]

[[case]]
name = "out_of_range"
about = "3.2 GHz three steps beyond code 0, out of reach of the bank"
target = [-3, 128]
stop_us = 15.1
checks = [
  { kind = "status_set", bit = 1, after_us = 0.0, within_us = 15.0 },
  { kind = "lock_never" },
]

[[case]]
name = "out_of_range_low"
about = "3.2 GHz three steps beyond code 31, out of reach of the bank"
target = [34, 128]
stop_us = 15.1
checks = [
  { kind = "status_set", bit = 1, after_us = 0.0, within_us = 15.0 },
  { kind = "lock_never" },
]

# FROM LOCK
# These start locked through the test load, which stays high, with the reference shifted once after the
# restart so that the first divided edge comes 2 ps early of the detector's threshold.

[[case]]
name = "drift_through_end"
about = "locked at track 246 of band 16, the oscillator drifting 0.1 MHz/us faster for 5 us"
target = [16, 246]
load = [16, 246]
start = "test_load"
drift_mhz = [[0.0, 0.0], [0.3, 0.0], [5.3, 0.5]]
stop_us = 17.0
checks = [
  { kind = "amp_search", bands = [16] },
  { kind = "amp_fixed" },
  { kind = "status_set", bit = 0, after_us = 0.3 },
  { kind = "lock_drops", after_us = 0.3, within_us = 6.0 },
  { kind = "fall_at_end", after_us = 0.3, margin = 10 },
  { kind = "band_step", after_us = 0.3, step = 1 },
  { kind = "relock", after_us = 0.3, within_us = 12.0 },
  { kind = "track_inside", margin = 9 },
  { kind = "status_never", bit = 1 },
]

[[case]]
name = "coarse_override"
about = "COARSE override one code away in lock"
target = [16, 128]
start = "test_load"
events = [{ at_us = 1.0, write = [4, 0x31] }]
stop_us = 4.5
checks = [
  { kind = "coarse_follows", value = 17 },
  { kind = "status_set", bit = 0, after_us = 1.0, within_us = 3.0 },
  { kind = "lock_drops", after_us = 1.0, within_us = 3.0 },
]

# The watchdog acts after four missing reference edges, so lock and the reference input must be released
# within five periods of the last edge.
[[case]]
name = "reference_stop_lock"
about = "reference stopped in lock"
target = [16, 128]
start = "test_load"
reference_gaps_us = [[1.0, 100.0]]
stop_us = 1.5
checks = [
  { kind = "lock_clears", periods = 5.0 },
  { kind = "status_set", bit = 2, after_us = 1.0, within_us = 0.1 },
]

[[case]]
name = "reference_stop_bypass"
about = "reference stopped for 1 us in bypass, then ref_lost cleared and bypass left"
target = [16, 128]
start = "test_load"
reference_gaps_us = [[1.2, 2.2]]
events = [
  { at_us = 0.5, write = [0, 0x03] },   # bypass
  { at_us = 2.5, write = [3, 0x08] },   # clear ref_lost
  { at_us = 2.8, write = [0, 0x01] },   # leave bypass
]
stop_us = 3.5
checks = [
  { kind = "selected", at_us = 1.1, input = 4 },
  { kind = "reference_released", periods = 5.0 },
  { kind = "status_set", bit = 2, after_us = 1.2, within_us = 0.1 },
  { kind = "status_clears", bit = 2, after_us = 2.5, within_us = 0.1 },
  { kind = "deselected", input = 4 },
]

[[case]]
name = "relock"
about = "relock bit written in lock, the amplitude search ending on code 4"
target = [16, 128]
start = "test_load"
swing_v = 0.65
events = [{ at_us = 0.5, write = [0, 0x11] }]
stop_us = 15.6
checks = [
  { kind = "amp_search", bands = [16] },
  { kind = "amp_fixed" },
  { kind = "lock_drops", after_us = 0.5, within_us = 0.1 },
  { kind = "relock", after_us = 0.5, within_us = 15.0 },
  { kind = "band", within = 0 },
  { kind = "status_never", bit = 1 },
]

# Lock far from mid tracking, so that a band search left at the last tracking code would show.
[[case]]
name = "relock_code"
about = "relock bit written in lock at track 200, the band search again at mid tracking"
target = [16, 200]
start = "test_load"
events = [{ at_us = 0.5, write = [0, 0x11] }]
stop_us = 15.6
checks = [
  { kind = "band_search_code", after_us = 0.5 },
  { kind = "relock", after_us = 0.5, within_us = 15.0 },
  { kind = "band", within = 0 },
]

# PROPORTIONAL PATH

# Each tracking step setting in turn, 100 periods apiece, from lock in the tracking gear. The other GEAR
# fields keep their reset values.
[[case]]
name = "step_settings"
about = "mean enabled pairs of the tracking gear at each GEAR[1:0] setting"
target = [16, 128]
start = "test_load"
events = [
  { at_us = 0.5, write = [1, 0x5c] },
  { at_us = 1.5, write = [1, 0x5d] },
  { at_us = 2.5, write = [1, 0x5e] },
  { at_us = 3.5, write = [1, 0x5f] },
]
stop_us = 4.5
checks = [
  { kind = "step_settings" },
]

# GEAR keeps its reset value, a slew of 4 units. TRACK is read between writes, so that rdata shows the
# integrator's whole units and the slew is read as the bank code's offset from them.
[[case]]
name = "slew_term"
about = "slew term through acquisition from reset, 3.2 GHz at coarse 12.5, track 140"
target = [12.5, 140]
phase_deg = 60
read = 5
stop_us = 15.1
checks = [
  { kind = "slew" },
  { kind = "shift_phase" },
]

# A second episode here comes in a run that is still going when the hold-off ends, so it starts later than the
# twelfth decision of its run.
[[case]]
name = "slew_holdoff"
about = "slew term through acquisition from reset, 3.2 GHz at coarse 16, track 128"
target = [16, 128]
read = 5
stop_us = 15.1
checks = [
  { kind = "slew" },
  { kind = "lock_within", limit_us = 15.0 },
]

# MODE CHANGES

[[case]]
name = "output_select"
about = "every out_sel change both ways, then bypass and back, in lock"
target = [16, 128]
start = "test_load"
events = [
  { at_us = 1.0, write = [0, 0x05] },   # out_sel 1
  { at_us = 1.3, write = [0, 0x01] },   # out_sel 0
  { at_us = 1.6, write = [0, 0x09] },   # out_sel 2
  { at_us = 1.9, write = [0, 0x01] },   # out_sel 0
  { at_us = 2.2, write = [0, 0x0d] },   # out_sel 3
  { at_us = 2.5, write = [0, 0x05] },   # out_sel 1
  { at_us = 2.8, write = [0, 0x09] },   # out_sel 2
  { at_us = 3.1, write = [0, 0x05] },   # out_sel 1
  { at_us = 3.4, write = [0, 0x0d] },   # out_sel 3
  { at_us = 3.7, write = [0, 0x09] },   # out_sel 2
  { at_us = 4.0, write = [0, 0x0d] },   # out_sel 3
  { at_us = 4.3, write = [0, 0x01] },   # out_sel 0
  { at_us = 4.6, write = [0, 0x03] },   # bypass
  { at_us = 4.9, write = [0, 0x01] },   # back to 3.2 GHz
]
stop_us = 5.3
checks = [
  { kind = "mode_order" },
  { kind = "lock_holds", after_us = 0.5 },
  { kind = "selected", at_us = 0.9, input = 0 },
  { kind = "selected", at_us = 1.28, input = 1 },
  { kind = "selected", at_us = 1.58, input = 0 },
  { kind = "selected", at_us = 1.88, input = 2 },
  { kind = "selected", at_us = 2.18, input = 0 },
  { kind = "selected", at_us = 2.48, input = 3 },
  { kind = "selected", at_us = 2.78, input = 1 },
  { kind = "selected", at_us = 3.08, input = 2 },
  { kind = "selected", at_us = 3.38, input = 1 },
  { kind = "selected", at_us = 3.68, input = 3 },
  { kind = "selected", at_us = 3.98, input = 2 },
  { kind = "selected", at_us = 4.28, input = 3 },
  { kind = "selected", at_us = 4.58, input = 0 },
  { kind = "selected", at_us = 4.88, input = 4 },
  { kind = "selected", at_us = 5.18, input = 0 },
]

[[case]]
name = "select_before_lock"
about = "0.4 GHz written during the band search"
target = [16, 128]
events = [{ at_us = 2.0, write = [0, 0x0d] }]
stop_us = 15.1
checks = [
  { kind = "mode_order" },
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "selected", input = 3 },
]

[[case]]
name = "bypass_during_startup"
about = "bypass written during the band search and left after lock"
target = [16, 128]
events = [
  { at_us = 2.0, write = [0, 0x03] },   # bypass
  { at_us = 15.2, write = [0, 0x01] },  # leave bypass
]
stop_us = 15.6
checks = [
  { kind = "selected", at_us = 2.3, input = 4 },
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "mode_order" },
  { kind = "selected", input = 0 },
]

# Lock is due 15 us after the reference returns.
[[case]]
name = "reference_stop_startup"
about = "reference stopped for 0.5 us during the band search"
target = [16, 128]
reference_gaps_us = [[2.0, 2.5]]
stop_us = 17.6
checks = [
  { kind = "status_set", bit = 2, after_us = 2.0, within_us = 0.1 },
  { kind = "lock_within", limit_us = 17.5 },
  { kind = "band", within = 0 },
  { kind = "lock_holds" },
  { kind = "status_never", bit = 1 },
]

[[case]]
name = "power_down"
about = "power-down with 0.8 GHz selected after lock from reset, and power-up"
target = [16, 128]
events = [
  { at_us = 15.2, write = [0, 0x09] },   # out_sel 2
  { at_us = 15.7, write = [0, 0x08] },   # power-down
  { at_us = 16.5, write = [0, 0x09] },   # power-up
]
stop_us = 31.7
checks = [
  { kind = "mode_order" },
  { kind = "selected", at_us = 15.6, input = 2 },
  { kind = "falls", node = "en_osc", after_us = 15.7, within_us = 0.5 },
  { kind = "relock", after_us = 15.6, within_us = 16.0 },
  { kind = "selected", input = 2 },
  { kind = "amp_search", bands = [31, 31] },
]

# The test load holds the oscillator on, so the reset case starts from reset too.
[[case]]
name = "reset_divided"
about = "reset with 0.4 GHz selected after lock from reset"
target = [16, 128]
events = [
  { at_us = 15.2, write = [0, 0x0d] },   # out_sel 3
  { at_us = 15.7, reset_ns = 50 },
]
stop_us = 31.0
checks = [
  { kind = "mode_order" },
  { kind = "selected", at_us = 15.6, input = 3 },
  { kind = "relock", after_us = 15.6, within_us = 15.4 },
  { kind = "selected", input = 0 },
  { kind = "status_never", bit = 1 },
  { kind = "amp_search", bands = [31, 31] },
]

# AMPLITUDE SEARCH
# The search from reset runs at coarse 31, the code with the most capacitance on.

[[case]]
name = "amp_search_low"
about = "lock from reset with a swing law whose smallest reaching code is 1"
target = [16, 128]
swing_v = 0.8
stop_us = 15.1
checks = [
  { kind = "amp_search", bands = [31] },
  { kind = "amp_fixed" },
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "band", within = 0 },
]

[[case]]
name = "amp_search_high"
about = "lock from reset with a swing law whose smallest reaching code is 13, 3.2 GHz at coarse 20.2"
target = [20.2, 128]
phase_deg = 210
swing_v = 0.37
stop_us = 15.1
checks = [
  { kind = "amp_search", bands = [31] },
  { kind = "amp_fixed" },
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "band", within = 0 },
]

# AMP is read between writes. The override is written before the search, whose own result would be code 1.
[[case]]
name = "amp_override"
about = "AMP override to code 12 written before the amplitude search"
target = [16, 128]
swing_v = 0.8
read = 7
events = [{ at_us = 0.1, write = [7, 0x1c] }]
stop_us = 15.1
checks = [
  { kind = "amp_held", value = 12, after_us = 0.2 },
  { kind = "lock_within", limit_us = 15.0 },
  { kind = "lock_holds" },
]
