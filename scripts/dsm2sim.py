import os
import re
import subprocess
from pathlib import Path

from bitstream import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "dsm2_fixture.sp"
RUNNING = ROOT / "benches" / "dsm2_running.sp"
CLOCK_PERIOD = 1 / 2.048e6
FIRST_EDGE = 100e-9

# ngspice reports these and still exits 0. A "singular matrix" warning is not among them: it comes
# during gmin stepping of an operating point that then succeeds.
FAILURES = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                      r"interrupted due to error|unable to open|no such command|undefined parameter|"
                      r"could not find a valid modelname", re.I | re.M)


def failure(log, returncode):
    """What went wrong in an ngspice run, or None for a run that finished."""
    found = FAILURES.search(log)
    if returncode != 0 or found:
        return f"ngspice failed (exit {returncode}): {found.group(0).strip() if found else 'see dsm2_run.log'}"
    return None


class Run:
    """One transient of the whole modulator through the bench fixture."""

    def __init__(self, folder, header, netlist, parameters):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.parameters = dict(parameters)

    def deck(self, stop, vectors, running):
        lines = [f"* {self.folder.name}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 f".param tperiod={CLOCK_PERIOD!r} tclk={FIRST_EDGE!r}"]
        lines += [f".param {name}={value!r}" for name, value in self.parameters.items()]
        lines += [f".include {FIXTURE}"]
        if running:
            lines += [f".include {RUNNING}"]
        saved = " ".join(vectors.values())
        lines += [".control", f"save {saved}", f"tran 2n {stop!r} 0 1n",
                  *(f"wrdata {name}.txt {vector}" for name, vector in vectors.items()),
                  ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, stop, vectors, running=True):
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / "dsm2_run.sp"
        path.write_text(self.deck(stop, vectors, running))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / "dsm2_run.log").write_text(log)
        if message := failure(log, done.returncode):
            raise MeasurementError(message)
        return {name: self.folder / f"{name}.txt" for name in vectors}


def from_environment():
    """Header, netlist and folder that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set; run this through signoff") from None
