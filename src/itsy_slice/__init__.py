"""itsy-slice: pitch-matched SDPL datapath slices and row cells for SKY130."""
__version__ = "0.1.0"

import os as _os

# ngspice runs its device evaluation on OpenMP threads that spin while they wait.
# Two ngspice processes sharing two cores then starve each other: measured here, a
# 3-input cell's bench took 4 min 47 s beside a second copy instead of 15 s (both on
# cores 0-1). Passive waiting removes that (16 s each); every tool we start inherits it.
_os.environ.setdefault("OMP_WAIT_POLICY", "PASSIVE")
