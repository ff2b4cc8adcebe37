Restart edge, attempt 3: P+1 unless P reads late
================================================

Here restart calibration took preset P+1 unless a probe of P read late.

The logic bench around the model at tt then had 8 of the 13 first-edge cases beyond half an oscillator
cycle (156 ps), against 5 with attempt 1. The rule was dropped.

A fixed lean toward one preset cannot replace a measurement:

- A lean toward P+1 helps only the cases whose nearer preset is P+1, and the others end up to a cycle
  further out. The oscillator's phase at each release is new, so the first edge of each restart lies
  anywhere in a window one cycle wide, and the lean cannot know which case it is in.
- The detector gives only the sign, so no reading of P tells the logic by how much P is early or late.
- The bound is half a cycle plus half a preset step, 312 ps with whole-cycle steps and 234 ps with
  half-cycle steps, both above half a cycle. A release synchronous to the oscillator would leave the same
  window, because the oscillator runs on while the divider is held. Only a delay of the release finer than
  one oscillator cycle could meet half a cycle, and the design has no such delay.
