#!/usr/bin/env python3
"""Sugel's command benches, one function a bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sugel import blocks, divider as divider_run, loop as loop_run, measure  # noqa: E402
from sugel import charge as charge_run  # noqa: E402
from sugel import model as model_run, spice  # noqa: E402
from sugel import noise as noise_run  # noqa: E402
from sugel import pumpq as pumpq_run  # noqa: E402
from sugel import tuning  # noqa: E402
from sugel import spe as spe_run, spur as spur_run  # noqa: E402
from sugel.point import BenchError, cpu_minutes, point_from_env  # noqa: E402


def say(line):
    print(line, flush=True)


def loop():
    point = point_from_env()
    loop_run.run_point(point, log=say)


def noise():
    point = point_from_env()
    try:
        noise_run.run_point(point, log=say)
    except model_run.ModelError as err:
        raise BenchError(f"noise: {err}") from None


def divider():
    point = point_from_env(channel=False)
    divider_run.run_point(point, log=say)


def model():
    point = point_from_env()
    try:
        blocks.run_point(point, log=say)
    except model_run.ModelError as err:
        raise BenchError(f"model: {err}") from None


def c2():
    point = point_from_env()
    try:
        blocks.c2_point(point, log=say)
    except model_run.ModelError as err:
        raise BenchError(f"c2: {err}") from None


def vco():
    point = point_from_env(channel=False)
    tuning.run_point(point, log=say)


def charge():
    point = point_from_env(channel=False)
    charge_run.run_point(point, log=say)


def spur():
    point = point_from_env()
    spur_run.run_point(point, log=say)


def spe():
    point = point_from_env(channel=False)
    spe_run.run_point(point, log=say)


def pumpq():
    point = point_from_env(channel=False)
    pumpq_run.run_point(point, log=say)


BENCHES = {"loop": loop, "noise": noise, "divider": divider, "model": model, "c2": c2,
           "vco": vco, "charge": charge, "spur": spur, "spe": spe, "pumpq": pumpq}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: sugel_bench.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    name = argv[1]
    try:
        BENCHES[name]()
    except (BenchError, measure.MeasureError, spice.SimulationError) as err:
        print(f"{name} bench failed: {err}", file=sys.stderr)
        return 1
    finally:
        say(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
