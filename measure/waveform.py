"""ngspice wrdata files and threshold crossings."""

import numpy as np


# ngspice's last point lands on the stop time to within its time step.
STOP_TOLERANCE = 1e-12


class WaveformError(ValueError):
    pass


def finite(value, name, error=WaveformError):
    """value as a float or float array, refused with error when any of it is nan or inf."""
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise error(f'{name} is not a number or an array of numbers') from None
    if array.ndim == 0:
        if not np.isfinite(array):
            raise error(f'{name} is {value}, not a finite number')
        return float(array)
    if not np.all(np.isfinite(array)):
        raise error(f'{name} holds nan or inf')
    return array


def read_wrdata(path, names, stop=None):
    """Time and one row of values per name from a header-less wrdata file.

    wrdata writes a time column before every vector (wr_singlescale unset), so a file of
    n vectors has 2n columns. Every line ends in a newline, so a file that does not was cut.
    A transient that stops early still writes whole lines, so with the deck's stop time
    given, a file that ends before it is refused as well.
    """
    count = len(names)
    if stop is not None:
        stop = finite(stop, 'the stop time')
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveformError(f'{path}: cannot read ({error.strerror})') from None

    if not text.strip():
        raise WaveformError(f'{path}: no data')
    if not text.endswith('\n'):
        raise WaveformError(f'{path}: last line is not complete (truncated file)')
    rows = [line.split() for line in text.splitlines() if line.strip()]

    width = len(rows[0])
    if width != 2 * count:
        raise WaveformError(f'{path}: {width} columns on the first line, expected {2 * count} '
                            f'for {count} vectors ({" ".join(names)})')
    for number, row in enumerate(rows, start=1):
        if len(row) != width:
            raise WaveformError(f'{path}: line {number} has {len(row)} columns, expected {width} '
                                f'(truncated or garbled file)')

    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f'{path}: a field is not a number (garbled file)') from None
    if not np.all(np.isfinite(data)):
        raise WaveformError(f'{path}: holds nan or inf')
    if len(data) < 2:
        raise WaveformError(f'{path}: a single time point')

    time = data[:, 0]
    if not np.array_equal(data[:, 0::2], np.repeat(time[:, None], count, axis=1)):
        raise WaveformError(f'{path}: time columns differ between vectors')
    values = data[:, 1::2].T
    if np.any(np.diff(time) < 0):
        raise WaveformError(f'{path}: time goes backwards (garbled file)')
    if stop is not None and time[-1] < stop - STOP_TOLERANCE:
        raise WaveformError(f'{path}: ends at {time[-1] * 1e9:.4f} ns, before the deck\'s stop time '
                            f'of {stop * 1e9:.4f} ns (the run stopped early or the file was cut)')
    return time, values


def midpoint(value):
    """Middle of a signal's own swing."""
    value = finite(value, 'the signal')
    return 0.5 * (float(np.min(value)) + float(np.max(value)))


def crossings(time, value, threshold, edge='rise'):
    """Times at which value crosses threshold, by linear interpolation."""
    time = finite(time, 'the time')
    value = finite(value, 'the signal')
    threshold = finite(threshold, 'the threshold')
    above = value >= threshold
    if edge == 'rise':
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == 'fall':
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f'edge must be rise or fall, not {edge}')

    before, after = value[index], value[index + 1]
    fraction = (threshold - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])
