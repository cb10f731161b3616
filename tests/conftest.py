"""The measurement scripts live in measure/ and import each other by name."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / 'measure'))
