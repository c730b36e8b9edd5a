#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import model  # noqa: E402
import model_records  # noqa: E402
import spectrum  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

SIZE_INCHES = (8, 5)
DPI = 100


def read_records(path):
    with open(path) as file:
        rows = list(csv.DictReader(line for line in file if not line.startswith("#")))
    if not rows:
        raise MeasurementError(f"{path} has no rows")
    return rows


def plot_spectrum(params, work, path):
    values = model.read_params(params)
    bits = model_records.tone_bits(params, work)
    sndr = spectrum.sndr_db(bits, values["clock_hz"], model_records.TONE_HZ, values["band_hz"])
    powers = spectrum.power(bits)
    frequencies = np.arange(len(powers)) * values["clock_hz"] / len(bits)

    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.semilogx(frequencies[1:], 10 * np.log10(powers[1:] / spectrum.FULL_SCALE_POWER + 1e-30), linewidth=0.6)
    axes.axvline(values["band_hz"], color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(frequencies[1], values["clock_hz"] / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(f"model, -6 dBFS 1 kHz tone, {len(bits)} bits, {Path(params).stem}: SNDR {sndr:.1f} dB in 8 kHz")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_sndr(records, path):
    rows = read_records(records)
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    for label in dict.fromkeys(row["params"] for row in rows):
        points = [(float(row["level_dbfs"]), float(row["sndr_db"])) for row in rows
                  if row["params"] == label and row["status"] == "ok"]
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3, label=label)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 8 kHz (dB)")
    axes.set_title("model, 1 kHz tone, SNDR against input level")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", required=True)
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--work", default="build/model/plots")
    arguments = parser.parse_args()
    try:
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        plot_spectrum(arguments.params, arguments.work, out / "model_spectrum.png")
        plot_sndr(Path(arguments.records) / "sndr_level.csv", out / "model_sndr.png")
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
