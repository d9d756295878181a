"""The model's parameter file: what the block simulations measured at one corner."""

import json
import math
from pathlib import Path

WORDS = [f"s{sign}m{magnitude}" for sign in (0, 1) for magnitude in (0, 1, 2, 4, 8, 15)]

# every key the model reads, with the length of a list or None for one number
SCHEMA = {
    "ladder": {"rs_ohm": 16, "rf_ohm": 16, "ron_bottom_ohm": 16, "ron_top_ohm": 16, "sigma_rs": None,
               "sigma_rf": None},
    "front_end": {"levels_v": "levels", "pedestal_mv": "levels", "connection_mv": "levels", "settle_fraction": None},
    "comparator": {"trip_mv": WORDS, "half_off_trip_mv": ["s0m0", "s1m0"], "cm_trip_mv": ["0.75", "1.15", "1.55"],
                   "preamp_tau_ns": None, "noise_rms_mv": None, "sigma_trip_mv": None, "sigma_range_rel": None},
    "track": {"levels_v": "levels", "delay_ns": "levels"},
}


class ParameterError(ValueError):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where} is {value!r}, not a finite number")
    return float(value)


SPREADS = {("ladder", "sigma_rs"), ("ladder", "sigma_rf"), ("comparator", "sigma_trip_mv"),
           ("comparator", "sigma_range_rel")}
# The adc bench's nominal model converts DC levels, which have no slope, so it runs without the sine
# and its tracking delay reads as zero.
NO_TRACK = {"levels_v": [0.0, 2.0], "delay_ns": [0.0, 0.0]}


def check(table, spreads=True):
    """The parameters as floats and lists of floats, or ParameterError naming the first bad entry.

    Without spreads (the adc bench's nominal model) the mismatch spreads and the tracking delay may be
    absent and read as zero.
    """
    if not isinstance(table, dict):
        raise ParameterError("the parameters are not a table")
    checked = {}
    for block, keys in SCHEMA.items():
        entries = table.get(block)
        if block == "track" and not spreads and entries is None:
            entries = NO_TRACK
        if not isinstance(entries, dict):
            raise ParameterError(f"no block {block} in the parameters")
        checked[block] = {}
        levels = None
        for key, shape in keys.items():
            where = f"{block}.{key}"
            if not spreads and (block, key) in SPREADS and entries.get(key) is None:
                checked[block][key] = 0.0
                continue
            if key not in entries:
                raise ParameterError(f"{where} is missing")
            value = entries[key]
            if shape is None:
                checked[block][key] = _number(value, where)
            elif isinstance(shape, list):
                if not isinstance(value, dict) or sorted(value) != sorted(shape):
                    raise ParameterError(f"{where} must hold exactly {', '.join(shape)}")
                checked[block][key] = {name: _number(value[name], f"{where}.{name}") for name in shape}
            else:
                if not isinstance(value, list):
                    raise ParameterError(f"{where} is not a list")
                want = shape if isinstance(shape, int) else levels
                if want is None:
                    want = levels = len(value)
                    if want < 2:
                        raise ParameterError(f"{where} needs at least two levels")
                if len(value) != want:
                    raise ParameterError(f"{where} holds {len(value)} values, {want} expected")
                checked[block][key] = [_number(item, f"{where}[{index}]") for index, item in enumerate(value)]
    for key in ("rs_ohm", "rf_ohm"):
        if min(checked["ladder"][key]) <= 0:
            raise ParameterError(f"ladder.{key} holds a resistance that is not positive")
    for block in ("front_end", "track"):
        if sorted(checked[block]["levels_v"]) != checked[block]["levels_v"]:
            raise ParameterError(f"{block}.levels_v must rise")
    return checked


def load(path, spreads=True):
    path = Path(path)
    if not path.exists():
        raise ParameterError(f"{path} is missing")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from error
    return check(table, spreads)


def save(table, path, spreads=True):
    Path(path).write_text(json.dumps(check(table, spreads), indent=1) + "\n")
