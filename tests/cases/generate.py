#!/usr/bin/env python3
"""Writes the synthetic bench outputs in tests/cases from the writers of the tests.

usage: python3 tests/cases/generate.py

Every .txt file in this folder is generated here; rerun after changing a writer. Steps are
coarser than in the tests (decimated) and ramps slower, which still puts two samples on every
edge ramp, so crossings come out exact. Each *_cut file ends on a whole line short of its
run's stop time (in stop_times.txt), as ngspice writes a file when a transient stops early.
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

    (HERE / 'stop_times.txt').write_text(''.join(f'{name} {stop}\n' for name, stop in sorted(STOPS.items())))


if __name__ == '__main__':
    main()
