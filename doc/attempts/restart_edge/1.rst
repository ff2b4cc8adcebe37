Restart edge, attempt 1: early reads of P+1 against late reads of P
===================================================================

Restart calibration searches the divider preset one oscillator cycle a step. For the last step we counted
the early reads of preset P+1 against the late reads of preset P and kept the preset that the count favoured.

The logic bench around the model at tt read the first divided edge after the last restart before lock in
13 cases. Five of them, all sweep cases, came 183 to 235 ps early, against half an oscillator cycle
(156 ps), with the same preset in every case. Attempt 2 failed fewer cases but made calibration 0.52 us
long, so the logic keeps this rule. As it now stands, the logic follows the binary search with up to four
tries of P+1 and keeps P+1 if any try reads early. A run of the logic bench by hand with it (model, tt) read
234.6 ps in sweep_30 as the worst.

The rule cannot meet half a cycle:

- The oscillator runs on while the divider is held, so its phase at each release is new, and the first edge
  of each restart lies anywhere in a window one cycle wide. A release synchronous to the oscillator would
  leave the same window. A preset only moves the centre of that window.
- The detector gives the sign of each reading and no distance, so the count cannot tell which of the two
  presets that straddle the reference edge is nearer.
- The bound is half a cycle plus half a preset step, 312 ps with whole-cycle steps. Even with half-cycle
  steps it is 234 ps.

The restart_edge row stays unmet with this rule's figure.
