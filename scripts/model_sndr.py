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

# DC inputs of the ripple search, in volts: slow signals are the channel's main use, and the idle tones
# of small inputs lie low in the band
DC_INPUTS_V = (0.0005, 0.001, 0.002, 0.003, 0.005, 0.008, 0.013, 0.021, 0.034, 0.055, 0.089, 0.144,
               0.233, 0.377, 0.5, 0.61, 0.75, 0.9)


def model_bits(params, folder, ripple_v=0.0, vin_v=0.0, tone_v=TONE_V, image=None):
    bits = model.run(params, folder, SETTLING_BITS + BITS, vin_v=vin_v, tone_v=tone_v, tone_hz=TONE_HZ,
                     ripple_v=ripple_v, seed=SEED, image=image)
    return bits[SETTLING_BITS:]


def worst_dc_tone(params, folder, clock_hz, band_hz, image):
    """Largest in-band tone with ripple over the DC inputs, and the input that gives it."""
    worst = None
    for vin in DC_INPUTS_V:
        bits = model_bits(params, folder / f"model_dc_{vin * 1000:g}mv", RIPPLE_V, vin_v=vin, tone_v=0.0,
                          image=image)
        found = spectrum.dc_tone_dbfs(bits, clock_hz, band_hz)
        print(f"ripple tone at vin {vin:g} V: {found:.2f} dBFS")
        if worst is None or found > worst[0]:
            worst = (found, vin)
    return worst


def main():
    values, path, seconds = corner_params("full")
    for name in model.NAMES:
        print(f"{name} = {values[name]:.6g}")
    print(f"block_seconds = {seconds:.1f}")

    start = time.monotonic()
    folder = path.parent
    image = model.compile_model(folder / "model_image", "verilator")
    clean = model_bits(path, folder / "model_clean", image=image)
    rippled = model_bits(path, folder / "model_ripple", RIPPLE_V, image=image)
    clock_hz, band_hz = values["clock_hz"], values["band_hz"]
    print(f"sndr_db = {spectrum.sndr_db(clean, clock_hz, TONE_HZ, band_hz):.2f}")

    # ripple: the tone run against the same run without ripple, and DC runs on their own
    tone_dbfs = spectrum.ref_tone_dbfs(rippled, clean, clock_hz, band_hz, TONE_HZ)
    dc_dbfs, dc_vin = worst_dc_tone(path, folder, clock_hz, band_hz, image)
    print(f"ref_tone_sine_dbfs = {tone_dbfs:.2f}")
    print(f"ref_tone_dc_dbfs = {dc_dbfs:.2f}")
    print(f"ref_tone_dc_worst_vin = {dc_vin:g}")
    print(f"ref_tone_dbfs = {max(tone_dbfs, dc_dbfs):.2f}")
    print(f"model_seconds = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        sys.exit(1)
