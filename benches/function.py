# ------------------------------------------------------------------------------
# function.py    whole-circuit transducer gain from the tone
# ------------------------------------------------------------------------------

import math

from rapier.bench import AVAILABLE_OFFSET_DB, CARRIER_HZ, figure, load, waves
from rapier.phasor import fundamental

WINDOW = (20e-9, 40e-9)


def main():
    t, source, output, supply = waves(load("function"), "v(src)", "v(rfout)", "i(vsup)")
    source = fundamental(t, source, CARRIER_HZ, *WINDOW)
    output = fundamental(t, output, CARRIER_HZ, *WINDOW)

    figure("gain_db", 20 * math.log10(abs(output) / abs(source)) + AVAILABLE_OFFSET_DB)
    figure("supply_ma", -1e3 * supply[-1])


if __name__ == "__main__":
    main()
