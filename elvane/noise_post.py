import math
from pathlib import Path

from elvane.noise import band_rms, contributions, dbfs, density_at, read_spectrum
from elvane.post import environment
from elvane.spice import figures

FULL_SCALE = 400e-6

# noise<level>.dat: frequency (Hz) and onoise_spectrum (A/rtHz of Ip - In, read
# through 1 ohm); noise8_quiet_r0.dat: the same at level 8 with a noiseless
# reference resistor; op<level>.txt: ip<level> and in<level> (A into outp and outn);
# contributions8.txt: ngspice's noise summary at level 8, 10 Hz to 1.2497 MHz

BLOCKS = {"xref": "reference", "xmir": "mirror", "xdrv": "drive", "xarr": "array", "xbck": "buffers"}


def operating_point(folder, level):
    values = figures((folder / f"op{level}.txt").read_text())
    names = (f"ip{level}", f"in{level}")
    if any(name not in values for name in names):
        raise ValueError(f"op{level}.txt holds {sorted(values)}, not {names}")
    return values[names[0]], values[names[1]]


def stuck(level, ip, in_):
    # a dead or half-dead array would give a low, flattering noise
    if abs(ip + in_ - FULL_SCALE) > 0.25 * FULL_SCALE:
        return f"ip + in is {1e6 * (ip + in_):.1f} uA, not within 25% of 400 uA"
    wanted = (2 * level - 8) / 8 * FULL_SCALE
    if abs(ip - in_ - wanted) > 0.25 * FULL_SCALE:
        return f"ip - in is {1e6 * (ip - in_):.1f} uA at level {level}, {1e6 * wanted:.0f} uA expected"
    return None


def block(device):
    parts = device.split(".")
    if len(parts) < 3 or parts[1] != "xdut":
        return "bench"
    return BLOCKS.get(parts[2], "buffers" if parts[2].startswith("xbs") else parts[2])


def shares(text):
    total, devices, flicker = contributions(text)
    power = {}
    for device, value in devices.items():
        power[block(device)] = power.get(block(device), 0.0) + value**2
    power["opamp"] = sum(value**2 for device, value in devices.items() if device.startswith("m.xdut.xref.xoa."))
    power["resistors"] = sum(value**2 for device, value in devices.items() if device.startswith("r.xdut."))
    power["flicker"] = flicker**2
    return {name: 100 * value / total**2 for name, value in power.items()}


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    log = (folder / "run.log").read_text()
    if "KLU" in log:
        raise SystemExit("run.log names KLU, with which ngspice runs no .noise; use the sparse solver")

    print("noise: estimates from .noise of the static circuit, clk held low; not a periodic noise analysis")
    spectra = {}
    for level in (4, 8):
        reason = stuck(level, *operating_point(folder, level))
        if reason:
            print(f"level{level} noise not printed: {reason}")
            return
        spectra[level] = read_spectrum(folder / f"noise{level}.dat")

    for level, (frequency, density) in spectra.items():
        inband = band_rms(frequency, density)
        print(f"level{level}_inband_est_a = {inband:.4g}")
        print(f"level{level}_inband_est_dbfs = {dbfs(inband):.2f}")
        print(f"level{level}_inband_100hz_est_dbfs = {dbfs(band_rms(frequency, density, low=100.0)):.2f}")
        print(f"level{level}_density_10khz_est_a_rthz = {density_at(frequency, density, 10e3):.4g}")
        print(f"level{level}_density_1mhz_est_a_rthz = {density_at(frequency, density, 1e6):.4g}")

    for name, share in shares((folder / "contributions8.txt").read_text()).items():
        print(f"level8_{name}_share_est_pct = {share:.2f}")

    # the reference resistor's part is what silencing it takes away
    total = band_rms(*spectra[8])
    quiet = band_rms(*read_spectrum(folder / "noise8_quiet_r0.dat"))
    if not quiet < total:
        print("level8_r0_inband_est_a not printed: the reference resistor made no noise")
        return
    r0 = math.sqrt(total**2 - quiet**2)
    print(f"level8_r0_inband_est_a = {r0:.4g}")
    print(f"level8_r0_share_est_pct = {100 * (r0 / total) ** 2:.2f}")


if __name__ == "__main__":
    main()
