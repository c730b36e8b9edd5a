import math
import re
import subprocess
import sys
import time
from pathlib import Path

from bitstream import MeasurementError, read_wrdata, value_at
from dsm2sim import failure, from_environment
from model import NAMES, write_params

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
BENCHES = ROOT / "benches"

CLOCK_HZ = 2.048e6
BAND_HZ = 8000.0
REF_V = 1.0
EDGE_VOD = 1.6
CLIP_GAIN_DB = 40.0
SUBSETS = ("dc", "full")

# deck timing, as in integrators.sp
PERIOD = 1 / CLOCK_HZ
FIRST_EDGE = 100e-9
HOLD = 1e-6
HELD_1 = FIRST_EDGE + 3.5 * PERIOD
HELD_2 = HELD_1 + HOLD + 0.5 * PERIOD
END = HELD_2 + HOLD
BEFORE_END = 5e-9

# fit of the settling tail, as fractions of the step
TAIL_HIGH = 0.1
TAIL_LOW = 0.002
SLEW_SPAN = 5e-9

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
FIGURE = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})\s*$", re.I | re.M)
GAIN_LINE = re.compile(rf"^gain_at_vod\s+(\S+)\s+(\S+)\s*$", re.M)


# ngspice output

def figures(log, names):
    """Values printed as 'name = number'; a missing or repeated name is an error."""
    found = {}
    for name, value in FIGURE.findall(log):
        name = name.lower()
        if name in names:
            if name in found:
                raise MeasurementError(f"{name} is printed twice")
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the simulator output")
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    return found


def gain_points(log):
    """Open-loop gain in dB against the differential output it was taken at."""
    points = {}
    for vod, gain in GAIN_LINE.findall(log):
        try:
            vod, gain = float(vod), float(gain)
        except ValueError:
            raise MeasurementError(f"garbled gain line: {vod} {gain}") from None
        if not math.isfinite(gain) or vod in points:
            raise MeasurementError(f"gain at {vod} V is {gain} or repeats")
        points[vod] = gain
    return points


# extraction arithmetic

def amplifier_gains(points, edge=EDGE_VOD):
    """Gain at zero output and the lesser of the two at +-edge."""
    for vod in (0.0, edge, -edge):
        if not any(math.isclose(vod, key, abs_tol=1e-9) for key in points):
            raise MeasurementError(f"no gain at {vod} V")
    at = {round(key, 9): value for key, value in points.items()}
    return at[0.0], min(at[round(edge, 9)], at[round(-edge, 9)])


def read_sweep(path):
    """Sweep and value columns of an ngspice wrdata file with one vector, in either sweep direction."""
    return read_wrdata(path, monotonic=False)


def clip_level(vod, vid, least_gain_db=CLIP_GAIN_DB):
    """Output where the amplifier clips, in a sweep from zero output outwards.

    It clips where its input error, less the offset at the start of the sweep, reaches the output over
    the least gain (1% of the output for 40 dB).
    """
    if len(vod) != len(vid) or len(vod) < 2:
        raise MeasurementError("output and input sweeps differ in length")
    least = 10 ** (least_gain_db / 20)
    offset = vid[0]
    previous = None
    for out, error in zip(vod, vid):
        margin = abs(out) - least * abs(error - offset)
        if margin <= 0 and previous is not None and abs(out) > abs(vod[0]):
            last_out, last_margin = previous
            return last_out + (out - last_out) * last_margin / (last_margin - margin)
        previous = (out, margin)
    raise MeasurementError(f"the amplifier keeps {least_gain_db} dB up to {vod[-1]:.3f} V, so no limit is seen")


def output_limits(out_max, out_min):
    """Clipping levels of the differential output; the swing must contain zero."""
    if not out_min < 0 < out_max:
        raise MeasurementError(f"output limits {out_min} and {out_max} V do not bracket zero")
    return out_max, out_min


def crossing(times, values, level, rising, start, stop=math.inf):
    """First instant from start on where the waveform crosses level the given way."""
    for k in range(1, len(times)):
        if times[k] < start or times[k - 1] > stop:
            continue
        low, high = values[k - 1], values[k]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[k - 1] + (level - low) * (times[k] - times[k - 1]) / (high - low)
    raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {start:.4g} s")


def charge_gain(step, vin, ota_gain_db):
    """Cs/Ci from an integrator's settled output step for an input vin.

    The settled step still carries the finite-gain error that the model applies itself, so it is taken
    out with the amplifier's gain at mid swing: step/vin = g a / (1 + a + g).
    """
    if vin == 0 or not math.isfinite(step / vin):
        raise MeasurementError("no input step")
    ratio = step / vin
    a = 10 ** (ota_gain_db / 20)
    if not 0 < ratio < a:
        raise MeasurementError(f"output step over input step is {ratio:.4g}")
    return ratio * (1 + a) / (a - ratio)


def settling_tau(times, values, start, stop, final, step, high=TAIL_HIGH, low=TAIL_LOW):
    """Time constant of the exponential tail, from a least-squares line through ln|error|.

    Only the part where the error lies between low and high times the step counts, so slewing and the
    simulator's floor stay out of the fit.
    """
    xs, ys = [], []
    for t, v in zip(times, values):
        if not start <= t <= stop:
            continue
        error = abs(v - final)
        if low * abs(step) <= error <= high * abs(step):
            xs.append(t)
            ys.append(math.log(error))
    if len(xs) < 5 or xs[-1] - xs[0] <= 0:
        raise MeasurementError("too few points in the settling tail")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    sxx = sum((x - mean_x) ** 2 for x in xs)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
    slope = sxy / sxx
    if slope >= 0:
        raise MeasurementError("the settling error does not decay")
    return -1 / slope


def slew_rate(times, values, start, stop, step, span=SLEW_SPAN):
    """Steepest average slope over span toward the final value, in V/s.

    Only the direction of the step counts, so the jump the wrong way through Ci when the bottom plates
    move is left out.
    """
    if step == 0:
        raise MeasurementError("no step")
    sign = 1 if step > 0 else -1
    steepest = None
    for t in times:
        if t < start or t + span > stop:
            continue
        slope = sign * (value_at(times, values, t + span) - value_at(times, values, t)) / span
        if steepest is None or slope > steepest:
            steepest = slope
    if steepest is None or steepest <= 0:
        raise MeasurementError("the output never moves toward its final value")
    return steepest


def wrong_way_jump(times, values, start, stop, initial, step):
    """Largest excursion of the output against the direction of its step, over the step's size.

    When p2d moves the bottom plates, the output first jumps the wrong way through Ci before the
    amplifier answers, and the model slews from there.
    """
    if step == 0:
        raise MeasurementError("no step")
    sign = 1 if step > 0 else -1
    seen = [sign * (initial - v) for t, v in zip(times, values) if start <= t <= stop]
    if not seen:
        raise MeasurementError(f"no points from {start:.4g} to {stop:.4g} s")
    return max(0.0, max(seen)) / abs(step)


def settling_window(p2_fall, p2d_rise):
    """Time from the bottom plates moving (p2d) to the top plates opening (p2)."""
    window = p2_fall - p2d_rise
    if not 0 < window < PERIOD:
        raise MeasurementError(f"settling window of {window * 1e9:.1f} ns")
    return window


# simulation

def simulate(folder, name, header, netlist, body):
    """Run one deck made of the corner's header, the netlist and a body; return its log."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* model parameters: {name}", ".control", "set num_threads=1", ".endc",
             f".include {header}", f".include {netlist}", body]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if message := failure(log, done.returncode):
        raise MeasurementError(f"{name}: {message}")
    return log, folder


def body(path, amplifier=None):
    """A deck's text without its title line, for use after the header and netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    text = text.partition("\n")[2]
    if not text.strip():
        raise MeasurementError(f"{path} holds no more than a title line")
    if amplifier is not None:
        if "AMPLIFIER" not in text:
            raise MeasurementError(f"{path} has no AMPLIFIER to replace")
        text = text.replace("AMPLIFIER", amplifier)
    # the includes of a body are relative to its own folder
    return re.sub(r"^\.include\s+(?!/)(\S+)", lambda m: f".include {(Path(path).parent / m.group(1)).resolve()}",
                  text, flags=re.M)


def amplifier(folder, header, netlist, cell):
    log, run = simulate(folder, f"{cell}_amplifier", header, netlist, body(DECKS / "amplifier.sp", cell))
    values = figures(log, ["offset_mv"])
    mid, edge = amplifier_gains(gain_points(log))
    limits = []
    for direction in ("up", "down"):
        _, vod = read_sweep(run / f"{direction}_vod.txt")
        _, vid = read_sweep(run / f"{direction}_vid.txt")
        limits.append(clip_level(vod, vid))
    out_max, out_min = output_limits(*limits)
    return {"ota_gain_mid_db": mid, "ota_gain_edge_db": edge, "out_max_v": out_max, "out_min_v": out_min,
            "offset_mv": values["offset_mv"]}


def integrators(folder, header, netlist, gains_db, dynamics):
    """Charge gain of both integrators, and for dynamics also tau, slew and window."""
    _, run = simulate(folder, "integrators", header, netlist, body(DECKS / "integrators.sp"))
    waves = {name: read_wrdata(run / f"{name}.txt") for name in ("v1", "v2", "vin", "p2", "p2d")}
    for name, (times, _) in waves.items():
        if times[-1] < END - BEFORE_END:
            raise MeasurementError(f"{name} stops at {times[-1]:.4g} s, before the end of the run")
    half = max(waves["p2"][1]) / 2

    # plain cycle 2 for the window
    times, p2 = waves["p2"]
    rise = crossing(times, p2, half, True, FIRST_EDGE + 2.5 * PERIOD - 20e-9)
    fall = crossing(times, p2, half, False, rise)
    p2d_rise = crossing(*waves["p2d"], half, True, rise - 20e-9)
    window = settling_window(fall, p2d_rise)

    results = {}
    for stage, held, source in ((1, HELD_1, "vin"), (2, HELD_2, "v1")):
        times, output = waves[f"v{stage}"]
        start = crossing(*waves["p2d"], half, True, held)
        before = crossing(*waves["p2"], half, True, held) - 1e-9
        vin = value_at(*waves[source], before)
        initial = value_at(times, output, before)
        final = value_at(times, output, held + HOLD - BEFORE_END)
        step = final - initial
        values = {"gain": charge_gain(step, vin, gains_db[stage])}
        if dynamics:
            stop = held + HOLD - BEFORE_END
            values["tau_ns"] = settling_tau(times, output, start, stop, final, step) * 1e9
            values["slew_v_per_us"] = slew_rate(times, output, start, stop, step) * 1e-6
            values["window_ns"] = window * 1e9
            values["jump_ratio"] = wrong_way_jump(times, output, start, start + window, initial, step)
        else:
            values["tau_ns"] = 0.0
            values["slew_v_per_us"] = 1e6
            values["window_ns"] = 0.5e9 / CLOCK_HZ
            values["jump_ratio"] = 0.0
        results[stage] = values
    return results


def comparator(folder, header, netlist):
    log, _ = simulate(folder, "comparator", header, netlist, body(BENCHES / "comp_offset.sp"))
    # the model decides 1 for v2 + offset >= 0, so its offset is the trip point with the sign turned
    return -figures(log, ["offset_mv"])["offset_mv"]


def noise(folder, header, netlist):
    log, _ = simulate(folder, "noise", header, netlist, body(BENCHES / "ota1_noise.sp"))
    values = figures(log, ["p_ktc", "p_thermal", "p_flicker"])
    for name, value in values.items():
        if value < 0:
            raise MeasurementError(f"{name} is negative ({value})")
    return values


def measure(subset, folder, header, netlist):
    """Every model parameter at the corner of header, from block simulations."""
    if subset not in SUBSETS:
        raise MeasurementError(f"unknown subset {subset}; one of {', '.join(SUBSETS)}")
    full = subset == "full"
    values = {"clock_hz": CLOCK_HZ, "band_hz": BAND_HZ, "ref_v": REF_V}
    blocks = {1: amplifier(folder, header, netlist, "ota1"), 2: amplifier(folder, header, netlist, "ota2")}
    steps = integrators(folder, header, netlist, {k: blocks[k]["ota_gain_mid_db"] for k in blocks}, full)
    for stage in (1, 2):
        for name, value in {**blocks[stage], **steps[stage]}.items():
            values[f"integ{stage}_{name}"] = value
    values["comp_offset_mv"] = comparator(folder, header, netlist)
    if full:
        found = noise(folder, header, netlist)
        values["noise_ktc_inband_v2"] = found["p_ktc"]
        values["noise_thermal_inband_v2"] = found["p_thermal"]
        values["noise_flicker_inband_v2"] = found["p_flicker"]
    else:
        values.update(noise_ktc_inband_v2=0.0, noise_thermal_inband_v2=0.0, noise_flicker_inband_v2=0.0)
    if set(values) != set(NAMES):
        raise MeasurementError(f"parameters measured do not match the model's: {sorted(set(NAMES) ^ set(values))}")
    return values


def corner_params(subset, path=None):
    """Measure at the corner that signoff gives, write the parameter file, and return the values."""
    folder, header, netlist = from_environment()
    start = time.monotonic()
    values = measure(subset, folder / "blocks", header, netlist)
    seconds = time.monotonic() - start
    path = Path(path) if path else folder / "model.params"
    write_params(path, values)
    return values, path, seconds


def main():
    subset = sys.argv[1] if len(sys.argv) > 1 else "full"
    values, path, seconds = corner_params(subset)
    for name in NAMES:
        print(f"{name} = {values[name]:.6g}")
    print(f"block_seconds = {seconds:.1f}")
    print(f"parameters written to {path}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model_params: {error}", file=sys.stderr)
        sys.exit(1)
