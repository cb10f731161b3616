"""Conversion post script on synthetic runs with known readings."""


import numpy as np
import pytest

from synthetic import pulse

import conversion

T = 2.5e-9
LSB = T / 64
VDD = 1.8
STEP = 5e-12



def held(time, changes, start_level=0.0):
    """A logic level that takes each (time, level) from that time on."""
    level = np.full(time.shape, start_level)
    for moment, value in changes:
        level[time >= moment] = value
    return level


def write_run(path, intervals, codes, flagged=(), lock_offset=3e-12, columns=None):
    """wrdata file of a bench that converts each interval and reads back each code."""
    first, slot = 46.325e-9, 3.75e-9
    starts = [first + index * slot for index in range(len(intervals))]
    stops = [start + interval for start, interval in zip(starts, intervals)]
    end = starts[-1] + slot + 4e-9
    time = np.arange(0, end, STEP)
    signals = {'start': pulse(time, starts, 1e-9), 'stop': pulse(time, stops, 1e-9)}
    for bit in range(6):
        signals[f'code{bit}'] = held(time, [(stop + 0.6e-9, VDD * ((code >> bit) & 1)) for stop, code in zip(stops, codes)])
    signals['error'] = held(time, [(stop + 0.6e-9, VDD * (index in flagged)) for index, stop in enumerate(stops)])
    ref = np.arange(25e-9, end, T)
    signals['tap0'] = pulse(time, ref, T / 2)
    signals['tap16'] = pulse(time, ref + T + lock_offset, T / 2)
    names = columns or conversion.NAMES
    table = np.column_stack([column for name in names for column in (time, signals[name])])
    np.savetxt(path, table, fmt='%.9e')
    return starts


INTERVALS = [0.2e-9] * 4 + [1.3e-9] * 4 + [2.4e-9] * 4


def stop_time(path):
    return repr(float(path.read_text().splitlines()[-1].split()[0]))


def run(tmp_path, capsys, *args, **options):
    path = tmp_path / 'conversions.txt'
    write_run(path, *args, **options)
    status = conversion.main(['--stop', stop_time(path), str(path)])
    out = capsys.readouterr()
    values = dict(line.split(' = ') for line in out.out.splitlines())
    return status, {name: float(value) for name, value in values.items()}, out.err


def ideal_codes(offsets=()):
    codes = [int(np.floor(interval / LSB)) for interval in INTERVALS]
    for index, step in offsets:
        codes[index] += step
    return codes


def test_exact_codes_read_within_one_lsb(tmp_path, capsys):
    status, values, _ = run(tmp_path, capsys, INTERVALS, ideal_codes())
    assert status == 0
    # floor() codes for 5.12, 33.28 and 61.44 LSB: the largest error is that of 61.44
    assert values['max_error_lsb'] == pytest.approx(0.44, abs=0.005)
    assert values['conversion8_code'] == 61
    assert values['conversion0_interval_lsb'] == pytest.approx(5.12, abs=0.01)
    assert values['flagged_conversions'] == 0
    assert values['lock_error_ps'] == pytest.approx(3.0, abs=0.1)


@pytest.mark.parametrize('order', [[(1, 2), (9, -3)], [(1, -3), (9, 2)]])
def test_worst_error_either_sign_and_order(tmp_path, capsys, order):
    status, values, _ = run(tmp_path, capsys, INTERVALS, ideal_codes(order))
    assert status == 0
    # conversion 1 reads 5 + step for 5.12 LSB, conversion 9 reads 61 + step for 61.44 LSB
    worst = max(abs(5 + step - 5.12) if index == 1 else abs(61 + step - 61.44) for index, step in order)
    assert values['max_error_lsb'] == pytest.approx(worst, abs=0.01)


def test_wrapped_code_is_a_full_miss(tmp_path, capsys):
    codes = ideal_codes()
    codes[10] = 0
    status, values, _ = run(tmp_path, capsys, INTERVALS, codes)
    assert status == 0
    assert values['max_error_lsb'] == pytest.approx(61.44, abs=0.01)


def test_flagged_conversion_counts_as_miss(tmp_path, capsys):
    status, values, _ = run(tmp_path, capsys, INTERVALS, ideal_codes(), flagged=(4,))
    assert status == 0
    assert values['flagged_conversions'] == 1
    assert values['max_error_lsb'] == conversion.FLAGGED_ERROR


def test_swapped_start_and_stop_fail(tmp_path, capsys):
    names = ['stop', 'start'] + conversion.NAMES[2:]
    status, _, err = run(tmp_path, capsys, INTERVALS, ideal_codes(), columns=names)
    assert status == 1
    assert 'stop edges' in err or 'run ends' in err


def test_missing_conversion_fails(tmp_path, capsys):
    status, _, err = run(tmp_path, capsys, INTERVALS[:11], ideal_codes()[:11])
    assert status == 1
    assert '11 conversions' in err


def test_truncated_file_fails(tmp_path, capsys):
    path = tmp_path / 'conversions.txt'
    write_run(path, INTERVALS, ideal_codes())
    stop = stop_time(path)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    assert conversion.main(['--stop', stop, str(path)]) == 1
    assert 'conversion:' in capsys.readouterr().err


@pytest.mark.parametrize('share', [0.5, 0.7, 0.72, 0.98])
def test_file_ending_before_the_stop_time_fails(tmp_path, capsys, share):
    path = tmp_path / 'conversions.txt'
    write_run(path, INTERVALS, ideal_codes())
    stop = stop_time(path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text(''.join(lines[:int(len(lines) * share)]))
    assert conversion.main(['--stop', stop, str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ''
    assert 'conversion:' in captured.err


@pytest.mark.parametrize('offset', [10.5e-12, -10.5e-12, 137e-12])
def test_start_away_from_lock_gives_no_figure(tmp_path, capsys, offset):
    status, values, err = run(tmp_path, capsys, INTERVALS, ideal_codes(), lock_offset=offset)
    assert status == 1
    assert values == {}
    assert 'did not start locked' in err


@pytest.mark.parametrize('offset', [9.5e-12, -9.5e-12])
def test_start_near_lock_is_read(tmp_path, capsys, offset):
    status, values, _ = run(tmp_path, capsys, INTERVALS, ideal_codes(), lock_offset=offset)
    assert status == 0
    assert values['lock_error_ps'] == pytest.approx(offset * 1e12, abs=0.1)


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / 'conversions.txt'
    write_run(path, INTERVALS, ideal_codes())
    stop = stop_time(path)
    lines = path.read_text().splitlines(keepends=True)
    lines[100] = lines[100].replace('e', 'x', 1)
    path.write_text(''.join(lines))
    assert conversion.main(['--stop', stop, str(path)]) == 1


# values that are not finite

def signals_of(path):
    time, values = conversion.read_wrdata(path, conversion.NAMES)
    return time, dict(zip(conversion.NAMES, values))


def test_functions_refuse_nan_and_inf(tmp_path):
    path = tmp_path / 'conversions.txt'
    write_run(path, INTERVALS, ideal_codes())
    time, signals = signals_of(path)
    first = conversion.conversions(time, signals)[0]['start']

    spoilt = dict(signals)
    spoilt['code3'] = signals['code3'].copy()
    spoilt['code3'][100] = np.nan
    spoilt_tap = dict(signals)
    spoilt_tap['tap16'] = signals['tap16'].copy()
    spoilt_tap['tap16'][100] = np.inf
    calls = [
        lambda: conversion.level(time, signals['start'], np.nan),
        lambda: conversion.level(time, np.full(time.shape, np.inf), 1e-9),
        lambda: conversion.conversions(time, spoilt),
        lambda: conversion.conversions(time, signals, np.nan),
        lambda: conversion.lock_error(time, signals, np.inf),
        lambda: conversion.lock_error(time, spoilt_tap, first),
        lambda: conversion.lock_error(time, signals, first, -np.inf),
        lambda: conversion.lock_error(time, signals, first, cycles=np.nan),
    ]
    for call in calls:
        with pytest.raises(conversion.ConversionError, match='nan|inf'):
            call()
    assert conversion.lock_error(time, signals, first) == pytest.approx(3e-12, abs=0.1e-12)


@pytest.mark.parametrize('option', [['--stop', 'inf'], ['--period', 'nan']])
def test_options_refuse_nan_and_inf(tmp_path, capsys, option):
    path = tmp_path / 'conversions.txt'
    write_run(path, INTERVALS, ideal_codes())
    assert conversion.main(['--stop', stop_time(path), *option, str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ''
    assert 'not a finite number' in captured.err


def test_count_option_refuses_nan(tmp_path, capsys):
    path = tmp_path / 'conversions.txt'
    write_run(path, INTERVALS, ideal_codes())
    with pytest.raises(SystemExit) as stop:
        conversion.main(['--stop', stop_time(path), '--count', 'nan', str(path)])
    assert stop.value.code != 0
    captured = capsys.readouterr()
    assert captured.out == ''
    assert "--count: invalid int value: 'nan'" in captured.err
