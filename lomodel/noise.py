"""Phase-noise estimate of the ring VCO from .noise at operating points."""

import math
import re

from . import ModelError

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
RING_STAGES = 3
RING_NODES = 2 * RING_STAGES
# Rise-time constant of the closed-form ISF of a ring (Hajimiri and Lee)
ISF_ETA = 0.75
DIVIDE_BY_2_DB = 20 * math.log10(2)
# ngspice prints noise to seven digits, so a shortfall below this share is no shortfall
PRINT_PRECISION = 1e-4

PARTS = {
    "tuning leg": ("xmt", "xrt", "xmts"),
    "fixed leg": ("xmf", "xrf", "xmd1", "xmd2", "xrr", "xmrs", "xmgo"),
    "mirror and level shift": ("xmp", "xmfo", "xrs", "xms", "xmsg", "xrb", "xmpx", "xmpb", "xinvp", "xinvn"),
}
# V2I devices listed in no part above (the servo, the reference and any later device) are summed here
REST_PART = "servo and reference"
SINK_PART = "ring sink"
GENERATORS = re.compile(r"(_|\.)(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|thermal)$")


def thermal_current_psd(resistance, temp_c):
    """4kT/R in A^2/Hz."""
    if resistance <= 0:
        raise ModelError(f"resistance {resistance} is not positive")
    return 4 * BOLTZMANN * (temp_c + 273.15) / resistance


def device_of(key):
    """Instance path of a noise contribution (xv2i.xmt, xcore.x3), or None for a generator or a total."""
    if not key.startswith(("onoise.", "onoise_")) or key in ("onoise_spectrum", "onoise_total"):
        return None
    if GENERATORS.search(key):
        return None
    path = key.split(".", 1)[1] if key.startswith("onoise.") else key[len("onoise_"):]
    parts = path.split(".")
    if parts[0] in ("m", "r", "c", "d", "q"):
        parts = parts[1:]
    return ".".join(parts[:2]) if len(parts) >= 2 else None


def tuning_path(contributions, resistances, temp_c):
    """Output current noise of the tuning path (A^2/Hz) by part, with each resistor's thermal noise made whole.

    Each V2I resistor has a probe that puts 4kT x 1 A^2/Hz across it, so the probe's
    contribution p^2 gives that resistor's gain, and its thermal noise at the output is
    p^2 / R. Where the kit's resistor model reports less than that, the difference is added.
    resistances maps each resistor instance (xrt) to its resistance in Ohm.
    """
    # Sum each device's generators, then the devices by part
    devices = {}
    for key, value in contributions.items():
        device = device_of(key)
        if device:
            devices[device] = devices.get(device, 0.0) + value ** 2
    parts = {name: 0.0 for name in (*PARTS, REST_PART, SINK_PART, "resistor thermal added")}
    probes = 0.0
    for device, power in devices.items():
        owner, name = device.split(".", 1)
        if owner == "xcore":
            parts[SINK_PART] += power
        elif owner == "xv2i" and name.startswith("rzx"):
            probes += power
        elif owner == "xv2i":
            parts[next((part for part, names in PARTS.items() if name in names), REST_PART)] += power

    # Compare each resistor's 4kT/R at the output with what the kit reports
    checks = {}
    for name, resistance in resistances.items():
        probe = devices.get(f"xv2i.rz{name}")
        if probe is None:
            raise ModelError(f"no noise contribution from the probe of {name}")
        gain_squared = probe / thermal_current_psd(1.0, temp_c)
        expected = thermal_current_psd(resistance, temp_c) * gain_squared
        reported = devices.get(f"xv2i.{name}", 0.0)
        added = 0.0 if reported >= expected * (1 - PRINT_PRECISION) else expected - reported
        parts["resistor thermal added"] += added
        checks[name] = {"expected": expected, "reported": reported, "added": added}

    # Take the probes out of the total
    total = contributions["onoise_spectrum"] ** 2 - probes + parts["resistor thermal added"]
    listed = sum(parts.values())
    if total <= 0 or abs(listed - total) > 0.05 * total:
        raise ModelError(f"tuning-path noise by part ({listed:.3g}) does not add up to its total ({total:.3g}) A^2/Hz")
    return total, parts, checks


def largest_devices(contributions, count=3):
    """The devices with the most output noise power (A^2/Hz), largest first, probes left out."""
    devices = {}
    for key, value in contributions.items():
        device = device_of(key)
        if device and not device.split(".", 1)[1].startswith("rzx"):
            devices[device] = devices.get(device, 0.0) + value ** 2
    return sorted(devices.items(), key=lambda item: -item[1])[:count]


def fm_phase_noise(current_psd, gain_hz_per_a, offset_hz=OFFSET_HZ):
    """L(fm) of a current noise S_I that moves the frequency by df/dI: S_f / (2 fm^2), as a power ratio."""
    return gain_hz_per_a ** 2 * current_psd / (2 * offset_hz ** 2)


def gamma_rms(stages=RING_STAGES, eta=ISF_ETA):
    """RMS of the impulse sensitivity function of a ring of N stages, sqrt(2 pi^2 / (3 eta^3)) / N^1.5."""
    return math.sqrt(2 * math.pi ** 2 / (3 * eta ** 3)) / stages ** 1.5


def ring_phase_noise(node_psd, charge, offset_hz=OFFSET_HZ, nodes=RING_NODES, gamma=None):
    """L(fm) of the ring devices: Gamma_rms^2 * nodes * i_n^2/df / (2 q_max^2 dw^2), as a power ratio."""
    if charge <= 0:
        raise ModelError(f"node charge {charge} is not positive")
    gamma = gamma_rms() if gamma is None else gamma
    return gamma ** 2 * nodes * node_psd / (2 * charge ** 2 * (2 * math.pi * offset_hz) ** 2)


def dbc(ratio):
    if ratio <= 0:
        raise ModelError(f"phase noise {ratio} is not positive")
    return 10 * math.log10(ratio)


def estimate(tuning_psd, gain_hz_per_a, node_psd, node_capacitance, rail, offset_hz=OFFSET_HZ):
    """Phase-noise estimate in dBc/Hz at the VCO and at the divide-by-2 output, with its two parts.

    This is an estimate, not a periodic noise analysis, which ngspice does not have. Two parts
    are added as powers:

    * FM from the tuning path: the current noise S_I of the V2I (both legs, the reference
      and the servo) and of the ring sink at the offset, times (df/dI)^2, gives S_f, and
      L = S_f / (2 fm^2).
    * The ring devices, by the impulse sensitivity function (Hajimiri and Lee, "A general
      theory of phase noise in electrical oscillators", section on ring oscillators):
      L = Gamma_rms^2 * nodes * i_n^2/df / (2 q_max^2 dw^2), with the node noise current
      from .noise at a stage's switching point (outputs at the trip point, inputs at the
      rails) and q_max = C_node * V, V being the ring's voltage VDD - VS.

    Divide-by-2 takes 6 dB off.
    """
    fm = fm_phase_noise(tuning_psd, gain_hz_per_a, offset_hz)
    ring = ring_phase_noise(node_psd, node_capacitance * rail, offset_hz)
    vco = dbc(fm + ring)
    return {"pn_1mhz_dbc": vco - DIVIDE_BY_2_DB, "pn_vco_1mhz_dbc": vco,
            "pn_tuning_dbc": dbc(fm) - DIVIDE_BY_2_DB, "pn_ring_dbc": dbc(ring) - DIVIDE_BY_2_DB}
