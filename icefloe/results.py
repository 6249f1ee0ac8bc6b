# ------------------------------------------------------------------
# results.py  result files of the sizing and measurements
# ------------------------------------------------------------------
import json
import math
import pickle
from pathlib import Path


def write_json(result, path, error=ValueError):
    """Write a result as JSON, refusing NaN and infinity with error."""
    path = Path(path)
    try:
        text = json.dumps(result, indent=2, allow_nan=False)
    except ValueError as err:
        raise error(f"{path}: result holds a value JSON cannot carry ({err})") from err
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "\n")
    return path


def write_pickle(result, path):
    """Write a result with its objects, for readers of the same code only."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(pickle.dumps(result, protocol=pickle.HIGHEST_PROTOCOL))
    return path


def is_number(value):
    """A finite int or float, never a bool."""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)
