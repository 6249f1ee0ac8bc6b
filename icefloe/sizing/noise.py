# ------------------------------------------------------------------
# noise.py  OTA noise and in-band noise of the integrator
# ------------------------------------------------------------------
import math

from icefloe.sizing.corners import thermal_voltage

# ==================================================================
# Noise
# ==================================================================
def _noise_vds(device):
    return min(0.9, max(0.3, device.vds))


def drain_noise(tables, corner_process, temp, devices, points, freq):
    """Drain-current noise density of pair, source and sink, A2/Hz each."""
    densities = {}
    for role in ("pair", "source", "sink", "sink_control"):
        if role not in devices:
            continue
        device = devices[role]
        densities[role] = device.w * tables.noise_density(
            corner_process, device.dev, temp, device.l, device.wf, points[role]["vgs"],
            _noise_vds(device), freq)
    return densities


def ota_noise(tables, process, temp, devices, points):
    """Input-referred differential OTA noise: white density times gm, and the 1/f
    coefficient of each of pair, source and sink (V2 at 1 Hz)."""
    white = drain_noise(tables, process, temp, devices, points, 1e6)
    low = drain_noise(tables, process, temp, devices, points, 1.0)
    gm = points["pair"]["gm"]
    white_times_gm = 2.0 * sum(white.values()) / gm
    flicker = {role: 2.0 * max(0.0, low[role] - white[role]) / gm ** 2 for role in low}
    return white_times_gm, flicker


def flicker_inband(spec, flicker, referral):
    """1/f noise in band, referred to the integrator input, V rms."""
    band = math.log(spec.noise_band_high / spec.noise_band_low)
    return referral * math.sqrt(flicker * band)


def thermal_inband(spec, temp, cs, shunt, signal, white_times_gm, beta, cload):
    """kT/C of both phases and the sampled OTA noise, in band, referred to the input, V rms.

    The OTA noise left on the virtual ground at the end of phase 1 moves the
    charge shunt x v_n into Ci, while a volt of input moves signal coulombs
    (Cs/2 for the CP, Cs for the conventional), so it is referred to the
    input by shunt/signal.
    """
    kt = thermal_voltage(temp)
    switches = 4.0 * kt / cs
    amplifier = (shunt / signal) ** 2 * white_times_gm * beta / (4.0 * cload)
    return math.sqrt((switches + amplifier) / spec.osr)
