# Phase and frequency step

import dataclasses
import math

import control
import numpy as np

from .params import ModelError, finite_number

MIN_CYCLES = 10


@dataclasses.dataclass(frozen=True)
class State:
    time: float
    lag: float
    vd: float


def frequency_error(loop, state, pump):
    return loop.kv * state.vd + loop.dfdi * (loop.icp2 * pump + loop.leak2)


def advance(loop, state, duration, pump):
    # Vd ramps while the pump is on and falls with the filter's leak, and the
    # lag integrates the frequency error
    slope = (loop.icp1 * pump - loop.leak) / loop.c_f
    cycles = frequency_error(loop, state, pump) * duration + loop.kv * slope * duration**2 / 2
    return State(state.time + duration, state.lag - cycles / loop.f_out, state.vd + slope * duration)


def time_to_feedback_edge(loop, state, edge):
    # The feedback edge of a cycle falls where time - lag reaches that cycle's reference edge
    rate = 1 + loop.kv * state.vd / loop.f_out
    if rate <= 0:
        raise ModelError("the output frequency falls to zero during the step")
    return (edge + state.lag - state.time) / rate


def next_cycle(loop, state, edge):
    # Launch the feedback edge before the pulse can move it, as the divider does
    feedback = state.time + time_to_feedback_edge(loop, state, edge)
    offset = feedback - edge

    # Pump from the earlier edge to the later one
    state = advance(loop, state, min(feedback, edge) - state.time, 0)
    return offset, advance(loop, state, abs(offset), math.copysign(1, offset))


def cycle_offsets(loop, phase_s, freq_hz, cycles):
    if cycles < 1:
        raise ModelError("the step needs at least one cycle")
    if not (math.isfinite(phase_s) and math.isfinite(freq_hz)):
        raise ModelError("the phase and frequency steps must be finite")

    # Place the first feedback edge phase_s after the first reference edge
    first = State(time=phase_s, lag=phase_s, vd=freq_hz / loop.kv)
    state = advance(loop, first, min(0.0, phase_s) - phase_s, 0)

    offsets = []
    for k in range(cycles):
        offset, state = next_cycle(loop, state, k * loop.period)
        if not abs(offset) < loop.period:
            raise ModelError(f"the offset leaves the reference period at cycle {k + 1} (cycle slip)")
        offsets.append(offset)
    return np.array(offsets)


def continuous_offsets(loop, phase_s, freq_hz, cycles):
    # Average each pump over its period
    T = loop.period
    A = [[-loop.dfdi * loop.icp2 / (loop.f_out * T), -loop.kv / loop.f_out],
         [loop.icp1 / (loop.c_f * T), 0.0]]
    system = control.ss(A, [[0.0], [0.0]], [[1.0, 0.0]], [[0.0]])
    times = np.arange(cycles) * T
    result = control.initial_response(system, times, X0=[phase_s, freq_hz / loop.kv])
    return np.asarray(result.outputs).reshape(-1)


def read_offsets(path, period):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().rstrip().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path}: not a text file") from None

    # Read one offset in seconds a line
    offsets = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text.startswith("#"):
            continue
        value = finite_number(text, f"{path}: line {number}")
        if abs(value) >= period:
            raise ModelError(f"{path}: line {number}: {text} s is longer than the reference period "
                             "(offsets are in seconds)")
        offsets.append(value)

    # Refuse a run too short to show the step
    if not offsets:
        raise ModelError(f"{path}: no offsets")
    if len(offsets) < MIN_CYCLES:
        raise ModelError(f"{path}: {len(offsets)} offsets, at least {MIN_CYCLES} are needed")
    return np.array(offsets)


def step_error_pct(loop, measured, phase_s, freq_hz):
    if phase_s == 0:
        raise ModelError("the phase step must not be zero, because the error is given relative to it")
    modelled = cycle_offsets(loop, phase_s, freq_hz, len(measured))
    return 100 * float(np.max(np.abs(np.asarray(measured) - modelled))) / abs(phase_s)
