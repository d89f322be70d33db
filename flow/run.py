#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sugel.point import cpu_minutes  # noqa: E402
from sugel.flow import (FlowError, activity_annotation, antenna_nets, fill_typical,  # noqa: E402
                        labelled, power_groups_mw, printed_counts, route_violations,
                        sdf_problems, total_power_mw, unannotated_drivers, worst_over_corners,
                        worst_slack)

FLOW = ROOT / "flow"
STAGE = Path("ihp-sg13g2") / "sugel_ctrl" / "base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
CORES = 2
KIT_VERILOG = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")


def say(line):
    print(line, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def run_flow(work):
    for tool in ("make", "openroad", "yosys", "iverilog", "vvp"):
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


def run_openroad(work, script, corner, log, done, **extra):
    kit_lib = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    env = dict(os.environ, STA_CORNER=corner, STA_LIBERTY=str(kit_lib / LIBERTY[corner]),
               STA_RESULTS=str(work / "results" / STAGE), STA_SDC=str(FLOW / "sugel_ctrl.sdc"),
               **extra)
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / script)]
    result = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode or done not in result.stdout:
        raise FlowError(f"{script} at {corner} failed ({log})")
    return result.stdout


def run_sta(work, corner):
    log = work / f"sta_{corner}.log"
    text = run_openroad(work, "sta.tcl", corner, log, "sta finished")
    missing = unannotated_drivers(text) - labelled(text, "unconnected outputs")
    if missing:
        raise FlowError(f"{missing:.0f} connected drivers at {corner} have no parasitics ({log})")
    return text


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


def simulate_lock(work, folder):
    """Gate-level run of the routed block with typical delays, into lock and one window on."""
    run_openroad(work, "lock_netlist.tcl", "typical", folder / "netlist.log", "netlist finished",
                 LOCK_DIR=str(folder))
    sdf = folder / "sugel_ctrl.sdf"
    sdf.write_text(fill_typical(sdf.read_text()))

    cells = Path(environment("PDK_ROOT")) / KIT_VERILOG
    image = folder / "lock_activity.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", str(image),
                            "-s", "lock_activity", str(cells / "sg13g2_stdcell.v"),
                            str(cells / "sg13g2_udp.v"), str(folder / "sugel_ctrl.v"),
                            str(ROOT / "tb" / "lock_activity.sv")],
                           capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        raise FlowError(f"the lock run does not build ({folder / 'build.log'})")

    run = subprocess.run(["vvp", "-n", str(image), f"+sdf={sdf}", f"+vcd={folder / 'lock.vcd'}"],
                         capture_output=True, text=True, cwd=folder)
    log = folder / "lock_activity.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode:
        raise FlowError(f"the lock run stopped (exit {run.returncode}, {log})")
    problems = sdf_problems(run.stdout + run.stderr)
    if problems:
        raise FlowError(f"{len(problems)} SDF messages in the lock run, first: {problems[0]}")
    return run.stdout


def read_lock_power(work):
    folder = work / "lock"
    folder.mkdir(exist_ok=True)
    text = simulate_lock(work, folder)
    counts = printed_counts(text, ["lock_after_cycles", "window_ps", "window_clk2_edges",
                                   "window_fdiv_edges", "lock_drops"])
    if counts["lock_drops"]:
        raise FlowError(f"lock fell in {counts['lock_drops']} cycles of the window")
    window_us = counts["window_ps"] * 1e-6
    if window_us <= 0:
        raise FlowError("the lock run recorded an empty window")

    report = run_openroad(work, "lock_power.tcl", "typical", folder / "power.log", "power finished",
                          LOCK_VCD=str(folder / "lock.vcd"))
    annotated, missing = activity_annotation(report)
    if missing:
        raise FlowError(f"{missing} pins have no activity from the lock run ({folder / 'power.log'})")

    say(f"lock_after_clk2_cycles = {counts['lock_after_cycles']}")
    say(f"lock_window_us = {window_us:.2f}")
    say(f"lock_clk2_mhz = {counts['window_clk2_edges'] / window_us:.2f}")
    say(f"lock_fdiv_mhz = {counts['window_fdiv_edges'] / window_us:.2f}")
    say(f"lock_annotated_pins = {annotated}")
    for group, value in power_groups_mw(report).items():
        say(f"lock_power_{group}_mw = {value:.4f}")
    say(f"lock_power_mw = {total_power_mw(report):.4f}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    if work.exists() and not os.environ.get("SIGNOFF_DIR"):
        shutil.rmtree(work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(work)
        read_figures(work)
        read_lock_power(work)
    except FlowError as err:
        print(f"flow bench failed: {err}", file=sys.stderr)
        return 1
    finally:
        say(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
