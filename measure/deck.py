"""Cycle numbers that a bench deck sets on its .param lines."""
import re
from pathlib import Path

from .waveform import MeasurementError


def cycle_params(deck, names):
    """Whole-number .param values of the run's deck, by name."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasurementError(f"missing deck {deck}")
    text = "\n".join(line for line in deck.read_text().splitlines() if line.lower().startswith(".param"))
    found = {}
    for name in names:
        values = re.findall(rf"\b{re.escape(name)}\s*=\s*(\S+)", text)
        if len(values) != 1:
            raise MeasurementError(f"{deck}: expected one .param {name}, found {len(values)}")
        if not values[0].isdigit():
            raise MeasurementError(f"{deck}: .param {name} = {values[0]} is not a cycle number")
        found[name] = int(values[0])
    return found
