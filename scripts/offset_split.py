import argparse
import concurrent.futures
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

import bitstream

GROUPS = ("input", "source", "fold", "cmfb", "cascode", "tail")
OFFSET = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
SEED = re.compile(r"\bseed=\d+")


def group_of(words):
    """Device group of one ota1 instance line, from its gate net and terminals (d g s b)."""
    terminals, gate = words[1:5], words[2]
    if gate in ("inp", "inn"):
        return "input"
    if gate == "vbp":
        return "tail" if "tail" in terminals else "source"
    if gate == "vbn" and "avss" in terminals:
        return "fold"
    if gate == "cmc" and "avss" in terminals:
        return "cmfb"
    if gate in ("vbcp", "vbcn"):
        return "cascode"
    return "other"


def isolate(cells, group, subcircuit="ota1"):
    """The netlist with the kit's mismatch switch cleared on every transistor outside one group of ota1.

    group None keeps the mismatch of every device, as in the bench itself.
    """
    lines, inside, found = [], None, set()
    for line in cells.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        elif words and words[0].lower() == ".ends":
            inside = None
        elif words and words[0][0] in "xX" and len(words) > 5 and words[5].startswith("sg13_hv_"):
            kind = group_of(words) if inside == subcircuit else "outside"
            found.add(kind)
            if group is not None and kind != group:
                line += " mm_ok=0"
        lines.append(line)
    if group is not None and group not in found:
        raise bitstream.MeasurementError(f"no device of group {group} in {subcircuit}")
    return "\n".join(lines) + "\n"


def read_offset(log):
    values = OFFSET.findall(log)
    if len(values) != 1:
        raise bitstream.MeasurementError(f"expected one offset_mv line in the log, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise bitstream.MeasurementError(f"offset_mv is not a number: {values[0]}")
    return value


def three_sigma(values):
    if len(values) < 2:
        raise bitstream.MeasurementError("three sigma needs at least two samples")
    return abs(statistics.fmean(values)) + 3 * statistics.pstdev(values)


def spiceinit():
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    return "set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi)


def simulate(folder, deck, cells, seed):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(SEED.sub(f"seed={seed}", deck, count=1))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise bitstream.MeasurementError(f"ngspice failed in {folder}")
    return read_offset(result.stdout)


def main():
    parser = argparse.ArgumentParser(description="ota1 offset split by device group")
    parser.add_argument("sample", type=Path, help="one sample folder of a signoff run of ota1_offset")
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", type=Path, default=Path("build/offset_split/runs"))
    args = parser.parse_args()
    try:
        deck = (args.sample / "run.sp").read_text()
        cells = (args.sample / "cells.spice").read_text()
        if not SEED.search(deck):
            raise bitstream.MeasurementError(f"{args.sample}/run.sp sets no seed")
        jobs = []
        for group in (*GROUPS, None):
            netlist = isolate(cells, group)
            for seed in range(1, args.samples + 1):
                jobs.append((group, args.work / f"{group or 'all'}_{seed}", netlist, seed))
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            offsets = list(pool.map(lambda job: (job[0], simulate(job[1], deck, job[2], job[3])), jobs))
    except (OSError, bitstream.MeasurementError) as error:
        print(f"offset_split: {error}", file=sys.stderr)
        return 1

    print(f"{'group':8} {'sigma_mv':>9} {'three_sigma_mv':>15}")
    for group in (*GROUPS, None):
        values = [value for name, value in offsets if name == group]
        print(f"{group or 'all':8} {statistics.pstdev(values):9.3f} {three_sigma(values):15.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
