"""The corner and channel that a command bench runs at, from signoff's environment."""

import os
import resource
from dataclasses import dataclass
from pathlib import Path


class BenchError(RuntimeError):
    pass


@dataclass
class Point:
    corner: str
    vdd: float
    temp: float
    ndiv: int
    header: str
    netlist: list
    folder: Path


def parse_ndiv(text):
    if text is None or text.strip() == "":
        raise BenchError("SIGNOFF_NDIV is not set; this bench needs 31 or 32")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_NDIV is {text!r}, not a number") from None
    if value not in (31.0, 32.0):
        raise BenchError(f"SIGNOFF_NDIV is {text}; only 31 and 32 are channels")
    return int(value)


def point_from_env(env=os.environ, channel=True):
    """The bench's point; ndiv is None for a bench that runs no channel."""
    missing = [k for k in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                           "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not env.get(k)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    ndiv = parse_ndiv(env.get("SIGNOFF_NDIV")) if channel else None
    header = Path(env["SIGNOFF_HEADER"])
    netlist = Path(env["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing file {path}")
    return Point(env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                 ndiv, header.read_text(), [str(netlist)], Path(env["SIGNOFF_DIR"]))


def cpu_minutes():
    """CPU of the bench process and the simulators it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return seconds / 60
