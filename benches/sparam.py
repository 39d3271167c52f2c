# ==============================================================================
# sparam.py
# Gain, match and stability from the S-parameter run
# ==============================================================================

import numpy as np

from rapier.bench import CARRIER_HZ, figure, load_all
from rapier.sparam import (mu_band_min, mu_min, mu_prime_min, network_from_raw,
                           s_db_at)

FIRST_HZ = 1e6
LAST_HZ  = 30e9


def main():
    network = network_from_raw(*load_all("sparam"))
    ends = network.f[[0, -1]]
    if not np.allclose(ends, [FIRST_HZ, LAST_HZ], rtol=1e-9, atol=0):
        raise SystemExit(f"sweep runs from {ends[0]:.10g} to {ends[1]:.10g} Hz, "
                         f"not from {FIRST_HZ:.10g} to {LAST_HZ:.10g} Hz")

    mu, mu_frequency = mu_min(network)
    mu_band, mu_band_frequency = mu_band_min(network)
    mu_prime, _ = mu_prime_min(network)

    figure("s21_db", s_db_at(network, 2, 1, CARRIER_HZ))
    figure("s11_db", s_db_at(network, 1, 1, CARRIER_HZ))
    figure("s22_db", s_db_at(network, 2, 2, CARRIER_HZ))
    figure("s12_db", s_db_at(network, 1, 2, CARRIER_HZ))
    figure("mu_min", mu, digits=10)
    figure("mu_min_ghz", mu_frequency / 1e9)
    figure("mu_band_min", mu_band, digits=10)
    figure("mu_band_ghz", mu_band_frequency / 1e9)
    figure("mu_prime_min", mu_prime, digits=10)
    figure("last_ghz", network.f[-1] / 1e9)


if __name__ == "__main__":
    main()
