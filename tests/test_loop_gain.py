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


def ringing_edges(steps, cycles=120, static=2e-12):
    """Edges of a loop whose error rings after each (cycle, size, amplitude, ratio, angle) step.

    The step cycle sees the step itself. From the next cycle on, the step adds
    size * amplitude * ratio^k cos(angle k) to the error, k counting from that cycle, so
    amplitude 1 - ratio at angle 0 is the first-order loop of loop_edges.
    """
    shift = np.zeros(cycles + 1)
    error = np.full(cycles, static)
    for cycle, size, amplitude, ratio, angle in steps:
        shift[cycle:] += size
        error[cycle - 1] -= size
        k = np.arange(cycles - cycle)
        error[cycle:] += size * amplitude * ratio ** k * np.cos(angle * k)
    ref = 20e-9 + np.arange(cycles + 1) * T + shift
    tap0 = ref + 1.25e-9 + 0.3e-9
    return ref, tap0[:cycles], tap0[1:] + error


def write_run(path, gain, steps, columns=None, cycles=120):
    write_edges(path, loop_edges(gain, steps, cycles), columns)


def write_edges(path, edges, columns=None):
    ref, tap0, tap16 = edges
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
    return run_edges(tmp_path, capsys, loop_edges(gain, steps, cycles))


def run_edges(tmp_path, capsys, edges):
    path = tmp_path / 'taps.txt'
    write_edges(path, edges)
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


# overshoot

def ring_overshoot(amplitude, ratio, angle, cycles=200):
    k = np.arange(cycles)
    return max(0.0, float(np.max(-amplitude * ratio ** k * np.cos(angle * k))))


@pytest.mark.parametrize('gain, steps, cycles', [
    (0.08, [(30, LSB), (75, -LSB)], 120),
    (0.3, [(30, -LSB), (75, LSB)], 120),
    (0.05, [(37, LSB), (57, -LSB)], 78),
])
def test_first_order_loop_has_no_overshoot(tmp_path, capsys, gain, steps, cycles):
    status, values, err = run(tmp_path, capsys, gain, steps, cycles)
    assert status == 0, err
    assert values['overshoot_late'] == [0.0]
    assert values['overshoot_early'] == [0.0]
    assert values['overshoot'] == [0.0]


def test_ringing_overshoot_known_answer(tmp_path, capsys):
    # -0.4 * 0.8^k cos(k pi / 3) peaks at k = 3
    expected = ring_overshoot(0.4, 0.8, np.pi / 3)
    assert expected == pytest.approx(0.4 * 0.8 ** 3)
    ring = (0.4, 0.8, np.pi / 3)
    status, values, err = run_edges(tmp_path, capsys, ringing_edges([(30, LSB, *ring), (75, -LSB, *ring)]))

    # The geometric fit cannot follow this ring, so the run fails, with the overshoot printed.
    assert status == 1
    assert 'stands above' in err
    assert 'loop_gain' not in values and 'loop_gain_late' not in values
    assert values['overshoot_late'][0] == pytest.approx(expected, abs=5e-4)
    assert values['overshoot_early'][0] == pytest.approx(expected, abs=5e-4)
    assert values['overshoot'] == [pytest.approx(expected, abs=5e-4)]


@pytest.mark.parametrize('late, early', [(0.3, 0.15), (0.15, 0.3)])
@pytest.mark.parametrize('first', [1, -1])
def test_overshoot_is_the_worse_step(tmp_path, capsys, late, early, first):
    ratio, angle = 0.92, 0.45
    amplitude = {1: late, -1: early}
    steps = [(30, first * LSB, amplitude[first], ratio, angle),
             (120, -first * LSB, amplitude[-first], ratio, angle)]
    status, values, err = run_edges(tmp_path, capsys, ringing_edges(steps, cycles=200))
    assert status == 0, err
    assert values['overshoot_late'][0] == pytest.approx(ring_overshoot(late, ratio, angle), abs=1e-3)
    assert values['overshoot_early'][0] == pytest.approx(ring_overshoot(early, ratio, angle), abs=1e-3)
    assert values['overshoot'] == [pytest.approx(ring_overshoot(max(late, early), ratio, angle), abs=1e-3)]
    assert len(values['loop_gain']) == 2


def test_overshoot_from_errors():
    k = np.arange(40)
    settled = 3e-12
    ring = settled + LSB * 0.4 * 0.8 ** k * np.cos(k * np.pi / 3)
    error = np.concatenate([np.zeros(5), [settled - LSB], ring])
    assert loop_gain.overshoot(error, 5) == pytest.approx(0.4 * 0.8 ** 3, abs=1e-4)
    # the same ring after an early step
    assert loop_gain.overshoot(2 * settled - error, 5) == pytest.approx(0.4 * 0.8 ** 3, abs=1e-4)


@pytest.mark.parametrize('sign', [1, -1])
def test_lagged_answer_is_fitted_from_its_peak(sign):
    # The line answers through the bias path over a few cycles, and the E-1 segment moves
    # tap 16 a little towards the step in the first cycle.
    k = np.arange(40)
    ratio, lag = 0.85, 0.5
    answer = LSB * 0.3 * (ratio ** k - lag ** k) / (ratio - lag) * (1 - ratio)
    answer[0] = -0.04 * LSB
    error = np.concatenate([np.zeros(5), [-LSB], answer]) * sign + 1e-12
    gain, fitted = loop_gain.recovery_gain(error, 5)
    # What is left of the lag after the peak pulls the fit about 0.02 low.
    assert gain == pytest.approx(1 - ratio, abs=0.025)
    assert fitted >= loop_gain.LEAST_FITTED
    # no overshoot: the first cycle's kick towards the step is not the loop's correction
    assert loop_gain.overshoot(error, 5) == 0.0


def test_overshoot_of_a_recovery_cut_by_the_next_step():
    # The bench's second step comes while a slow loop is still well away from its settled value.
    k = np.arange(19)
    error = np.concatenate([[2e-12 - LSB], 2e-12 + LSB * 0.05 * 0.95 ** k, [2e-12 + LSB]])
    assert loop_gain.overshoot(error, 0, next_cycle=20) == 0.0
    assert loop_gain.ring_fit(error[1:20])[1] == pytest.approx(2e-12, abs=1e-16)


# values that are not finite

GOOD = np.concatenate([[-LSB], LSB * 0.2 * 0.8 ** np.arange(30)])
BAD = GOOD.copy()
BAD[7] = np.nan


@pytest.mark.parametrize('call', [
    lambda: loop_gain.phase_errors([1e-9, np.nan, 3e-9], [1.5e-9, 2.5e-9]),
    lambda: loop_gain.phase_errors([1e-9, 2e-9, 3e-9], [1.5e-9, np.inf]),
    lambda: loop_gain.geometric_fit(BAD, loop_gain.COARSE),
    lambda: loop_gain.geometric_fit(GOOD, [0.5, np.nan]),
    lambda: loop_gain.recovery_gain(BAD, 0),
    lambda: loop_gain.recovery_gain(GOOD, np.nan),
    lambda: loop_gain.recovery_gain(GOOD, 0, np.inf),
    lambda: loop_gain.overshoot(BAD, 0),
    lambda: loop_gain.overshoot(GOOD, -np.inf),
    lambda: loop_gain.overshoot(GOOD, 0, np.nan),
    lambda: loop_gain.ring_fit(BAD),
    lambda: loop_gain.steps([0.0, T, np.nan, 3 * T]),
    lambda: loop_gain.steps([0.0, T, 2 * T], np.inf),
], ids=['phase_errors nan', 'phase_errors inf', 'geometric_fit error', 'geometric_fit ratio',
        'recovery_gain error', 'recovery_gain step', 'recovery_gain next', 'overshoot error',
        'overshoot step', 'overshoot next', 'ring_fit', 'steps edge', 'steps period'])
def test_functions_refuse_nan_and_inf(call):
    with pytest.raises(loop_gain.LoopGainError, match='nan|inf'):
        call()


@pytest.mark.parametrize('option', [['--stop', 'nan'], ['--period', 'inf'], ['--period=-inf']])
def test_options_refuse_nan_and_inf(tmp_path, capsys, option):
    path = tmp_path / 'taps.txt'
    write_run(path, 0.2, [(30, LSB), (75, -LSB)])
    arguments = ['--stop', stop_time(path), *option, str(path)]
    assert loop_gain.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ''
    assert 'not a finite number' in captured.err
