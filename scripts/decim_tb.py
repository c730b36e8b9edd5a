import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from bitstream import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "dsm2_model.sv", ROOT / "rtl" / "sinc3_decimator.sv", ROOT / "tb" / "decim_tb.sv"]
RTL = ROOT / "rtl" / "sinc3_decimator.sv"
PARAMS = ROOT / "model" / "params" / "ideal.params"
FULL_SCALE_WORD = 1 << 21


@dataclass
class Case:
    name: str
    cycles: int
    plusargs: list = field(default_factory=list)
    reset_at: int = 0

    @property
    def least_words(self):
        # the reset in the middle of a run costs at most two words
        return self.cycles // 128 - (3 if self.reset_at else 1)


CASES = [
    Case("dc", 16384, ["+vin_v=0.37"], reset_at=9000),
    Case("dc_negative", 8192, ["+vin_v=-0.61"]),
    Case("tone", 16384, ["+tone_v=0.5", "+tone_hz=1000"], reset_at=7001),
    Case("ones", 8192, ["+source=ones", f"+expect_last={FULL_SCALE_WORD}"]),
    Case("zeros", 8192, ["+source=zeros", "+expect_last=0"]),
    # the decimator runs on the model's reset level for 300 cycles before the first decision
    Case("reset", 4096, ["+vin_v=0.2", "+model_delay=300"], reset_at=2500),
]


def parse_summary(text, unknown=False):
    """Figures that the testbench prints at its end, as a dict of whole numbers."""
    names = ["words", "mismatches"] + (["unknown_outputs"] if unknown else [])
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in figures:
            raise MeasurementError(f"{match[1]} is printed twice")
        if not re.fullmatch(r"\d+", match[2]):
            raise MeasurementError(f"{match[1]} is not a count: {match[2]!r}")
        figures[match[1]] = int(match[2])
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"the testbench printed no {', '.join(missing)}")
    if not any(line.strip() == "decim_tb done" for line in text.splitlines()):
        raise MeasurementError("the testbench did not reach its end")
    return figures


def count_lint_warnings(text):
    """Warnings in a Verilator log. An error means that the lint did not run."""
    errors = [line for line in text.splitlines() if line.startswith("%Error")]
    if errors:
        raise MeasurementError(f"Verilator lint failed: {errors[0]}")
    return sum(1 for line in text.splitlines() if line.startswith("%Warning"))


def run(command, folder, log_name):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MeasurementError(f"cannot run {command[0]}: {error}") from None
    log = done.stdout + done.stderr
    (folder / log_name).write_text(log)
    if done.returncode != 0:
        tail = " ".join(log.strip().splitlines()[-3:])
        raise MeasurementError(f"{command[0]} failed in {folder} (exit {done.returncode}): {tail}")
    return log


def lint(folder):
    log = run(["verilator", "--lint-only", "-Wall", "-Wno-fatal", str(RTL)], folder, "lint.log")
    return count_lint_warnings(log)


def case_plusargs(case):
    arguments = [f"+params={PARAMS}", f"+cycles={case.cycles}"] + case.plusargs
    if case.reset_at:
        arguments.append(f"+reset_at={case.reset_at}")
    return arguments


def simulate(simulator, folder):
    """Mismatches over every case, and unknown output bits where the simulator has four states."""
    if simulator == "icarus":
        run(["iverilog", "-g2012", "-o", "decim_tb.vvp"] + [str(path) for path in SOURCES], folder, "build.log")
        command = ["vvp", "-N", str(folder / "decim_tb.vvp")]
        extra = ["+check_unknown"]
    else:
        run(["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "decim_tb", "-Mdir", "obj"]
            + [str(path) for path in SOURCES], folder, "build.log")
        command = [str(folder / "obj" / "Vdecim_tb")]
        extra = []

    failures = unknown = 0
    for case in CASES:
        log = run(command + case_plusargs(case) + extra, folder / case.name, "run.log")
        if re.search(r"FATAL|ERROR|%Error|internal error", log):
            raise MeasurementError(f"{simulator} {case.name}: the run reported an error")
        figures = parse_summary(log, unknown=bool(extra))
        shortfall = max(0, case.least_words - figures["words"])
        failures += figures["mismatches"] + shortfall
        unknown += figures.get("unknown_outputs", 0)
        print(f"{simulator} {case.name}: words {figures['words']}, mismatches {figures['mismatches']}"
              + (f", missing words {shortfall}" if shortfall else "")
              + (f", unknown bits {figures['unknown_outputs']}" if extra else ""))
    return failures, unknown


def main():
    try:
        out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        raise MeasurementError("SIGNOFF_DIR is not set") from None

    lint_warnings = lint(out / "lint")
    icarus_failures, unknown_outputs = simulate("icarus", out / "icarus")
    verilator_failures, _ = simulate("verilator", out / "verilator")

    print(f"failures = {icarus_failures + verilator_failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"lint_warnings = {lint_warnings}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"decim_tb: {error}", file=sys.stderr)
        sys.exit(1)
