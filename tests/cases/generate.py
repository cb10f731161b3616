#!/usr/bin/env python3
"""Writes the synthetic bench outputs in tests/cases from the writers of the tests.

usage: python3 tests/cases/generate.py

Every .txt file in this folder is generated here; rerun after changing a writer. Steps are
coarser than in the tests (decimated) and ramps slower, which still puts two samples on every
edge ramp, so crossings come out exact. Each *_cut file ends on a whole line short of its
run's stop time (in stop_times.txt), as ngspice writes a file when a transient stops early.
The nonfinite_arguments, histogram_nan and crossings_nan files hold a nan or inf for every
script to refuse.
"""

import functools
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE.parents[1] / 'measure')]

import test_conversion        # noqa: E402
import test_linearity         # noqa: E402
import test_lock_detector     # noqa: E402
import test_loop_gain         # noqa: E402
from synthetic import pulse   # noqa: E402

T = 2.5e-9
LSB = T / 64


def decimate(path, keep):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text(''.join(lines[::keep]))


STOPS = {}


def cut(path, share):
    """Keeps the first share of whole lines, and notes the whole run's stop time."""
    lines = path.read_text().splitlines(keepends=True)
    target = path.with_name(path.stem + '_cut.txt')
    target.write_text(''.join(lines[:int(len(lines) * share)]))
    STOPS[target.name] = lines[-1].split()[0]


def main():
    # lock detector: locked after 25 cycles, and parked at 0.894 T
    test_lock_detector.STEP = 75e-12
    delays = np.full(60, T)
    delays[:25] = T + 50e-12
    cut(test_lock_detector.write_run(HERE / 'lock_locked.txt', delays), 0.72)
    delays = np.full(60, 0.894 * T)
    delays[:20] = np.linspace(0.8 * T, 0.894 * T, 20)
    test_lock_detector.write_run(HERE / 'lock_parked.txt', delays)

    # loop gain: beta 0.05 with steps 20 cycles apart, as on the bench
    test_loop_gain.STEP = 75e-12
    test_loop_gain.pulse = functools.partial(pulse, ramp=150e-12)
    path = HERE / 'loop_step_beta0p05.txt'
    test_loop_gain.write_run(path, 0.05, [(37, LSB), (57, -LSB)], cycles=78)
    cut(path, 0.72)

    # conversion and linearity: only the cut runs, the whole ones being large
    test_conversion.STEP = 75e-12
    test_conversion.pulse = functools.partial(pulse, ramp=150e-12)
    path = HERE / 'conversion.txt'
    test_conversion.write_run(path, test_conversion.INTERVALS, test_conversion.ideal_codes())
    cut(path, 0.5)
    path.unlink()
    path = HERE / 'linearity.txt'
    test_linearity.run_file(path, np.arange(64) * LSB)
    decimate(path, 3)
    cut(path, 0.3)
    path.unlink()

    # values that are not finite: an argument set for each script, a histogram and an edge
    stops = dict(STOPS)
    for name in ('lock_locked.txt', 'loop_step_beta0p05.txt'):
        stops[name] = (HERE / name).read_text().splitlines()[-1].split()[0]
    arguments = [
        ('conversion', 'conversion_cut.txt', '--period nan'),
        ('conversion', 'conversion_cut.txt', '--stop inf'),
        ('conversion', 'conversion_cut.txt', '--count nan'),
        ('linearity', 'linearity_cut.txt', '--stop nan'),
        ('linearity', 'linearity_cut.txt', '--period=-inf'),
        ('lock_detector', 'lock_locked.txt', '--period inf'),
        ('lock_detector', 'lock_locked.txt', '--stop=-inf'),
        ('loop_gain', 'loop_step_beta0p05.txt', '--period nan'),
        ('loop_gain', 'loop_step_beta0p05.txt', '--stop inf'),
    ]
    lines = []
    for script, name, option in arguments:
        stop = '' if option.startswith('--stop') else f'--stop {stops[name]} '
        lines.append(f'{script} {stop}{option} {name}\n')
    (HERE / 'nonfinite_arguments.txt').write_text(''.join(lines))
    counts = [str(1000 + (37 * code) % 11 - 5) for code in range(64)]
    counts[17] = 'nan'
    (HERE / 'histogram_nan.txt').write_text(''.join(f'{count}\n' for count in counts))
    edge = [f'{index * 10e-12:.3e} {min(max((index - 4) / 6, 0), 1) * 1.8:.3f}' for index in range(16)]
    edge[7] = edge[7].split()[0] + ' nan'
    (HERE / 'crossings_nan.txt').write_text(''.join(f'{line}\n' for line in edge))

    (HERE / 'stop_times.txt').write_text(''.join(f'{name} {stop}\n' for name, stop in sorted(STOPS.items())))


if __name__ == '__main__':
    main()
