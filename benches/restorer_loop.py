#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# restorer_loop.py : restorer loop gains with the ring's own input
# ---------------------------------------------------------------------------
import re
import sys

import numpy as np

from gabrix import front, measure, waveform
from gabrix.ngspice import SimulationError, Simulator

LO_TARGET_HZ = 900e6
RELEASE_NS   = 1.0
START_NS     = 100.0
STOP_NS      = 300.0
GRID_PS      = 10.0

# Both loops act on averages of the switching waveform, so a plain .ac sees
# neither, and with no clock the duty integrator sits at a rail. Each loop
# is opened by a series voltage source where a low impedance drives a high
# one, which keeps it closed for DC at its own running operating point:
# the stage output x into the feedback resistor, and the integrator output
# dl (on its 300 fF capacitor) into the transconductor's gate. That
# capacitor is only about 20 times the gate, so far above the duty
# crossover the duty gain reads a floor near 0.02.
BREAKS = (("XRF", "x", "x_fb"), ("XGM", "dl", "dl_fw"))

# The two loops take disjoint tones, so one run serves both. Each loop's
# gain is read at its own tones with the other loop closed. The self-bias
# tones are small because with the ring's slow edges at ss_cold each 3 mV
# tone on x moved the clk duty by 1.0 to 1.6%, and the tones mixed.
# The lowest duty tone leaves two periods in the window, so that the duty
# loop still settling at the fast corners can be told from it.
SELF_BIAS_MHZ  = (20, 40, 60, 90, 130, 180, 250, 350, 500, 700, 1000, 1400)
DUTY_MHZ       = (10, 15, 25, 35, 50, 70, 100, 140, 200, 280, 400)
SELF_BIAS_MV   = 0.5
DUTY_MV        = 0.5

# The switching ripple is taken off both sides of each injection by equal
# bench low-passes, 0.2 ns for the self-bias tones and 1 ns for the duty
# tones, which cancel in the ratio.
FILTERS = (("sbr", "x", "0", "0.2p"), ("sbf", "x_fb", "0", "0.2p"),
           ("dlr", "dl", "d1", "1p"), ("dlf", "dl_fw", "d1", "1p"))


# ---------------------------------------------------------------------------
# Restorer with its loops brought out
# ---------------------------------------------------------------------------

def subcircuit_lines(netlist, name):
    """Lines of one .subckt of a netlist, continuations joined, comments dropped."""
    lines = []
    for raw in netlist.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())

    begin = [k for k, line in enumerate(lines)
             if re.match(rf"\.subckt\s+{name}\s", line, re.IGNORECASE)]
    if len(begin) != 1:
        raise SimulationError(f"the cell netlist defines {name} {len(begin)} times")
    end = next((k for k in range(begin[0], len(lines))
                if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise SimulationError(f"{name} has no .ends in the cell netlist")
    return lines[begin[0]:end + 1]


def opened_restorer(netlist):
    """gabrix_restorer as the cell netlist holds it, with both loops cut open.

    The cut nodes and d1, the integrator's reference, become ports, so the
    series sources and read-outs sit outside the cell.
    """
    lines = subcircuit_lines(netlist, "gabrix_restorer")
    header = lines[0].split()
    body = lines[1:-1]

    for element, node, cut in BREAKS:
        found = [k for k, line in enumerate(body) if line.split()[0].upper() == element]
        if len(found) != 1:
            raise SimulationError(f"gabrix_restorer holds {len(found)} elements {element}")
        fields = body[found[0]].split()
        nodes = [k for k, field in enumerate(fields[1:], start=1)
                 if "=" not in field and field.lower() == node]
        if len(nodes) != 1:
            raise SimulationError(f"{element} in gabrix_restorer reaches {node} "
                                  f"{len(nodes)} times, not once")
        fields[nodes[0]] = cut
        body[found[0]] = " ".join(fields)

    ports = header[2:] + ["x", "x_fb", "dl", "dl_fw", "d1"]
    return "\n".join([f".subckt gabrix_restorer_open {' '.join(ports)}"] + body + [".ends"])


# ---------------------------------------------------------------------------
# Loop deck
# ---------------------------------------------------------------------------

def injection(prefix, begin, end, tones_mhz, amplitude_mv):
    """Series sources from begin to end, one tone each."""
    nodes = [begin] + [f"{prefix}{k}" for k in range(1, len(tones_mhz))] + [end]
    return "\n".join(
        f"V{prefix}{k + 1:<4d} {nodes[k]:<6s} {nodes[k + 1]:<6s} "
        f"SIN(0 {amplitude_mv}m {tone}meg)"
        for k, tone in enumerate(tones_mhz))


def loop_deck(code, netlist):
    """Bias, ring and restorer at one code, the restorer's loops opened.

    The bias starts at its operating point, and the ring and restorer are
    released together from power-down, so the duty loop starts from its
    held mid-point as in the generator.
    """
    filters = "\n".join(
        f"E{name}   m_{name}   0  {plus} {minus} 1\n"
        f"R{name}   m_{name}   m_{name}_f  1k\n"
        f"C{name}   m_{name}_f 0  {capacitance}"
        for name, plus, minus, capacitance in FILTERS)
    saved = " ".join(f"v(m_{name}_f)" for name, *_ in FILTERS) + " v(clk)"
    return front.stimulus(code) + f"""
{opened_restorer(netlist)}

Xpd_run   pd_run vbench 0  gabrix_pd_control release_ns={RELEASE_NS}
Xbias     iref pd trim0 trim1 trim2 trim3 trim4 bias_p bias_n vdd 0  gabrix_bias
Xring     bias_p bias_n pd_run ring_tap vdd 0  gabrix_ring
Xrestorer ring_tap pd_run clk clkb vdd 0  x x_fb dl dl_fw d1  gabrix_restorer_open
Cclk      clk  0  10f  ; estimated core clock input
Cclkb     clkb 0  10f  ; estimated core clock input

* self-bias loop, from the stage output towards the feedback resistor
{injection("sb", "x", "x_fb", SELF_BIAS_MHZ, SELF_BIAS_MV)}

* duty loop, from the integrator output towards the transconductor
{injection("dl", "dl", "dl_fw", DUTY_MHZ, DUTY_MV)}

* read-out filters
{filters}

.tran 2p {STOP_NS}n {START_NS - 1}n 10p
.control
save {saved}
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata loop.dat {saved}
.endc
"""


# ---------------------------------------------------------------------------
# Gains and margins
# ---------------------------------------------------------------------------

def margins(waves):
    """Loop gain of each loop at its tones, and its margin."""
    start, stop = 1e-9 * START_NS, min(1e-9 * STOP_NS, waves.time[-1])
    tones = 1e6 * np.array(SELF_BIAS_MHZ + DUTY_MHZ, dtype=float)
    count = len(SELF_BIAS_MHZ)

    def phasors(name):
        return measure.named(name, measure.tone_phasors, waves.time, waves[name],
                             tones, start, stop, 1e-12 * GRID_PS)

    results = {}
    for loop, tone_slice, returned, forward in (
            ("selfbias", slice(0, count), "m_sbr_f", "m_sbf_f"),
            ("duty", slice(count, None), "m_dlr_f", "m_dlf_f")):
        gains = measure.loop_gain(phasors(returned)[tone_slice], phasors(forward)[tone_slice])
        margin, crossover, below = measure.named(
            f"{loop} loop", measure.phase_margin, tones[tone_slice], gains)
        results[loop] = {"tones": tones[tone_slice], "gains": gains, "margin": margin,
                         "crossover": crossover, "below": below}
    return results


def main():
    simulator = Simulator()

    # trim search on bias, ring and restorer, as the lo bench makes it
    code, measured = front.search_code(simulator, front.LO_PER_RING * LO_TARGET_HZ)

    simulator.run(f"restorer_loop_code{code:02d}",
                  loop_deck(code, simulator.netlist.read_text()))
    waves = waveform.read(simulator.workdir / "loop.dat")
    results = margins(waves)

    level = simulator.vdd / 2
    start = 1e-9 * START_NS
    clk_duty = measure.named("clk", measure.duty_cycles, waves.time, waves["clk"], level, start)

    # gain and phase at every tone, for the notes
    table = ["loop       tone_mhz  gain      phase_deg"]
    for loop in ("selfbias", "duty"):
        for tone, gain in zip(results[loop]["tones"], results[loop]["gains"]):
            table.append(f"{loop:<10s} {tone / 1e6:<9.0f} {abs(gain):<9.4f} "
                         f"{np.degrees(np.angle(gain)):.2f}")
    (simulator.workdir / "loop_gain.txt").write_text("\n".join(table) + "\n")

    print(f"trim_code = {code}")
    print(f"search_runs = {len(measured)}")
    print(f"ring_ghz = {measured[code] / 1e9:.5f}")
    print(f"clk_duty_pct = {100 * np.mean(clk_duty):.4f}")
    for loop in ("selfbias", "duty"):
        result = results[loop]
        print(f"pm_{loop}_deg = {result['margin']:.3f}")
        print(f"ugf_{loop}_mhz = {result['crossover'] / 1e6:.4f}")
        print(f"pm_{loop}_from_lowest_tone = {int(result['below'])}")
        print(f"gain_{loop}_{result['tones'][0] / 1e6:.0f}mhz_db = "
              f"{20 * np.log10(abs(result['gains'][0])):.4f}")
    margin = min(results["selfbias"]["margin"], results["duty"]["margin"])
    print(f"phase_margin_deg = {margin:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, waveform.WaveformError, measure.MeasureError) as error:
        print(f"restorer_loop: {error}", file=sys.stderr)
        sys.exit(1)
