import sys
import time

import model
import spectrum
from bitstream import MeasurementError
from model_params import corner_params

TONE_V = 0.5
TONE_HZ = 1000.0
SETTLING_BITS = 256
BITS = 2 ** 16
RIPPLE_V = 0.001
SEED = 1


def model_bits(params, folder, ripple_v=0.0):
    bits = model.run(params, folder, SETTLING_BITS + BITS, tone_v=TONE_V, tone_hz=TONE_HZ, ripple_v=ripple_v,
                     seed=SEED)
    return bits[SETTLING_BITS:]


def main():
    values, path, seconds = corner_params("full")
    for name in model.NAMES:
        print(f"{name} = {values[name]:.6g}")
    print(f"block_seconds = {seconds:.1f}")

    start = time.monotonic()
    folder = path.parent
    clean = model_bits(path, folder / "model_clean")
    rippled = model_bits(path, folder / "model_ripple", RIPPLE_V)
    clock_hz, band_hz = values["clock_hz"], values["band_hz"]
    print(f"sndr_db = {spectrum.sndr_db(clean, clock_hz, TONE_HZ, band_hz):.2f}")
    print(f"ref_tone_dbfs = {spectrum.ref_tone_dbfs(rippled, clean, clock_hz, band_hz, TONE_HZ):.2f}")
    print(f"model_seconds = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        sys.exit(1)
