#!/usr/bin/env python3
import argparse
import csv
import math
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import bitstream
import model
import spectrum
from bitstream import MeasurementError

SETTLING_BITS = 256
RECORD_BITS = 2 ** 16
TONE_HZ = 1000.0
# -6 dBFS is the 0.5 V amplitude (0.125 V² of signal power)
TONE_DBFS = 20 * math.log10(0.5)
RIPPLE_V = 1e-3
SEED = 1

LEVELS_DBFS = [-80, -75, -70, -65, -60, -55, -50, -45, -40, -35, -30, -25, -20, -15, -10, TONE_DBFS, -5, -4, -3, -2,
               -1, 0]
DC_INPUTS_V = [round(-1.0 + 0.05 * k, 2) for k in range(41)] + [-0.99, -0.98, -0.97, -0.96, 0.96, 0.97, 0.98, 0.99]
DC_SETTLING_BITS = 512
DC_BITS = 2 ** 15

# overload cases: DC and sine drive for OVERLOAD_CYCLES, then the -6 dBFS tone
OVERLOAD_CYCLES = 4096
RECOVERY_CYCLES = 16384
# two seeds of the same tone differ by under 0.05% FS after this filter
RECOVERY_LIMIT_PCT_FS = 0.1
OVERLOAD_CASES = [("dc +1.2 V", 1.2, 0.0), ("dc -1.2 V", -1.2, 0.0), ("sine 1.5 V peak", 0.0, 1.5)]

JOBS = 2


def amplitude_v(level_dbfs):
    return bitstream.FULL_SCALE_V * 10 ** (level_dbfs / 20)


def tone_bits(params, folder, level_dbfs=TONE_DBFS, ripple_v=0.0, seed=SEED):
    bits = model.run(params, folder, SETTLING_BITS + RECORD_BITS, tone_v=amplitude_v(level_dbfs), tone_hz=TONE_HZ,
                     ripple_v=ripple_v, seed=seed)
    return bits[SETTLING_BITS:]


def tone_figures(params, folder, seed=SEED):
    """SNDR of the -6 dBFS tone and the largest in-band tone that 1 mV of fs/2 ripple adds to it."""
    values = model.read_params(params) if not isinstance(params, dict) else params
    clock_hz, band_hz = values["clock_hz"], values["band_hz"]
    clean = tone_bits(params, Path(folder) / "clean", seed=seed)
    rippled = tone_bits(params, Path(folder) / "ripple", ripple_v=RIPPLE_V, seed=seed)
    return {"sndr_db": spectrum.sndr_db(clean, clock_hz, TONE_HZ, band_hz),
            "ref_tone_dbfs": spectrum.ref_tone_dbfs(rippled, clean, clock_hz, band_hz, TONE_HZ)}


def filtered(bits):
    """Sliding sinc2 mean over 256 bits, one value for each window that ends at a bit."""
    levels = 2.0 * np.asarray(bits) - 1.0
    return np.convolve(levels, bitstream.sinc2_weights(), mode="valid")


def recovery_cycles(overloaded, clean, start):
    """First cycle after start from which every sinc2 window agrees with the clean run, or None if the
    last 1024 windows still differ."""
    difference = np.abs(filtered(overloaded) - filtered(clean)) * 100 * bitstream.FULL_SCALE_V
    outside = np.nonzero(difference[start:] > RECOVERY_LIMIT_PCT_FS)[0]
    if len(outside) == 0:
        return 0
    last = int(outside[-1]) + 1
    if last > len(difference) - start - 1024:
        return None
    return last


# one record row a task; a failure becomes a row that says so
def sndr_task(label, params, folder, level_dbfs):
    row = {"params": label, "level_dbfs": f"{level_dbfs:.2f}", "amplitude_v": f"{amplitude_v(level_dbfs):.6g}"}
    try:
        values = model.read_params(params)
        bits = tone_bits(params, folder, level_dbfs)
        row["sndr_db"] = f"{spectrum.sndr_db(bits, values['clock_hz'], TONE_HZ, values['band_hz']):.2f}"
        row["status"] = "ok"
    except MeasurementError as error:
        row["sndr_db"], row["status"] = "", f"failed: {error}"
    return row


def dc_task(label, params, folder, vin_v):
    row = {"params": label, "vin_v": f"{vin_v:.2f}"}
    try:
        bits = model.run(params, folder, DC_SETTLING_BITS + DC_BITS, vin_v=vin_v, seed=SEED)[DC_SETTLING_BITS:]
        decoded = (2 * sum(bits) / len(bits) - 1) * bitstream.FULL_SCALE_V
        error = (decoded - vin_v) / bitstream.FULL_SCALE_V * 100
        if len(set(bits)) == 1:
            status = "saturated, every bit the same"
        elif abs(error) > 0.6:
            status = "error over 0.6% FS"
        else:
            status = "ok"
        row.update(decoded_v=f"{decoded:.6f}", error_pct_fs=f"{error:.4f}", status=status)
    except MeasurementError as error:
        row.update(decoded_v="", error_pct_fs="", status=f"failed: {error}")
    return row


def overload_task(label, params, folder, case):
    name, overload_v, overload_tone_v = case
    row = {"params": label, "overload": name, "overload_cycles": OVERLOAD_CYCLES}
    try:
        cycles = OVERLOAD_CYCLES + RECOVERY_CYCLES
        tone_v = amplitude_v(TONE_DBFS)
        clean = model.run(params, Path(folder) / "clean", cycles, tone_v=tone_v, tone_hz=TONE_HZ, seed=SEED)
        overloaded = model.run(params, Path(folder) / "overload", cycles, tone_v=tone_v, tone_hz=TONE_HZ, seed=SEED,
                               overload_cycles=OVERLOAD_CYCLES, overload_v=overload_v,
                               overload_tone_v=overload_tone_v)
        recovered = recovery_cycles(overloaded, clean, OVERLOAD_CYCLES)
        if recovered is None:
            row.update(recovery_cycles="", status=f"not recovered within {RECOVERY_CYCLES} cycles")
        else:
            row.update(recovery_cycles=recovered, status="ok")
    except MeasurementError as error:
        row.update(recovery_cycles="", status=f"failed: {error}")
    return row


def write_csv(path, rows, command):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        file.write(f"# generated by scripts/model_records.py from the real-number model: {command}\n")
        writer = csv.DictWriter(file, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def records(param_files, out, work):
    command = shlex.join(["make", "model-records", *(f"{name}={path}" for name, path in param_files)])
    tasks = {"sndr_level": [], "dc_transfer": [], "overload": []}
    for name, path in param_files:
        label = Path(path).stem
        base = Path(work) / label
        tasks["sndr_level"] += [(sndr_task, label, path, base / f"level{level:.2f}", level) for level in LEVELS_DBFS]
        tasks["dc_transfer"] += [(dc_task, label, path, base / f"dc{vin}", vin) for vin in sorted(DC_INPUTS_V)]
        tasks["overload"] += [(overload_task, label, path, base / f"overload{k}", case)
                              for k, case in enumerate(OVERLOAD_CASES)]

    failed = 0
    with ThreadPoolExecutor(JOBS) as pool:
        for record, jobs in tasks.items():
            rows = list(pool.map(lambda job: job[0](*job[1:]), jobs))
            write_csv(Path(out) / f"{record}.csv", rows, command)
            failed += sum(row["status"].startswith("failed") for row in rows)
            for row in rows:
                print(record, " ".join(f"{key}={value}" for key, value in row.items()))
    return failed


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    tone = commands.add_parser("tone")
    tone.add_argument("params")
    tone.add_argument("--work", default="build/model/tone")
    sweep = commands.add_parser("records")
    sweep.add_argument("params", nargs="+", help="NAME=FILE")
    sweep.add_argument("--out", default="doc/records")
    sweep.add_argument("--work", default="build/model/records")
    arguments = parser.parse_args()

    try:
        if arguments.command == "tone":
            figures = tone_figures(arguments.params, arguments.work)
            print(f"params = {arguments.params}")
            for name, value in figures.items():
                print(f"{name} = {value:.2f}")
            return 0
        pairs = [item.split("=", 1) for item in arguments.params]
        if any(len(pair) != 2 or not pair[1] for pair in pairs):
            raise MeasurementError("records take NAME=FILE arguments")
        for _, path in pairs:
            model.read_params(path)
        failed = records(pairs, arguments.out, arguments.work)
        if failed:
            print(f"{failed} record points failed to run", file=sys.stderr)
            return 1
        return 0
    except MeasurementError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
