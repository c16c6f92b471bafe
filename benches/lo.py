#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lo.py : trimmed whole-generator LO figures
# ---------------------------------------------------------------------------
import sys

from gabrix import front, measure, waveform
from gabrix.ngspice import SimulationError, Simulator

LO_TARGET_HZ = 900e6
RELEASE_NS   = 20.0
SETTLE_NS    = 45.0
CYCLES       = 25


def whole_circuit(code, stop_ns):
    return front.stimulus(code, RELEASE_NS) + f"""
.include {front.ROOT}/spice/gabrix.spice
Xdut   iref pd trim0 trim1 trim2 trim3 trim4 lo_i lo_q lo_ib lo_qb tap_i tap_q vdd 0  gabrix
Xloads lo_i lo_q lo_ib lo_qb tap_i tap_q pd vbench 0  gabrix_loads

.tran 2p {stop_ns}n 0 5p uic
.control
save v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i) v(xdut.clk)
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata lo.dat v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i) v(xdut.clk)
.endc
"""


def whole_run(simulator, code, ring_hz):
    """Whole generator at one code, and its figures after settling."""
    lo_period_ns = 1e9 * front.LO_PER_RING / ring_hz
    stop_ns = RELEASE_NS + SETTLE_NS + (CYCLES + 2) * lo_period_ns
    simulator.run(f"lo_whole_code{code:02d}", whole_circuit(code, stop_ns))
    waves = waveform.read(simulator.workdir / "lo.dat")
    start = (stop_ns - (CYCLES + 1) * lo_period_ns) * 1e-9
    figures = measure.lo_figures(waves, simulator.vdd, start)

    # a limit cycle of the restorer's duty loop swings the clk duty
    figures["clk_duty_ripple_pct"] = measure.named(
        "xdut.clk", measure.duty_ripple_pct, waves.time, waves["xdut.clk"],
        simulator.vdd / 2, start)
    return figures


def main():
    simulator = Simulator()
    target_hz = front.LO_PER_RING * LO_TARGET_HZ

    # trim search on bias, ring and restorer
    code, measured = front.search_code(simulator, target_hz)
    figures = whole_run(simulator, code, measured[code])

    # The running core pulls the ring a few tenths of a percent off the
    # search decks, which matters at the fast corners where a step is
    # larger than that. The offset seen at the searched code is applied to
    # its neighbours, and the whole generator is run again only if one of
    # them then lands nearer the target.
    offset = front.LO_PER_RING * figures["freq_hz"] / measured[code]
    neighbours = [c for c in (code - 1, code + 1) if 0 <= c < front.CODES]
    for neighbour in neighbours:
        if neighbour not in measured:
            measured[neighbour] = front.ring_frequency(
                simulator, neighbour, front.SETTLED_NS)
    best = min([code] + neighbours,
               key=lambda c: abs(offset * measured[c] - target_hz))
    whole_runs = 1
    if best != code:
        code = best
        figures = whole_run(simulator, code, offset * measured[code])
        whole_runs += 1

    print(f"trim_code = {code}")
    print(f"search_runs = {len(measured)}")
    print(f"whole_runs = {whole_runs}")
    print(f"whole_offset_pct = {100 * (offset - 1):.4f}")
    print(f"good_cycles = {figures['good_cycles']}")
    print(f"wrong_cycles = {figures['wrong_cycles']}")
    print(f"lo_freq_mhz = {figures['freq_hz'] / 1e6:.4f}")
    print(f"trim_error_pct = {abs(figures['freq_hz'] / LO_TARGET_HZ - 1) * 100:.4f}")
    print(f"duty_min_pct = {figures['duty_min_pct']:.4f}")
    print(f"duty_max_pct = {figures['duty_max_pct']:.4f}")
    print(f"overlap_ps = {figures['overlap_ps']:.4f}")
    print(f"phase_error_deg = {figures['phase_error_deg']:.4f}")
    print(f"rise_ps = {1e12 * figures['rise_s']:.3f}")
    print(f"fall_ps = {1e12 * figures['fall_s']:.3f}")
    print(f"tap_duty_pct = {figures['tap_duty_pct']:.4f}")
    print(f"tap_freq_error_pct = "
          f"{abs(figures['tap_freq_hz'] / figures['freq_hz'] - 1) * 100:.4f}")
    print(f"clk_duty_ripple_pct = {figures['clk_duty_ripple_pct']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, waveform.WaveformError, measure.MeasureError) as error:
        print(f"lo: {error}", file=sys.stderr)
        sys.exit(1)
