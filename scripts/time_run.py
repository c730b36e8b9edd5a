import sys

import bitstream
from modulator_dc import BITS, FIRST_DECISION, run_bits, settings

TIMED_CYCLES = 16


def main():
    vin, dvdd = settings()
    bits, seconds_per_cycle = run_bits(vin, dvdd, TIMED_CYCLES)
    print(f"bitstream: {''.join(map(str, bits))}")
    print(f"seconds_per_cycle = {seconds_per_cycle:.3f}")
    print(f"projected_minutes = {seconds_per_cycle * (FIRST_DECISION + BITS) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except bitstream.MeasurementError as error:
        print(f"time_run: {error}", file=sys.stderr)
        sys.exit(1)
