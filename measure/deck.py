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


def set_params(text, params):
    """The deck with each named .param line set to its new value; each must appear exactly once."""
    for name, value in params.items():
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value:.6g}", text, flags=re.M | re.I)
        if count != 1:
            raise MeasurementError(f"expected one .param {name}= line, found {count}")
    return text
