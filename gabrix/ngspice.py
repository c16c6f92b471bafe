# ---------------------------------------------------------------------------
# ngspice.py : batch ngspice runs for command benches
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(
    r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*"
    r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# ngspice reports these and still exits 0
FAILURE = re.compile(
    r"^\s*(?:Error\b|error:|.*[Tt]imestep too small|.*simulation\(s\) aborted"
    r"|.*could not find a valid modelname)", re.MULTILINE)


KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class SimulationError(RuntimeError):
    pass


def figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


class Simulator:
    """Runs decks on the corner's header and the bench's cell netlist."""

    def __init__(self, workdir=None, header=None, netlist=None):
        self.workdir = Path(workdir or environment("SIGNOFF_DIR"))
        self.header = Path(header or environment("SIGNOFF_HEADER"))
        self.netlist = Path(netlist or environment("SIGNOFF_NETLIST"))

        # benches drive controls through kit cells, which the cell netlist lacks
        self.kit_cells = Path(environment("PDK_ROOT")) / KIT_CELLS
        for path in (self.header, self.netlist, self.kit_cells):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        self.workdir.mkdir(parents=True, exist_ok=True)

    @property
    def vdd(self):
        return float(environment("SIGNOFF_VDD"))

    def run(self, name, body, expect=()):
        """Simulate one deck and return its figures.

        The names in expect must be printed, or the run counts as failed.
        """
        deck = self.workdir / f"{name}.sp"
        log = self.workdir / f"{name}.log"
        deck.write_text(
            f"{name}\n"
            f".include {self.header}\n"
            f".include {self.netlist}\n"
            f".include {self.kit_cells}\n"
            f"{body.strip()}\n"
            ".end\n")

        run_env = dict(os.environ, OMP_NUM_THREADS="1")
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=self.workdir, env=run_env,
            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True)
        log.write_text(result.stdout)

        if result.returncode != 0:
            raise SimulationError(f"ngspice exit {result.returncode}, see {log}")
        failure = FAILURE.search(result.stdout)
        if failure:
            raise SimulationError(f"{failure.group(0).strip()} in {log}")
        found = figures(result.stdout)
        missing = [item for item in expect if item not in found]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not printed, see {log}")
        return found
