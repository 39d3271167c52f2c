# ------------------------------------------------------------------------------
# sparam.py    gain, match, stability and the Touchstone file
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import skrf

from rapier.bench import CARRIER_HZ, figure, load_all, note, run_dir
from rapier.sparam import (mu_band_min, mu_min, mu_prime_min, network_from_raw,
                           s_db_at, write_touchstone)
from rapier.spice import core_view

FIRST_HZ = 1e6
LAST_HZ  = 30e9
CORE     = "output_stage"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set")
    return value


def kit_sections():
    """Corner sections of the kit's model libraries, in the order of the deck as run."""
    deck = run_dir() / "run.sp"
    if not deck.is_file():
        raise SystemExit(f"{deck} is missing")
    sections = []
    for line in deck.read_text().splitlines():
        tokens = line.split()
        if len(tokens) == 3 and tokens[0].lower() == ".lib" and tokens[2] not in sections:
            sections.append(tokens[2])
    if not sections:
        raise SystemExit(f"{deck} names no model library section")
    return sections


def touchstone_comments(network):
    corner = environment("SIGNOFF_CORNER")
    return [
        "rapier-driver, 2.45 GHz transmit driver amplifier in IHP SG13G2",
        "Two-port S-parameters, port 1 RFIN, port 2 RFOUT, 50 ohm reference at both",
        f"Corner {corner}: process {environment('SIGNOFF_PROCESS')}, "
        f"supply {environment('SIGNOFF_VDD')} V, {environment('SIGNOFF_TEMP')} C",
        f"Kit sections: {', '.join(kit_sections())}",
        f"Core ({CORE}) from its {core_view(environment('SIGNOFF_NETLIST'), CORE)}, "
        "other blocks from their schematics",
        "Supply to VCC through 0.5 ohm of package, 200 uA sourced into IREF by the host, PD low",
        f"{len(network.f)} points from {network.f[0] / 1e6:.7g} MHz to {network.f[-1] / 1e9:.7g} GHz",
        "Made by the sparam bench (benches/sparam.sp, post script benches/sparam.py)",
    ]


def check_sweep(network, source):
    ends = network.f[[0, -1]]
    if not np.allclose(ends, [FIRST_HZ, LAST_HZ], rtol=1e-9, atol=0):
        raise SystemExit(f"{source} runs from {ends[0]:.10g} to {ends[1]:.10g} Hz, "
                         f"not from {FIRST_HZ:.10g} to {LAST_HZ:.10g} Hz")


def check_touchstone(paths):
    """Read each Touchstone file back and check its ports and sweep."""
    if not paths:
        raise SystemExit("no Touchstone file to check")
    for path in paths:
        network = skrf.Network(path)
        if network.nports != 2:
            raise SystemExit(f"{path} holds {network.nports} ports, not 2")
        check_sweep(network, path)
        print(f"{path}: {len(network.f)} points from {network.f[0] / 1e6:.7g} MHz "
              f"to {network.f[-1] / 1e9:.7g} GHz")


def main():
    network = network_from_raw(*load_all("sparam"))
    check_sweep(network, "sweep")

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

    path = run_dir() / f"rapier_driver_{environment('SIGNOFF_CORNER')}.s2p"
    write_touchstone(network, path, touchstone_comments(network))
    note(f"Touchstone file {path.name}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["check"]:
        check_touchstone(sys.argv[2:])
    else:
        main()
