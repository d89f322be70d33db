"""Static phase error: the detector offset of zero integral charge at both channels' lock
points."""

import os

from sugel import inlock, measure

CHANNELS = (31, 32)


def run_point(point, log=print):
    folder = point.folder / "spe"
    seed = os.environ.get("SIGNOFF_SEED")
    log(f"mismatch seed {seed}" if seed else "nominal devices, no mismatch seed")
    locks, cals, tank, made = inlock.shared_calibrated(point, CHANNELS)
    log("calibration made here" if made else "calibration read from the first sample's run")
    inlock.log_tank(log, tank)
    found = [inlock.zero_charge(point, lock, folder / f"n{lock.ndiv}", "search")
             for lock in locks]
    for lock, cal, result in zip(locks, cals, found):
        inlock.log_search(log, lock, result)
        tag = f"_n{lock.ndiv}"
        inlock.log_calibration(log, lock, cal, tag)
        log(f"source_offset_ps{tag} = {result.source_zero * 1e12:.3f}")
        log(f"offset_ps{tag} = {result.zero * 1e12:.3f}")
    worst = measure.largest_magnitude([result.zero for result in found])
    log(f"offset_ps = {worst * 1e12:.3f}")
    return found
