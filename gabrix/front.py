# ---------------------------------------------------------------------------
# front.py : ring frequency of bias, ring and restorer against code
# ---------------------------------------------------------------------------
from pathlib import Path

from .ngspice import SimulationError

ROOT        = Path(__file__).resolve().parents[1]
CODES       = 32
LO_PER_RING = 4

# Ring periods are counted after a run-in. The bias moves by about
# 0.4% over the first 10 ns as the running ring loads it, which a step
# measurement can ignore and a trim search cannot.
RING_RELEASE_NS = 0.1
RUN_IN_NS       = 1.0
SETTLED_NS      = 10.0
RISES           = 8
WINDOW_NS       = 6.5


def trim_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} out of 0..{CODES - 1}")
    return " ".join(f"bit{bit}={(code >> bit) & 1}" for bit in range(5))


def stimulus(code, release_ns=None):
    """Supplies, reference, power-down and trim word for a bench.

    With no release time, pd is low from the start.
    """
    if release_ns is None:
        power_down = "Vpd    pd_source 0  dc 0\nXpd    pd pd_source vbench 0  sg13g2_buf_1"
    else:
        power_down = f"Xpd    pd vbench 0  gabrix_pd_control release_ns={release_ns}"
    return f"""
.include {ROOT}/benches/fixture.spice
Vdd    vdd    0  {{vdd}}
Vbench vbench 0  {{vdd}}
Xref   iref 0  gabrix_reference
{power_down}
Xtrim  trim0 trim1 trim2 trim3 trim4 vbench 0  gabrix_trim_word {trim_bits(code)}
"""


def front_end_deck(code, vdd, run_in_ns=RUN_IN_NS):
    """Bias, ring and restorer, with the core's clock inputs as a load.

    The bias and restorer start settled at their operating point, and only
    the ring is released from power-down, so each code takes a few periods.
    The period is taken on a ring node, because the restorer needs some
    nanoseconds to reach full swing and adds no delay that varies by cycle.
    """
    return stimulus(code) + f"""
Xpd_ring  pd_ring vbench 0  gabrix_pd_control release_ns={RING_RELEASE_NS}
Xbias     iref pd trim0 trim1 trim2 trim3 trim4 bias_p bias_n vdd 0  gabrix_bias
Xring     bias_p bias_n pd_ring ring_tap vdd 0  gabrix_ring
Xrestorer ring_tap pd clk clkb vdd 0  gabrix_restorer
Cclk      clk  0  10f  ; estimated core clock input
Cclkb     clkb 0  10f  ; estimated core clock input

.tran 2p {run_in_ns + WINDOW_NS}n 0 10p
.control
save v(xring.n1)
run
meas tran first when v(xring.n1)={vdd / 2} rise=1 td={run_in_ns}n
meas tran last  when v(xring.n1)={vdd / 2} rise={RISES + 1} td={run_in_ns}n
let ring_period = (last - first)/{RISES}
print ring_period
.endc
"""


def ring_frequency(simulator, code, run_in_ns=RUN_IN_NS):
    """Ring frequency in Hz at one trim code, run_in_ns after the ring starts."""
    deck = front_end_deck(code, simulator.vdd, run_in_ns)
    found = simulator.run(f"front_code{code:02d}", deck,
                          expect=["ring_period"])
    period = found["ring_period"]
    if period <= 0:
        raise SimulationError(f"code {code}: ring period {period} s")
    return 1.0 / period


def search_code(simulator, target_hz, run_in_ns=SETTLED_NS):
    """Binary search of the code whose ring frequency is nearest the target.

    Frequency rises with code, so five halvings bracket the target and the
    two codes either side are compared.
    """
    measured = {}

    def frequency(code):
        if code not in measured:
            measured[code] = ring_frequency(simulator, code, run_in_ns)
        return measured[code]

    low, high = 0, CODES - 1
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) < target_hz:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: abs(frequency(code) - target_hz))
    return best, measured
