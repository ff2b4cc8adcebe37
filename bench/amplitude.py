"""The amplitude code of the fixed-code decks, found by the search that the logic runs over amp[3:0]."""

import functools
import math
import os

AMP_BITS = 4
FULL = (1 << AMP_BITS) - 1

# 0.85 V of differential peak swing and an allowance for the amplitude detector's offset
TARGET_V = 0.90

# Every coarse bit in, tracking at mid: the coarse code with the least swing at every corner run (osc bench)
SEARCH_STATE = (31, 128, 4)

# Settling time, cycles counted and stop time (ns), with room for the cycles at 2.6 GHz. From the kick the swing
# comes down to within 1% of its final value by about 4 ns.
SEARCH_WINDOW = (4.0, 4, 6.0)


def search(swing_of, target=TARGET_V):
    """Smallest code whose swing reaches the target, and the swing of each code tried.

    The search starts from the full code and clears each bit from the top while the swing stays at or above the
    target, four trials in all. When no code reaches the target it returns the full code, which it never tried."""
    code, tried = FULL, {}
    for bit in reversed(range(AMP_BITS)):
        trial = code & ~(1 << bit)
        swing = swing_of(trial)
        if not isinstance(swing, (int, float)) or not math.isfinite(swing):
            raise ValueError(f"the swing at amplitude code {trial} reads {swing!r}")
        tried[trial] = float(swing)
        if swing >= target:
            code = trial
    return code, tried


def deck_swing(code, tag="amp"):
    """Differential peak swing of the oscillator deck at the search state and an amplitude code, with its CPU."""
    import osc
    found, cpu = osc.simulate([(*SEARCH_STATE, 0.0, code)], f"{tag}{code}_", SEARCH_WINDOW, amp=code)
    return found[0]["swing_v"], cpu


def run_search(tag="amp"):
    """The search on the oscillator deck at this corner: (code, {code: swing}, CPU in seconds)."""
    spent = []

    def swing_of(code):
        swing, cpu = deck_swing(code, tag)
        spent.append(cpu)
        return swing

    code, tried = search(swing_of)
    return code, tried, sum(spent)


@functools.cache
def fixed_code():
    """The amplitude code of a fixed-code deck at this corner: AMP_CODE when given, else the search's result."""
    given = os.environ.get("AMP_CODE")
    if given is not None:
        code = int(given)
        if not 0 <= code <= FULL:
            raise ValueError(f"AMP_CODE={given} lies outside 0 to {FULL}")
        return code
    return run_search()[0]
