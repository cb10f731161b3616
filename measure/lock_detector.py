#!/usr/bin/env python3
"""Lock time and locked delay of the DLL, the lock benches' post script.

usage: lock_detector.py --stop S [--period T] FILE

FILE is a header-less ngspice wrdata file of v(enable) v(tap0) v(tap16), in that order,
from time 0, and S the deck's stop time in seconds. T is the reference period in seconds
(default 2.5e-9). A loop that settles outside 0.98 to 1.02 T has not locked, so its final
delay is printed and its lock time is not.
"""

import argparse
import sys

import numpy as np

from waveform import WaveformError, crossings, finite, midpoint, read_wrdata

PERIOD = 2.5e-9
LSB_FRACTION = 0.25
FINAL_CYCLES = 10
SETTLED_CYCLES = 20
LOCKED_PERIODS = (0.98, 1.02)


class LockError(ValueError):
    pass


def lock(enable_time, tap0, tap16, period=PERIOD):
    """Lock time and final delay from the tap edges after enable.

    Edge k of tap 16 is edge k of tap 0 come through the line, because no edge is in flight
    when enable rises. Lock is the tap-0 edge of the first cycle after which every delay stays
    within a quarter LSB of the final one.
    """
    enable_time = finite(enable_time, 'the enable time', LockError)
    tap0 = np.atleast_1d(finite(tap0, 'the tap-0 edges', LockError))
    tap16 = np.atleast_1d(finite(tap16, 'the tap-16 edges', LockError))
    period = finite(period, 'the period', LockError)
    tap0 = tap0[tap0 > enable_time]
    tap16 = tap16[tap16 > enable_time]
    cycles = min(tap0.size, tap16.size)
    if cycles == 0:
        raise LockError('no tap-0 or tap-16 edge after enable')
    if cycles < FINAL_CYCLES + SETTLED_CYCLES:
        raise LockError(f'only {cycles} launched edges after enable, '
                        f'{FINAL_CYCLES + SETTLED_CYCLES} or more needed')

    delay = tap16[:cycles] - tap0[:cycles]
    final = float(np.mean(delay[-FINAL_CYCLES:]))
    tolerance = LSB_FRACTION * period / 64
    outside = np.nonzero(np.abs(delay - final) > tolerance)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    settled = cycles - first
    if settled < SETTLED_CYCLES:
        raise LockError(f'only {settled} settled cycles at the end of the run, '
                        f'{SETTLED_CYCLES} needed to show lock: run longer')
    return {
        'lock_time': float(tap0[first] - enable_time),
        'delay': final,
        'cycles': cycles,
        'settled': settled,
    }


def analyse(path, stop, period=PERIOD):
    stop = finite(stop, 'the stop time', LockError)
    period = finite(period, 'the period', LockError)
    time, values = read_wrdata(path, ['enable', 'tap0', 'tap16'], stop)
    enable, tap0, tap16 = values
    rises = crossings(time, enable, midpoint(enable), 'rise')
    if rises.size == 0:
        raise LockError('enable never rises')
    tap0_edges = crossings(time, tap0, midpoint(tap0), 'rise')
    tap16_edges = crossings(time, tap16, midpoint(tap16), 'rise')
    result = lock(rises[0], tap0_edges, tap16_edges, period)
    figures = {'delay_periods': result['delay'] / period}
    low, high = LOCKED_PERIODS
    if low <= figures['delay_periods'] <= high:
        figures['lock_time_us'] = result['lock_time'] * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description='Lock time and locked delay from a lock run '
                                     '(wrdata of enable tap0 tap16).')
    parser.add_argument('file')
    parser.add_argument('--stop', type=float, required=True, help="the deck's stop time in s")
    parser.add_argument('--period', type=float, default=PERIOD, help='reference period in s')
    args = parser.parse_args(argv)
    try:
        finite(args.stop, '--stop', LockError)
        finite(args.period, '--period', LockError)
        figures = analyse(args.file, args.stop, args.period)
    except (WaveformError, LockError) as error:
        print(f'lock_detector: {error}', file=sys.stderr)
        return 1
    if 'lock_time_us' not in figures:
        low, high = LOCKED_PERIODS
        print(f"lock_detector: settled at {figures['delay_periods']:.4f} T, outside {low} to {high} T: "
              f'no lock, so no lock time', file=sys.stderr)
    for name, value in figures.items():
        print(f'{name} = {value:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
