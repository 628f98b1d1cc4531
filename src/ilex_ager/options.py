# ==============================================================================
# options.py: argument types shared by the commands
# ==============================================================================

import argparse
import math


def positive_int(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1: {text}")
    return value


def finite_float(text):
    """A float that is a finite number; a literal too large for a float is named as such."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text}") from None
    if math.isfinite(value):
        return value
    if math.isnan(value) or text.strip().lower().lstrip("+-") in ("inf", "infinity"):
        raise argparse.ArgumentTypeError(f"not a finite number: {text}")
    raise argparse.ArgumentTypeError(f"not a finite number: {text} overflows to {value:g} as a float")
