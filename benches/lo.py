#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lo.py : trimmed whole-generator LO figures
# ---------------------------------------------------------------------------
import sys

from gabrix import front, measure, waveform
from gabrix.ngspice import SimulationError, Simulator

LO_TARGET_HZ = 900e6
RELEASE_NS   = 2.0
SETTLE_NS    = 45.0
CYCLES       = 25


def whole_circuit(code, stop_ns):
    return front.stimulus(code, RELEASE_NS) + f"""
.include {front.ROOT}/spice/gabrix.spice
Xdut   iref pd trim0 trim1 trim2 trim3 trim4 lo_i lo_q lo_ib lo_qb tap_i tap_q vdd 0  gabrix
Xloads lo_i lo_q lo_ib lo_qb tap_i tap_q pd vbench 0  gabrix_loads

.tran 2p {stop_ns}n 0 5p
.control
save v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lo.dat v(lo_i) v(lo_q) v(lo_ib) v(lo_qb) v(tap_i)
.endc
"""


def main():
    simulator = Simulator()
    vdd = simulator.vdd

    # trim search
    code, measured = front.search_code(simulator, front.LO_PER_RING * LO_TARGET_HZ)
    print(f"trim_code = {code}")
    print(f"search_runs = {len(measured)}")

    # whole circuit at the chosen code, long enough for the cycles at the
    # frequency the search found
    lo_period_ns = 1e9 * front.LO_PER_RING / measured[code]
    stop_ns = RELEASE_NS + SETTLE_NS + (CYCLES + 2) * lo_period_ns
    simulator.run("lo_whole", whole_circuit(code, stop_ns))
    waves = waveform.read(simulator.workdir / "lo.dat")
    start = (stop_ns - (CYCLES + 1) * lo_period_ns) * 1e-9
    figures = measure.lo_figures(waves, vdd, start)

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


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, waveform.WaveformError, measure.MeasureError) as error:
        print(f"lo: {error}", file=sys.stderr)
        sys.exit(1)
