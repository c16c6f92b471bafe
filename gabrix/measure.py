# ---------------------------------------------------------------------------
# measure.py : LO, clock duty and loop gain measurements
# ---------------------------------------------------------------------------
from itertools import combinations

import numpy as np

PHASES            = ("lo_i", "lo_q", "lo_ib", "lo_qb")
TAP               = "tap_i"
SETTLED_PERIODS   = 5
SETTLED_TOLERANCE = 0.01
GATE_PERIODS      = 4
RIPPLE_PERIODS    = 2
DRIFT_ORDER       = 3

# Two phases may be high together for an eighth of the cycle at most. A
# register stuck at 1100 overlaps adjacent phases by a quarter period less
# the fall-to-rise gap, which a limit of a quarter would pass.
OVERLAP_LIMIT     = 0.125


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def samples(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError(
            f"time has shape {time.shape} and values {values.shape}, "
            "they must be equal and one-dimensional")
    if time.size < 2:
        raise MeasureError(f"{time.size} samples, at least 2 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("samples are not all finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, values


def crossings(time, values, level, edge="rise"):
    """Interpolated times at which values cross level on the given edge.

    A sample exactly at level counts as high. An empty array means that the
    signal never crosses.
    """
    time, values = samples(time, values)
    above = values >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"edge is {edge!r}, it must be 'rise' or 'fall'")

    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges_after(time, values, level, start, edge):
    found = crossings(time, values, level, edge)
    return found[found >= start]


def enough_rises(rises, start, count=2):
    if rises.size < count:
        raise MeasureError(
            f"{rises.size} rising crossings after {start:.4e} s, "
            f"at least {count} are needed")
    return rises


# ---------------------------------------------------------------------------
# Single-signal figures
# ---------------------------------------------------------------------------

def frequency(time, values, level, start=0.0):
    """Frequency in Hz from the mean period of the rising crossings."""
    rises = enough_rises(edges_after(time, values, level, start, "rise"), start, 3)
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def duty_cycles(time, values, level, start=0.0):
    """High time over period of each whole period, as fractions."""
    rises = enough_rises(edges_after(time, values, level, start, "rise"), start)
    falls = edges_after(time, values, level, start, "fall")

    index = np.searchsorted(falls, rises[:-1], side="left")
    if np.any(index >= falls.size):
        raise MeasureError("the last whole period has no falling crossing")
    high = falls[index] - rises[:-1]
    periods = np.diff(rises)
    if np.any(high > periods):
        raise MeasureError("a whole period has no falling crossing")
    return high / periods


def transition_s(time, values, vdd, start=0.0, edge="rise"):
    """Mean 10 to 90% transition time of the given edge after start.

    Each 90% crossing (10% for a fall) is paired with the last crossing of
    the other level before it, so a run that starts mid-edge is skipped.
    """
    low, high = 0.1 * vdd, 0.9 * vdd
    first, last = (low, high) if edge == "rise" else (high, low)
    begins = edges_after(time, values, first, start, edge)
    ends = edges_after(time, values, last, start, edge)
    if begins.size == 0 or ends.size == 0:
        raise MeasureError(f"no whole {edge} edge from 10% to 90% after {start:.4e} s")

    index = np.searchsorted(begins, ends, side="right") - 1
    whole = index >= 0
    if not np.any(whole):
        raise MeasureError(f"no whole {edge} edge from 10% to 90% after {start:.4e} s")
    return float(np.mean(ends[whole] - begins[index[whole]]))


# ---------------------------------------------------------------------------
# Two-signal figures
# ---------------------------------------------------------------------------

def mean_angle(angles):
    # Unwrap around the first lag before averaging, so lags on both sides
    # of 0 degrees average near 0 and not near 180.
    base = angles[0]
    unwrapped = base + (angles - base + 180.0) % 360.0 - 180.0
    mean = float(np.mean(unwrapped)) % 360.0
    return 0.0 if mean >= 360.0 else mean


def phase_lag_deg(time, reference, signal, level, start=0.0):
    """Mean lag of signal after reference in degrees, in [0, 360)."""
    ref = enough_rises(edges_after(time, reference, level, start, "rise"), start)
    sig = edges_after(time, signal, level, start, "rise")

    first = np.searchsorted(sig, ref[:-1], side="left")
    after = np.searchsorted(sig, ref[1:], side="left")
    counts = after - first
    if np.any(counts != 1):
        k = int(np.argmax(counts != 1))
        raise MeasureError(
            f"signal rises {counts[k]} times in the reference period from "
            f"{ref[k]:.4e} s, it must rise exactly once")

    lags = 360.0 * (sig[first] - ref[:-1]) / np.diff(ref)
    return mean_angle(lags)


def phase_error_deg(time, lo_i, lo_q, level, start=0.0):
    """Deviation of the Q lag behind I from 90 degrees."""
    return abs(phase_lag_deg(time, lo_i, lo_q, level, start) - 90.0)


def high_intervals(time, values, level, start):
    """Begin and end times of every stretch above level after start."""
    time, values = samples(time, values)
    rises = edges_after(time, values, level, start, "rise")
    falls = edges_after(time, values, level, start, "fall")
    begin = max(start, time[0])

    if rises.size == 0 and falls.size == 0:
        high = np.interp(begin, time, values) >= level
    else:
        high = falls.size > 0 and (rises.size == 0 or falls[0] < rises[0])
    if high:
        rises = np.concatenate(([begin], rises))
    if rises.size > falls.size:
        falls = np.concatenate((falls, [time[-1]]))
    return rises, falls


def longest_common(first, second, begin=-np.inf, end=np.inf):
    """Longest stretch inside [begin, end] covered by both interval lists."""
    (first_begins, first_ends), (second_begins, second_ends) = first, second
    longest = 0.0
    i = j = 0
    while i < first_begins.size and j < second_begins.size:
        low = max(first_begins[i], second_begins[j], begin)
        high = min(first_ends[i], second_ends[j], end)
        longest = max(longest, high - low)
        if first_ends[i] < second_ends[j]:
            i += 1
        else:
            j += 1
    return float(longest)


def overlap_s(time, first, second, level, start=0.0):
    """Longest single interval with both signals above level, in seconds."""
    for label, values in (("first", first), ("second", second)):
        if (edges_after(time, values, level, start, "rise").size == 0
                or edges_after(time, values, level, start, "fall").size == 0):
            raise MeasureError(
                f"{label} signal has no rising and falling crossing after "
                f"{start:.4e} s")
    return longest_common(high_intervals(time, first, level, start),
                          high_intervals(time, second, level, start))


# ---------------------------------------------------------------------------
# LO cycles
# ---------------------------------------------------------------------------

def named(name, function, *args):
    try:
        return function(*args)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None


def lo_cycles(time, phases, level, start):
    """I rising edges after start, and whether each cycle between them is good.

    A good cycle has Q, IB and QB each rising once, in that order, and no two
    phases high together for longer than OVERLAP_LIMIT of the cycle.
    """
    begins = edges_after(time, phases[0], level, start, "rise")
    later = [edges_after(time, values, level, start, "rise") for values in phases[1:]]
    highs = [high_intervals(time, values, level, start) for values in phases]

    good = np.zeros(max(begins.size - 1, 0), dtype=bool)
    for k, (begin, end) in enumerate(zip(begins[:-1], begins[1:])):
        inside = [rises[(rises > begin) & (rises < end)] for rises in later]
        if any(rises.size != 1 for rises in inside):
            continue
        if not inside[0][0] < inside[1][0] < inside[2][0]:
            continue

        limit = OVERLAP_LIMIT * (end - begin)
        good[k] = all(longest_common(highs[a], highs[b], begin, end) <= limit
                      for a, b in combinations(range(4), 2))
    return begins, good


def lo_figures(waves, vdd, start):
    """Figures of the four LO phases over the whole cycles after start."""
    time = waves.time
    level = vdd / 2.0
    phases = [waves[name] for name in PHASES]

    begins, good = lo_cycles(time, phases, level, start)
    if good.size == 0:
        raise MeasureError(
            f"lo_i: {begins.size} rising crossings after {start:.4e} s, "
            "no whole LO cycle")

    duties = np.concatenate([named(name, duty_cycles, time, values, level, start)
                             for name, values in zip(PHASES, phases)])
    overlaps = [named(f"{PHASES[a]}/{PHASES[b]}", overlap_s,
                      time, phases[a], phases[b], level, start)
                for a, b in ((0, 1), (1, 2), (2, 3), (3, 0))]

    figures = {
        "good_cycles":     int(good.sum()),
        "wrong_cycles":    int(good.size - good.sum()),
        "freq_hz":         named("lo_i", frequency, time, phases[0], level, start),
        "duty_min_pct":    100.0 * float(duties.min()),
        "duty_max_pct":    100.0 * float(duties.max()),
        "overlap_ps":      1e12 * max(overlaps),
        "phase_error_deg": named("lo_i/lo_q", phase_error_deg,
                                 time, phases[0], phases[1], level, start),
        "rise_s":          max(named(name, transition_s, time, values, vdd, start, "rise")
                               for name, values in zip(PHASES, phases)),
        "fall_s":          max(named(name, transition_s, time, values, vdd, start, "fall")
                               for name, values in zip(PHASES, phases)),
    }

    if TAP in waves:
        tap = waves[TAP]
        figures["tap_freq_hz"] = named(TAP, frequency, time, tap, level, start)
        figures["tap_duty_pct"] = 100.0 * float(
            np.mean(named(TAP, duty_cycles, time, tap, level, start)))
    return figures


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def wrong_sequences(time, phases, level, release):
    """Rising edges after release that do not follow the phase before them."""
    edges = sorted((t, index) for index, values in enumerate(phases)
                   for t in edges_after(time, values, level, release, "rise"))

    # Reset leaves I high and the others low, so the first edge due is Q.
    previous = 0
    wrong = 0
    for _, index in edges:
        if index != (previous + 1) % 4:
            wrong += 1
        previous = index
    return wrong


def startup_figures(waves, vdd, release):
    """Start-up time in ns and wrong phase sequences after power-down release."""
    time = waves.time
    level = vdd / 2.0
    phases = [waves[name] for name in PHASES]

    begins, good = lo_cycles(time, phases, level, release)
    periods = np.diff(begins)
    if periods.size < SETTLED_PERIODS:
        raise MeasureError(
            f"{periods.size} whole LO cycles after release at {release:.4e} s, "
            f"at least {SETTLED_PERIODS} are needed for the settled period")

    settled = float(np.mean(periods[-SETTLED_PERIODS:]))
    fit = good & (np.abs(periods - settled) <= SETTLED_TOLERANCE * settled)
    if not fit[-1]:
        raise MeasureError(
            f"never reaches a good sequence, the last LO cycle from "
            f"{begins[-2]:.4e} s is wrong or off the settled period")

    misfits = np.flatnonzero(~fit)
    first = misfits[-1] + 1 if misfits.size else 0
    return {
        "startup_ns":      1e9 * (begins[first] - release),
        "wrong_sequences": wrong_sequences(time, phases, level, release),
    }


def release_time(time, pd, vdd):
    """Power-down release, the first fall of pd through VDD/2."""
    falls = crossings(time, pd, vdd / 2.0, "fall")
    if falls.size == 0:
        raise MeasureError("pd never falls through VDD/2")
    return float(falls[0])


def gate_duty(time, clk, enable, vdd, periods=GATE_PERIODS):
    """Lowest and highest clk duty over the first whole periods after enable rises.

    These are the first clock periods that the gate passes to the register.
    With periods None every whole period after the opening counts.
    """
    level = vdd / 2.0
    opens = crossings(time, enable, level, "rise")
    if opens.size == 0:
        raise MeasureError("the gate enable never rises")
    duties = named("clk", duty_cycles, time, clk, level, float(opens[0]))
    needed = GATE_PERIODS if periods is None else periods
    if duties.size < needed:
        raise MeasureError(
            f"clk: {duties.size} whole periods after the gate opens, "
            f"{needed} needed")
    first = duties[:periods]
    return 100.0 * float(first.min()), 100.0 * float(first.max())


# ---------------------------------------------------------------------------
# Clock duty over a window
# ---------------------------------------------------------------------------

def duty_ripple_pct(time, values, level, start=0.0):
    """Largest minus smallest duty of the whole periods after start, in points.

    A limit cycle of a duty loop swings the duty from period to period, which
    the mean duty hides.
    """
    duties = duty_cycles(time, values, level, start)
    if duties.size < RIPPLE_PERIODS:
        raise MeasureError(
            f"{duties.size} whole periods after {start:.4e} s, "
            f"at least {RIPPLE_PERIODS} are needed")
    return 100.0 * float(duties.max() - duties.min())


# ---------------------------------------------------------------------------
# Loop gain from injected tones
# ---------------------------------------------------------------------------

def tone_phasors(time, values, frequencies, start, stop, step):
    """Complex amplitude of each tone in values over [start, stop].

    The signal is put on a uniform grid and fitted by weighted least squares
    to all tones at once, with a cubic drift, so tones closer than the
    window resolves stay apart and a loop still settling does not leak into
    the lowest tones. The Hann weight keeps the switching
    ripple, which is no multiple of the tones, out of them. Over a single
    period a tone looks too much like the drift, so the window must hold at
    least two periods of the lowest tone.
    """
    time, values = samples(time, values)
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or np.any(frequencies <= 0):
        raise MeasureError("tone frequencies must be a list of positive numbers")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"window {start:.4e} to {stop:.4e} s is not inside the samples, "
            f"{time[0]:.4e} to {time[-1]:.4e} s")
    if frequencies.min() * (stop - start) < 2:
        raise MeasureError(
            f"window of {stop - start:.4e} s holds under two periods of "
            f"{frequencies.min():.4e} Hz")
    if 2 * frequencies.max() * step >= 1:
        raise MeasureError(f"grid step {step:.4e} s is too coarse for the highest tone")

    grid = np.arange(start, stop, step)
    span = (grid - start) / (stop - start)
    weight = np.sin(np.pi * span)  # square root of the Hann weight
    angle = 2 * np.pi * np.outer(grid - start, frequencies)
    drift = [(span - 0.5) ** power for power in range(DRIFT_ORDER + 1)]
    columns = np.column_stack(drift + [np.cos(angle), np.sin(angle)])
    fit, _, rank, _ = np.linalg.lstsq(columns * weight[:, None],
                                      np.interp(grid, time, values) * weight,
                                      rcond=None)
    if rank < columns.shape[1]:
        raise MeasureError("tones are not separable over the window")
    count, first = frequencies.size, DRIFT_ORDER + 1
    return fit[first:first + count] - 1j * fit[first + count:]


def loop_gain(returned, forward):
    """Loop gain at each tone of a series injection, -returned/forward."""
    returned = np.asarray(returned, dtype=complex)
    forward = np.asarray(forward, dtype=complex)
    if returned.shape != forward.shape or np.any(forward == 0):
        raise MeasureError("returned and forward phasors must match and be non-zero")
    return -returned / forward


def from_minus_180(degrees):
    return 180.0 - abs((degrees + 180.0) % 360.0 - 180.0)


def phase_margin(frequencies, gains):
    """Phase margin in degrees and its crossover from loop gains at ascending tones.

    Each crossing of |T| through 1, either way, is found by log
    interpolation between the tones around it, with the phase taken along
    the shorter arc, and the margin is the smallest distance of the phase
    from -180 degrees at any of them. A loop measured with another loop
    closed can cross more than once. Where |T| is under 1 at the lowest
    tone, a crossing below the tones cannot be ruled out, so the phase
    there counts too, with a crossover extrapolated at -20 dB per decade; it
    is a lower bound where the lag grows with frequency. Returns the margin,
    its crossover and whether that is the lowest tone's.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size < 2 or gains.shape != frequencies.shape:
        raise MeasureError("at least two tones, each with one gain, are needed")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("tone frequencies must ascend")
    if not np.all(np.isfinite(gains)) or np.any(gains == 0):
        raise MeasureError("loop gains must be finite and non-zero")

    magnitude = np.abs(gains)
    phase = np.degrees(np.unwrap(np.angle(gains)))
    found = []
    if magnitude[0] < 1:
        found.append((from_minus_180(phase[0]), frequencies[0] * magnitude[0], True))
    for k in np.flatnonzero((magnitude[:-1] >= 1) != (magnitude[1:] >= 1)):
        share = np.log(magnitude[k]) / np.log(magnitude[k] / magnitude[k + 1])
        crossover = np.exp(np.log(frequencies[k])
                           + share * np.log(frequencies[k + 1] / frequencies[k]))
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        found.append((from_minus_180(angle), crossover, False))
    if not found:
        raise MeasureError(
            f"loop gain is {magnitude[-1]:.3g} at the highest tone, "
            f"{frequencies[-1]:.4e} Hz, and never falls through 1")
    margin, crossover, lowest = min(found, key=lambda item: item[0])
    return float(margin), float(crossover), lowest
