#!/usr/bin/env python3
"""DNL and INL of the 64 phases, and the linearity bench's post script.

usage: linearity.py --stop S [--period T] FILE

FILE is a header-less ngspice wrdata file with 67 vectors in this order:
v(tap0) v(tap15) v(tap16) v(ph0) v(ph1) ... v(ph63), from enable to the deck's stop time S
(seconds). T is the reference period in seconds (default 2.5e-9).

The run must show a pull-in of at least 1 LSB and then t16 - t0 still to within 0.2 ps over
its last 20 cycles, so that a loop parked in a dead zone is not taken for one in lock.
"""

import argparse
import sys

import numpy as np

from waveform import WaveformError, crossings, finite, midpoint, read_wrdata

PERIOD = 2.5e-9
BINS = 64
SETTLE_CYCLES = 20
SETTLE_LIMIT = 0.2e-12
PULL_IN = 1.0 / 64
EDGE_BINS = (0, 1, 2, 3, 4, 5, 6, 7, 60, 61, 62, 63)
# Tap 16's spacing is judged only this close to lock, with the E-1 segment's pull on tap 16,
# SEGMENT_SHARE (t16 - t0 - T), taken off.
SPACING_WINDOW = 10e-12
SEGMENT_SHARE = 0.15


class LinearityError(ValueError):
    pass


def from_widths(widths):
    """DNL and INL in LSB from bin widths in any unit."""
    widths = finite(widths, 'the bin widths', LinearityError)
    if np.shape(widths) != (BINS,):
        raise LinearityError(f'{BINS} bin widths expected, got {np.size(widths)}')
    lsb = widths.sum() / BINS
    if lsb <= 0:
        raise LinearityError('bin widths sum to zero or less')

    dnl = widths / lsb - 1
    edges = np.concatenate(([0.0], np.cumsum(widths[:-1])))
    inl = edges / lsb - np.arange(BINS)
    inl -= inl.mean()
    return {
        'widths': widths,
        'dnl': dnl,
        'inl': inl,
        'peak_dnl': float(np.max(np.abs(dnl))),
        'peak_inl': float(np.max(np.abs(inl))),
    }


def from_crossings(times, period):
    """DNL and INL from the crossing times t0..t63 of one period."""
    times = finite(times, 'the crossing times', LinearityError)
    period = finite(period, 'the period', LinearityError)
    if np.shape(times) != (BINS,):
        raise LinearityError(f'{BINS} crossing times expected, got {np.size(times)}')
    widths = np.append(np.diff(times), times[0] + period - times[-1])
    return from_widths(widths)


def from_histogram(counts):
    """DNL and INL from a code-density histogram (counts per code)."""
    counts = finite(counts, 'the histogram', LinearityError)
    if np.any(counts < 0):
        raise LinearityError('negative count in histogram')
    return from_widths(counts)


def launched_pairs(tap0, tap16, period):
    """Pairs each tap-16 edge with the tap-0 edge that launched it one period earlier."""
    tap0 = finite(tap0, 'the tap-0 edges', LinearityError)
    tap16 = finite(tap16, 'the tap-16 edges', LinearityError)
    period = finite(period, 'the period', LinearityError)
    pairs = []
    for edge in tap16:
        index = int(np.argmin(np.abs(tap0 - (edge - period))))
        if abs(tap0[index] - (edge - period)) < period / 2:
            pairs.append((tap0[index], edge))
    return np.array(pairs).reshape(-1, 2)


def phase_crossings(time, phases, start, period):
    """Falling crossings of ph0..ph63 for the period that starts at tap-0 edge start."""
    time = finite(time, 'the time', LinearityError)
    phases = [finite(phase, f'ph{j}', LinearityError) for j, phase in enumerate(phases)]
    start = finite(start, 'the start', LinearityError)
    period = finite(period, 'the period', LinearityError)
    lsb = period / BINS
    falls = [crossings(time, phase, midpoint(phase), 'fall') for phase in phases]
    for j, fall in enumerate(falls):
        if fall.size == 0:
            raise LinearityError(f'ph{j} never falls')

    first = falls[0][(falls[0] >= start - period / 4) & (falls[0] < start + 3 * period / 4)]
    if first.size == 0:
        return None
    sense = first[0] - start

    times = []
    for j, fall in enumerate(falls):
        expected = start + sense + j * lsb
        if expected + period / 4 > time[-1]:
            return None
        nearest = fall[np.argmin(np.abs(fall - expected))]
        if abs(nearest - expected) > period / 4:
            raise LinearityError(f'ph{j} has no falling edge within a quarter period of where '
                                 f'it is expected ({expected * 1e9:.4f} ns)')
        times.append(nearest)
    return np.array(times)


def analyse(path, stop, period=PERIOD):
    stop = finite(stop, 'the stop time', LinearityError)
    period = finite(period, 'the period', LinearityError)
    names = ['tap0', 'tap15', 'tap16'] + [f'ph{j}' for j in range(BINS)]
    time, values = read_wrdata(path, names, stop)
    tap0, tap15, tap16 = (crossings(time, v, midpoint(v), 'rise') for v in values[:3])
    if min(tap0.size, tap15.size, tap16.size) == 0:
        raise LinearityError('no rising edge on tap0, tap15 or tap16')

    # settling of t16 - t0
    pairs = launched_pairs(tap0, tap16, period)
    if len(pairs) < SETTLE_CYCLES + 1:
        raise LinearityError(f'{len(pairs)} paired tap-0/tap-16 edges, at least '
                             f'{SETTLE_CYCLES + 1} needed to judge settling')
    delay = pairs[:, 1] - pairs[:, 0]
    window = delay[-(SETTLE_CYCLES + 1):]
    settling = float(window.max() - window.min())
    if settling >= SETTLE_LIMIT:
        raise LinearityError(f't16 - t0 moved by {settling * 1e12:.3f} ps over the last '
                             f'{SETTLE_CYCLES} cycles (limit {SETTLE_LIMIT * 1e12:.1f} ps): '
                             f'the loop has not settled, run longer')
    pull_in = float(np.max(np.abs(delay - delay[-1])))
    if pull_in < PULL_IN * period:
        raise LinearityError(f't16 - t0 comes no further than {pull_in * 1e12:.2f} ps from its final value '
                             f'(at least 1 LSB needed): the run shows no pull-in, so a settled '
                             f'loop cannot be told from one parked short of lock')
    t0, t16 = pairs[-1]
    earlier = tap15[tap15 < t16]
    if earlier.size == 0:
        raise LinearityError('no tap-15 edge before the last tap-16 edge')
    t15 = earlier[-1]

    # last whole period of phase crossings
    times = None
    for start in tap0[::-1][:3]:
        if start + period <= time[-1]:
            times = phase_crossings(time, values[3:], start, period)
            if times is not None:
                break
    if times is None:
        raise LinearityError('no whole period of phase crossings after a tap-0 edge')
    result = from_crossings(times, period)

    figures = {
        'static_phase_error_ps': abs(t16 - t0 - period) * 1e12,
        'peak_dnl_lsb': result['peak_dnl'],
        'peak_inl_lsb': result['peak_inl'],
    }
    for j in EDGE_BINS:
        figures[f'dnl_bin{j}'] = result['dnl'][j]
    figures['lock_error_ps'] = (t16 - t0 - period) * 1e12
    figures['tap16_spacing_ps'] = (t16 - t15) * 1e12
    figures['mean_spacing_ps'] = (t16 - t0) / 16 * 1e12
    if abs(t16 - t0 - period) <= SPACING_WINDOW:
        figures['tap16_spacing_error_ps'] = (figures['tap16_spacing_ps'] - figures['mean_spacing_ps']
                                             - SEGMENT_SHARE * figures['lock_error_ps'])
    figures['pull_in_ps'] = pull_in * 1e12
    figures['settling_ps'] = settling * 1e12
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description='DNL, INL and static phase error from a '
                                     'linearity run (wrdata of tap0 tap15 tap16 ph0..ph63).')
    parser.add_argument('file')
    parser.add_argument('--stop', type=float, required=True, help="the deck's stop time in s")
    parser.add_argument('--period', type=float, default=PERIOD, help='reference period in s')
    args = parser.parse_args(argv)
    try:
        finite(args.stop, '--stop', LinearityError)
        finite(args.period, '--period', LinearityError)
        figures = analyse(args.file, args.stop, args.period)
    except (WaveformError, LinearityError) as error:
        print(f'linearity: {error}', file=sys.stderr)
        return 1
    if 'tap16_spacing_error_ps' not in figures:
        print(f"linearity: t16 - t0 is {figures['static_phase_error_ps']:.2f} ps from T, more than "
              f'{SPACING_WINDOW * 1e12:.0f} ps, so tap 16\'s spacing error is not printed', file=sys.stderr)
    for name, value in figures.items():
        print(f'{name} = {value:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
