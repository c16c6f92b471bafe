# ---------------------------------------------------------------------------
# front.py : ring frequency of bias, ring and restorer against code
# ---------------------------------------------------------------------------
import re
from pathlib import Path

from .ngspice import SimulationError

ROOT        = Path(__file__).resolve().parents[1]
TRIM_LAW    = ROOT / "benches" / "trim_law.param"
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

# The whole generator runs 0.2 to 0.5% faster than these decks (lo, five
# corners), so a search for the code that it lands nearest the target aims
# this much lower.
WHOLE_OFFSET    = 0.0045

# Where ngspice finds no operating point for the enabled restorer, its
# supply starts at this fraction of vdd, where its gain is low and the
# point converges, and ramps up until the ring's release. A ramp from zero
# left the stage input below its trip point for the first nanoseconds,
# which loaded the tap differently and moved the 1 ns figure by 0.16% at
# tt and the top code.
RESTORER_START  = 0.5


PARAM = re.compile(r"^\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def trim_law(path=TRIM_LAW):
    """The .param lines of the trim law file, as numbers by name.

    A value is a number, or an expression in braces over names defined on
    lines above it, as ngspice reads it.
    """
    values = {}
    for line in Path(path).read_text().splitlines():
        match = PARAM.match(line.strip())
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        if text.startswith("{") and text.endswith("}"):
            text = text[1:-1]
            if not re.fullmatch(r"[\w\s.+\-*/()]+", text):
                raise ValueError(f"{path}: {name} = {text} is not plain arithmetic")
            values[name] = float(eval(text, {"__builtins__": {}}, dict(values)))
        else:
            values[name] = float(text)
    for name in ("trim_base", "trim_lsb_ua"):
        if name not in values:
            raise ValueError(f"{path} does not set {name}")
    return values


def trim_current_ua(code, law=None):
    """Nominal output diode current at a trim code, (N + code) x I_lsb."""
    law = law or trim_law()
    return (law["trim_base"] + code) * law["trim_lsb_ua"]


def trim_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} out of 0..{CODES - 1}")
    return " ".join(f"bit{bit}={(code >> bit) & 1}" for bit in range(5))


def stimulus(code, release_ns=None):
    """Supplies, reference, power-down and trim word for a bench.

    With no release time, pd is low from the start. With one, the supplies
    ramp up from zero with pd high, as at power-up, and the deck must run
    its transient with uic, because the power-down operating point of the
    whole generator does not converge at tt and ss_cold. The reference pin
    then settles without its 1 pF, which joins it 1 ns before release.
    """
    if release_ns is None:
        supplies = "Vdd    vdd    0  {vdd}\nVbench vbench 0  {vdd}"
        reference = "Xref   iref 0  gabrix_reference"
        power_down = "Vpd    pd_source 0  dc 0\nXpd    pd pd_source vbench 0  sg13g2_buf_1"
    else:
        supplies = "Vdd    vdd    0  pwl(0 0 1n {vdd})\nVbench vbench 0  pwl(0 0 1n {vdd})"
        reference = f"Xref   iref 0  gabrix_reference_joined join_ns={release_ns - 1}"
        power_down = f"Xpd    pd vbench 0  gabrix_pd_control release_ns={release_ns}"
    return f"""
.include {ROOT}/benches/fixture.spice
{supplies}
{reference}
{power_down}
Xtrim  trim0 trim1 trim2 trim3 trim4 vbench 0  gabrix_trim_word {trim_bits(code)}
"""


def front_end_deck(code, vdd, run_in_ns=RUN_IN_NS, ramp=False):
    """Bias, ring and restorer, with the core's clock inputs as a load.

    The bias and restorer start settled at their operating point, and only
    the ring is released from power-down, so each code takes a few periods.
    The period is taken on a ring node, because the restorer needs some
    nanoseconds to reach full swing and adds no delay that varies by cycle.

    With ramp, the restorer's supply rises from RESTORER_START of vdd until
    the ring's release, and the bias and ring still start from their
    operating point. The restorer meets the ring only through its coupling
    capacitor, so the operating point of the other two does not depend on it.
    """
    if ramp:
        restorer_supply = "vdd_restorer"
        ramp_source = (f"Vrestorer vdd_restorer 0  "
                       f"pwl(0 {{{RESTORER_START}*vdd}} {RING_RELEASE_NS}n {{vdd}})")
    else:
        restorer_supply = "vdd"
        ramp_source = ""

    # After a failed operating point ngspice goes on by default to a
    # transient of 10 us at the free ring's picosecond steps. optran with a
    # zero step turns that off and keeps the default counts of gmin and
    # source stepping, so a failure ends there.
    return stimulus(code) + f"""
Xpd_ring  pd_ring vbench 0  gabrix_pd_control release_ns={RING_RELEASE_NS}
{ramp_source}
Xbias     iref pd trim0 trim1 trim2 trim3 trim4 bias_p bias_n vdd 0  gabrix_bias
Xring     bias_p bias_n pd_ring ring_tap vdd 0  gabrix_ring
Xrestorer ring_tap pd clk clkb {restorer_supply} 0  gabrix_restorer
Cclk      clk  0  10f  ; estimated core clock input
Cclkb     clkb 0  10f  ; estimated core clock input

.tran 2p {run_in_ns + WINDOW_NS}n 0 10p
.control
optran 1 1 1 0 10u 0
save v(xring.n1)
run
meas tran first when v(xring.n1)={vdd / 2} rise=1 td={run_in_ns}n
meas tran last  when v(xring.n1)={vdd / 2} rise={RISES + 1} td={run_in_ns}n
let ring_period = (last - first)/{RISES}
print ring_period
.endc
"""


def ring_period(simulator, name, code, vdd, run_in_ns=RUN_IN_NS, header=""):
    """Ring period in seconds at one trim code, run_in_ns after the ring starts.

    Where ngspice finds no operating point, or prints no period, the deck
    runs again with the restorer's supply ramped. header goes before the
    deck, for .param and .temp lines that override the corner's.
    """
    try:
        found = simulator.run(name, header + front_end_deck(code, vdd, run_in_ns),
                              expect=["ring_period"])
    except SimulationError as error:
        try:
            found = simulator.run(f"{name}_ramp",
                                  header + front_end_deck(code, vdd, run_in_ns, ramp=True),
                                  expect=["ring_period"])
        except SimulationError as ramp_error:
            raise SimulationError(f"code {code}: {error}; with the restorer ramped, "
                                  f"{ramp_error}") from ramp_error
    period = found["ring_period"]
    if period <= 0:
        raise SimulationError(f"code {code}: ring period {period} s")
    return period


def ring_frequency(simulator, code, run_in_ns=RUN_IN_NS):
    """Ring frequency in Hz at one trim code, run_in_ns after the ring starts."""
    return 1.0 / ring_period(simulator, f"front_code{code:02d}", code, simulator.vdd, run_in_ns)


def search_code(simulator, target_hz, run_in_ns=SETTLED_NS):
    """Binary search of the code whose ring frequency is nearest the target.

    Frequency rises with code, so five halvings bracket the target and the
    two codes either side are compared. The target is the whole generator's,
    and the decks' frequencies are raised by WHOLE_OFFSET to meet it.
    """
    target_hz = target_hz / (1 + WHOLE_OFFSET)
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
