import math
import re
import subprocess
from pathlib import Path

from bitstream import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "model_top.sv", ROOT / "model" / "dsm2_model.sv"]
IDEAL = ROOT / "model" / "params" / "ideal.params"

BLOCK_NAMES = ["gain", "ota_gain_mid_db", "ota_gain_edge_db", "tau_ns", "slew_v_per_us", "window_ns",
               "out_max_v", "out_min_v", "offset_mv", "jump_ratio"]
NAMES = (["clock_hz", "band_hz", "ref_v"]
         + [f"integ1_{name}" for name in BLOCK_NAMES]
         + [f"integ2_{name}" for name in BLOCK_NAMES]
         + ["comp_offset_mv", "noise_ktc_inband_v2", "noise_thermal_inband_v2", "noise_flicker_inband_v2"])

# the same grammar as the reader in dsm2_model.sv
LINE = re.compile(r"^([a-z0-9_]+)[ \t]*=[ \t]*([+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)$")


def read_params(path):
    """Values of a parameter file; a missing, repeated, unknown or garbled line is an error."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    values, lines = {}, {}
    for number, line in enumerate(text.split("\n"), 1):
        line = line.split("#", 1)[0].strip(" \t\r\n")
        if not line:
            continue
        match = LINE.match(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: expected name = number, got {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name not in NAMES:
            raise MeasurementError(f"{path}:{number}: unknown name {name}")
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} repeats line {lines[name]}")
        values[name], lines[name] = value, number
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return values


def write_params(path, values):
    """A parameter file with every name once, in the reader's order."""
    names = set(values)
    if names != set(NAMES):
        unknown = sorted(names - set(NAMES))
        missing = [name for name in NAMES if name not in names]
        raise MeasurementError(f"parameters: unknown {unknown}, missing {missing}")
    lines = []
    for name in NAMES:
        value = float(values[name])
        if not math.isfinite(value):
            raise MeasurementError(f"parameters: {name} is {value}")
        lines.append(f"{name} = {value!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder, simulator="icarus"):
    """Image of model_top in folder, built again when a source is newer.

    Icarus builds in a second and Verilator in about 20 s, but a Verilator run of 2^16 cycles takes
    0.2 s against 17 s, so a series of long runs takes Verilator.
    """
    if simulator == "icarus":
        image = Path(folder) / "dsm2_model.vvp"
        command = ["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)]
    elif simulator == "verilator":
        build = Path(folder) / "verilator"
        image = build / "Vmodel_top"
        command = ["verilator", "--binary", "--timing", "-Wno-fatal", "--build-jobs", "1", "-Mdir", str(build),
                   "--top-module", "model_top", *map(str, SOURCES)]
    else:
        raise MeasurementError(f"unknown simulator {simulator}")
    if image.exists() and all(image.stat().st_mtime >= source.stat().st_mtime for source in SOURCES):
        return image
    Path(folder).mkdir(parents=True, exist_ok=True)
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0 or not image.exists():
        image.unlink(missing_ok=True)
        raise MeasurementError(f"{command[0]} failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()}")
    return image


def plusarg(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    return f"+{name}={value!r}"


def run(params, folder, cycles, vin_v=0.0, tone_v=0.0, tone_hz=0.0, ripple_v=0.0, seed=1,
        overload_cycles=0, overload_v=0.0, overload_tone_v=0.0, image=None):
    """Decisions (0 or 1) of the model for the cycles after reset, first decision first.

    params is a parameter file or a dict of values, which is written into folder. For the first
    overload_cycles the input is overload_v plus a tone of overload_tone_v at tone_hz instead.
    Runs that overlap in time need folders of their own, since the image and the bit file are shared.
    image is an image from compile_model, for a series of runs that compiles once.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(params, dict):
        path = folder / "model.params"
        write_params(path, params)
    else:
        path = Path(params).resolve()
    if int(cycles) != cycles or cycles <= 0:
        raise MeasurementError(f"cycles must be a positive whole number, got {cycles}")
    if int(seed) != seed:
        raise MeasurementError(f"seed must be a whole number, got {seed}")
    if int(overload_cycles) != overload_cycles or overload_cycles < 0:
        raise MeasurementError(f"overload_cycles must be a whole number, got {overload_cycles}")

    image = Path(image or compile_model(folder)).resolve()
    bits_path = folder / "bits.txt"
    bits_path.unlink(missing_ok=True)
    command = ["vvp", "-N", str(image)] if image.suffix == ".vvp" else [str(image)]
    command += [f"+params={path}", f"+bits={bits_path.name}", f"+cycles={int(cycles)}",
                plusarg("vin_v", vin_v), plusarg("tone_v", tone_v), plusarg("tone_hz", tone_hz),
                plusarg("ripple_v", ripple_v), f"+seed={int(seed)}", f"+overload_cycles={int(overload_cycles)}",
                plusarg("overload_v", overload_v), plusarg("overload_tone_v", overload_tone_v)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "model.log").write_text(log)
    if done.returncode != 0 or re.search(r"FATAL|ERROR", log):
        lines = [line for line in log.splitlines() if "FATAL" in line or "ERROR" in line] or log.splitlines()[-3:]
        raise MeasurementError(f"model run failed (exit {done.returncode}): {' '.join(lines).strip()}")

    try:
        words = bits_path.read_text().split()
    except OSError as error:
        raise MeasurementError(f"no bits from the model: {error}") from None
    if len(words) != cycles:
        raise MeasurementError(f"the model wrote {len(words)} bits, {cycles} expected")
    if any(word not in ("0", "1") for word in words):
        raise MeasurementError("the model wrote a bit that is neither 0 nor 1")
    return [int(word) for word in words]
