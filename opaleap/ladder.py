"""Ideal z-domain response of the LDI leapfrog ladder and its capacitor synthesis."""

import math

import numpy as np

FS = 10e6
FC = 500e3
FC_WIDE = 1e6

# doubly terminated third-order Butterworth, Rs = RL = 1, wc = 1
PROTOTYPE = {"c1": 1.0, "l2": 2.0, "c3": 1.0}

# integrating capacitors fixed by the kT/C budget, input cap fixed by the trim LSB
CIN = 4.80e-12
CINT2 = 10.80e-12
CINT3 = 6.72e-12

# recentring target for the gain at fc relative to 100 kHz
TARGET_GAIN_DB = -3.15

# The transistors' gain at fc sits 0.04 to 0.25 dB below the model's, most at the slow
# corners, so k2 and k3 are raised by 1 % after the swing scaling (+0.11 dB at fc). int1's
# ratios, and so its drawn array, stay as they are.
CENTRING = 1.01


# The 1 MHz mode switches part of int2's and int3's Cint out, in whole units of each Cint. Scaling
# every k by the same factor gives only 25.0 dB at 3 MHz in the sampled ladder, so int1 is kept
# whole and int2 keeps the smallest share: gain at 1 MHz -2.99 dB, 29.1 dB at 3 MHz, no peaking.
CINT_UNITS = {"int2": 175, "int3": 109}
WIDE_KEPT_UNITS = {"int2": 66, "int3": 64}


def wide_coefficients(coefficients):
    """k1, k2, k3 of the 1 MHz mode from those of the 500 kHz mode."""
    k1, k2, k3 = coefficients
    return (k1,
            k2 * CINT_UNITS["int2"] / WIDE_KEPT_UNITS["int2"],
            k3 * CINT_UNITS["int3"] / WIDE_KEPT_UNITS["int3"])


def prewarped_k(fc=FC, fs=FS):
    """LDI integrator coefficient wa T = 2 sin(pi fc / fs)."""
    return 2.0 * math.sin(math.pi * fc / fs)


def states(f, k1, k2, k3, a1=1.0, a2=1.0, damp_now=0.5, damp_late=0.5, fs=FS):
    """Complex V1, V2, V3 per unit input at frequency f.

    V1 and V3 are taken at the end of p2, V2 at the end of p1. a1 and a2 are the
    swing scaling of V1 and V2 (states W = V / a). damp_now is the share of each
    termination sampled in the integrating phase, damp_late the share sampled in
    the other phase.
    """
    zi = np.exp(-2j * np.pi * f / fs)
    matrix = np.array([
        [(1 - zi) + k1 * (damp_now + damp_late * zi), k1 * a2 / a1, 0],
        [-k2 * zi * a1 / a2, (1 - zi), k2 * zi / a2],
        [0, -k3 * a2, (1 - zi) + k3 * (damp_now + damp_late * zi)],
    ], dtype=complex)
    rhs = np.array([2 * k1 / a1, 0, 0], dtype=complex)
    return np.linalg.solve(matrix, rhs)


def gain_db(f, coefficients, ref=100e3, **kw):
    """Output gain at f relative to ref, in dB."""
    out = abs(states(f, *coefficients, **kw)[2])
    base = abs(states(ref, *coefficients, **kw)[2])
    return 20 * math.log10(out / base)


def recentre(target_db=TARGET_GAIN_DB, fc=FC):
    """Common scale of every k that puts the fc gain at target_db (bisection)."""
    k = prewarped_k()
    low, high = 0.8, 1.2
    for _ in range(60):
        mid = 0.5 * (low + high)
        if gain_db(fc, (mid * k, mid * k / 2, mid * k)) > target_db:
            high = mid
        else:
            low = mid
    return 0.5 * (low + high)


def peak_swings(coefficients, points=2000):
    """Peak |V1|, |V2|, |V3| per unit input over 1 kHz to fs/2."""
    freqs = np.linspace(1e3, FS / 2, points)
    values = np.array([abs(states(f, *coefficients)) for f in freqs])
    return values.max(axis=0)


def synthesis():
    """Coefficients, swing scaling and branch capacitors (farads, per side)."""
    scale = recentre()
    k = prewarped_k() * scale
    k1, k2, k3 = k / PROTOTYPE["c1"], k / PROTOTYPE["l2"], k / PROTOTYPE["c3"]
    swings = peak_swings((k1, k2, k3))
    a1, a2 = swings[0] / swings[2], swings[1] / swings[2]
    k2, k3 = k2 * CENTRING, k3 * CENTRING
    cint1 = CIN * a1 / (2 * k1)
    caps = {
        "int1.cint": cint1,
        "int1.cin": CIN,
        "int1.cfb": k1 * a2 / a1 * cint1,
        "int1.cdamp_now": k1 / 2 * cint1,
        "int1.cdamp_late": k1 / 2 * cint1,
        "int2.cint": CINT2,
        "int2.cv1": k2 * a1 / a2 * CINT2,
        "int2.cv3": k2 / a2 * CINT2,
        "int3.cint": CINT3,
        "int3.cv2": k3 * a2 * CINT3,
        "int3.cdamp_now": k3 / 2 * CINT3,
        "int3.cdamp_late": k3 / 2 * CINT3,
    }
    for name in ("int2", "int3"):
        share = WIDE_KEPT_UNITS[name] / CINT_UNITS[name]
        caps[f"{name}.cint_kept"] = share * caps[f"{name}.cint"]
        caps[f"{name}.cint_added"] = (1 - share) * caps[f"{name}.cint"]
    return {"scale": scale, "k": (k1, k2, k3), "a": (a1, a2), "caps": caps}
