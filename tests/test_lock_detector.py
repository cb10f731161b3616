"""Lock detector on synthetic lock runs."""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

import lock_detector
from synthetic import figures, run_main

T = 2.5e-9
QUARTER_LSB = T / 256
VDD = 1.8
STEP = 25e-12
RAMP = 150e-12
ENABLE = 10e-9          # enable's edge is centred here
FIRST = 11.05e-9        # first tap-0 edge after enable


def ramp(time, edges):
    total = np.zeros(time.shape)
    for edge in edges:
        total += np.clip((time - edge) / RAMP + 0.5, 0, 1)
    return total


def write_run(path, delays, tail=3 * T):
    """wrdata of enable tap0 tap16, tap-16 edge k coming delays[k] after tap-0 edge k."""
    delays = np.asarray(delays, dtype=float)
    tap0 = FIRST + T * np.arange(delays.size)
    tap16 = tap0 + delays
    end = tap0[-1] + tail
    time = np.arange(0, end, STEP)
    tap16 = tap16[tap16 + T / 2 + RAMP < end]

    enable = VDD * ramp(time, [ENABLE])
    wave0 = VDD * (ramp(time, tap0) - ramp(time, tap0 + T / 2))
    wave16 = VDD * (ramp(time, tap16) - ramp(time, tap16 + T / 2 + 11e-12))
    data = np.column_stack([time, enable, time, wave0, time, wave16])
    np.savetxt(path, data, fmt='%.9e')
    return path


def last_time(path):
    """The stop time of a synthetic run: its last time point, as the deck's stop time would be."""
    return float(pathlib.Path(path).read_text().splitlines()[-1].split()[0])


def run_script(path, *extra, stop=None):
    stop = last_time(path) if stop is None else stop
    return run_main(lock_detector.main, path, '--stop', repr(stop), *extra)


def lock_time_us(cycle):
    return (FIRST + cycle * T - ENABLE) * 1e6


def test_step_lock(tmp_path):
    delays = np.full(150, T)
    delays[:40] = T + 50e-12
    result = run_script(write_run(tmp_path / 'run.txt', delays))
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got['lock_time_us'] == pytest.approx(lock_time_us(40), abs=1e-6)
    assert got['lock_time_us'] == pytest.approx(0.10105, abs=1e-6)
    assert got['delay_periods'] == pytest.approx(1, abs=1e-6)


def test_decay_from_max_delay(tmp_path):
    # 1250 ps * 0.85^k first stays under a quarter LSB (9.77 ps) at k = 30
    k = np.arange(200)
    delays = T + 0.5 * T * 0.85 ** k
    assert math.ceil(math.log(0.5 * T / QUARTER_LSB) / math.log(1 / 0.85)) == 30
    got = figures(run_script(write_run(tmp_path / 'run.txt', delays)).stdout)
    assert got['lock_time_us'] == pytest.approx(lock_time_us(30), abs=1e-6)
    assert got['delay_periods'] == pytest.approx(1, abs=1e-6)


def test_decay_from_min_delay(tmp_path):
    # 1000 ps * 0.85^k first stays under a quarter LSB at k = 29
    k = np.arange(200)
    delays = T - 0.4 * T * 0.85 ** k
    got = figures(run_script(write_run(tmp_path / 'run.txt', delays)).stdout)
    assert got['lock_time_us'] == pytest.approx(lock_time_us(29), abs=1e-6)
    assert got['delay_periods'] == pytest.approx(1, abs=1e-6)


def test_ringing_counts_last_excursion(tmp_path):
    delays = np.full(120, T + 3e-12)
    delays[50] = T + 3e-12 + 12e-12
    delays[20] = T - 40e-12
    got = figures(run_script(write_run(tmp_path / 'run.txt', delays)).stdout)
    assert got['lock_time_us'] == pytest.approx(lock_time_us(51), abs=1e-6)
    assert got['delay_periods'] == pytest.approx(1 + 3e-12 / T, abs=1e-7)


def test_lock_to_two_periods_has_no_lock_time(tmp_path):
    delays = np.full(120, 2 * T)
    delays[:10] = 1.6 * T + np.arange(10) * 0.04 * T
    result = run_script(write_run(tmp_path / 'run.txt', delays))
    assert result.returncode == 0
    got = figures(result.stdout)
    assert got['delay_periods'] == pytest.approx(2, abs=1e-6)
    assert 'lock_time_us' not in got
    assert 'no lock' in result.stderr


@pytest.mark.parametrize('settled', [0.894, 0.979, 1.021, 1.069])
def test_settled_off_the_period_has_no_lock_time(tmp_path, settled):
    delays = np.full(150, settled * T)
    delays[:30] = np.linspace(0.8 * T, settled * T, 30)
    result = run_script(write_run(tmp_path / 'run.txt', delays))
    got = figures(result.stdout)
    assert got['delay_periods'] == pytest.approx(settled, abs=1e-6)
    assert 'lock_time_us' not in got


@pytest.mark.parametrize('settled', [0.981, 1.019])
def test_settled_inside_the_window_has_a_lock_time(tmp_path, settled):
    delays = np.full(150, settled * T)
    delays[:30] = T + 60e-12
    got = figures(run_script(write_run(tmp_path / 'run.txt', delays)).stdout)
    assert got['delay_periods'] == pytest.approx(settled, abs=1e-6)
    assert got['lock_time_us'] == pytest.approx(lock_time_us(30), abs=1e-6)


def test_file_ending_before_the_stop_time_fails(tmp_path):
    delays = np.full(150, T)
    delays[:30] = T + 60e-12
    path = write_run(tmp_path / 'run.txt', delays)
    stop = last_time(path)
    lines = path.read_text().splitlines(keepends=True)
    for share in (0.5, 0.7, 0.72):
        cut = tmp_path / f'cut{share}.txt'
        cut.write_text(''.join(lines[:int(len(lines) * share)]))
        result = run_script(cut, stop=stop)
        assert result.returncode != 0
        assert result.stdout == ''
        assert 'before the deck' in result.stderr


def test_too_short_to_show_lock(tmp_path):
    delays = np.full(55, T)
    delays[:40] = T + 50e-12
    result = run_script(write_run(tmp_path / 'run.txt', delays))
    assert result.returncode != 0
    assert result.stdout == ''
    assert 'settled cycles' in result.stderr


def test_never_settles(tmp_path):
    delays = T + 20e-12 * (-1) ** np.arange(100)
    result = run_script(write_run(tmp_path / 'run.txt', delays))
    assert result.returncode != 0
    assert 'settled cycles' in result.stderr


def test_no_edges(tmp_path):
    time = np.arange(0, 50e-9, STEP)
    enable = VDD * ramp(time, [ENABLE])
    path = tmp_path / 'flat.txt'
    np.savetxt(path, np.column_stack([time, enable, time, 0 * time, time, 0 * time]), fmt='%.9e')
    result = run_script(path)
    assert result.returncode != 0
    assert 'no tap-0 or tap-16 edge' in result.stderr

    np.savetxt(path, np.column_stack([time, 0 * time, time, enable, time, enable]), fmt='%.9e')
    result = run_script(path)
    assert result.returncode != 0
    assert 'enable never rises' in result.stderr


def test_truncated_and_garbled(tmp_path):
    delays = np.full(100, T)
    path = write_run(tmp_path / 'run.txt', delays)
    text = path.read_text()

    cut = tmp_path / 'cut.txt'
    cut.write_text(text[: len(text) // 2 + 17])
    result = run_script(cut)
    assert result.returncode != 0
    assert 'truncated' in result.stderr

    lines = text.splitlines()
    lines[2000] = lines[2000].replace(' ', ' ?', 1)
    garbled = tmp_path / 'garbled.txt'
    garbled.write_text('\n'.join(lines) + '\n')
    result = run_script(garbled)
    assert result.returncode != 0
    assert 'not a number' in result.stderr

    lines = text.splitlines()
    lines[3000] = ' '.join(lines[3000].split()[:5])
    short = tmp_path / 'short.txt'
    short.write_text('\n'.join(lines) + '\n')
    result = run_script(short)
    assert result.returncode != 0
    assert 'line 3001' in result.stderr


def test_command_line(tmp_path):
    delays = np.full(100, T)
    delays[:12] = T - 30e-12
    path = write_run(tmp_path / 'run.txt', delays)
    script = str(ROOT / 'measure' / 'lock_detector.py')
    result = subprocess.run([sys.executable, script, '--stop', repr(last_time(path)), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)['lock_time_us'] == pytest.approx(lock_time_us(12), abs=1e-6)

    stop = last_time(path)
    path.write_text(path.read_text()[:-30])
    result = subprocess.run([sys.executable, script, '--stop', repr(stop), str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert 'lock_detector:' in result.stderr


# values that are not finite

EDGES = FIRST + T * np.arange(40)


@pytest.mark.parametrize('call', [
    lambda: lock_detector.lock(np.nan, EDGES, EDGES + T),
    lambda: lock_detector.lock(ENABLE, np.append(EDGES, np.inf), EDGES + T),
    lambda: lock_detector.lock(ENABLE, EDGES, np.append(EDGES + T, np.nan)),
    lambda: lock_detector.lock(ENABLE, EDGES, EDGES + T, np.nan),
    lambda: lock_detector.analyse('missing.txt', np.inf),
    lambda: lock_detector.analyse('missing.txt', 1e-7, -np.inf),
], ids=['enable', 'tap0', 'tap16', 'period', 'analyse stop', 'analyse period'])
def test_functions_refuse_nan_and_inf(call):
    with pytest.raises(lock_detector.LockError, match='nan|inf'):
        call()


@pytest.mark.parametrize('option', [['--stop', 'nan'], ['--period', 'inf']])
def test_options_refuse_nan_and_inf(tmp_path, option):
    delays = np.full(60, T)
    path = write_run(tmp_path / 'run.txt', delays)
    result = run_script(path, *option)
    assert result.returncode == 1
    assert result.stdout == ''
    assert 'not a finite number' in result.stderr
