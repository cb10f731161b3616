#!/usr/bin/env python3
"""Per-cycle loop gain of the locked DLL from its recovery after reference phase steps.

usage: loop_gain.py [--period T] FILE

FILE is a header-less ngspice wrdata file of v(enable) v(ref_clk) v(tap0) v(tap16), in that
order, from time 0. The bench shifts the reference phase by a step of either sign; each step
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
# Cycles of baseline before a step, and the error floor below which the decay is not fitted.
BASELINE = 8
FLOOR = 0.4e-12
LEAST_FITTED = 4


class LoopGainError(ValueError):
    pass


def phase_errors(tap0, tap16):
    """e_k = tap-16 edge k less tap-0 edge k+1: what the detector sees in cycle k."""
    count = min(tap0.size - 1, tap16.size)
    return tap16[:count] - tap0[1:count + 1]


def recovery_gain(error, step_cycle):
    """1 - r, with r the least-squares ratio of successive errors after the step.

    The cycle of the step itself carries the step and is left out; the fit starts one
    cycle later and runs while the error stands above the floor.
    """
    if step_cycle < BASELINE:
        raise LoopGainError(f'step in cycle {step_cycle}, fewer than {BASELINE} locked cycles before it')
    baseline = float(np.mean(error[step_cycle - BASELINE:step_cycle]))
    rest = error[step_cycle + 1:] - baseline
    fitted = 0
    while fitted < rest.size and abs(rest[fitted]) > FLOOR:
        fitted += 1
    if fitted < LEAST_FITTED:
        raise LoopGainError(f'the recovery after the step in cycle {step_cycle} stands above '
                            f'{FLOOR * 1e12:.1f} ps for only {fitted} cycles')
    now, later = rest[:fitted - 1], rest[1:fitted]
    return 1.0 - float(np.dot(now, later) / np.dot(now, now)), float(rest[0])


def steps(ref, period=PERIOD):
    """(edge index, sign) of each reference interval that differs from the period."""
    intervals = np.diff(ref)
    odd = np.nonzero(np.abs(intervals - period) > STEP_SHARE * period)[0]
    return [(int(index), int(np.sign(intervals[index] - period))) for index in odd]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split('\n\n')[0])
    parser.add_argument('file')
    parser.add_argument('--period', type=float, default=PERIOD)
    args = parser.parse_args(argv)
    try:
        time, values = read_wrdata(args.file, NAMES)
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
        results = []
        for index, sign in found:
            # The tap-0 edge launched from reference edge index+1 is the first one moved.
            moved = int(np.searchsorted(tap0, ref[index + 1]))
            results.append((sign, *recovery_gain(error, moved - 1)))
    except (WaveformError, LoopGainError) as error:
        print(f'loop_gain: {error}', file=sys.stderr)
        return 1

    for sign, gain, first in results:
        word = 'late' if sign > 0 else 'early'
        print(f'loop_gain_{word} = {gain:.4f}')
        print(f'first_error_{word}_ps = {first * 1e12:.3f}')
    for _, gain, _ in results:
        print(f'loop_gain = {gain:.4f}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
