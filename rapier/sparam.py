# ------------------------------------------------------------------------------
# sparam.py    two-port S-parameters, Edwards-Sinsky stability and Touchstone files
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import skrf

from rapier.raw import RawFileError

S_NAMES = (("s_1_1", "s_1_2"),
           ("s_2_1", "s_2_2"))

# Below this band both ports reflect almost fully and mu sits within 1e-6 of
# 1, which says nothing of the margin.
BAND_LOW_HZ  = 0.5e9
BAND_HIGH_HZ = 10e9


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------

def network_from_raw(*plots, z0=50.0):
    """Two-port skrf Network from ngspice SP analysis plots, joined in order."""
    if not plots:
        raise ValueError("no SP analysis plot given")
    frequencies = [_frequency(plot) for plot in plots]
    frequency = np.concatenate(frequencies)
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency vector is not strictly increasing")

    s = np.empty((len(frequency), 2, 2), dtype=np.complex128)
    for row in range(2):
        for column in range(2):
            name = S_NAMES[row][column]
            parts = []
            for plot, points in zip(plots, frequencies):
                part = np.asarray(plot.vector(name), dtype=np.complex128)
                if part.shape != points.shape:
                    raise RawFileError(f"vector '{name}' has {len(part)} points, "
                                       f"frequency has {len(points)}")
                parts.append(part)
            s[:, row, column] = np.concatenate(parts)
    if np.any(~np.isfinite(s)):
        raise ValueError("S-parameters hold a non-finite value")

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                           s=s, z0=z0, name=plots[0].plotname)
    return network


def _frequency(plot):
    frequency = plot.vector("frequency")
    if np.iscomplexobj(frequency):
        if np.any(frequency.imag != 0):
            raise ValueError("frequency vector has an imaginary part")
        frequency = frequency.real
    frequency = np.asarray(frequency, dtype=np.float64)
    if len(frequency) < 1 or np.any(~np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("frequency vector must be finite and positive")
    return frequency


def _band(network, f_min, f_max):
    f = network.f
    low = f[0] if f_min is None else f_min
    high = f[-1] if f_max is None else f_max
    slack = 1e-9 * f[-1]
    if low > high or low < f[0] - slack or high > f[-1] + slack:
        raise ValueError(f"band [{low:.6g}, {high:.6g}] Hz lies outside the data "
                         f"[{f[0]:.6g}, {f[-1]:.6g}] Hz")
    inside = (f >= low - slack) & (f <= high + slack)
    if not np.any(inside):
        raise ValueError(f"no frequency point in [{low:.6g}, {high:.6g}] Hz")
    return inside


def _two_port(network):
    if network.nports != 2:
        raise ValueError(f"network has {network.nports} ports, expected 2")
    s = np.asarray(network.s, dtype=np.complex128)
    return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

def mu(network):
    """Edwards-Sinsky source-side mu at every frequency."""
    s11, s12, s21, s22 = _two_port(network)
    delta = s11 * s22 - s12 * s21
    return _ratio(1.0 - np.abs(s11) ** 2,
                  np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def mu_prime(network):
    """Edwards-Sinsky load-side mu at every frequency."""
    s11, s12, s21, s22 = _two_port(network)
    delta = s11 * s22 - s12 * s21
    return _ratio(1.0 - np.abs(s22) ** 2,
                  np.abs(s11 - np.conj(s22) * delta) + np.abs(s12 * s21))


def _ratio(numerator, denominator):
    # A matched unilateral two-port has a zero denominator and is stable
    with np.errstate(divide="ignore", invalid="ignore"):
        value = numerator / denominator
    if np.any(np.isnan(value)):
        raise ValueError("stability factor is undefined (0/0) at some frequency")
    return value


def _minimum(values, network, f_min, f_max):
    inside = _band(network, f_min, f_max)
    index = int(np.argmin(np.where(inside, values, np.inf)))
    return float(values[index]), float(network.f[index])


def mu_min(network, f_min=None, f_max=None):
    """Smallest mu over the band and the frequency where it occurs."""
    return _minimum(mu(network), network, f_min, f_max)


def mu_band_min(network, f_min=BAND_LOW_HZ, f_max=BAND_HIGH_HZ):
    """Smallest mu between 0.5 and 10 GHz and the frequency where it occurs."""
    return mu_min(network, f_min, f_max)


def mu_prime_min(network, f_min=None, f_max=None):
    """Smallest mu' over the band and the frequency where it occurs."""
    return _minimum(mu_prime(network), network, f_min, f_max)


# ------------------------------------------------------------------------------
# Single values
# ------------------------------------------------------------------------------

def s_db_at(network, i, j, frequency_hz):
    """|S_ij| in dB at one frequency, ports numbered from 1."""
    ports = network.nports
    if not (1 <= i <= ports and 1 <= j <= ports):
        raise ValueError(f"S{i}{j} does not exist in a {ports}-port")
    f = network.f
    if not f[0] <= frequency_hz <= f[-1]:
        raise ValueError(f"{frequency_hz:.6g} Hz lies outside the data "
                         f"[{f[0]:.6g}, {f[-1]:.6g}] Hz")
    values = np.asarray(network.s[:, i - 1, j - 1], dtype=np.complex128)
    value = complex(np.interp(frequency_hz, f, values.real),
                    np.interp(frequency_hz, f, values.imag))
    if value == 0:
        return float("-inf")
    return float(20.0 * np.log10(abs(value)))


# ------------------------------------------------------------------------------
# Touchstone
# ------------------------------------------------------------------------------

def write_touchstone(network, path, comments=()):
    """Write NETWORK to PATH as Touchstone 1.0 in real and imaginary parts.

    Frequency and data go out at full precision, so the file must read back
    equal to the network. It is read back here, and a mismatch is an error.
    """
    path = Path(path)
    suffix = f".s{network.nports}p"
    if path.suffix.lower() != suffix:
        raise ValueError(f"{path}: a {network.nports}-port needs the suffix {suffix}")
    if any("\n" in comment for comment in comments):
        raise ValueError("a Touchstone comment must be one line")
    z0 = np.asarray(network.z0)
    if np.any(z0 != z0.flat[0]) or z0.flat[0].imag != 0:
        raise ValueError("every port and frequency must share one real reference impedance")

    copy = network.copy()
    copy.frequency.unit = "Hz"
    copy.comments = "\n".join(f" {comment}" for comment in comments)
    path.parent.mkdir(parents=True, exist_ok=True)
    copy.write_touchstone(str(path), skrf_comment=False, form="ri")

    back = skrf.Network(str(path))
    if not (np.array_equal(back.f, network.f) and np.array_equal(back.s, network.s)
            and np.array_equal(back.z0, network.z0)):
        raise ValueError(f"{path} does not read back as the network written")
    return path
