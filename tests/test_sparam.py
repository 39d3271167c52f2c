# ------------------------------------------------------------------------------
# test_sparam.py    tests for S-parameters, stability and Touchstone files
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest
import skrf

from benches.sparam import check_touchstone
from rapier.raw import Plot, RawFileError, read_plot
from rapier.sparam import (mu, mu_band_min, mu_min, mu_prime, mu_prime_min, network_from_raw,
                           s_db_at, write_touchstone)


def two_port(frequencies, s11, s12, s21, s22):
    s = np.empty((len(frequencies), 2, 2), dtype=np.complex128)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=50)


def sp_plot(frequencies, names=("s_1_1", "s_1_2", "s_2_1", "s_2_2"), offset=0.0):
    data = {"frequency": np.asarray(frequencies, dtype=np.complex128)}
    for index, name in enumerate(names):
        data[name] = np.full(len(frequencies), 0.1 * (index + 1) + offset + 0.05j)
    return Plot(title="sp", plotname="SP Analysis", flags="complex",
                names=list(data), data=data)


# ------------------------------------------------------------------------------
# Network from ngspice
# ------------------------------------------------------------------------------

def test_attenuator_from_ngspice(cases):
    # Matched 6 dB pi section: S11 = S22 = 0 and S21 = S12 = 0.5, so mu = 1 / 0.25
    network = network_from_raw(read_plot(cases / "attenuator_sp.rawfile", "sp"))
    assert network.s.dtype == np.complex128
    np.testing.assert_allclose(network.f, [1e9, 2e9, 3e9], rtol=1e-12)
    np.testing.assert_allclose(network.s[:, 1, 0], 0.5, atol=1e-12)
    np.testing.assert_allclose(network.s[:, 0, 0], 0.0, atol=1e-12)

    value, _ = mu_min(network)
    assert value == pytest.approx(4.0, abs=1e-9)
    assert mu_prime_min(network)[0] == pytest.approx(4.0, abs=1e-9)
    assert s_db_at(network, 2, 1, 2.45e9) == pytest.approx(20 * math.log10(0.5), abs=1e-9)


def test_plot_order_and_missing_vector():
    network = network_from_raw(sp_plot([1e9, 2e9]))
    assert network.s[0, 0, 1] == pytest.approx(0.2 + 0.05j)
    assert network.s[0, 1, 0] == pytest.approx(0.3 + 0.05j)
    with pytest.raises(RawFileError, match="s_2_2"):
        network_from_raw(sp_plot([1e9, 2e9], names=("s_1_1", "s_1_2", "s_2_1")))
    with pytest.raises(ValueError):
        network_from_raw(sp_plot([2e9, 1e9]))


def test_plots_join_in_frequency():
    # The decade sweep and the lone 30 GHz point come as two plots
    network = network_from_raw(sp_plot([1e9, 2e9]), sp_plot([3e9], offset=0.01))
    np.testing.assert_allclose(network.f, [1e9, 2e9, 3e9], rtol=1e-12)
    assert network.s[1, 1, 0] == pytest.approx(0.3 + 0.05j)
    assert network.s[2, 1, 0] == pytest.approx(0.31 + 0.05j)
    with pytest.raises(ValueError):
        network_from_raw(sp_plot([1e9, 2e9]), sp_plot([2e9]))
    with pytest.raises(ValueError):
        network_from_raw(sp_plot([3e9]), sp_plot([1e9, 2e9]))
    with pytest.raises(RawFileError, match="s_2_2"):
        network_from_raw(sp_plot([1e9, 2e9]), sp_plot([3e9], names=("s_1_1", "s_1_2", "s_2_1")))
    with pytest.raises(ValueError):
        network_from_raw()


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

def test_mu_hand_computed():
    # S11 = 0.6, S21 = 2, S22 = 0.4j. With S12 = 0.1:
    #   delta = 0.24j - 0.2, conj(S11) delta = -0.12 + 0.144j
    #   |S22 - conj(S11) delta| = |0.12 + 0.256j| = sqrt(0.079936)
    #   mu = (1 - 0.36) / (sqrt(0.079936) + 0.2)
    # With S12 = 0.3:
    #   delta = 0.24j - 0.6, |S22 - conj(S11) delta| = |0.36 + 0.256j| = sqrt(0.195136)
    #   mu = 0.64 / (sqrt(0.195136) + 0.6)
    stable = 0.64 / (math.sqrt(0.079936) + 0.2)
    unstable = 0.64 / (math.sqrt(0.195136) + 0.6)
    assert stable == pytest.approx(1.32579, abs=1e-5)
    assert unstable == pytest.approx(0.61436, abs=1e-5)

    network = two_port([1e9, 2e9], 0.6, [0.1, 0.3], 2.0, 0.4j)
    np.testing.assert_allclose(mu(network), [stable, unstable], rtol=0, atol=1e-9)
    value, frequency = mu_min(network)
    assert value == pytest.approx(unstable, abs=1e-9)
    assert frequency == 2e9
    assert mu_min(network, f_max=1.5e9) == pytest.approx((stable, 1e9), abs=1e-9)


def test_mu_prime_hand_computed():
    # Ports swapped, so mu' of the swapped network is mu of the original
    network = two_port([1e9], 0.4j, 2.0, 0.1, 0.6)
    assert mu_prime_min(network)[0] == pytest.approx(0.64 / (math.sqrt(0.079936) + 0.2),
                                                     abs=1e-9)


def test_mu_agrees_with_rollet():
    # mu > 1 exactly when K > 1 and |delta| < 1
    rng = np.random.default_rng(7)
    count = 400

    def polar(low, high):
        return rng.uniform(low, high, count) * np.exp(2j * np.pi * rng.random(count))

    network = two_port(np.linspace(1e9, 5e9, count), polar(0, 0.95), polar(0, 0.4),
                       polar(0.5, 5.0), polar(0, 0.95))
    s = network.s
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    rollet = (network.stability > 1) & (delta < 1)
    margin = np.abs(mu(network) - 1) > 1e-9
    assert np.array_equal((mu(network) > 1)[margin], rollet[margin])
    assert np.array_equal((mu_prime(network) > 1)[margin], rollet[margin])
    assert 0 < rollet.sum() < count


def test_band_minimum_differs_from_sweep_minimum():
    # With S12 = 0, mu = 1 / |S22|. Near-total reflection at 1 MHz gives the
    # lowest mu of the sweep, while 0.4 GHz and 12 GHz lie outside the band.
    frequencies = [1e6, 0.4e9, 0.5e9, 2.8e9, 10e9, 12e9, 30e9]
    s22 = [0.99, 0.8, 0.5, 0.4j, 2 / 3, 0.9, 0.5]
    s12 = [0.0, 0.0, 0.0, 0.1, 0.0, 0.0, 0.0]
    network = two_port(frequencies, 0.6, s12, 2.0, s22)
    hand = 0.64 / (math.sqrt(0.079936) + 0.2)

    assert mu_min(network) == pytest.approx((1 / 0.99, 1e6), abs=1e-9)
    value, frequency = mu_band_min(network)
    assert value == pytest.approx(hand, abs=1e-9)
    assert frequency == 2.8e9

    # The band edges count, a point just outside does not
    network = two_port(frequencies, 0.6, 0.0, 2.0, [0.99, 0.95, 0.7, 0.5, 0.75, 0.99, 0.5])
    assert mu_band_min(network) == pytest.approx((1 / 0.75, 10e9), abs=1e-9)


def test_band_outside_data():
    network = two_port([1e9, 2e9], 0.6, 0.1, 2.0, 0.4j)
    with pytest.raises(ValueError):
        mu_min(network, f_min=0.5e9)
    with pytest.raises(ValueError):
        mu_min(network, f_min=1.2e9, f_max=1.8e9)
    with pytest.raises(ValueError):
        mu_band_min(two_port([1e9, 2e9, 5e9], 0.6, 0.1, 2.0, 0.4j))


# ------------------------------------------------------------------------------
# Single values
# ------------------------------------------------------------------------------

def test_s_db_interpolates_real_and_imaginary():
    # Halfway between 1 and 1j is 0.5 + 0.5j, 3 dB down, not the 0 dB of the magnitudes
    network = two_port([1e9, 2e9], 0.0, 0.0, [1.0, 1j], 0.0)
    assert s_db_at(network, 2, 1, 1.5e9) == pytest.approx(-10 * math.log10(2), abs=1e-9)
    assert s_db_at(network, 2, 1, 1.25e9) == pytest.approx(
        20 * math.log10(abs(0.75 + 0.25j)), abs=1e-9)
    with pytest.raises(ValueError):
        s_db_at(network, 2, 1, 2.1e9)
    with pytest.raises(ValueError):
        s_db_at(network, 3, 1, 1.5e9)


# ------------------------------------------------------------------------------
# Touchstone
# ------------------------------------------------------------------------------

def test_attenuator_touchstone_round_trip(cases, tmp_path):
    network = network_from_raw(read_plot(cases / "attenuator_sp.rawfile", "sp"))
    path = write_touchstone(network, tmp_path / "attenuator.s2p",
                            ["Matched 6 dB pi attenuator", "50 ohm"])
    lines = path.read_text().splitlines()
    assert lines[:2] == ["! Matched 6 dB pi attenuator", "! 50 ohm"]
    assert lines[2].split() == ["#", "Hz", "S", "RI", "R", "50.0"]

    back = skrf.Network(str(path))
    np.testing.assert_array_equal(back.f, [1e9, 2e9, 3e9])
    np.testing.assert_array_equal(back.s, network.s)
    np.testing.assert_array_equal(back.z0, network.z0)
    np.testing.assert_allclose(back.s[:, 1, 0], 0.5, atol=1e-12)


def test_touchstone_keeps_port_order(tmp_path):
    # S21 of 2 against S12 of 0.1, so swapped ports or a lost imaginary part show
    network = two_port([1e6, 30e9], 0.6, [0.1, 0.3], [2.0, -1.5j], 0.4j)
    back = skrf.Network(str(write_touchstone(network, tmp_path / "amplifier.s2p")))
    np.testing.assert_array_equal(back.f, [1e6, 30e9])
    np.testing.assert_array_equal(back.s[:, 1, 0], [2.0, -1.5j])
    np.testing.assert_array_equal(back.s[:, 0, 1], [0.1, 0.3])
    np.testing.assert_array_equal(back.s[:, 1, 1], [0.4j, 0.4j])


def test_touchstone_refuses_bad_requests(tmp_path):
    network = two_port([1e9, 2e9], 0.6, 0.1, 2.0, 0.4j)
    with pytest.raises(ValueError):
        write_touchstone(network, tmp_path / "amplifier.s1p")
    with pytest.raises(ValueError):
        write_touchstone(network, tmp_path / "amplifier.s2p", ["two\nlines"])
    network.z0 = [50, 75]
    with pytest.raises(ValueError):
        write_touchstone(network, tmp_path / "amplifier.s2p")


def test_touchstone_check(tmp_path, capsys):
    good = write_touchstone(two_port([1e6, 1e9, 30e9], 0.6, 0.1, 2.0, 0.4j), tmp_path / "good.s2p")
    check_touchstone([str(good)])
    assert "3 points from 1 MHz to 30 GHz" in capsys.readouterr().out

    short = write_touchstone(two_port([1e6, 1e9, 29.5e9], 0.6, 0.1, 2.0, 0.4j), tmp_path / "short.s2p")
    with pytest.raises(SystemExit):
        check_touchstone([str(good), str(short)])
    with pytest.raises(SystemExit):
        check_touchstone([])

    garbled = tmp_path / "garbled.s2p"
    garbled.write_text("\n".join(good.read_text().splitlines()[:3] + ["30000000000.0 0.6 0"]) + "\n")
    with pytest.raises(ValueError):
        check_touchstone([str(garbled)])
    with pytest.raises(FileNotFoundError):
        check_touchstone([str(tmp_path / "absent.s2p")])
