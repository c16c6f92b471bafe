# ---------------------------------------------------------------------------
# test_measure.py : measurements on synthetic LO waveforms
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from gabrix.measure import (
    MeasureError, crossings, duty_cycles, duty_ripple_pct, frequency, lo_figures,
    loop_gain, overlap_s, gate_duty, phase_error_deg, phase_lag_deg, phase_margin,
    release_time, startup_figures, tone_phasors, transition_s)
from gabrix.waveform import Waveforms

VDD     = 1.2
LEVEL   = VDD / 2
PERIOD  = 1 / 900e6
QUARTER = PERIOD / 4
EDGE    = 10e-12
GAP     = 10e-12
STEP    = 1e-12
PHASES  = ("lo_i", "lo_q", "lo_ib", "lo_qb")


# ---------------------------------------------------------------------------
# Synthetic waveforms
# ---------------------------------------------------------------------------

def grid(stop):
    return np.arange(0.0, stop, STEP)


def wave(time, rises, falls, high=False):
    """Trapezoid with EDGE ramps that cross LEVEL exactly at rises and falls."""
    events = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    level = VDD if high else 0.0
    points, values = [time[0]], [level]
    for t, up in events:
        points += [t - EDGE / 2, t + EDGE / 2]
        values += [0.0, VDD] if up else [VDD, 0.0]
    points.append(time[-1])
    values.append(values[-1])
    return np.interp(time, points, values)


def lo_waves(starts, gaps=None, skews=None, swapped=(), reset=False, tap=False):
    """Four phases, one cycle from each start to the next, I first.

    Q and IB trade places in the cycles listed in swapped. With reset, I is
    high before the first start and does not rise there.
    """
    gaps = {name: gaps.get(name, GAP) if gaps else GAP for name in PHASES}
    skews = skews or {}
    rises = {name: [] for name in PHASES}
    falls = {name: [] for name in PHASES}

    for k, (begin, end) in enumerate(zip(starts[:-1], starts[1:])):
        quarter = (end - begin) / 4
        order = list(PHASES)
        if k in swapped:
            order[1], order[2] = order[2], order[1]
        for slot, name in enumerate(order):
            rise = begin + slot * quarter + skews.get(name, 0.0)
            rises[name].append(rise)
            falls[name].append(rise + quarter - gaps[name])

    rises["lo_i"].append(starts[-1])
    falls["lo_i"].append(starts[-1] + quarter - gaps["lo_i"])
    if reset:
        rises["lo_i"].pop(0)

    time = grid(starts[-1] + PERIOD)
    vectors = {f"v({name})": wave(time, rises[name], falls[name], high=reset and name == "lo_i")
               for name in PHASES}
    if tap:
        tap_rises = np.arange(starts[0], starts[-1], PERIOD)
        vectors["v(tap_i)"] = wave(time, tap_rises, tap_rises + PERIOD / 2)
    return Waveforms(time, vectors)


def steady(cycles=25, first=0.1e-9):
    return first + PERIOD * np.arange(cycles + 1)


def duty(gap):
    return 100 * (0.25 - gap / PERIOD)


# ---------------------------------------------------------------------------
# Single signals
# ---------------------------------------------------------------------------

def test_crossings_rise_and_fall():
    time = grid(1e-9)
    values = wave(time, [0.3e-9], [0.6e-9])
    assert crossings(time, values, LEVEL, "rise") == pytest.approx([0.3e-9], abs=1e-16)
    assert crossings(time, values, LEVEL, "fall") == pytest.approx([0.6e-9], abs=1e-16)
    with pytest.raises(MeasureError):
        crossings(time, values, LEVEL, "both")


def test_frequency_and_duty():
    waves = lo_waves(steady())
    assert frequency(waves.time, waves["lo_i"], LEVEL) == pytest.approx(900e6, rel=1e-9)
    assert duty_cycles(waves.time, waves["lo_q"], LEVEL) == pytest.approx(
        np.full(24, duty(GAP) / 100), abs=1e-9)


def test_frequency_after_start():
    starts = np.concatenate((0.1e-9 + 2 * PERIOD * np.arange(5), 8.5 * PERIOD + steady(10)))
    waves = lo_waves(starts)
    assert frequency(waves.time, waves["lo_i"], LEVEL, start=8.5 * PERIOD) == pytest.approx(
        900e6, rel=1e-9)


# ---------------------------------------------------------------------------
# Phase
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("skew_deg", [1.0, -1.0, 0.0])
def test_phase_error(skew_deg):
    waves = lo_waves(steady(), skews={"lo_q": skew_deg / 360 * PERIOD})
    lag = phase_lag_deg(waves.time, waves["lo_i"], waves["lo_q"], LEVEL)
    error = phase_error_deg(waves.time, waves["lo_i"], waves["lo_q"], LEVEL)
    assert lag == pytest.approx(90 + skew_deg, abs=1e-6)
    assert error == pytest.approx(abs(skew_deg), abs=1e-6)


def test_q_leading_and_swapped_iq():
    waves = lo_waves(steady())
    time, lo_i, lo_q, lo_qb = waves.time, waves["lo_i"], waves["lo_q"], waves["lo_qb"]
    assert phase_lag_deg(time, lo_i, lo_qb, LEVEL) == pytest.approx(270, abs=1e-6)
    assert phase_error_deg(time, lo_i, lo_qb, LEVEL) == pytest.approx(180, abs=1e-6)
    assert phase_error_deg(time, lo_q, lo_i, LEVEL) == pytest.approx(180, abs=1e-6)


def test_phase_lag_averages_across_zero():
    offset = 5 / 360 * PERIOD
    starts = steady(12)
    rises = [t + sign * offset for t in starts[1:-1:2] for sign in (-1, 1)]
    time = grid(starts[-1] + PERIOD)
    reference = wave(time, starts, starts + QUARTER)
    signal = wave(time, rises, [t + 12e-12 for t in rises])
    lag = phase_lag_deg(time, reference, signal, LEVEL, start=starts[0])
    assert min(lag, 360 - lag) < 1e-6


# ---------------------------------------------------------------------------
# Overlap
# ---------------------------------------------------------------------------

def test_overlap_of_adjacent_phases():
    waves = lo_waves(steady(), gaps={"lo_i": -3e-12})
    time = waves.time
    assert overlap_s(time, waves["lo_i"], waves["lo_q"], LEVEL) == pytest.approx(3e-12, abs=1e-16)
    assert overlap_s(time, waves["lo_q"], waves["lo_i"], LEVEL) == pytest.approx(3e-12, abs=1e-16)
    assert overlap_s(time, waves["lo_q"], waves["lo_ib"], LEVEL) == 0.0


@pytest.mark.parametrize("lengths", [(3e-12, 7e-12), (7e-12, 3e-12)])
def test_overlap_takes_longest(lengths):
    time = grid(1e-9)
    first = wave(time, [0.1e-9, 0.5e-9], [0.3e-9, 0.7e-9])
    second = wave(time, [0.3e-9 - lengths[0], 0.7e-9 - lengths[1]], [0.4e-9, 0.8e-9])
    assert overlap_s(time, first, second, LEVEL) == pytest.approx(7e-12, abs=1e-16)


# ---------------------------------------------------------------------------
# LO figures
# ---------------------------------------------------------------------------

def test_lo_figures_clean():
    figures = lo_figures(lo_waves(steady(), tap=True), VDD, start=0.0)
    assert figures["good_cycles"] == 25
    assert figures["wrong_cycles"] == 0
    assert figures["freq_hz"] == pytest.approx(900e6, rel=1e-9)
    assert figures["duty_min_pct"] == pytest.approx(duty(GAP), abs=1e-6)
    assert figures["duty_max_pct"] == pytest.approx(duty(GAP), abs=1e-6)
    assert figures["overlap_ps"] == 0.0
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=1e-6)
    assert figures["tap_freq_hz"] == pytest.approx(900e6, rel=1e-9)
    assert figures["tap_duty_pct"] == pytest.approx(50.0, abs=1e-6)


def test_lo_figures_without_tap():
    assert "tap_freq_hz" not in lo_figures(lo_waves(steady()), VDD, start=0.0)


@pytest.mark.parametrize("gaps", [{"lo_q": 5e-12, "lo_ib": 20e-12},
                                  {"lo_q": 20e-12, "lo_ib": 5e-12}])
def test_lo_duty_worst_both_ways(gaps):
    figures = lo_figures(lo_waves(steady(), gaps=gaps), VDD, start=0.0)
    assert figures["duty_min_pct"] == pytest.approx(duty(20e-12), abs=1e-6)
    assert figures["duty_max_pct"] == pytest.approx(duty(5e-12), abs=1e-6)


@pytest.mark.parametrize("gaps, worst", [
    ({"lo_i": -3e-12, "lo_ib": -6e-12}, 6.0),
    ({"lo_i": -6e-12, "lo_ib": -3e-12}, 6.0),
    ({"lo_q": -2e-12, "lo_qb": -7e-12}, 7.0),
])
def test_lo_overlap_worst_pair(gaps, worst):
    figures = lo_figures(lo_waves(steady(), gaps=gaps), VDD, start=0.0)
    assert figures["overlap_ps"] == pytest.approx(worst, abs=1e-4)
    assert figures["good_cycles"] == 25


def test_swapped_pair_is_wrong():
    figures = lo_figures(lo_waves(steady(), swapped={3}), VDD, start=0.0)
    assert figures["good_cycles"] == 24
    assert figures["wrong_cycles"] == 1


def test_two_hot_register_is_wrong():
    waves = lo_waves(steady(), gaps={name: GAP - QUARTER for name in PHASES})
    figures = lo_figures(waves, VDD, start=0.0)
    assert figures["good_cycles"] == 0
    assert figures["wrong_cycles"] == 25


# ---------------------------------------------------------------------------
# Stopped waveforms
# ---------------------------------------------------------------------------

def test_stopped_signal_raises():
    time = grid(20e-9)
    running = lo_waves(steady(15))["lo_i"][:time.size]
    for flat in (np.zeros_like(time), np.full_like(time, VDD)):
        for measure in (frequency, duty_cycles):
            with pytest.raises(MeasureError):
                measure(time, flat, LEVEL)
        with pytest.raises(MeasureError):
            phase_lag_deg(time, running, flat, LEVEL)
        with pytest.raises(MeasureError):
            overlap_s(time, running, flat, LEVEL)


def test_stopped_lo_raises():
    time = grid(20e-9)
    stopped = Waveforms(time, {f"v({name})": np.zeros_like(time) for name in PHASES})
    with pytest.raises(MeasureError):
        lo_figures(stopped, VDD, start=0.0)
    with pytest.raises(MeasureError):
        startup_figures(stopped, VDD, release=2e-9)


def test_stopped_q_raises():
    waves = lo_waves(steady())
    vectors = {name: waves[name] for name in PHASES}
    vectors["lo_q"] = np.zeros_like(waves.time)
    with pytest.raises(MeasureError, match="lo_q"):
        lo_figures(Waveforms(waves.time, vectors), VDD, start=0.0)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

RELEASE = 2e-9


def test_startup_time():
    periods = PERIOD * np.array([1.5, 1.3, 1.1, 1.03, 1.008] + [1.0] * 12)
    starts = RELEASE + np.concatenate(([0.0], np.cumsum(periods)))
    figures = startup_figures(lo_waves(starts, reset=True), VDD, RELEASE)
    assert figures["startup_ns"] == pytest.approx(1e9 * PERIOD * 4.93, abs=1e-6)
    assert figures["wrong_sequences"] == 0


def test_startup_after_swapped_pair():
    starts = RELEASE + PERIOD * np.arange(18)
    figures = startup_figures(lo_waves(starts, swapped={3}, reset=True), VDD, RELEASE)
    assert figures["startup_ns"] == pytest.approx(1e9 * PERIOD * 4, abs=1e-6)
    assert figures["wrong_sequences"] == 3


def test_startup_never_good_raises():
    starts = RELEASE + PERIOD * np.arange(18)
    with pytest.raises(MeasureError, match="never"):
        startup_figures(lo_waves(starts, swapped={16}, reset=True), VDD, RELEASE)
    two_hot = lo_waves(starts, gaps={name: GAP - QUARTER for name in PHASES}, reset=True)
    with pytest.raises(MeasureError, match="never"):
        startup_figures(two_hot, VDD, RELEASE)


# ---------------------------------------------------------------------------
# Edge times
# ---------------------------------------------------------------------------

def ramps(rise, fall, cycles=4):
    """Trapezoids with full-swing ramps of the given lengths, one per period."""
    points, values = [0.0], [0.0]
    for k in range(cycles):
        begin = 50e-12 + k * PERIOD
        points += [begin, begin + rise, begin + PERIOD / 4, begin + PERIOD / 4 + fall]
        values += [0.0, VDD, VDD, 0.0]
    time = grid(cycles * PERIOD + 100e-12)
    return time, np.interp(time, points + [time[-1]], values + [0.0])


@pytest.mark.parametrize("rise, fall", [(50e-12, 20e-12), (20e-12, 50e-12)])
def test_transition_both_edges(rise, fall):
    time, values = ramps(rise, fall)
    assert transition_s(time, values, VDD, 0.0, "rise") == pytest.approx(0.8 * rise, abs=0.2e-12)
    assert transition_s(time, values, VDD, 0.0, "fall") == pytest.approx(0.8 * fall, abs=0.2e-12)


def test_transition_skips_edge_cut_by_start():
    time, values = ramps(60e-12, 20e-12)
    start = 50e-12 + 30e-12
    assert transition_s(time, values, VDD, start, "rise") == pytest.approx(48e-12, abs=0.2e-12)


def test_transition_of_low_swing_raises():
    time, values = ramps(50e-12, 20e-12)
    with pytest.raises(MeasureError):
        transition_s(time, 0.8 * values, VDD, 0.0, "rise")


def test_lo_figures_report_worst_edges():
    starts = steady()
    figures = lo_figures(lo_waves(starts, tap=True), VDD, starts[1])
    assert figures["rise_s"] == pytest.approx(0.8 * EDGE, abs=0.2e-12)
    assert figures["fall_s"] == pytest.approx(0.8 * EDGE, abs=0.2e-12)


# ---------------------------------------------------------------------------
# Release and clock gate
# ---------------------------------------------------------------------------

CLOCK = PERIOD / 4


def clock_wave(time, duty, begin=0.2e-9):
    rises = np.arange(begin, time[-1] - CLOCK, CLOCK)
    return wave(time, rises, rises + duty * CLOCK)


def test_release_time_is_pd_fall():
    time = grid(3e-9)
    pd = wave(time, [], [1.5e-9], high=True)
    assert release_time(time, pd, VDD) == pytest.approx(1.5e-9, abs=0.1e-12)


def test_release_without_pd_fall_raises():
    time = grid(3e-9)
    with pytest.raises(MeasureError):
        release_time(time, np.full(time.size, VDD), VDD)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_gate_duty_after_enable(duty):
    time = grid(6e-9)
    clk = np.where(time < 3e-9, clock_wave(time, 0.5), clock_wave(time, duty))
    enable = wave(time, [3e-9], [])
    low, high = gate_duty(time, clk, enable, VDD)
    assert low == pytest.approx(100 * duty, abs=0.5)
    assert high == pytest.approx(100 * duty, abs=0.5)


def test_gate_duty_takes_both_extremes():
    time = grid(6e-9)
    rises = np.arange(0.2e-9, time[-1] - CLOCK, CLOCK)
    duties = np.full(rises.size, 0.5)
    duties[np.searchsorted(rises, 3e-9) + 1] = 0.6
    clk = wave(time, rises, rises + duties * CLOCK)
    enable = wave(time, [3e-9], [])
    low, high = gate_duty(time, clk, enable, VDD)
    assert low == pytest.approx(50, abs=0.5)
    assert high == pytest.approx(60, abs=0.5)


@pytest.mark.parametrize("late", [0.40, 0.60])
def test_gate_duty_over_every_period(late):
    time = grid(12e-9)
    rises = np.arange(0.2e-9, time[-1] - CLOCK, CLOCK)
    duties = np.full(rises.size, 0.5)
    duties[-3] = late
    duties[np.searchsorted(rises, 3e-9) + 1] = 1.0 - late
    clk = wave(time, rises, rises + duties * CLOCK)
    enable = wave(time, [3e-9], [])
    low, high = gate_duty(time, clk, enable, VDD, periods=None)
    assert (low, high) == pytest.approx((40, 60), abs=0.5)
    first_low, first_high = gate_duty(time, clk, enable, VDD)
    assert (first_low, first_high) == pytest.approx(
        (min(50, 100 * (1 - late)), max(50, 100 * (1 - late))), abs=0.5)


def test_gate_duty_without_enable_raises():
    time = grid(6e-9)
    with pytest.raises(MeasureError):
        gate_duty(time, clock_wave(time, 0.5), np.zeros(time.size), VDD)


# ---------------------------------------------------------------------------
# Clock duty ripple
# ---------------------------------------------------------------------------

def clock_duties(time, duties, begin=0.2e-9):
    rises = begin + CLOCK * np.arange(len(duties) + 1)
    falls = rises[:-1] + np.asarray(duties) * CLOCK
    return wave(time, rises, falls)


def test_duty_ripple_of_a_swinging_clock():
    time = grid(30 * CLOCK)
    duties = 0.5 + 0.04 * np.sin(2 * np.pi * np.arange(24) / 12)
    clk = clock_duties(time, duties)
    assert duty_ripple_pct(time, clk, LEVEL) == pytest.approx(
        100 * (duties.max() - duties.min()), abs=0.05)


@pytest.mark.parametrize("duties", [(0.47, 0.53), (0.53, 0.47)])
def test_duty_ripple_both_orders(duties):
    time = grid(30 * CLOCK)
    clk = clock_duties(time, [0.5] * 8 + list(duties) + [0.5] * 8)
    assert duty_ripple_pct(time, clk, LEVEL) == pytest.approx(6.0, abs=0.05)


def test_duty_ripple_after_start():
    time = grid(30 * CLOCK)
    clk = clock_duties(time, [0.3] * 4 + [0.49, 0.51] * 8)
    assert duty_ripple_pct(time, clk, LEVEL, start=4 * CLOCK) == pytest.approx(2.0, abs=0.05)


def test_duty_ripple_of_bad_clock_raises():
    time = grid(30 * CLOCK)
    clk = clock_duties(time, [0.5] * 20)
    with pytest.raises(MeasureError):
        duty_ripple_pct(time, np.zeros_like(time), LEVEL)
    garbled = clk.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        duty_ripple_pct(time, garbled, LEVEL)
    with pytest.raises(MeasureError):
        duty_ripple_pct(time, clk[:-5], LEVEL)
    with pytest.raises(MeasureError):
        duty_ripple_pct(time, clk, LEVEL, start=19.5 * CLOCK)


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

TONES = np.array([10e6, 15e6, 25e6, 35e6, 50e6, 70e6])
SPAN  = 200e-9


def toned(phasors, ripple=0.2, drift=4e-3):
    """Tones on an offset, a slow drift and a switching ripple at no tone multiple."""
    time = np.arange(0.0, 300e-9 + 1e-12, 5e-12)
    values = 0.6 + drift * (time / 300e-9) ** 2 + ripple * np.sin(2 * np.pi * 2.7083e9 * time)
    for phasor, tone in zip(phasors, TONES):
        values += np.real(phasor * np.exp(2j * np.pi * tone * (time - 100e-9)))
    return time, values


def test_tone_phasors_known_tones():
    phasors = 1e-3 * np.array([1.5, 2j, -0.5, 1 - 1j, 0.3j, -2])
    time, values = toned(phasors)
    found = tone_phasors(time, values, TONES, 100e-9, 100e-9 + SPAN, 10e-12)
    assert np.abs(found - phasors) == pytest.approx(np.zeros(TONES.size), abs=2e-6)


def test_tone_phasors_bad_input_raises():
    time, values = toned(np.full(TONES.size, 1e-3))
    garbled = values.copy()
    garbled[1000] = np.inf
    with pytest.raises(MeasureError):
        tone_phasors(time, garbled, TONES, 100e-9, 100e-9 + SPAN, 10e-12)
    with pytest.raises(MeasureError):
        tone_phasors(time, values[:-1], TONES, 100e-9, 100e-9 + SPAN, 10e-12)
    with pytest.raises(MeasureError):
        tone_phasors(time, values, TONES, 200e-9, 400e-9, 10e-12)
    with pytest.raises(MeasureError):
        tone_phasors(time, values, [], 100e-9, 100e-9 + SPAN, 10e-12)
    with pytest.raises(MeasureError, match="two periods"):
        tone_phasors(time, values, [5e6], 100e-9, 100e-9 + SPAN, 10e-12)


def test_loop_gain_of_series_injection():
    assert loop_gain([-2 + 1j], [1.0]) == pytest.approx([2 - 1j])
    with pytest.raises(MeasureError):
        loop_gain([1.0], [0.0])


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


def test_phase_margin_at_crossover():
    gains = [polar(4, -95), polar(2, -110), polar(0.5, -130)]
    margin, crossover, below = phase_margin([10e6, 20e6, 40e6], gains)
    assert margin == pytest.approx(60.0, abs=1e-9)
    assert crossover == pytest.approx(np.sqrt(20e6 * 40e6), rel=1e-9)
    assert not below


def test_phase_margin_past_minus_180_is_small():
    gains = [polar(4, -150), polar(2, -170), polar(0.5, -200)]
    margin, _, _ = phase_margin([10e6, 20e6, 40e6], gains)
    assert margin == pytest.approx(5.0, abs=1e-9)


def test_phase_margin_takes_worst_crossing():
    gains = [polar(0.5, 120), polar(2, -160), polar(2, -90), polar(0.5, -90)]
    margin, crossover, below = phase_margin([10e6, 20e6, 40e6, 80e6], gains)
    assert margin == pytest.approx(20.0, abs=1e-9)
    assert crossover == pytest.approx(np.sqrt(10e6 * 20e6), rel=1e-9)
    assert not below


def test_phase_margin_below_lowest_tone():
    gains = [polar(0.5, -100), polar(0.25, -120)]
    margin, crossover, below = phase_margin([10e6, 20e6], gains)
    assert margin == pytest.approx(80.0, abs=1e-9)
    assert crossover == pytest.approx(5e6, rel=1e-9)
    assert below


def test_phase_margin_undecided_raises():
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin([10e6, 20e6], [polar(4, -95), polar(2, -110)])
    with pytest.raises(MeasureError):
        phase_margin([20e6, 10e6], [polar(4, -95), polar(0.5, -110)])
    with pytest.raises(MeasureError):
        phase_margin([10e6, 20e6], [polar(4, -95), np.nan])
