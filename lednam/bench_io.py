"""What a bench script reads from signoff's environment, and the figures it prints."""

import os
import sys
from pathlib import Path

import numpy as np

from .wave import DataError

COMMON_MODE_LIMIT = 0.05


def folder():
    """The run's folder, SIGNOFF_DIR."""
    text = os.environ.get("SIGNOFF_DIR")
    if not text:
        raise DataError("SIGNOFF_DIR is not set")
    path = Path(text)
    if not path.is_dir():
        raise DataError(f"SIGNOFF_DIR {path} is not a folder")
    return path


def positive(name):
    """A positive number from the environment, such as SIGNOFF_VDD."""
    text = os.environ.get(name)
    if text is None:
        raise DataError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{name} is not a number: {text!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise DataError(f"{name} must be positive: {text!r}")
    return value


def count(name):
    """A whole number of 1 or more from the environment. signoff writes one from --at as 4.0."""
    value = positive(name)
    if not value.is_integer():
        raise DataError(f"{name} must be a whole number: {os.environ[name]!r}")
    return int(value)


def range_h():
    """True for range H. signoff writes the parameter as 1 or 0, from --at as 1.0 or 0.0."""
    text = os.environ.get("SIGNOFF_RANGE_H")
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = None
    if value not in (0.0, 1.0):
        raise DataError(f"SIGNOFF_RANGE_H must be 1 or 0, not {text!r}")
    return value == 1.0


def common_mode_fault(level, vdd, where=""):
    """Why an output common mode is off its operating point, or None when it is within 50 mV of vdd/2."""
    if abs(level - vdd / 2) <= COMMON_MODE_LIMIT:
        return None
    return f"output common mode is {level:.4f} V{where}, expected {vdd / 2:.4f} V within 50 mV"


def emit(program, figures):
    """Print the figures and return 0, or name the first one that is not finite and return 1."""
    for name, value in figures:
        if not np.isfinite(value):
            print(f"{program}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
