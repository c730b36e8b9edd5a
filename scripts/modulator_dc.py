import os
import sys
import time

import bitstream
from dsm2sim import CLOCK_PERIOD, FIRST_EDGE, Run, from_environment

RESET_CYCLES = 2
FIRST_DECISION = RESET_CYCLES + 1
BITS = bitstream.SETTLING_BITS + bitstream.WINDOW_BITS


def main():
    try:
        vin = float(os.environ["SIGNOFF_VIN"])
        dvdd = float(os.environ["SIGNOFF_DVDD"])
        cycles = int(os.environ.get("MODULATOR_DC_CYCLES", BITS))
    except (KeyError, ValueError) as error:
        raise bitstream.MeasurementError(f"no input, dvdd or cycle count: {error}") from None
    if not 0 < cycles <= BITS:
        raise bitstream.MeasurementError(f"MODULATOR_DC_CYCLES must lie in 1..{BITS}, not {cycles}")
    folder, header, netlist = from_environment()

    # reset is released in the middle of phase 1, so the first decision is the next cycle's
    release = FIRST_EDGE + (RESET_CYCLES + 0.25) * CLOCK_PERIOD
    first_sample = FIRST_EDGE + (FIRST_DECISION + 0.5) * CLOCK_PERIOD
    stop = first_sample + (cycles - 1) * CLOCK_PERIOD + 20e-9
    run = Run(folder, header, netlist, {"vin": vin, "s0": 1, "tramp": 1e-9, "trst": release})
    start = time.monotonic()
    waves = run.simulate(stop, {"bs": "v(bs)"})
    seconds = time.monotonic() - start
    print(f"seconds_per_cycle = {seconds / (stop / CLOCK_PERIOD):.3f}")

    # a shorter run only times the simulation, for the estimate of CI time
    times, values = bitstream.read_wrdata(waves["bs"])
    bits = bitstream.sample_bits(times, values, first_sample, CLOCK_PERIOD, cycles, dvdd)
    print(f"bitstream: {''.join(map(str, bits))}")
    if cycles < BITS:
        return
    mean = bitstream.sinc2_mean(bits)
    print(f"ones_fraction = {sum(bits) / len(bits):.6f}")
    print(f"bit_mean = {mean:.6f}")
    print(f"err_pct_fs = {bitstream.error_pct_fs(mean, vin):.4f}")


if __name__ == "__main__":
    try:
        main()
    except bitstream.MeasurementError as error:
        print(f"modulator_dc: {error}", file=sys.stderr)
        sys.exit(1)
