#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sugel.point import cpu_minutes  # noqa: E402
from sugel.flow import (FlowError, antenna_nets, labelled, route_violations,  # noqa: E402
                        total_power_mw, unannotated_drivers, worst_over_corners, worst_slack)

FLOW = ROOT / "flow"
STAGE = Path("ihp-sg13g2") / "sugel_ctrl" / "base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
CORES = 2


def say(line):
    print(line, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def run_flow(work):
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    makefile = Path(environment("FLOW_HOME")) / "Makefile"

    # abc hangs under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")

    # the flow stops at its final report; its lvs target fails as installed
    # and is never called
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"NUM_CORES={CORES}", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"the flow stopped with code {result.returncode} ({work / 'flow.log'})")


def run_sta(work, corner):
    kit_lib = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    env = dict(os.environ, STA_CORNER=corner, STA_LIBERTY=str(kit_lib / LIBERTY[corner]),
               STA_RESULTS=str(work / "results" / STAGE), STA_SDC=str(FLOW / "sugel_ctrl.sdc"))
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "sta.tcl")]
    result = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True)
    log = work / f"sta_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode or "sta finished" not in result.stdout:
        raise FlowError(f"OpenSTA at {corner} failed ({log})")

    missing = unannotated_drivers(result.stdout) - labelled(result.stdout, "unconnected outputs")
    if missing:
        raise FlowError(f"{missing:.0f} connected drivers at {corner} have no parasitics ({log})")
    return result.stdout


def read_figures(work):
    setup = {}
    hold = {}
    for corner in ("slow", "fast"):
        report = run_sta(work, corner)
        setup[corner] = worst_slack(report, "setup")
        hold[corner] = worst_slack(report, "hold")
        say(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        say(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")

    typical = run_sta(work, "typical")
    path = work / "logs" / STAGE / "5_2_route.json"
    if not path.is_file():
        raise FlowError(f"no route metrics ({path})")
    metrics = path.read_text()

    say(f"setup_slack_ns = {worst_over_corners(setup)[0]:.4f}")
    say(f"hold_slack_ns = {worst_over_corners(hold)[0]:.4f}")
    say(f"route_violations = {route_violations(metrics)}")
    say(f"antenna_nets = {antenna_nets(metrics)}")
    say(f"logic_cells = {labelled(typical, 'cell count'):.0f}")
    say(f"logic_cell_area_um2 = {labelled(typical, 'cell area'):.0f}")
    say(f"logic_core_area_um2 = {labelled(typical, 'core area'):.0f}")
    say(f"logic_die_area_um2 = {labelled(typical, 'die area'):.0f}")
    say(f"logic_power_mw = {total_power_mw(typical):.4f}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    if work.exists() and not os.environ.get("SIGNOFF_DIR"):
        shutil.rmtree(work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(work)
        read_figures(work)
    except FlowError as err:
        print(f"flow bench failed: {err}", file=sys.stderr)
        return 1
    finally:
        say(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
