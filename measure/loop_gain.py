#!/usr/bin/env python3
"""Per-cycle loop gain of the locked DLL from its recovery after reference phase steps.

usage: loop_gain.py --stop S [--period T] FILE

FILE is a header-less ngspice wrdata file of v(enable) v(ref_clk) v(tap0) v(tap16), in that
order, from time 0, and S the deck's stop time in seconds. The bench shifts the reference phase by a step of either sign; each step
shows as one reference interval longer or shorter than T.

After each step the overshoot is printed as a share of the step: the largest excursion of the
error past its settled value, back towards the side of the step, after the loop's largest correction.
"""

import argparse
import sys

import numpy as np

from waveform import WaveformError, crossings, finite, midpoint, read_wrdata

PERIOD = 2.5e-9
NAMES = ['enable', 'ref_clk', 'tap0', 'tap16']
# Steps are reference intervals off by more than this share of the period.
STEP_SHARE = 0.005
# The recovery must stand above this for LEAST_FITTED cycles to be fitted.
FLOOR = 0.4e-12
LEAST_FITTED = 4
# Ratios tried in the fit: a coarse grid, then a fine one around its best point.
COARSE = np.linspace(0.0, 0.999, 1000)
FINE_SPAN = 0.002
# Ring fit for the settled value: a ratio grid, angle points, refinements
RING_RATIOS = np.linspace(0.0, 0.99, 100)
RING_ANGLES = 80
RING_REFINE = 2


# The bias path delays the line's answer by a few cycles, so the largest correction is looked
# for this far into the recovery.
PEAK_CYCLES = 8


class LoopGainError(ValueError):
    pass


def phase_errors(tap0, tap16):
    """e_k = tap-16 edge k less tap-0 edge k+1: what the detector sees in cycle k."""
    tap0 = np.atleast_1d(finite(tap0, 'the tap-0 edges', LoopGainError))
    tap16 = np.atleast_1d(finite(tap16, 'the tap-16 edges', LoopGainError))
    count = min(tap0.size - 1, tap16.size)
    return tap16[:count] - tap0[1:count + 1]


def geometric_fit(error, ratios):
    """(residual, ratio, baseline, amplitude) of the best error ~ baseline + amplitude r^k."""
    error = np.atleast_1d(finite(error, 'the phase error', LoopGainError))
    ratios = np.atleast_1d(finite(ratios, 'the ratios', LoopGainError))
    power = np.arange(error.size)
    best = None
    for ratio in ratios:
        basis = np.column_stack([np.ones(error.size), ratio ** power])
        coefficients, _, _, _ = np.linalg.lstsq(basis, error, rcond=None)
        residual = float(np.sum((basis @ coefficients - error) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(ratio), float(coefficients[0]), float(coefficients[1]))
    return best


def recovery_window(error, step_cycle, next_cycle=None):
    """The error in the step cycle and the errors after it, up to the next step or the end."""
    error = np.atleast_1d(finite(error, 'the phase error', LoopGainError))
    step_cycle = cycle_number(step_cycle, 'the step cycle')
    end = error.size if next_cycle is None else min(cycle_number(next_cycle, 'the next step cycle'), error.size)
    if not 0 <= step_cycle < error.size:
        raise LoopGainError(f'the step cycle {step_cycle} is outside the {error.size} cycles of the run')
    recovery = error[step_cycle + 1:end]
    if recovery.size < LEAST_FITTED + 2:
        raise LoopGainError(f'only {recovery.size} cycles between the step in cycle {step_cycle} '
                            f'and the next step or the end of the run')
    return float(error[step_cycle]), recovery


def cycle_number(value, name):
    value = finite(value, name, LoopGainError)
    if value != int(value):
        raise LoopGainError(f'{name} is {value}, not a whole cycle')
    return int(value)


def ring_fit(error):
    """(residual, baseline, ratio, angle) of the best error ~ baseline + r^k (a cos wk + b sin wk).

    Angle 0 is the geometric recovery of a first-order loop and angle pi one that alternates.
    Other angles must give at least one whole period in the recovery. A slower ring with r near
    1 trades off against the baseline, and a little noise then moves the baseline by picoseconds.
    """
    error = np.atleast_1d(finite(error, 'the phase error', LoopGainError))
    power = np.arange(error.size)
    slowest = 2 * np.pi / error.size
    ratios = RING_RATIOS
    angles = np.concatenate(([0.0], np.linspace(slowest, np.pi, RING_ANGLES)))
    ratio_step = ratios[1] - ratios[0]
    angle_step = (np.pi - slowest) / (RING_ANGLES - 1)
    for _ in range(RING_REFINE + 1):
        ratio, angle = (grid.ravel() for grid in np.meshgrid(ratios, angles, indexing='ij'))
        envelope = ratio[:, None] ** power
        basis = np.stack([np.ones_like(envelope),
                          envelope * np.cos(angle[:, None] * power),
                          envelope * np.sin(angle[:, None] * power)], axis=2)
        # A sine column of angle 0 or pi is all zero, so the cut-off drops it.
        coefficients = np.linalg.pinv(basis, rcond=1e-10) @ error
        residuals = np.sum((np.einsum('ckn,cn->ck', basis, coefficients) - error) ** 2, axis=1)
        best = int(np.argmin(residuals))

        ratios = np.clip(np.linspace(ratio[best] - ratio_step, ratio[best] + ratio_step, 21), 0.0, 0.9999)
        ratio_step /= 10
        if angle[best] > 0:
            angles = np.clip(np.linspace(angle[best] - angle_step, angle[best] + angle_step, 21), slowest, np.pi)
            angle_step /= 10
        else:
            angles = np.zeros(1)
    return float(residuals[best]), float(coefficients[best, 0]), float(ratio[best]), float(angle[best])


def peak_cycle(offset, side):
    """Index of the largest correction towards side within the first PEAK_CYCLES."""
    return int(np.argmax(side * offset[:PEAK_CYCLES]))


def correction_side(jump, settled):
    """The loop answers a step on the far side of the settled value from the step cycle."""
    return -1.0 if jump > settled else 1.0


def overshoot(error, step_cycle, next_cycle=None):
    """Largest excursion of the error past its settled value after a step, as a share of the step.

    The step cycle holds the phase step itself and the line answers over the next few cycles, on
    the far side of the settled value. The overshoot is the recovery going
    past the settled value, back towards the side of the step, and is 0 when it never does.
    """
    jump, recovery = recovery_window(error, step_cycle, next_cycle)

    # We take the settled value from a fit that may ring rather than from the mean of the last
    # cycles. At the bench spacing the next step comes before a slow loop or a slow ring has
    # settled, and the mean of the last cycles then sits inside the recovery.
    settled = ring_fit(recovery)[1]
    size = abs(jump - settled)
    if size == 0:
        raise LoopGainError(f'the error does not move in the step cycle {step_cycle}')

    # The side is set by the largest correction, which comes a few cycles after the step when
    # the bias path lags, and an excursion within the noise floor counts as settling, so that
    # noise on a monotonic recovery reads as no overshoot.
    offset = recovery - settled
    side = correction_side(jump, settled)
    peak = peak_cycle(offset, side)
    if side * offset[peak] <= FLOOR:
        return 0.0
    excursion = float(np.max(-side * offset[peak:]))
    return excursion / size if excursion > FLOOR else 0.0


def recovery_gain(error, step_cycle, next_cycle=None):
    """1 - r, with r the decay ratio of the error after a reference phase step.

    A phase step shows in the detector for one cycle (the step cycle, left out); the line
    then moves by beta times the step and the error decays as baseline + A r^k. The baseline
    is fitted with r and A, because at a low gain the loop is still recovering from the
    previous step when the next one comes, and the fit stops before that next step. The fit
    starts at the largest correction, since the bias path lets the line answer over a few cycles.
    """
    jump, recovery = recovery_window(error, step_cycle, next_cycle)
    settled = ring_fit(recovery)[1]
    recovery = recovery[peak_cycle(recovery - settled, correction_side(jump, settled)):]
    if recovery.size < LEAST_FITTED + 2:
        raise LoopGainError(f'only {recovery.size} cycles between the largest correction after the step '
                            f'in cycle {step_cycle} and the next step or the end of the run')
    _, ratio, _, _ = geometric_fit(recovery, COARSE)
    fine = np.linspace(max(ratio - FINE_SPAN, 0.0), min(ratio + FINE_SPAN, 0.9999), 401)
    _, ratio, _, amplitude = geometric_fit(recovery, fine)
    fitted = int(np.sum(np.abs(amplitude) * ratio ** np.arange(recovery.size) > FLOOR))
    if fitted < LEAST_FITTED:
        raise LoopGainError(f'the recovery after the step in cycle {step_cycle} stands above '
                            f'{FLOOR * 1e12:.1f} ps for only {fitted} cycles')
    return 1.0 - ratio, fitted


def steps(ref, period=PERIOD):
    """(edge index, sign) of each reference interval that differs from the period."""
    ref = np.atleast_1d(finite(ref, 'the reference edges', LoopGainError))
    period = finite(period, 'the period', LoopGainError)
    intervals = np.diff(ref)
    odd = np.nonzero(np.abs(intervals - period) > STEP_SHARE * period)[0]
    return [(int(index), int(np.sign(intervals[index] - period))) for index in odd]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split('\n\n')[0])
    parser.add_argument('file')
    parser.add_argument('--stop', type=float, required=True, help="the deck's stop time in s")
    parser.add_argument('--period', type=float, default=PERIOD)
    args = parser.parse_args(argv)
    try:
        finite(args.stop, '--stop', LoopGainError)
        finite(args.period, '--period', LoopGainError)
        time, values = read_wrdata(args.file, NAMES, args.stop)
        signal = dict(zip(NAMES, values))
        enable = crossings(time, signal['enable'], midpoint(signal['enable']), 'rise')
        if enable.size != 1:
            raise LoopGainError(f'enable rises {enable.size} times, once expected')
        edges = {name: crossings(time, signal[name], midpoint(signal[name]), 'rise') for name in NAMES[1:]}
        tap0 = edges['tap0'][edges['tap0'] > enable[0]]
        tap16 = edges['tap16'][edges['tap16'] > enable[0]]
        ref = edges['ref_clk']
        found = steps(ref, args.period)
        if not found or {sign for _, sign in found} != {-1, 1}:
            raise LoopGainError(f'the reference needs a phase step of each sign, found {len(found)} steps')
        error = phase_errors(tap0, tap16)
        # The tap-0 edge launched from reference edge index+1 is the first one moved.
        cycles = [int(np.searchsorted(tap0, ref[index + 1])) - 1 for index, _ in found]
    except (WaveformError, LoopGainError) as error:
        print(f'loop_gain: {error}', file=sys.stderr)
        return 1

    # each step on its own
    gains, overshoots, problems = [], [], []
    for number, (_, sign) in enumerate(found):
        word = 'late' if sign > 0 else 'early'
        following = cycles[number + 1] if number + 1 < len(cycles) else None
        try:
            overshoots.append((word, overshoot(error, cycles[number], following)))
        except LoopGainError as problem:
            problems.append(problem)
        try:
            gains.append((word, *recovery_gain(error, cycles[number], following)))
        except LoopGainError as problem:
            problems.append(problem)

    # A ringing recovery can fail the fit and still have an overshoot, which is then printed
    # before the failure is reported.
    if problems:
        for word, share in overshoots:
            print(f'overshoot_{word} = {share:.4f}')
        if len(overshoots) == len(found):
            print(f'overshoot = {max(share for _, share in overshoots):.4f}')
        # A window too short for both gives the same message twice.
        for problem in dict.fromkeys(str(problem) for problem in problems):
            print(f'loop_gain: {problem}', file=sys.stderr)
        return 1

    for word, gain, fitted in gains:
        print(f'loop_gain_{word} = {gain:.4f}')
        print(f'fitted_cycles_{word} = {fitted}')
    for word, share in overshoots:
        print(f'overshoot_{word} = {share:.4f}')
    for _, gain, _ in gains:
        print(f'loop_gain = {gain:.4f}')
    print(f'overshoot = {max(share for _, share in overshoots):.4f}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
