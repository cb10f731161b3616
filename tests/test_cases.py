"""Post scripts on the committed synthetic runs of tests/cases."""

import pathlib

import pytest

import conversion
import linearity
import lock_detector
import loop_gain
from synthetic import figures, run_main

CASES = pathlib.Path(__file__).resolve().parent / 'cases'
T = 2.5e-9
STOPS = dict(line.split() for line in (CASES / 'stop_times.txt').read_text().splitlines())


def last_time(name):
    return (CASES / name).read_text().splitlines()[-1].split()[0]


def test_lock_run():
    result = run_main(lock_detector.main, CASES / 'lock_locked.txt', '--stop', last_time('lock_locked.txt'))
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    # 25 cycles at T + 50 ps, the first tap-0 edge 1.05 ns after enable
    assert got['lock_time_us'] == pytest.approx((1.05e-9 + 25 * T) * 1e6, abs=1e-6)
    assert got['delay_periods'] == pytest.approx(1.0, abs=1e-6)


def test_parked_loop_has_no_lock_time():
    result = run_main(lock_detector.main, CASES / 'lock_parked.txt', '--stop', last_time('lock_parked.txt'))
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got['delay_periods'] == pytest.approx(0.894, abs=1e-6)
    assert 'lock_time_us' not in got


def test_loop_step_at_the_bench_spacing():
    name = 'loop_step_beta0p05.txt'
    result = run_main(loop_gain.main, CASES / name, '--stop', last_time(name))
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got['loop_gain_late'] == pytest.approx(0.05, abs=0.002)
    assert got['loop_gain_early'] == pytest.approx(0.05, abs=0.002)


@pytest.mark.parametrize('name, main', [
    ('lock_locked_cut.txt', lock_detector.main),
    ('loop_step_beta0p05_cut.txt', loop_gain.main),
    ('conversion_cut.txt', conversion.main),
    ('linearity_cut.txt', linearity.main),
])
def test_run_cut_at_a_line_boundary_fails(name, main):
    result = run_main(main, CASES / name, '--stop', STOPS[name])
    assert result.returncode != 0
    assert result.stdout == ''
    assert 'before the deck' in result.stderr
