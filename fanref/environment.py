"""Settings that signoff hands a bench script through its environment."""

import os
from pathlib import Path


class SettingError(Exception):
    pass


def text(name):
    value = os.environ.get(name, "")
    if not value:
        raise SettingError(f"{name} is not set, so this is not a signoff run (start the bench with signoff sim)")
    return value


def folder(name="SIGNOFF_DIR"):
    path = Path(text(name))
    if not path.is_dir():
        raise SettingError(f"{name} names {path}, which is not a folder")
    return path


def number(name):
    value = text(name)
    try:
        return float(value)
    except ValueError:
        raise SettingError(f"{name} is {value!r}, not a number") from None


def range_pin(name="SIGNOFF_WIDE"):
    """The range pin, which takes 0 (narrow) or 1 (wide) and nothing between."""
    value = number(name)
    if value not in (0.0, 1.0):
        raise SettingError(f"wide = {os.environ[name]} is outside its domain, the range pin takes 0 or 1")
    return int(value)
