Restart edge, attempt 2: up to eight tries of P+1
=================================================

Each restart draws a new phase of the oscillator against the release, so a single probe of the next preset
can read on the wrong side of the reference edge. We raised the tries of P+1 at the end of restart
calibration to up to eight.

The logic bench around the model at tt then had 3 first-edge cases beyond half an oscillator cycle (156 ps),
against 5 with attempt 1, and restart calibration took 0.52 us. That is well over the 0.2 us which the
architecture's Start-up and lock section gives it, and the rule was not kept.

More tries only sample the same window more often. They do not narrow it:

- The oscillator's phase at each release is new, and the last restart before lock draws it again after
  calibration has ended. Its first edge still lies anywhere in a window one cycle wide.
- Every try gives only the detector's sign, so the extra reads still cannot say how far the edge is.
- With whole-cycle steps the bound stays half a cycle plus half a step, 312 ps. Fewer cases failed, but
  with the same bound another draw of the release phase can put any of them outside half a cycle.
