"""Static phase error: the detector offset of zero integral charge at both channels' lock
points."""

import os

from sugel import inlock, measure

CHANNELS = (31, 32)


def run_point(point, log=print):
    folder = point.folder / "spe"
    locks = [inlock.lock_setting(point.corner, ndiv) for ndiv in CHANNELS]
    seed = os.environ.get("SIGNOFF_SEED")
    log(f"mismatch seed {seed}" if seed else "nominal devices, no mismatch seed")
    found = [inlock.zero_charge(point, lock, folder / f"n{lock.ndiv}", "search")
             for lock in locks]
    for lock, result in zip(locks, found):
        inlock.log_search(log, lock, result)
        tag = f"n{lock.ndiv}"
        log(f"bank_code_{tag} = {lock.code}")
        log(f"ptrim_{tag} = {lock.ptrim}")
        log(f"itrim_{tag} = {lock.itrim}")
        log(f"vi_lock_v_{tag} = {lock.vi:.4f}")
        log(f"source_offset_ps_{tag} = {result.source_zero * 1e12:.3f}")
        log(f"offset_ps_{tag} = {result.zero * 1e12:.3f}")
    worst = measure.largest_magnitude([result.zero for result in found])
    log(f"offset_ps = {worst * 1e12:.3f}")
    return found
