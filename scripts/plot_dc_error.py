"""DC error of the transistor runs against the input, one line a corner, from signoff's values.csv."""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import figures_table  # noqa: E402


def points(values, row):
    """{corner: [(vin, value)]} of a row whose inputs are written as 'corner vin=X'."""
    corners = {}
    for name, where, value, _unit, _netlist in values:
        if name != row:
            continue
        words = where.split()
        inputs = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(words) < 2 or "vin" not in inputs:
            raise figures_table.TableError(f"row {row}: no input in {where!r}")
        corners.setdefault(words[0], []).append((float(inputs["vin"]), value))
    if not corners:
        raise figures_table.TableError(f"no values of row {row}")
    return {corner: sorted(pairs) for corner, pairs in corners.items()}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values")
    parser.add_argument("png")
    parser.add_argument("--run", required=True)
    arguments = parser.parse_args(argv)

    values = figures_table.read_values(arguments.values)
    error = points(values, "dc_track")
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for corner, pairs in sorted(error.items()):
        axes.plot([vin for vin, _ in pairs], [value for _, value in pairs], marker="o", label=corner)
    axes.axhline(1.0, color="grey", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("DC input (V, differential)")
    axes.set_ylabel("|error| of the sinc2-weighted mean (% FS)")
    axes.set_yscale("log")
    axes.set_title(f"DC error on transistors, {arguments.run}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.png)


if __name__ == "__main__":
    try:
        main()
    except figures_table.TableError as error:
        print(f"plot_dc_error: {error}", file=sys.stderr)
        sys.exit(1)
