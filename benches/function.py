# ==============================================================================
# function.py
# Whole-circuit transducer gain from the tone
# ==============================================================================

import math

from rapier.bench import AVAILABLE_OFFSET_DB, CARRIER_HZ, figure, load
from rapier.phasor import fundamental

WINDOW = (20e-9, 40e-9)


def main():
    plot = load("function")
    t = plot.vector("time").real
    source = fundamental(t, plot.vector("v(src)").real, CARRIER_HZ, *WINDOW)
    output = fundamental(t, plot.vector("v(rfout)").real, CARRIER_HZ, *WINDOW)

    figure("gain_db", 20 * math.log10(abs(output) / abs(source)) + AVAILABLE_OFFSET_DB)
    figure("supply_ma", -1e3 * plot.vector("i(vsup)").real[-1])


if __name__ == "__main__":
    main()
