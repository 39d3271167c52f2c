# ------------------------------------------------------------------------------
# __init__.py    testbench post scripts and command benches
# ------------------------------------------------------------------------------

# Importing rapier first limits numpy's BLAS to one thread before any bench
# imports numpy.
import rapier  # noqa: F401
