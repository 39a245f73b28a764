"""Half-period settling of a switched-capacitor output (R10).

For each phase, the change of the output over the phase's last tenth against its change over the
whole phase: a settled integrator moves by a small share of its step in that last tenth.
"""
import numpy as np

from . import MeasureError


def worst_settling(time, value, phase_ends, half_period, least_step):
    """The largest (change in the last 10%) / (change over the phase), over phases that step by at least least_step."""
    worst, used = 0.0, 0
    for end in phase_ends:
        start = end - half_period
        if start < time[0] or end > time[-1]:
            raise MeasureError(f"the phase ending at {end:g} s lies outside the record")
        v_start, v_late, v_end = np.interp([start, end - 0.1 * half_period, end], time, value)
        if abs(v_end - v_start) >= least_step:
            worst, used = max(worst, abs(v_end - v_late) / abs(v_end - v_start)), used + 1
    if not used:
        raise MeasureError(f"no phase stepped by {least_step:g} or more")
    return worst
