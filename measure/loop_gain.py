#!/usr/bin/env python3
"""Per-cycle loop gain of the locked DLL from its recovery after reference phase steps.

usage: loop_gain.py --stop S [--period T] FILE

FILE is a header-less ngspice wrdata file of v(enable) v(ref_clk) v(tap0) v(tap16), in that
order, from time 0, and S the deck's stop time in seconds. The bench shifts the reference phase by a step of either sign; each step
shows as one reference interval longer or shorter than T.
"""

import argparse
import sys

import numpy as np

from waveform import WaveformError, crossings, midpoint, read_wrdata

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


class LoopGainError(ValueError):
    pass


def phase_errors(tap0, tap16):
    """e_k = tap-16 edge k less tap-0 edge k+1: what the detector sees in cycle k."""
    count = min(tap0.size - 1, tap16.size)
    return tap16[:count] - tap0[1:count + 1]


def geometric_fit(error, ratios):
    """(residual, ratio, baseline, amplitude) of the best error ~ baseline + amplitude r^k."""
    power = np.arange(error.size)
    best = None
    for ratio in ratios:
        basis = np.column_stack([np.ones(error.size), ratio ** power])
        coefficients, _, _, _ = np.linalg.lstsq(basis, error, rcond=None)
        residual = float(np.sum((basis @ coefficients - error) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(ratio), float(coefficients[0]), float(coefficients[1]))
    return best


def recovery_gain(error, step_cycle, next_cycle=None):
    """1 - r, with r the decay ratio of the error after a reference phase step.

    A phase step shows in the detector for one cycle (the step cycle, left out); the line
    then moves by beta times the step and the error decays as baseline + A r^k. The baseline
    is fitted with r and A, because at a low gain the loop is still recovering from the
    previous step when the next one comes, and the fit stops before that next step.
    """
    end = error.size if next_cycle is None else min(next_cycle, error.size)
    recovery = error[step_cycle + 1:end]
    if recovery.size < LEAST_FITTED + 2:
        raise LoopGainError(f'only {recovery.size} cycles between the step in cycle {step_cycle} '
                            f'and the next step or the end of the run')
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
        results = []
        for number, (_, sign) in enumerate(found):
            following = cycles[number + 1] if number + 1 < len(cycles) else None
            results.append((sign, *recovery_gain(error, cycles[number], following)))
    except (WaveformError, LoopGainError) as error:
        print(f'loop_gain: {error}', file=sys.stderr)
        return 1

    for sign, gain, fitted in results:
        word = 'late' if sign > 0 else 'early'
        print(f'loop_gain_{word} = {gain:.4f}')
        print(f'fitted_cycles_{word} = {fitted}')
    for _, gain, _ in results:
        print(f'loop_gain = {gain:.4f}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
