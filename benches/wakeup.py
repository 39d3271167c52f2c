# ==============================================================================
# wakeup.py
# Wake-up settling time against the gain taken before power-down
# ==============================================================================

import numpy as np

from rapier.bench import CARRIER_HZ, figure, load, waves
from rapier.envelope import gain_envelope, settle_time

REFERENCE = (20e-9, 60e-9)
WAKE = 261e-9
STOP = 1.36e-6


def main():
    t, source, output = waves(load("wakeup"), "v(src)", "v(rfout)")

    t_mid, gain = gain_envelope(t, source, output, CARRIER_HZ, REFERENCE[0], STOP)
    before = (t_mid >= REFERENCE[0]) & (t_mid <= REFERENCE[1])
    reference = float(np.mean(gain[before]))
    # gain_db here is output over EMF, so it sits 6 dB above the transducer gain
    settle = settle_time(t_mid, gain, WAKE, reference)

    figure("settle_us", settle * 1e6)
    figure("reference_gain_db", reference + 20 * np.log10(2))
    figure("final_gain_error_db", gain[-1] - reference)


if __name__ == "__main__":
    main()
