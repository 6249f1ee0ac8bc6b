# ------------------------------------------------------------------
# standin.py  stand-ins shared by the tests
# ------------------------------------------------------------------
import copy
import importlib.util
from dataclasses import dataclass

# a value that mutated() deletes
DROP = object()


@dataclass
class Spec:
    temp_min:       float = -40.0
    temp_nominal:   float = 27.0
    temp_max:       float = 125.0
    supply_min:     float = 1.62
    supply_nominal: float = 1.8
    supply_max:     float = 1.98
    nfet:           str   = "sky130_fd_pr__nfet_01v8"
    pfet:           str   = "sky130_fd_pr__pfet_01v8"
    corners:        tuple = ("tt", "ss")
    path:           str   = "stand-in spec"


def mutated(data, changes):
    """A copy of a sizing result with dotted keys set, or deleted where DROP."""
    data = copy.deepcopy(data)
    for where, value in changes.items():
        *parents, key = where.split(".")
        table = data
        for parent in parents:
            table = table[parent]
        if value is DROP:
            del table[key]
        else:
            table[key] = value
    return data


def script_module(name, path):
    """A script of the project, such as a bench runner, loaded as a module."""
    loader = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module
