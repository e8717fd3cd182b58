"""Shape checks for the project's YAML and JSON inputs (spec/spec.yaml, block.yaml,
results and sign-off files). A file that is not what PAVO wrote, or a key that is
misspelt, is bad input: one line naming the file and the field, never a traceback
and never a silent default (`cros:` for `cross:` once dropped two thirds of dda's
cross-checks without a word)."""
import json
import math
from pathlib import Path

import yaml


class SpecError(ValueError):
    """Bad input: the message names the file and the field."""


def number(v):
    """A real number (a bool is not one: `drc_errors: false` must not read as 0)."""
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def finite(v):
    """A figure that counts: a real, finite number. NaN and inf fail like a missing figure."""
    return number(v) and math.isfinite(v)


def integer(v):
    return isinstance(v, int) and not isinstance(v, bool)


def strings(v):
    return isinstance(v, list) and all(isinstance(x, str) for x in v)


def numbers(v):
    return isinstance(v, list) and all(number(x) for x in v)


KINDS = {number: "a number", integer: "an integer", strings: "a list of strings",
         numbers: "a list of numbers", str: "a string", bool: "true or false",
         dict: "a mapping", list: "a list"}


def _is(v, kind):
    if isinstance(kind, tuple):                 # (predicate, what it accepts)
        return kind[0](v)
    if isinstance(kind, type):
        return isinstance(v, kind) and not (kind in (int, float) and isinstance(v, bool))
    return kind(v)


def _what(kind):
    return kind[1] if isinstance(kind, tuple) else KINDS.get(kind, getattr(kind, "__name__", str(kind)))


def mapping(d, src, where, fields, required=()):
    """`d` must be a mapping whose keys are among `fields` ({key: kind}), holding every
    key of `required`, each value of its kind: a type, a predicate of this module, or
    (predicate, description)."""
    at = f"{where}." if where else ""
    if not isinstance(d, dict):
        raise SpecError(f"{src}: {where or 'top level'}: expected a mapping, got {type(d).__name__}")
    for key in d:
        if key not in fields:
            raise SpecError(f"{src}: {at}{key}: unknown key (known: {', '.join(fields)})")
    for key in required:
        if key not in d or d[key] is None:
            raise SpecError(f"{src}: {at}{key}: missing")
    for key, v in d.items():
        kind = fields[key]
        if v is not None and kind is not None and not _is(v, kind):
            raise SpecError(f"{src}: {at}{key}: expected {_what(kind)}, got {v!r}")
    return d


# libyaml's loader where PyYAML has it: the same safe subset, ten times faster (every step
# reads the spec and each block.yaml)
LOADER = getattr(yaml, "CSafeLoader", yaml.SafeLoader)


def read_yaml(path):
    path = Path(path)
    try:
        return yaml.load(path.read_text(), Loader=LOADER)
    except FileNotFoundError:
        raise SpecError(f"{path}: file not found")
    except yaml.YAMLError as e:
        raise SpecError(f"{path}: not valid YAML: {str(e).splitlines()[0]}")


def read_json(path):
    """A JSON file PAVO wrote; None when absent. A truncated or unreadable file is bad input."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise SpecError(f"{path}: not valid JSON ({e}): delete it and re-run the step that writes it")
