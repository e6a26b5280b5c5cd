"""Parameter files of the channel model."""
import json
from dataclasses import fields
from pathlib import Path

import numpy as np

from .channel import Condition

COMPLEX = {"ota_gain", "ota_supply", "ref_supply", "x_supply", "feedback_shape"}
ARRAYS = COMPLEX | {"frequency", "ota_noise", "ref_noise", "feedback_noise"}


def condition_key(temp_c, vdd):
    return f"{temp_c:g}C_{vdd:g}V"


def encode(condition):
    data = {}
    for item in fields(Condition):
        value = getattr(condition, item.name)
        if item.name in COMPLEX:
            data[item.name] = [[float(z.real), float(z.imag)] for z in value]
        elif item.name in ARRAYS:
            data[item.name] = [float(x) for x in value]
        else:
            data[item.name] = value
    return data


def decode(data, where="parameters"):
    if not isinstance(data, dict):
        raise ValueError(f"{where}: not a table of parameters")
    names = {item.name for item in fields(Condition)}
    missing = sorted(names - set(data))
    extra = sorted(set(data) - names)
    if missing or extra:
        raise ValueError(f"{where}: missing {missing}, unknown {extra}")
    values = {}
    for name in names:
        value = data[name]
        try:
            if name in COMPLEX:
                pairs = np.asarray(value, dtype=float)
                if pairs.ndim != 2 or pairs.shape[1] != 2:
                    raise ValueError("needs pairs of real and imaginary parts")
                values[name] = pairs[:, 0] + 1j * pairs[:, 1]
            elif name in ARRAYS:
                values[name] = np.asarray(value, dtype=float)
                if values[name].ndim != 1:
                    raise ValueError("needs a list of numbers")
            elif name == "noise_code":
                if isinstance(value, bool) or not isinstance(value, int):
                    raise ValueError("needs an integer")
                values[name] = value
            else:
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise ValueError("needs a number")
                values[name] = float(value)
        except (TypeError, ValueError) as error:
            raise ValueError(f"{where}: {name}: {error}") from None
    try:
        return Condition(**values)
    except ValueError as error:
        raise ValueError(f"{where}: {error}") from None


def save(path, conditions, extra=None):
    """Write {key: Condition} and any scalar figures to a JSON file."""
    data = {"conditions": {key: encode(condition) for key, condition in conditions.items()}}
    if extra:
        data.update(extra)
    Path(path).write_text(json.dumps(data, indent=1))


def load(path):
    """{key: Condition} of a parameter file; a missing or garbled file raises."""
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("conditions"), dict) or not data["conditions"]:
        raise ValueError(f"{path}: no conditions")
    return {key: decode(value, f"{path}: {key}") for key, value in data["conditions"].items()}

