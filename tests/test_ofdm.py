# ------------------------------------------------------------------------------
# test_ofdm.py    tests for the OFDM record, EVM and transmit mask
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rapier.ofdm import (DATA_CARRIERS, PILOT_CARRIERS, QAM64_POINTS, demodulate,
                         envelope_file, evm_percent, filesource_text, make_record,
                         mask_dbr, mask_margin_db, modulate, pilot_polarity,
                         scaled)

SYMBOLS = 40


@pytest.fixture(scope="module")
def record():
    return make_record(symbols=SYMBOLS, seed=7)


def tones(record, offsets_hz, amplitudes):
    t = record.times
    return sum(amplitude * np.exp(2j * np.pi * offset * t)
               for offset, amplitude in zip(offsets_hz, amplitudes))


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_record_layout(record):
    assert record.sample_rate == 80e6
    assert len(record.samples) == SYMBOLS * 80 * 4
    assert record.data.shape == (SYMBOLS, 48)
    assert len(set(DATA_CARRIERS) | set(PILOT_CARRIERS)) == 52
    assert np.mean(np.abs(QAM64_POINTS) ** 2) == pytest.approx(1.0, abs=1e-12)
    assert np.all(np.min(np.abs(record.data[..., None] - QAM64_POINTS), axis=-1) < 1e-12)


def test_pilot_polarity_starts_as_the_standard():
    expected = [1, 1, 1, 1, -1, -1, -1, 1, -1, -1, -1, -1, 1, 1, -1, 1]
    assert list(pilot_polarity(16)) == expected
    assert np.array_equal(pilot_polarity(254)[:127], pilot_polarity(254)[127:])


def test_power_and_papr(record):
    power = scaled(record, 0.37).samples
    assert np.mean(np.abs(power) ** 2) == pytest.approx(0.37 ** 2, rel=1e-12)
    papr_db = 10 * math.log10(np.max(np.abs(power) ** 2) / np.mean(np.abs(power) ** 2))
    assert 8.0 < papr_db < 13.0


def test_scaled_keeps_demodulation(record):
    louder = scaled(record, 2.5)
    assert np.allclose(demodulate(louder, louder.samples), record.data, atol=1e-12)


# ------------------------------------------------------------------------------
# EVM
# ------------------------------------------------------------------------------

def test_undistorted_record_has_no_evm(record):
    received = 0.3 * np.exp(1.1j) * record.samples
    assert evm_percent(record, received) < 0.01
    assert np.allclose(demodulate(record, received), record.data, atol=1e-10)


def test_known_carrier_error(record):
    # Error orthogonal to the data, so the fitted gain stays exactly 1
    rng = np.random.default_rng(3)
    error = rng.normal(size=record.data.shape) + 1j * rng.normal(size=record.data.shape)
    error -= record.data * np.vdot(record.data, error) / np.vdot(record.data, record.data)
    error *= 0.02 / math.sqrt(np.mean(np.abs(error) ** 2))

    silent = np.zeros_like(record.pilots)
    added = record.scale * modulate(error, silent, record.oversampling, record.window_ns)
    assert evm_percent(record, record.samples + added) == pytest.approx(2.0, rel=1e-9)
    assert evm_percent(record, record.samples + 2 * added) == pytest.approx(4.0, rel=1e-9)


def test_white_noise_at_known_snr(record):
    # Noise over the whole sampled band, of which 52 of 256 bins are occupied
    snr_db = 30.0
    occupied = 52 / (64 * record.oversampling)
    sigma = math.sqrt(10 ** (-snr_db / 10) / occupied / 2)
    rng = np.random.default_rng(11)
    noise = sigma * (rng.normal(size=len(record.samples))
                     + 1j * rng.normal(size=len(record.samples)))
    expected = 100 * 10 ** (-snr_db / 20)
    assert evm_percent(record, record.samples + noise) == pytest.approx(expected, rel=0.03)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("garble", [
    lambda x: x[:-1],
    lambda x: x[: len(x) // 2],
    lambda x: np.concatenate([x, x[:10]]),
    lambda x: x[:0],
    lambda x: np.where(np.arange(len(x)) == 500, np.nan, x),
    lambda x: np.where(np.arange(len(x)) == 500, np.inf, x),
    lambda x: np.zeros_like(x),
    lambda x: np.stack([x, x]),
])
def test_garbled_received_record_fails(record, garble):
    with pytest.raises(ValueError):
        evm_percent(record, garble(record.samples))
    if np.any(garble(record.samples)):
        with pytest.raises(ValueError):
            mask_margin_db(record, garble(record.samples))


@pytest.mark.parametrize("symbols", [0, -3, 2.5])
def test_symbol_count_must_be_positive(symbols):
    with pytest.raises(ValueError):
        make_record(symbols=symbols)


@pytest.mark.parametrize("rms", [0.0, -1.0, math.nan, math.inf])
def test_rms_target_must_be_positive(record, rms):
    with pytest.raises(ValueError):
        scaled(record, rms)


def test_record_too_short_for_the_spectrum():
    short = make_record(symbols=10)
    with pytest.raises(ValueError):
        mask_margin_db(short, short.samples)


# ------------------------------------------------------------------------------
# Mask
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, level", [
    (0.0, 0.0), (9e6, 0.0), (10e6, -10.0), (11e6, -20.0), (20e6, -28.0),
    (25e6, -34.0), (30e6, -40.0), (40e6, -40.0),
])
def test_mask_corners(offset, level):
    assert mask_dbr(offset) == level
    assert mask_dbr(-offset) == level


def test_margin_of_known_tones(record):
    # Tones on Welch bins, so each reads exactly its power relative to the carrier
    received = tones(record, [0.0, 25e6], [1.0, 0.1])
    assert mask_margin_db(record, received) == pytest.approx(-34.0 + 20.0, abs=1e-6)

    received = tones(record, [0.0, -10e6], [1.0, 10 ** (-5 / 20)])
    assert mask_margin_db(record, received) == pytest.approx(-10.0 + 5.0, abs=1e-6)


@pytest.mark.parametrize("upper, lower", [(0.1, 0.01), (0.01, 0.1)])
def test_margin_takes_the_worse_side(record, upper, lower):
    received = tones(record, [0.0, 25e6, -25e6], [1.0, upper, lower])
    assert mask_margin_db(record, received) == pytest.approx(-14.0, abs=1e-6)


def test_clean_record_meets_mask(record):
    assert mask_margin_db(record, record.samples) > 3.0


def test_cubic_distortion_costs_margin(record):
    clean = mask_margin_db(record, record.samples)
    drive = scaled(record, 0.5).samples
    distorted = drive - 0.3 * drive * np.abs(drive) ** 2
    assert mask_margin_db(record, distorted) < clean - 3.0


def test_tone_outside_the_channel_fails_mask(record):
    received = record.samples + tones(record, [25e6], [0.03])
    assert mask_margin_db(record, received) < 0


# ------------------------------------------------------------------------------
# Source text
# ------------------------------------------------------------------------------

def test_filesource_text(record):
    text = filesource_text(record.times[:4], record.samples.real[:4], record.samples.imag[:4])
    rows = np.array([line.split() for line in text.splitlines()], dtype=float)
    assert rows.shape == (4, 3)
    assert np.allclose(rows[:, 2], record.samples.imag[:4], rtol=1e-9, atol=0)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1e-9, 1e-9], [0.0, 1.0, 2.0]),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0]),
    ([0.0, 1e-9, 2e-9], [0.0, math.nan, 2.0]),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0]),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0j, 2.0]),
])
def test_garbled_source_points_fail(times, values):
    with pytest.raises(ValueError):
        filesource_text(times, values)


def test_envelope_file_closes_the_loop(record):
    rows = np.array([line.split() for line in envelope_file(record).splitlines()], dtype=float)
    assert rows.shape == (len(record.samples) + 1, 3)
    assert rows[-1, 0] == pytest.approx(len(record.samples) / record.sample_rate, rel=1e-12)
    assert np.allclose(rows[-1, 1:], rows[0, 1:], rtol=0, atol=0)
    assert np.allclose(rows[:-1, 1] + 1j * rows[:-1, 2], record.samples, rtol=0, atol=1e-9)
