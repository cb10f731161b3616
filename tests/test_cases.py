"""Post scripts on the committed synthetic runs of tests/cases."""

import pathlib

import numpy as np
import pytest

import conversion
import linearity
import lock_detector
import loop_gain
from synthetic import figures, run_main
from waveform import WaveformError, crossings, midpoint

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
    assert got['overshoot'] == 0.0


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


# values that are not finite

MAINS = {'conversion': conversion.main, 'linearity': linearity.main,
         'lock_detector': lock_detector.main, 'loop_gain': loop_gain.main}
ARGUMENTS = [line.split() for line in (CASES / 'nonfinite_arguments.txt').read_text().splitlines()]


def last_option(options):
    return options[-1].split('=') if '=' in options[-1] else options[-2:]


def test_every_script_has_an_argument_case():
    assert {line[0] for line in ARGUMENTS} == set(MAINS)


@pytest.mark.parametrize('line', ARGUMENTS, ids=[' '.join([line[0], *last_option(line[1:-1])]) for line in ARGUMENTS])
def test_option_that_is_not_finite_fails(line):
    script, *options, name = line
    option, value = last_option(options)
    result = run_main(MAINS[script], CASES / name, *options)
    assert result.returncode not in (0, None)
    assert result.stdout == ''
    assert option in result.stderr and value in result.stderr


def test_histogram_count_that_is_not_a_number():
    counts = (CASES / 'histogram_nan.txt').read_text().split()
    assert len(counts) == 64 and 'nan' in counts
    with pytest.raises(linearity.LinearityError, match='nan or inf'):
        linearity.from_histogram(np.array(counts, dtype=float))


def test_edge_sample_that_is_not_a_number():
    time, value = np.loadtxt(CASES / 'crossings_nan.txt', unpack=True)
    assert np.isnan(value).sum() == 1
    with pytest.raises(WaveformError, match='nan or inf'):
        midpoint(value)
    with pytest.raises(WaveformError, match='nan or inf'):
        crossings(time, value, 0.9)
