"""Model parameter files"""

import json
import math
from pathlib import Path


class ParamError(ValueError):
    pass


def save(path, values):
    Path(path).write_text(json.dumps(values, indent=1, sort_keys=True) + "\n")


def _check(name, value):
    if isinstance(value, bool):
        raise ParamError(f"parameter {name} is not a number")
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise ParamError(f"parameter {name} is not finite")
        return
    if isinstance(value, list) and value:
        for item in value:
            _check(name, item)
        return
    raise ParamError(f"parameter {name} is not a number or a list of numbers")


def load(path, required):
    """Read a parameter file and check that every required parameter is there as finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path} is missing")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParamError(f"{path} is garbled: {error}") from None
    if not isinstance(values, dict):
        raise ParamError(f"{path} holds no table of parameters")
    missing = [name for name in required if name not in values]
    if missing:
        raise ParamError(f"{path} lacks {', '.join(missing)}")
    for name in required:
        _check(name, values[name])
    return values
