#!/usr/bin/env python3
"""Reading error and lock state of the whole-circuit conversion bench, its post script.

usage: conversion.py --stop S [--period T] [--count N] FILE

FILE is a header-less ngspice wrdata file of v(start) v(stop) v(code0) ... v(code5)
v(error) v(tap0) v(tap16), in that order, from time 0, and S the deck's stop time in seconds.
The bench starts locked: a loop more than 10 ps from lock at the first start voids the run.
"""

import argparse
import sys

import numpy as np

from waveform import WaveformError, crossings, finite, midpoint, read_wrdata

PERIOD = 2.5e-9
NAMES = ['start', 'stop'] + [f'code{bit}' for bit in range(6)] + ['error', 'tap0', 'tap16']
# The code is read this long after stop, or just before the next start if that comes first. A
# bank's word lands about 1.1 ns after its clock pin at ss, 1.62 V, -40 C.
READ_AFTER = 2.6e-9
READ_MARGIN = 50e-12
# A conversion whose error flag is raised counts as a full-scale miss.
FLAGGED_ERROR = 64.0
LOCK_LIMIT = 10e-12


class ConversionError(ValueError):
    pass


def level(time, value, at):
    time = finite(time, 'the time', ConversionError)
    value = finite(value, 'the signal', ConversionError)
    at = finite(at, 'the reading time', ConversionError)
    return float(np.interp(at, time, value))


def conversions(time, signals, period=PERIOD):
    """One record per start edge: interval in LSB, code read back, error flag, reading error."""
    time = finite(time, 'the time', ConversionError)
    signals = dict(signals)
    for name in NAMES[:-2]:
        signals[name] = finite(signals[name], name, ConversionError)
    period = finite(period, 'the period', ConversionError)
    lsb = period / 64
    threshold = midpoint(signals['start'])
    if np.max(signals['start']) - np.min(signals['start']) < 0.5 * np.max(signals['start']):
        raise ConversionError('start never swings: no conversion in the run')
    starts = crossings(time, signals['start'], threshold, 'rise')
    stops = crossings(time, signals['stop'], threshold, 'rise')
    if starts.size == 0:
        raise ConversionError('no start edge')

    records = []
    for index, start in enumerate(starts):
        following = starts[index + 1] if index + 1 < starts.size else np.inf
        stop = stops[(stops > start) & (stops < following)]
        if stop.size != 1:
            raise ConversionError(f'start at {start * 1e9:.3f} ns has {stop.size} stop edges before the next start')
        read = min(stop[0] + READ_AFTER, following - READ_MARGIN)
        if read > time[-1]:
            raise ConversionError(f'the run ends before the code of the start at {start * 1e9:.3f} ns can be read')
        bits = [level(time, signals[f'code{bit}'], read) > threshold for bit in range(6)]
        code = sum(int(bit) << weight for weight, bit in enumerate(bits))
        flagged = level(time, signals['error'], read) > threshold
        interval = (stop[0] - start) / lsb
        records.append({
            'start': float(start), 'interval': float(interval), 'code': code, 'flagged': bool(flagged),
            'error': FLAGGED_ERROR if flagged else float(code - interval),
        })
    return records


def lock_error(time, signals, before, period=PERIOD, cycles=4):
    """Mean t16 - t0 - T of the last launched edges before the first start."""
    time = finite(time, 'the time', ConversionError)
    tap0, tap16 = (finite(signals[name], name, ConversionError) for name in ('tap0', 'tap16'))
    before = finite(before, 'the first start', ConversionError)
    period = finite(period, 'the period', ConversionError)
    cycles = finite(cycles, 'the cycle count', ConversionError)
    if cycles != int(cycles):
        raise ConversionError(f'the cycle count is {cycles}, not a whole number')
    cycles = int(cycles)
    tap0 = crossings(time, tap0, midpoint(tap0), 'rise')
    tap16 = crossings(time, tap16, midpoint(tap16), 'rise')
    count = min(tap0.size, tap16.size)
    delay = tap16[:count] - tap0[:count]
    chosen = delay[tap16[:count] < before][-cycles:]
    if chosen.size < cycles:
        raise ConversionError(f'only {chosen.size} launched edges reach tap 16 before the first start')
    return float(np.mean(chosen) - period)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split('\n\n')[0])
    parser.add_argument('file')
    parser.add_argument('--stop', type=float, required=True, help="the deck's stop time in s")
    parser.add_argument('--period', type=float, default=PERIOD)
    parser.add_argument('--count', type=int, default=12, help='conversions the bench makes')
    args = parser.parse_args(argv)
    try:
        finite(args.stop, '--stop', ConversionError)
        finite(args.period, '--period', ConversionError)
        time, values = read_wrdata(args.file, NAMES, args.stop)
        signals = dict(zip(NAMES, values))
        records = conversions(time, signals, args.period)
        if len(records) != args.count:
            raise ConversionError(f'{len(records)} conversions in the run, {args.count} expected')
        offset = lock_error(time, signals, records[0]['start'], args.period)
        if abs(offset) > LOCK_LIMIT:
            raise ConversionError(f't16 - t0 - T is {offset * 1e12:.2f} ps at the first start, more than '
                                  f'{LOCK_LIMIT * 1e12:.0f} ps: the run did not start locked')
    except (WaveformError, ConversionError) as error:
        print(f'conversion: {error}', file=sys.stderr)
        return 1

    for number, record in enumerate(records):
        print(f"conversion{number}_interval_lsb = {record['interval']:.4f}")
        print(f"conversion{number}_code = {record['code']}")
    print(f"flagged_conversions = {sum(record['flagged'] for record in records)}")
    print(f"lock_error_ps = {offset * 1e12:.3f}")
    print(f"max_error_lsb = {max(abs(record['error']) for record in records):.4f}")
    return 0


if __name__ == '__main__':
    sys.exit(main())
