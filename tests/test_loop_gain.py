"""Loop-gain post script on synthetic first-order loops with a known gain."""


import numpy as np
import pytest

from synthetic import pulse

import loop_gain

T = 2.5e-9
LSB = T / 64
VDD = 1.8
STEP = 5e-12



def loop_edges(gain, steps, cycles=120, static=2e-12):
    """Reference, tap-0 and tap-16 edges of a first-order DLL: D(k+1) = D(k) - gain e(k)."""
    shift = np.zeros(cycles + 1)
    for cycle, size in steps:
        shift[cycle:] += size
    ref = 20e-9 + np.arange(cycles + 1) * T + shift
    tap0 = ref + 1.25e-9 + 0.3e-9
    delay = np.empty(cycles)
    delay[0] = T + static
    for k in range(cycles - 1):
        error = delay[k] - (tap0[k + 1] - tap0[k]) - static
        delay[k + 1] = delay[k] - gain * error
    return ref, tap0[:cycles], tap0[:cycles] + delay


def write_run(path, gain, steps, columns=None, cycles=120):
    ref, tap0, tap16 = loop_edges(gain, steps, cycles)
    time = np.arange(0, tap16[-1] + 3e-9, STEP)
    signals = {
        'enable': np.where(time > 10e-9, VDD, 0.0),
        'ref_clk': pulse(time, np.concatenate([ref[0] - np.arange(1, 5)[::-1] * T, ref]), T / 2),
        'tap0': pulse(time, tap0, T / 2),
        'tap16': pulse(time, tap16, T / 2),
    }
    names = columns or loop_gain.NAMES
    np.savetxt(path, np.column_stack([column for name in names for column in (time, signals[name])]), fmt='%.12e')


def stop_time(path):
    return repr(float(path.read_text().splitlines()[-1].split()[0]))


def run(tmp_path, capsys, gain, steps, cycles=120):
    path = tmp_path / 'taps.txt'
    write_run(path, gain, steps, cycles=cycles)
    status = loop_gain.main(['--stop', stop_time(path), str(path)])
    out = capsys.readouterr()
    values = {}
    for line in out.out.splitlines():
        name, value = line.split(' = ')
        values.setdefault(name, []).append(float(value))
    return status, values, out.err


@pytest.mark.parametrize('gain', [0.08, 0.15, 0.3])
def test_known_gain_from_steps_of_both_signs(tmp_path, capsys, gain):
    status, values, _ = run(tmp_path, capsys, gain, [(30, LSB), (75, -LSB)])
    assert status == 0
    assert values['loop_gain_late'][0] == pytest.approx(gain, abs=0.01)
    assert values['loop_gain_early'][0] == pytest.approx(gain, abs=0.01)
    assert len(values['loop_gain']) == 2


@pytest.mark.parametrize('gain', [0.05, 0.1])
@pytest.mark.parametrize('order', [1, -1])
def test_low_gain_at_the_bench_spacing(tmp_path, capsys, gain, order):
    # The bench steps 20 cycles apart, so the second step comes while the loop still recovers.
    status, values, err = run(tmp_path, capsys, gain, [(37, order * LSB), (57, -order * LSB)], cycles=78)
    assert status == 0, err
    assert values['loop_gain_late'][0] == pytest.approx(gain, abs=0.002)
    assert values['loop_gain_early'][0] == pytest.approx(gain, abs=0.002)


def test_steps_in_either_order(tmp_path, capsys):
    status, values, _ = run(tmp_path, capsys, 0.2, [(30, -LSB), (75, LSB)])
    assert status == 0
    assert values['loop_gain_late'][0] == pytest.approx(0.2, abs=0.01)
    assert values['loop_gain_early'][0] == pytest.approx(0.2, abs=0.01)


def test_one_sign_only_fails(tmp_path, capsys):
    status, _, err = run(tmp_path, capsys, 0.2, [(30, LSB)])
    assert status == 1
    assert 'each sign' in err


def test_gain_too_high_to_fit_fails(tmp_path, capsys):
    # A deadbeat loop leaves nothing to fit after the first cycle.
    status, _, err = run(tmp_path, capsys, 1.0, [(30, LSB), (75, -LSB)])
    assert status == 1
    assert 'only' in err


def test_truncated_file_fails(tmp_path, capsys):
    path = tmp_path / 'taps.txt'
    write_run(path, 0.2, [(30, LSB), (75, -LSB)])
    stop = stop_time(path)
    text = path.read_text()
    path.write_text(text[:-7])
    assert loop_gain.main(['--stop', stop, str(path)]) == 1
    assert 'truncated' in capsys.readouterr().err


@pytest.mark.parametrize('share', [0.5, 0.7, 0.72])
def test_file_ending_before_the_stop_time_fails(tmp_path, capsys, share):
    path = tmp_path / 'taps.txt'
    write_run(path, 0.2, [(30, LSB), (75, -LSB)])
    stop = stop_time(path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text(''.join(lines[:int(len(lines) * share)]))
    assert loop_gain.main(['--stop', stop, str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ''
    assert 'before the deck' in captured.err
