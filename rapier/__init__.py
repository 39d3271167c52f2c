# ------------------------------------------------------------------------------
# __init__.py    measurement code for the rapier-driver testbenches
# ------------------------------------------------------------------------------

import os

# One thread for numpy's BLAS, as for every ngspice run: a post script's
# cycle phasors otherwise spread over every core and double the bench's CPU time.
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")
