"""Measurements and bench drivers for the PIERT SAR ADC."""

import os

# OpenBLAS starts a thread a core when numpy loads, and here those threads burnt about
# 0.7 s of CPU in every bench process, far more than the small arrays ever need.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
