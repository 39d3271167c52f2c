# ==============================================================================
# sparam.py
# Gain, match and stability from the S-parameter run
# ==============================================================================

from rapier.bench import CARRIER_HZ, figure, load
from rapier.sparam import mu_min, mu_prime_min, network_from_raw, s_db_at


def main():
    network = network_from_raw(load("sparam"))
    mu, mu_frequency = mu_min(network)
    mu_prime, _ = mu_prime_min(network)

    figure("s21_db", s_db_at(network, 2, 1, CARRIER_HZ))
    figure("s11_db", s_db_at(network, 1, 1, CARRIER_HZ))
    figure("s22_db", s_db_at(network, 2, 2, CARRIER_HZ))
    figure("s12_db", s_db_at(network, 1, 2, CARRIER_HZ))
    figure("mu_min", mu, digits=10)
    figure("mu_min_ghz", mu_frequency / 1e9)
    figure("mu_prime_min", mu_prime, digits=10)


if __name__ == "__main__":
    main()
