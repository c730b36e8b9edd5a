import math
import os
import sys

import bitstream
from dsm2sim import CLOCK_PERIOD, FIRST_EDGE, Run, from_environment

RAMP = 2e-6
CYCLES = 64
VCM = 1.5
CM_WINDOW = 0.05
TOGGLE_CYCLES = 32
OUTPUTS = ("v1p", "v1n", "v2p", "v2n")
SETTLED_BEFORE_EDGE = 5e-9


def settled_instants(start, stop):
    """Ends of the half periods after start, where both integrators hold a settled output."""
    instants = []
    k = math.ceil((start + SETTLED_BEFORE_EDGE - FIRST_EDGE) / (CLOCK_PERIOD / 2))
    while (instant := FIRST_EDGE + k * CLOCK_PERIOD / 2 - SETTLED_BEFORE_EDGE) <= stop:
        instants.append(instant)
        k += 1
    return instants


def settle_cycles(waves, ramp_end, stop):
    """Whole cycles from the end of the ramp until both common modes stay in the window; never negative.

    The common mode is read at the end of every half period. The glitches of the switch and comparator
    edges are not counted, because no stage samples an integrator output during them.
    """
    instants = settled_instants(ramp_end, min(stop, *(waves[name][0][-1] for name in OUTPUTS)))
    if not instants:
        raise bitstream.MeasurementError("the run ends before the first settled instant after the ramp")
    worst = None
    for plus, minus in (("v1p", "v1n"), ("v2p", "v2n")):
        times, first = waves[plus]
        other_times, second = waves[minus]
        if times != other_times:
            raise bitstream.MeasurementError(f"{plus} and {minus} were written on different time points")
        for instant in instants:
            common = (bitstream.value_at(times, first, instant) + bitstream.value_at(times, second, instant)) / 2
            if abs(common - VCM) > CM_WINDOW:
                worst = instant if worst is None else max(worst, instant)
    if worst is None:
        return 0
    if worst == instants[-1]:
        return math.ceil((stop - ramp_end) / CLOCK_PERIOD) + 1
    return max(0, math.ceil((worst - ramp_end) / CLOCK_PERIOD))


def toggles(bits):
    return sum(1 for a, b in zip(bits, bits[1:]) if a != b)


def main():
    try:
        vin, dvdd = float(os.environ.get("SIGNOFF_VIN", "0.05")), float(os.environ["SIGNOFF_DVDD"])
    except (KeyError, ValueError) as error:
        raise bitstream.MeasurementError(f"no dvdd: {error}") from None
    folder, header, netlist = from_environment()

    ramp_end = RAMP
    stop = FIRST_EDGE + math.ceil((ramp_end - FIRST_EDGE) / CLOCK_PERIOD + CYCLES) * CLOCK_PERIOD
    run = Run(folder, header, netlist, {"vin": vin, "s0": 0, "tramp": RAMP, "trst": 1e-9})
    vectors = {name: f"v(xdut.{name})" for name in OUTPUTS} | {"bs": "v(bs)"}
    files = run.simulate(stop, vectors, running=False)
    waves = {name: bitstream.read_wrdata(files[name]) for name in vectors}

    times, values = waves["bs"]
    last_sample = stop - CLOCK_PERIOD / 2
    bits = bitstream.sample_bits(times, values, last_sample - TOGGLE_CYCLES * CLOCK_PERIOD, CLOCK_PERIOD,
                                 TOGGLE_CYCLES + 1, dvdd)
    print(f"settle_cycles = {settle_cycles(waves, ramp_end, stop)}")
    print(f"toggles = {toggles(bits)}")
    for name in OUTPUTS:
        print(f"{name}_end_v = {waves[name][1][-1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except bitstream.MeasurementError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
