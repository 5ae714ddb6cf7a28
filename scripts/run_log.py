"""Figures that an ngspice run printed as 'name = number'."""

import math
import re


class FigureError(Exception):
    pass


def figure(text, name):
    """The last value printed under name; a missing, unreadable or infinite one raises FigureError."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise FigureError(f"no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise FigureError(f"{name} reads {found[-1]!r}") from None
    if not math.isfinite(value):
        raise FigureError(f"{name} reads {found[-1]!r}")
    return value
