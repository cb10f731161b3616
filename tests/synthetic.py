"""Piecewise-linear logic waves for synthetic bench outputs, and running a script's main."""

import contextlib
import io
import subprocess

import numpy as np

VDD = 1.8
RAMP = 40e-12


def pulse(time, rises, width, vdd=VDD, ramp=RAMP):
    """High pulses of the given width, each edge a straight ramp centred on its time."""
    level = np.zeros(time.shape)
    for edge in rises:
        level += vdd * np.clip((time - edge) / ramp + 0.5, 0, 1)
        level -= vdd * np.clip((time - edge - width) / ramp + 0.5, 0, 1)
    return level


def run_main(main, path, *extra):
    """A script's main in this process, which saves starting Python for every case."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            code = main([str(path), *extra])
        except SystemExit as stop:
            # argparse exits by itself on an option it cannot convert
            code = stop.code
    return subprocess.CompletedProcess([], code, out.getvalue(), err.getvalue())


def figures(output):
    """{name: value} of the 'name = value' lines a script prints."""
    result = {}
    for line in output.splitlines():
        name, value = line.split(' = ')
        result[name] = float(value)
    return result
