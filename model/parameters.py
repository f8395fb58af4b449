"""Block parameters of the spectrum model, one JSON file per corner."""
import json
import math
from dataclasses import dataclass
from pathlib import Path

TAP_INTERVALS = 16
EDGES = 9
LOBES = 8
RANGES = ("high", "low")


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or out of range."""


@dataclass(frozen=True)
class Parameters:
    intervals_ps: tuple
    offsets_ps: tuple
    transitions_ps: tuple
    amplitudes_v: dict
    jitter_ps: float

    def to_json(self):
        return json.dumps({
            "intervals_ps": list(self.intervals_ps),
            "offsets_ps": list(self.offsets_ps),
            "transitions_ps": list(self.transitions_ps),
            "amplitudes_v": {name: list(values) for name, values in self.amplitudes_v.items()},
            "jitter_ps": self.jitter_ps,
        }, indent=1)


def _numbers(table, key, count, positive=True):
    values = table.get(key)
    if not isinstance(values, list) or len(values) != count:
        raise ParameterError(f"{key} must be a list of {count} numbers")
    out = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{key} holds {value!r}, not a finite number")
        if positive and value <= 0:
            raise ParameterError(f"{key} holds {value}, which must be positive")
        out.append(float(value))
    return tuple(out)


def parse(table):
    if not isinstance(table, dict):
        raise ParameterError("the parameters must be a JSON object")
    amplitudes = table.get("amplitudes_v")
    if not isinstance(amplitudes, dict) or sorted(amplitudes) != sorted(RANGES):
        raise ParameterError(f"amplitudes_v must hold exactly the ranges {', '.join(RANGES)}")
    jitter = table.get("jitter_ps")
    if isinstance(jitter, bool) or not isinstance(jitter, (int, float)) or not (0 <= jitter < 100):
        raise ParameterError(f"jitter_ps must be a number from 0 to 100 ps, not {jitter!r}")
    return Parameters(
        intervals_ps=_numbers(table, "intervals_ps", TAP_INTERVALS),
        offsets_ps=_numbers(table, "offsets_ps", EDGES, positive=False),
        transitions_ps=_numbers(table, "transitions_ps", EDGES),
        amplitudes_v={name: _numbers(amplitudes, name, LOBES) for name in RANGES},
        jitter_ps=float(jitter),
    )


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"missing parameter file {path}")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return parse(table)
