import os
import sys
import time

import bitstream
import model
from dsm2sim import CLOCK_PERIOD, FIRST_EDGE, Run, from_environment
from model_params import corner_params

RESET_CYCLES = 2
FIRST_DECISION = RESET_CYCLES + 1
BITS = bitstream.SETTLING_BITS + bitstream.WINDOW_BITS


def settings():
    try:
        return float(os.environ["SIGNOFF_VIN"]), float(os.environ["SIGNOFF_DVDD"])
    except (KeyError, ValueError) as error:
        raise bitstream.MeasurementError(f"no input or dvdd: {error}") from None


def run_bits(vin, dvdd, cycles):
    """Decisions of the first cycles after reset, and the simulation time per clock cycle."""
    folder, header, netlist = from_environment()

    # reset is released in the middle of phase 1, so the first decision is the next cycle's
    release = FIRST_EDGE + (RESET_CYCLES + 0.25) * CLOCK_PERIOD
    first_sample = FIRST_EDGE + (FIRST_DECISION + 0.5) * CLOCK_PERIOD
    stop = first_sample + (cycles - 1) * CLOCK_PERIOD + 20e-9
    run = Run(folder, header, netlist, {"vin": vin, "s0": 1, "tramp": 1e-9, "trst": release})
    start = time.monotonic()
    waves = run.simulate(stop, {"bs": "v(bs)"})
    seconds = time.monotonic() - start

    times, values = bitstream.read_wrdata(waves["bs"])
    bits = bitstream.sample_bits(times, values, first_sample, CLOCK_PERIOD, cycles, dvdd)
    return bits, seconds / (stop / CLOCK_PERIOD)


def model_agreement(model_mean, transistor_mean):
    """Distance of the model's decoded mean from the transistors', in percent of full scale."""
    return abs(model_mean - transistor_mean) * 100


def main():
    vin, dvdd = settings()

    # block runs for what a DC mean depends on, and the model on the same input
    values, path, block_seconds = corner_params("dc")
    start = time.monotonic()
    # the model decides once from the cleared integrators before the circuit's first read decision,
    # so its bitstream is one bit ahead of the transistors' and that bit is dropped
    model_bits = model.run(path, path.parent / "model_dc", BITS + 1, vin_v=vin)[1:]
    model_mean = bitstream.sinc2_mean(model_bits)
    model_seconds = time.monotonic() - start

    bits, seconds_per_cycle = run_bits(vin, dvdd, BITS)
    mean = bitstream.sinc2_mean(bits)
    print(f"seconds_per_cycle = {seconds_per_cycle:.3f}")
    print(f"bitstream: {''.join(map(str, bits))}")
    print(f"ones_fraction = {sum(bits) / len(bits):.6f}")
    print(f"bit_mean = {mean:.6f}")
    print(f"err_pct_fs = {bitstream.error_pct_fs(mean, vin):.4f}")

    for name in model.NAMES:
        print(f"{name} = {values[name]:.6g}")
    print(f"model_bitstream: {''.join(map(str, model_bits))}")
    print(f"model_bit_mean = {model_mean:.6f}")
    print(f"model_agree_pct_fs = {model_agreement(model_mean, mean):.4f}")
    print(f"block_seconds = {block_seconds:.1f}")
    print(f"model_seconds = {model_seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except bitstream.MeasurementError as error:
        print(f"modulator_dc: {error}", file=sys.stderr)
        sys.exit(1)
