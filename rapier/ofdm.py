# ------------------------------------------------------------------------------
# ofdm.py    802.11g OFDM record, EVM and transmit mask
# ------------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
from scipy import signal

SUBCARRIER_RATE_HZ = 20e6
FFT_SIZE           = 64
CYCLIC_PREFIX      = 16
SYMBOL_SAMPLES     = FFT_SIZE + CYCLIC_PREFIX
DEFAULT_SYMBOLS    = 1200
MINIMUM_AVERAGES   = 10

PILOT_CARRIERS = np.array([-21, -7, 7, 21])
PILOT_VALUES   = np.array([1.0, 1.0, 1.0, -1.0])
DATA_CARRIERS  = np.array([k for k in range(-26, 27)
                           if k != 0 and k not in PILOT_CARRIERS])

# 64-QAM levels of one axis, indexed by the bits b0 b1 b2 (IEEE Std 802.11,
# OFDM PHY, 64-QAM encoding table)
QAM64_LEVELS = np.array([-7, -5, -1, -3, 7, 5, 1, 3]) / math.sqrt(42.0)
QAM64_POINTS = (QAM64_LEVELS[:, None] + 1j * QAM64_LEVELS[None, :]).ravel()

# Transmit spectrum mask of the ERP-OFDM PHY
MASK_OFFSETS_HZ = np.array([0.0, 9e6, 11e6, 20e6, 30e6])
MASK_LEVELS_DBR = np.array([0.0, 0.0, -20.0, -28.0, -40.0])


@dataclasses.dataclass(frozen=True, eq=False)
class Record:
    """Baseband envelope of an OFDM burst and the points it carries."""
    samples:        np.ndarray
    sample_rate:    float
    symbols:        int
    data:           np.ndarray
    pilots:         np.ndarray
    oversampling:   int
    scale:          float
    window_ns:      float
    fft_size:       int        = FFT_SIZE
    cyclic_prefix:  int        = CYCLIC_PREFIX
    data_carriers:  np.ndarray = dataclasses.field(default_factory=lambda: DATA_CARRIERS.copy())
    pilot_carriers: np.ndarray = dataclasses.field(default_factory=lambda: PILOT_CARRIERS.copy())

    @property
    def times(self):
        return np.arange(len(self.samples)) / self.sample_rate


# ------------------------------------------------------------------------------
# Pilot polarity
# ------------------------------------------------------------------------------

def pilot_polarity(count):
    """Polarity p0, p1, ... of the pilots, from the all-ones scrambler."""
    state = [1] * 7
    polarity = []
    for _ in range(count):
        bit = state[6] ^ state[3]
        state = [bit] + state[:6]
        polarity.append(1.0 - 2.0 * bit)
    return np.array(polarity)


# ------------------------------------------------------------------------------
# Modulation
# ------------------------------------------------------------------------------

def _half_transition(oversampling, window_ns):
    if not (isinstance(oversampling, (int, np.integer)) and oversampling >= 1):
        raise ValueError(f"oversampling must be a positive integer, got {oversampling!r}")
    if not (math.isfinite(window_ns) and window_ns >= 0):
        raise ValueError(f"window_ns must be zero or positive, got {window_ns!r}")
    half = int(round(window_ns * 1e-9 / 2 * SUBCARRIER_RATE_HZ * oversampling))

    # The receiver's FFT starts half-way into the cyclic prefix, so each
    # transition must fit in the half prefix left at either end of the FFT.
    if half > CYCLIC_PREFIX // 2 * oversampling:
        raise ValueError(f"window of {window_ns} ns reaches into the FFT interval")
    return half


def _symbol_window(length, half):
    """Raised-cosine weights of one symbol, from -half to length + half - 1."""
    position = np.arange(-half, length + half, dtype=np.float64)
    weights = np.ones(length + 2 * half)
    if half == 0:
        return weights
    rising = position < half
    falling = position >= length - half
    weights[rising] = np.sin(np.pi / 2 * (0.5 + position[rising] / (2 * half))) ** 2
    weights[falling] = np.sin(np.pi / 2 * (0.5 - (position[falling] - length) / (2 * half))) ** 2
    return weights


def modulate(data, pilots, oversampling=4, window_ns=100.0):
    """Windowed time-domain symbols of the given carrier values, unscaled."""
    data = np.asarray(data, dtype=np.complex128)
    pilots = np.asarray(pilots, dtype=np.complex128)
    if data.ndim != 2 or data.shape[1] != len(DATA_CARRIERS) or len(data) < 1:
        raise ValueError(f"data must have shape (symbols, {len(DATA_CARRIERS)}), got {data.shape}")
    if pilots.shape != (len(data), len(PILOT_CARRIERS)):
        raise ValueError(f"pilots must have shape ({len(data)}, {len(PILOT_CARRIERS)}), "
                         f"got {pilots.shape}")
    half = _half_transition(oversampling, window_ns)
    size = FFT_SIZE * oversampling
    prefix = CYCLIC_PREFIX * oversampling
    length = SYMBOL_SAMPLES * oversampling

    # Zero-padded IFFT
    bins = np.zeros((len(data), size), dtype=np.complex128)
    bins[:, DATA_CARRIERS % size] = data
    bins[:, PILOT_CARRIERS % size] = pilots
    periods = np.fft.ifft(bins, axis=1)

    # Cyclic extension and window
    index = (np.arange(-half, length + half) - prefix) % size
    extended = periods[:, index] * _symbol_window(length, half)

    # Overlap-add of the transitions
    # The last symbol's tail wraps onto the first symbol's head. The record is
    # then circular and can be repeated without a step.
    samples = np.zeros(len(data) * length, dtype=np.complex128)
    for number, symbol in enumerate(extended):
        positions = (number * length + np.arange(-half, length + half)) % len(samples)
        np.add.at(samples, positions, symbol)
    return samples


def make_record(symbols=DEFAULT_SYMBOLS, oversampling=4, seed=1, window_ns=100.0):
    """54 Mbit/s ERP-OFDM burst of random 64-QAM data at unit RMS."""
    if not (isinstance(symbols, (int, np.integer)) and symbols >= 1):
        raise ValueError(f"symbol count must be a positive integer, got {symbols!r}")

    # Random uncoded bits are enough for EVM and spectrum, so the convolutional
    # coder, interleaver and scrambler of the standard are left out.
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, size=(symbols, len(DATA_CARRIERS), 6))
    in_phase = QAM64_LEVELS[4 * bits[..., 0] + 2 * bits[..., 1] + bits[..., 2]]
    quadrature = QAM64_LEVELS[4 * bits[..., 3] + 2 * bits[..., 4] + bits[..., 5]]
    data = in_phase + 1j * quadrature

    # Pilots of data symbol n take polarity p(n + 1), p0 belonging to SIGNAL
    polarity = pilot_polarity(127)[(np.arange(symbols) + 1) % 127]
    pilots = polarity[:, None] * PILOT_VALUES[None, :] + 0j

    raw = modulate(data, pilots, oversampling, window_ns)
    scale = 1.0 / math.sqrt(np.mean(np.abs(raw) ** 2))
    return Record(samples=raw * scale, sample_rate=SUBCARRIER_RATE_HZ * oversampling,
                  symbols=symbols, data=data, pilots=pilots, oversampling=oversampling,
                  scale=scale, window_ns=float(window_ns))


def scaled(record, rms):
    """The record with its envelope scaled to the given RMS magnitude."""
    if not (isinstance(rms, (int, float, np.floating, np.integer))
            and math.isfinite(rms) and rms > 0):
        raise ValueError(f"RMS target must be positive and finite, got {rms!r}")
    samples = _checked_samples(record, record.samples, "record")
    factor = rms / math.sqrt(np.mean(np.abs(samples) ** 2))
    return dataclasses.replace(record, samples=samples * factor,
                               scale=record.scale * factor)


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _checked_samples(record, received, name="received record"):
    if record.symbols < 1:
        raise ValueError(f"record holds no symbols ({record.symbols})")
    expected = record.symbols * (record.fft_size + record.cyclic_prefix) * record.oversampling
    if len(record.samples) != expected:
        raise ValueError(f"record holds {len(record.samples)} samples, "
                         f"{record.symbols} symbols need {expected}")
    samples = np.asarray(received)
    if samples.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {samples.shape}")
    if len(samples) == 0:
        raise ValueError(f"{name} is empty")
    if len(samples) != expected:
        raise ValueError(f"{name} holds {len(samples)} samples, the record {expected}")
    samples = samples.astype(np.complex128)
    if not np.all(np.isfinite(samples)):
        raise ValueError(f"{name} holds NaN or infinite samples")
    return samples


# ------------------------------------------------------------------------------
# Demodulation and EVM
# ------------------------------------------------------------------------------

def _carrier_points(record, received):
    samples = _checked_samples(record, received)
    size = record.fft_size * record.oversampling
    prefix = record.cyclic_prefix * record.oversampling
    advance = prefix // 2

    # The FFT starts half-way into the cyclic prefix, clear of the window
    # transitions. The known rotation of that early start is undone per
    # carrier; it is part of the receiver, not an equaliser.
    start = prefix - advance
    symbols = samples.reshape(record.symbols, prefix + size)[:, start:start + size]
    bins = np.fft.fft(symbols, axis=1)[:, record.data_carriers % size]
    rotation = np.exp(2j * np.pi * record.data_carriers * advance / size)
    return bins * rotation / record.scale


def demodulate(record, received):
    """Data-carrier points of the received record after one complex gain."""
    points = _carrier_points(record, received)
    reference = record.data
    power = np.vdot(reference, reference).real
    gain = np.vdot(reference, points) / power
    if abs(gain) == 0:
        raise ValueError("received record carries nothing on the data carriers")
    return points / gain


def evm_percent(record, received):
    """RMS error vector of all data carriers, in percent of the constellation RMS."""
    error = demodulate(record, received) - record.data
    reference_power = np.mean(np.abs(QAM64_POINTS) ** 2)
    return float(100.0 * math.sqrt(np.mean(np.abs(error) ** 2) / reference_power))


# ------------------------------------------------------------------------------
# Spectrum and mask
# ------------------------------------------------------------------------------


def spectrum(record, received, rbw_hz=100e3):
    """Welch density of the received envelope in dB relative to its peak."""
    samples = _checked_samples(record, received)
    if not (math.isfinite(rbw_hz) and rbw_hz > 0):
        raise ValueError(f"resolution bandwidth must be positive, got {rbw_hz!r}")

    # A Hann segment of N points has a noise bandwidth of 1.5 fs / N
    segment = int(round(1.5 * record.sample_rate / rbw_hz))
    averages = (len(samples) - segment) // (segment // 2) + 1
    if segment < 16 or averages < MINIMUM_AVERAGES:
        raise ValueError(f"{len(samples)} samples give {averages} averages of "
                         f"{segment} points at {rbw_hz:.6g} Hz, fewer than {MINIMUM_AVERAGES}")

    frequency, density = signal.welch(samples, fs=record.sample_rate, window="hann",
                                      nperseg=segment, noverlap=segment // 2,
                                      detrend=False, return_onesided=False,
                                      scaling="density")
    peak = density.max()
    if not peak > 0:
        raise ValueError("received record has no power")
    order = np.argsort(frequency)
    with np.errstate(divide="ignore"):
        return frequency[order], 10.0 * np.log10(density[order] / peak)


def mask_dbr(offset_hz):
    """Transmit mask in dBr at the given frequency offsets."""
    offset = np.abs(np.asarray(offset_hz, dtype=np.float64))
    if not np.all(np.isfinite(offset)):
        raise ValueError("frequency offset is not finite")
    levels = np.interp(offset, MASK_OFFSETS_HZ, MASK_LEVELS_DBR)
    return float(levels) if levels.ndim == 0 else levels


def mask_margin_db(record, received):
    """Smallest distance in dB of the spectrum below the mask (positive passes)."""
    frequency, dbr = spectrum(record, received)
    if record.sample_rate / 2 < MASK_OFFSETS_HZ[-1]:
        raise ValueError(f"simulated band of +-{record.sample_rate / 2:.6g} Hz ends "
                         f"before the last mask corner at {MASK_OFFSETS_HZ[-1]:.6g} Hz")

    # The spectrum is referred to its own peak, so under 9 MHz it never rises
    # above the 0 dBr line and touches it at the peak. Only offsets where the
    # mask lies below 0 dBr are judged, out to the edge of the band.
    mask = mask_dbr(frequency)
    judged = mask < 0
    if np.any(dbr[~judged] > 0):
        raise ValueError("spectrum exceeds its own reference level")
    return float(np.min(mask[judged] - dbr[judged]))


# ------------------------------------------------------------------------------
# Source text for ngspice
# ------------------------------------------------------------------------------

def _source_points(times, columns):
    times = np.asarray(times, dtype=np.float64)
    if times.ndim != 1 or len(times) < 2:
        raise ValueError("times must be one-dimensional and hold two points or more")
    if not np.all(np.isfinite(times)):
        raise ValueError("times hold NaN or infinite values")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times are not strictly increasing")
    if not columns:
        raise ValueError("no value column given")
    checked = []
    for column in columns:
        values = np.asarray(column)
        if np.iscomplexobj(values):
            raise ValueError("source values must be real, so I and Q go in separate columns")
        values = values.astype(np.float64)
        if values.shape != times.shape:
            raise ValueError(f"value column of shape {values.shape} does not match "
                             f"{len(times)} times")
        if not np.all(np.isfinite(values)):
            raise ValueError("source values hold NaN or infinite values")
        checked.append(values)
    return times, checked


def filesource_text(times, *columns):
    """Data file of the XSPICE filesource model, one time and its values a line."""
    times, columns = _source_points(times, columns)
    rows = np.column_stack([times] + columns)
    return "".join(f"{row[0]:.12e}" + "".join(f" {value:.10e}" for value in row[1:]) + "\n"
                   for row in rows)


def envelope_file(record):
    """Filesource data of the record's I and Q, one row past the last sample.

    The filesource model drops to zero at its last row in long runs, so the
    file closes with the first sample repeated one period after the end, where
    the circular record continues anyway.
    """
    samples = _checked_samples(record, record.samples, "record")
    times = np.arange(len(samples) + 1) / record.sample_rate
    closed = np.append(samples, samples[0])
    return filesource_text(times, closed.real, closed.imag)
