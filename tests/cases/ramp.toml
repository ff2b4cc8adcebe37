# Temperature ramps in lock for the logic bench (bench/logic.py --cases tests/cases/ramp.toml), run as their own
# bench since each takes about 1,200 s of CPU. The blocks are those of tests/cases/logic.toml, and each case sets
# its own tracking unit. Status pin 0 is lol.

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


# The die moving over the whole temperature range in lock, at ff, whose held code drifts most. The lock codes,
# the held code's drift and the tracking unit at both ends are the drift bench's (extracted core, by hand at
# ff_cold, run integ/drift_ff_cold). The integral path follows at most one unit in 1,024 periods, about 31 MHz
# a millisecond, so each ramp takes 1.5 ms, at about half that rate.
[[case]]
name = "heating_ff"
about = "locked at -40 C at track 143 of band 23, the die heated to 125 C over 1.5 ms"
target = [23, 143]
load = [23, 143]
start = "test_load"
track_unit_khz = 318.8
drift_mhz = [[0.0, 0.0], [20.0, 0.0], [1520.0, -23.33]]
unit_change = [[0.0, 0.0], [20.0, 0.0], [1520.0, 0.2127]]
stop_us = 1530.0
checks = [
  { kind = "lock_holds", after_us = 1.0 },
  { kind = "status_never", bit = 0 },
  { kind = "track_inside", margin = 9 },
]

[[case]]
name = "cooling_ff"
about = "locked at 125 C at track 117 of band 22, the die cooled to -40 C over 1.5 ms"
target = [22, 117]
load = [22, 117]
start = "test_load"
track_unit_khz = 383.9
drift_mhz = [[0.0, 0.0], [20.0, 0.0], [1520.0, 21.89]]
unit_change = [[0.0, 0.0], [20.0, 0.0], [1520.0, -0.1722]]
stop_us = 1530.0
checks = [
  { kind = "lock_holds", after_us = 1.0 },
  { kind = "status_never", bit = 0 },
  { kind = "track_inside", margin = 9 },
]
