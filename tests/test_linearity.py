"""DNL/INL extractor on synthetic crossings and synthetic linearity runs."""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

import linearity
from synthetic import figures, run_main
from waveform import WaveformError, crossings, midpoint, read_wrdata

T = 2.5e-9
LSB = T / 64
VDD = 1.8
STEP = 25e-12
RAMP = 150e-12


def wave(time, rises, falls, high_first):
    """Piecewise-linear logic wave with RAMP-long edges centred on the given times."""
    level = np.full(time.shape, VDD if high_first else 0.0)
    for edge in rises:
        level += VDD * np.clip((time - edge) / RAMP + 0.5, 0, 1)
    for edge in falls:
        level -= VDD * np.clip((time - edge) / RAMP + 0.5, 0, 1)
    return level


def pulled_in(final, cycles=29, start=50e-12):
    """t16 - t0 - T of a loop that pulls in from start and settles at final.

    The first two cycles of a synthetic run have no tap-16 edge in the file, so the
    pull-in begins after them.
    """
    return final + start * 0.05 ** np.maximum(np.arange(cycles) - 2, 0)


def run_file(path, nodes, periods=27, error=None, spacing15=156.25e-12, sense=80e-12, seed=1):
    """Writes a wrdata file of tap0 tap15 tap16 ph0..ph63.

    nodes are node j's rising-edge offsets from tap 0 (seconds), error the per-cycle
    t16 - t0 - T. Rising edges of the phases and falling edges of the taps get a random
    duty error, so that the wrong edge gives a wrong answer.
    """
    rng = np.random.default_rng(seed)
    time = np.arange(0, periods * T, STEP)
    cycles = np.arange(-1, periods + 1)
    tap0 = 0.3e-9 + cycles * T
    if error is None:
        error = pulled_in(0.0, cycles.size)
    tap16 = tap0 + T + np.asarray(error)

    columns = [wave(time, tap0, tap0 + T / 2 + rng.uniform(-20e-12, 20e-12), False),
               wave(time, tap16 - spacing15, tap16 - spacing15 + T / 2 + 7e-12, False),
               wave(time, tap16, tap16 + T / 2 - 13e-12, False)]
    duty = rng.uniform(-30e-12, 30e-12, 64)
    for j in range(64):
        falls = tap0 + sense + nodes[j]
        columns.append(wave(time, falls - T / 2 + duty[j], falls, True))

    data = np.empty((time.size, 2 * len(columns)))
    for k, column in enumerate(columns):
        data[:, 2 * k] = time
        data[:, 2 * k + 1] = column
    np.savetxt(path, data, fmt='%.9e')
    return path


def last_time(path):
    return repr(float(pathlib.Path(path).read_text().splitlines()[-1].split()[0]))


def run_script(path, *extra, stop=None):
    return run_main(linearity.main, path, '--stop', stop or last_time(path), *extra)


def nodes_from_widths(widths_lsb):
    widths = np.asarray(widths_lsb, dtype=float)
    assert widths.sum() == pytest.approx(64)
    return np.concatenate(([0.0], np.cumsum(widths[:-1]))) * LSB


# core functions

@pytest.mark.parametrize('a, b', [(10, 40), (40, 10)])
def test_dnl_unequal_worst_cases(a, b):
    widths = np.ones(64)
    widths[a], widths[b], widths[25] = 1.3, 0.6, 1.1
    times = nodes_from_widths(widths)
    result = linearity.from_crossings(times + 3e-9, T)
    assert result['dnl'][a] == pytest.approx(0.3, abs=1e-9)
    assert result['dnl'][b] == pytest.approx(-0.4, abs=1e-9)
    assert result['peak_dnl'] == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize('a, b, high, low, peak', [
    (10, 40, 0.3, -0.4, 0.4 - 0.1 / 64),
    (40, 10, 0.3, -0.4, 0.4 - 0.1 / 64),
    (10, 40, 0.4, -0.3, 0.4 - 0.1 / 64),
    (40, 10, 0.4, -0.3, 0.4 - 0.1 / 64),
])
def test_inl_unequal_worst_cases(a, b, high, low, peak):
    offsets = np.zeros(64)
    offsets[a], offsets[b] = high, low
    times = (np.arange(64) + offsets) * LSB
    result = linearity.from_crossings(times, T)
    assert result['inl'][a] == pytest.approx(high - offsets.mean(), abs=1e-9)
    assert result['inl'][b] == pytest.approx(low - offsets.mean(), abs=1e-9)
    assert result['peak_inl'] == pytest.approx(peak, abs=1e-9)


def test_wrap_bin_and_swapped_edges():
    times = np.arange(64) * LSB
    times[1:] += 0.2 * LSB
    result = linearity.from_crossings(times, T)
    assert result['dnl'][0] == pytest.approx(0.2, abs=1e-9)
    assert result['dnl'][63] == pytest.approx(-0.2, abs=1e-9)

    swapped = np.arange(64) * LSB
    swapped[[20, 21]] = swapped[[21, 20]]
    result = linearity.from_crossings(swapped, T)
    assert result['dnl'][19] == pytest.approx(1, abs=1e-9)
    assert result['dnl'][20] == pytest.approx(-2, abs=1e-9)
    assert result['peak_dnl'] == pytest.approx(2, abs=1e-9)


def test_histogram():
    counts = np.full(64, 1000)
    counts[5], counts[20], counts[50] = 1300, 1100, 600
    result = linearity.from_histogram(counts)
    assert result['dnl'][5] == pytest.approx(0.3)
    assert result['dnl'][50] == pytest.approx(-0.4)
    assert result['peak_dnl'] == pytest.approx(0.4)
    # edges step by 0.3 after code 5, 0.1 more after code 20, and back after code 50
    step = np.zeros(64)
    step[6:21], step[21:51] = 0.3, 0.4
    assert np.allclose(result['inl'], step - step.mean())
    assert result['peak_inl'] == pytest.approx(16.5 / 64)


def test_histogram_and_crossings_agree():
    rng = np.random.default_rng(3)
    widths = 1 + rng.uniform(-0.2, 0.2, 64)
    widths *= 64 / widths.sum()
    by_time = linearity.from_crossings(nodes_from_widths(widths), T)
    by_count = linearity.from_histogram(widths * 5000)
    assert np.allclose(by_time['dnl'], by_count['dnl'])
    assert np.allclose(by_time['inl'], by_count['inl'])


# waveform reader

def test_crossings_interpolate():
    time = np.array([0, 1, 2, 3, 4.0])
    value = np.array([0, 0.5, 1.5, 0.5, 0.0])
    assert crossings(time, value, 1.0, 'rise') == pytest.approx([1.5])
    assert crossings(time, value, 1.0, 'fall') == pytest.approx([2.5])


def test_reader_rejects_bad_files(tmp_path):
    good = tmp_path / 'good.txt'
    good.write_text('0 0 0 1\n1e-9 1 1e-9 0\n2e-9 0 2e-9 1\n')
    time, values = read_wrdata(good, ['a', 'b'])
    assert time.tolist() == [0, 1e-9, 2e-9]
    assert values[1].tolist() == [1, 0, 1]

    cases = {
        'empty': '',
        'cut': '0 0 0 1\n1e-9 1 1e-9 0\n2e-9 0 2e-',
        'unfinished': '0 0 0 1\n1e-9 1 1e-9 0\n2e-9 0 2e-9 1',
        'text': '0 0 0 1\n1e-9 one 1e-9 0\n',
        'columns': '0 0 0\n1e-9 1 1e-9\n',
        'backwards': '0 0 0 1\n2e-9 1 2e-9 0\n1e-9 0 1e-9 1\n',
        'nan': '0 0 0 1\n1e-9 nan 1e-9 0\n',
    }
    for name, text in cases.items():
        path = tmp_path / f'{name}.txt'
        path.write_text(text)
        with pytest.raises(WaveformError):
            read_wrdata(path, ['a', 'b'])
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / 'missing.txt', ['a', 'b'])


# post script on synthetic runs

def test_script_known_answers(tmp_path):
    widths = np.ones(64)
    widths[1], widths[33], widths[62] = 0.75, 1.5, 0.75
    spacing15 = 160e-12
    path = run_file(tmp_path / 'run.txt', nodes_from_widths(widths), error=pulled_in(0.7e-12),
                    spacing15=spacing15)
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got['static_phase_error_ps'] == pytest.approx(0.7, abs=1e-3)
    assert got['peak_dnl_lsb'] == pytest.approx(0.5, abs=1e-4)
    assert got['dnl_bin1'] == pytest.approx(-0.25, abs=1e-4)
    assert got['dnl_bin62'] == pytest.approx(-0.25, abs=1e-4)
    for j in (0, 2, 3, 4, 5, 6, 7, 60, 61, 63):
        assert got[f'dnl_bin{j}'] == pytest.approx(0, abs=1e-4)
    # node edges move by -0.25 after bin 1 and back by +0.5 - 0.25 after bins 33 and 62
    step = np.zeros(64)
    step[2:34], step[34:63] = -0.25, 0.25
    assert got['peak_inl_lsb'] == pytest.approx(np.max(np.abs(step - step.mean())), abs=1e-4)
    assert got['tap16_spacing_ps'] == pytest.approx(160, abs=1e-3)
    assert got['mean_spacing_ps'] == pytest.approx((T + 0.7e-12) / 16 * 1e12, abs=1e-3)
    assert got['lock_error_ps'] == pytest.approx(0.7, abs=1e-3)
    assert got['tap16_spacing_error_ps'] == pytest.approx(160 - (T + 0.7e-12) / 16 * 1e12 - 0.15 * 0.7,
                                                          abs=1e-3)
    assert got['pull_in_ps'] == pytest.approx(50, abs=1e-3)
    assert got['settling_ps'] == pytest.approx(0, abs=1e-2)


@pytest.mark.parametrize('final', [9.5e-12, -9.5e-12])
def test_tap16_spacing_error_within_10_ps(tmp_path, final):
    path = run_file(tmp_path / 'run.txt', np.arange(64) * LSB, error=pulled_in(final), spacing15=160e-12)
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    mean = (T + final) / 16 * 1e12
    assert got['lock_error_ps'] == pytest.approx(final * 1e12, abs=1e-3)
    assert got['tap16_spacing_error_ps'] == pytest.approx(160 - mean - 0.15 * final * 1e12, abs=1e-3)


@pytest.mark.parametrize('final', [10.5e-12, -10.5e-12, 20e-12])
def test_tap16_spacing_error_only_near_lock(tmp_path, final):
    path = run_file(tmp_path / 'run.txt', np.arange(64) * LSB, error=pulled_in(final), spacing15=160e-12)
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got['static_phase_error_ps'] == pytest.approx(abs(final) * 1e12, abs=1e-3)
    assert got['lock_error_ps'] == pytest.approx(final * 1e12, abs=1e-3)
    assert got['tap16_spacing_ps'] == pytest.approx(160, abs=1e-3)
    assert 'tap16_spacing_error_ps' not in got
    assert 'not printed' in result.stderr


@pytest.mark.parametrize('start', [0.0, 30e-12, -38e-12])
def test_no_pull_in_fails(tmp_path, start):
    # A loop parked short of lock looks settled; only a pull-in of 1 LSB or more shows lock.
    path = run_file(tmp_path / 'run.txt', np.arange(64) * LSB, error=pulled_in(3e-12, start=start))
    result = run_script(path)
    assert result.returncode != 0
    assert result.stdout == ''
    assert 'no pull-in' in result.stderr


@pytest.mark.parametrize('start', [40e-12, -40e-12])
def test_pull_in_of_either_sign(tmp_path, start):
    path = run_file(tmp_path / 'run.txt', np.arange(64) * LSB, error=pulled_in(3e-12, start=start))
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)['pull_in_ps'] == pytest.approx(abs(start) * 1e12, abs=1e-3)


@pytest.mark.parametrize('share', [0.5, 0.7, 0.72, 0.97])
def test_file_ending_before_the_stop_time_fails(tmp_path, share):
    path = run_file(tmp_path / 'run.txt', np.arange(64) * LSB)
    stop = last_time(path)
    lines = path.read_text().splitlines(keepends=True)
    cut = tmp_path / 'cut.txt'
    cut.write_text(''.join(lines[:int(len(lines) * share)]))
    result = run_script(cut, stop=stop)
    assert result.returncode != 0
    assert result.stdout == ''
    assert 'before the deck' in result.stderr


@pytest.mark.parametrize('a, b', [(12, 45), (45, 12)])
def test_script_unequal_worst_cases(tmp_path, a, b):
    widths = np.ones(64)
    widths[a], widths[b], widths[30] = 1.3, 0.6, 1.1
    path = run_file(tmp_path / 'run.txt', nodes_from_widths(widths), error=pulled_in(-4e-12))
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got['peak_dnl_lsb'] == pytest.approx(0.4, abs=1e-4)
    assert got['static_phase_error_ps'] == pytest.approx(4, abs=1e-3)


def test_script_settled_within_limit(tmp_path):
    drift = pulled_in(3e-12) + 0.005e-12 * np.arange(29)
    path = run_file(tmp_path / 'run.txt', np.arange(64) * LSB, error=drift)
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)['settling_ps'] == pytest.approx(0.1, abs=1e-3)


def test_script_unsettled_fails(tmp_path):
    drift = pulled_in(3e-12) + 0.05e-12 * np.arange(29)
    path = run_file(tmp_path / 'run.txt', np.arange(64) * LSB, error=drift)
    result = run_script(path)
    assert result.returncode != 0
    assert result.stdout == ''
    assert 'not settled' in result.stderr


def test_script_too_short_fails(tmp_path):
    path = run_file(tmp_path / 'run.txt', np.arange(64) * LSB, periods=12)
    result = run_script(path)
    assert result.returncode != 0
    assert 'paired' in result.stderr


def test_script_truncated_and_garbled_fail(tmp_path):
    path = run_file(tmp_path / 'run.txt', np.arange(64) * LSB)
    text = path.read_text()

    truncated = tmp_path / 'truncated.txt'
    truncated.write_text(text[: len(text) * 2 // 3])
    result = run_script(truncated)
    assert result.returncode != 0
    assert 'truncated' in result.stderr

    lines = text.splitlines()
    lines[100] = lines[100].replace('e', 'x', 1)
    garbled = tmp_path / 'garbled.txt'
    garbled.write_text('\n'.join(lines) + '\n')
    result = run_script(garbled)
    assert result.returncode != 0
    assert 'not a number' in result.stderr

    wrong = tmp_path / 'wrong.txt'
    wrong.write_text('\n'.join(' '.join(line.split()[:130]) for line in lines) + '\n')
    result = run_script(wrong)
    assert result.returncode != 0
    assert 'columns' in result.stderr


def test_command_line(tmp_path):
    widths = np.ones(64)
    widths[5], widths[6] = 1.2, 0.8
    path = run_file(tmp_path / 'run.txt', nodes_from_widths(widths), error=pulled_in(2e-12))
    result = subprocess.run([sys.executable, str(ROOT / 'measure' / 'linearity.py'), '--stop', last_time(path), str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got['peak_dnl_lsb'] == pytest.approx(0.2, abs=1e-4)
    assert got['static_phase_error_ps'] == pytest.approx(2, abs=1e-3)

    result = subprocess.run([sys.executable, str(ROOT / 'measure' / 'linearity.py'), '--stop', '1e-7',
                             str(tmp_path / 'missing.txt')], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert 'cannot read' in result.stderr


def test_period_option(tmp_path):
    path = run_file(tmp_path / 'run.txt', np.arange(64) * LSB, error=pulled_in(5e-12))
    got = figures(run_script(path, '--period', str(T + 1e-12)).stdout)
    assert got['static_phase_error_ps'] == pytest.approx(4, abs=1e-3)


def test_script_stuck_phase_fails(tmp_path):
    path = run_file(tmp_path / 'run.txt', np.arange(64) * LSB)
    data = np.loadtxt(path)
    data[:, 2 * (3 + 17) + 1] = VDD
    np.savetxt(path, data, fmt='%.9e')
    result = run_script(path)
    assert result.returncode != 0
    assert 'ph17 never falls' in result.stderr


# values that are not finite

@pytest.mark.parametrize('bad', [np.nan, np.inf, -np.inf])
def test_histogram_refuses_a_count_that_is_not_finite(bad):
    counts = np.full(64, 1000.0)
    counts[17] = bad
    with pytest.raises(linearity.LinearityError, match='nan or inf'):
        linearity.from_histogram(counts)


def test_histogram_refuses_a_count_that_is_not_a_number():
    with pytest.raises(linearity.LinearityError, match='not a number'):
        linearity.from_histogram(['1000'] * 63 + ['many'])


@pytest.mark.parametrize('call', [
    lambda: linearity.from_widths(np.append(np.ones(63), np.inf)),
    lambda: linearity.from_crossings(np.append(np.arange(63) * LSB, np.nan), T),
    lambda: linearity.from_crossings(np.arange(64) * LSB, np.nan),
    lambda: linearity.launched_pairs(np.array([0.0, T, np.nan]), np.array([T, 2 * T]), T),
    lambda: linearity.launched_pairs(np.array([0.0, T]), np.array([T, 2 * T]), np.inf),
    lambda: linearity.phase_crossings(np.arange(10.0), np.ones((64, 10)), np.nan, T),
    lambda: linearity.phase_crossings(np.arange(10.0), np.full((64, 10), np.inf), 0.0, T),
    lambda: linearity.analyse('missing.txt', np.nan),
    lambda: linearity.analyse('missing.txt', 1e-7, -np.inf),
], ids=['from_widths', 'from_crossings times', 'from_crossings period', 'launched_pairs edge',
        'launched_pairs period', 'phase_crossings start', 'phase_crossings phase', 'analyse stop',
        'analyse period'])
def test_functions_refuse_nan_and_inf(call):
    with pytest.raises(linearity.LinearityError, match='nan|inf'):
        call()


@pytest.mark.parametrize('option', [['--stop', 'inf'], ['--period', 'nan']])
def test_options_refuse_nan_and_inf(tmp_path, option):
    path = run_file(tmp_path / 'run.txt', np.arange(64) * LSB)
    result = run_script(path, *option)
    assert result.returncode == 1
    assert result.stdout == ''
    assert 'not a finite number' in result.stderr


def test_reader_refuses_a_stop_time_that_is_not_finite(tmp_path):
    good = tmp_path / 'good.txt'
    good.write_text('0 0 0 1\n1e-9 1 1e-9 0\n2e-9 0 2e-9 1\n')
    for stop in (np.nan, np.inf):
        with pytest.raises(WaveformError, match='stop time'):
            read_wrdata(good, ['a', 'b'], stop)


@pytest.mark.parametrize('time, value, threshold', [
    ([0, 1, np.nan], [0, 1, 2], 1.0),
    ([0, 1, 2], [0, np.inf, 2], 1.0),
    ([0, 1, 2], [0, 1, 2], np.nan),
])
def test_crossings_refuse_nan_and_inf(time, value, threshold):
    with pytest.raises(WaveformError, match='nan|inf'):
        crossings(time, value, threshold)


def test_midpoint_refuses_nan():
    with pytest.raises(WaveformError, match='nan or inf'):
        midpoint([0.0, np.nan, 1.8])
