# ----------------------------------------------------------------------------
# conftest.py  --  project root on the test path, one BLAS thread
# ----------------------------------------------------------------------------
import os

# OpenBLAS spins a thread on every core for the channel fits' least squares, which cost three
# to seven times the CPU of one thread on this machine, so the tests keep to one. It must be
# set before numpy is first imported.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
