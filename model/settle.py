# Settling of a phase step and the terms of the damping

import math

import numpy as np

from .loop import zeta
from .params import ModelError
from .step import cycle_offsets

TOLERANCE_S = 2e-12
RUN_CYCLES = 1000


def settle_index(offsets, final, tolerance):
    # Count from 1: the cycle after the last one outside the tolerance
    outside = np.nonzero(np.abs(np.asarray(offsets) - final) > tolerance)[0]
    return 1 if outside.size == 0 else int(outside[-1]) + 2


def settle_cycles(loop, phase_s, tolerance_s=TOLERANCE_S, cycles=RUN_CYCLES):
    if not (math.isfinite(tolerance_s) and tolerance_s > 0):
        raise ModelError(f"the tolerance must be positive, got {tolerance_s:g} s")
    if cycles < 2:
        raise ModelError(f"the run needs at least 2 cycles, got {cycles}")

    # The filter's leak sets the offset that the loop settles to
    offsets = cycle_offsets(loop, phase_s, 0.0, cycles)
    count = settle_index(offsets, loop.offset, tolerance_s)

    # A count in the run's second half is not shown to hold, so it is no count
    if count > cycles // 2:
        return None
    return count


def damping_terms(loop, gm_s, ib):
    for name, value in (("gm_s", gm_s), ("ib", ib)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} must be positive, got {value:g}")
    dk_dvd = gm_s / (2 * ib)
    return {
        "zeta": zeta(loop),
        "gm_s_s": gm_s,
        "ib_a": ib,
        "dk_dvd_per_v": dk_dvd,
        "df_dk_hz": loop.kv / dk_dvd,
        "c_f_f": loop.c_f,
        "icp1_a": loop.icp1,
        "icp2_a": loop.icp2,
    }
