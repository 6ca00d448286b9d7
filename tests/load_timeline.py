# =============================================================================
# load_timeline.py : load-step bench timeline for synthetic waveforms
# =============================================================================

import numpy as np

TIME = np.linspace(0, 44.5e-6, 89001)
RAMP = 100e-9
HOLD = 2.6e-6
IDLE_EDGE = 16e-6
PRELOAD_EDGE = 21.15e-6
UP_EDGES = [23.5e-6, 28.75e-6, 34e-6, 39.25e-6]


def bump(start, height, peak_time=0.2e-6):
    x = np.clip((TIME - start) / peak_time, 0, None)
    return height * x * np.exp(1 - x)
