"""Field checks of the JSON records that the reports read."""

from __future__ import annotations

import math
from dataclasses import dataclass

# a shape for a number that may also be null
OPTIONAL_NUMBER = "a number or null"


@dataclass(frozen=True)
class AnyLength:
    """A list shape that may be empty; a plain [item] shape needs one item at least."""

    item: object


def walk(value, shape, name: str, error: type[Exception], where: str = "") -> None:
    """Stops with error on the first field of shape that value lacks or holds in the wrong kind."""
    if isinstance(shape, dict):
        if not isinstance(value, dict):
            raise error(f"{name}: {where or 'the record'} is not a mapping")
        for key, inner in shape.items():
            field = f"{where}.{key}" if where else key
            if key not in value:
                raise error(f"{name}: {field} is missing")
            walk(value[key], inner, name, error, field)
    elif isinstance(shape, (list, AnyLength)):
        item = shape.item if isinstance(shape, AnyLength) else shape[0]
        if not isinstance(value, list) or (not value and isinstance(shape, list)):
            raise error(f"{name}: {where} = {value!r} is not a list of values")
        for index, entry in enumerate(value):
            walk(entry, item, name, error, f"{where}[{index}]")
    elif shape is str:
        if not isinstance(value, str) or not value.strip():
            raise error(f"{name}: {where} = {value!r} is not text")
    elif shape is bool:
        if not isinstance(value, bool):
            raise error(f"{name}: {where} = {value!r} is not true or false")
    elif shape is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise error(f"{name}: {where} = {value!r} is not a whole number")
    elif shape is OPTIONAL_NUMBER and value is None:
        return
    elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{name}: {where} = {value!r} is not a number")
