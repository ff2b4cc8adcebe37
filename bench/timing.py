import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

MIN_PERIODS = 3
MIN_PAIRS = 3
SPUR_BINS = 6  # offset over resolution; the window's main lobe spans 4 bins either side
OVERSAMPLE = 64  # least resampling rate over the highest frequency asked for
MAX_SAMPLES = 1 << 22


# INPUT CHECKS

def waveform(time, signal):
    """Both arrays as floats, one-dimensional, of one length, finite, on increasing time."""
    try:
        time, signal = np.asarray(time, float), np.asarray(signal, float)
    except (TypeError, ValueError) as failure:
        raise common.SimulationError(f"waveform is not numeric: {failure}") from None
    if time.ndim != 1 or time.shape != signal.shape:
        raise common.SimulationError(f"time and signal must be one-dimensional of one length, not {time.shape} and {signal.shape}")
    if time.size < 2:
        raise common.SimulationError(f"waveform holds {time.size} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise common.SimulationError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise common.SimulationError("time does not increase at every point")
    return time, signal


def edge_times(edges, name):
    try:
        edges = np.asarray(edges, float)
    except (TypeError, ValueError) as failure:
        raise common.SimulationError(f"{name} are not numeric: {failure}") from None
    if edges.ndim != 1 or edges.size < MIN_PAIRS:
        raise common.SimulationError(f"{name} hold {edges.size} times in shape {edges.shape}, {MIN_PAIRS} needed")
    if not np.all(np.isfinite(edges)):
        raise common.SimulationError(f"{name} hold a time that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise common.SimulationError(f"{name} do not increase")
    return edges


# DUTY CYCLE

def duty_cycle(time, signal, level):
    """Percent of time above the level, over the whole periods from the first rising edge to the last."""
    time, signal = waveform(time, signal)
    rising = common.crossings(time, signal, level, rising=True)
    falling = common.crossings(time, signal, level, rising=False)
    if rising.size < MIN_PERIODS + 1:
        raise common.SimulationError(f"{max(rising.size - 1, 0)} whole periods at level {level:g}, {MIN_PERIODS} needed")

    # A glitch or a ringing edge at the level shows as a period far from the others.
    periods = np.diff(rising)
    typical = np.median(periods)
    if np.any(np.abs(periods - typical) > typical / 2):
        raise common.SimulationError(f"periods at level {level:g} span {periods.min():.4g} to {periods.max():.4g} s, not one clock")
    inside = np.searchsorted(falling, rising[:-1])
    high = falling[inside] - rising[:-1]
    return float(100.0 * high.sum() / (rising[-1] - rising[0]))


# TIME-INTERVAL ERROR

def interval_error(edges, reference_edges):
    return paired_interval_error(edges, reference_edges)[1]


def paired_interval_error(edges, reference_edges):
    """Each edge less the same edge of the reference run, with the mean offset removed (s), and the times of the
    edges so paired, as (times, error).

    The later of the two first edges is paired with the nearest edge of the other list and the rest follow one
    by one, so the lists may start at different cycles but must not miss or add an edge. The result starts at
    the first paired edge."""
    edges = edge_times(edges, "edges")
    reference = edge_times(reference_edges, "reference edges")
    period = np.median(np.diff(reference))
    if edges[0] >= reference[0]:
        start, reference_start = 0, int(np.argmin(np.abs(reference - edges[0])))
    else:
        start, reference_start = int(np.argmin(np.abs(edges - reference[0]))), 0
    if abs(reference[reference_start] - edges[start]) > period / 2:
        raise common.SimulationError("the first edges of the two lists lie more than half a period apart")
    count = min(edges.size - start, reference.size - reference_start)
    if count < MIN_PAIRS:
        raise common.SimulationError(f"{count} edges pair with the reference, {MIN_PAIRS} needed")
    error = edges[start:start + count] - reference[reference_start:reference_start + count]
    if np.any(np.abs(error - error[0]) > period / 2):
        raise common.SimulationError("an edge moved by more than half a period against the reference, so one was missed or added")
    return edges[start:start + count], error - error.mean()


def tie_peak_to_peak(edges, reference_edges):
    error = interval_error(edges, reference_edges)
    return float(error.max() - error.min())


# SPUR

def blackman_harris(size):
    phase = 2 * np.pi * np.arange(size) / (size - 1)
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def spur_dbc(time, signal, carrier_hz, offset_hz):
    """The larger sideband at carrier +/- offset against the carrier (dBc), from a Blackman-Harris spectrum.

    The signal is resampled on a uniform grid, and each line is the largest magnitude within one resolution
    bin of its frequency, so a carrier given a little off its measured value is still found."""
    time, signal = waveform(time, signal)
    if not (np.isfinite(carrier_hz) and np.isfinite(offset_hz) and 0 < offset_hz < carrier_hz):
        raise common.SimulationError(f"carrier {carrier_hz} Hz and offset {offset_hz} Hz are not a positive offset below the carrier")
    span = time[-1] - time[0]
    if span * offset_hz < SPUR_BINS:
        raise common.SimulationError(f"{span * 1e9:.3g} ns resolves {1 / span / 1e6:.3g} MHz, the offset needs "
                                     f"{SPUR_BINS} bins ({SPUR_BINS / offset_hz * 1e9:.3g} ns)")

    # Uniform grid and spectrum
    # The grid keeps the simulator's median step where that is finer, because a clock's high harmonics
    # alias onto the carrier and its sidebands when the rate is a multiple of the carrier.
    rate = max(OVERSAMPLE * (carrier_hz + offset_hz), 1.0 / np.median(np.diff(time)))
    rate = min(rate, MAX_SAMPLES / span)
    size = int(np.ceil(span * rate)) + 1
    grid = np.linspace(time[0], time[-1], size)
    samples = np.interp(grid, time, signal)
    samples = (samples - samples.mean()) * blackman_harris(size)
    length = 8 * (1 << int(np.ceil(np.log2(size))))  # zero padding keeps the scalloping loss near 0.01 dB
    spectrum = np.abs(np.fft.rfft(samples, length))
    frequency = np.fft.rfftfreq(length, grid[1] - grid[0])

    def line(hz):
        near = np.abs(frequency - hz) <= 1.0 / span
        return spectrum[near].max()

    carrier = line(carrier_hz)
    around = np.abs(frequency - carrier_hz) <= offset_hz / 2
    if carrier <= 0 or carrier < spectrum[around].max():
        raise common.SimulationError(f"no carrier near {carrier_hz / 1e9:.4g} GHz")
    sideband = max(line(carrier_hz - offset_hz), line(carrier_hz + offset_hz))
    return float(20 * np.log10(max(sideband, 1e-300) / carrier))
