#!/usr/bin/env python3
import argparse
import ast
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TEST_MODULE = "test_sugel_ctrl"


class BenchError(RuntimeError):
    pass


def say(line):
    print(line, flush=True)


def case_names():
    """Every cocotb test of the module, in file order."""
    tree = ast.parse((TB / f"{TEST_MODULE}.py").read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    return names


def read_results(path, expected):
    if not path.is_file():
        raise BenchError(f"cocotb wrote no results ({path})")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as err:
        raise BenchError(f"results unreadable: {err}") from None
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[name] = not failed
    missing = [name for name in expected if name not in outcome]
    if missing:
        raise BenchError("no result for " + ", ".join(missing))
    return {name: outcome[name] for name in expected}


def run_cases(folder, only):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError(f"cocotb is not installed for {sys.executable}") from None
    expected = case_names()
    if only:
        unknown = [name for name in only if name not in expected]
        if unknown:
            raise BenchError("no such case: " + ", ".join(unknown))
        expected = [name for name in expected if name in only]
    if not expected:
        raise BenchError(f"no cases found in {TEST_MODULE}")

    sys.path.insert(0, str(TB))
    runner = get_runner("icarus")
    results = folder / "results.xml"
    log = folder / "cocotb.log"
    try:
        runner.build(sources=RTL + [TB / "tb_top.sv"], hdl_toplevel="tb_top", build_dir=folder,
                     always=True, log_file=folder / "build.log")
        runner.test(hdl_toplevel="tb_top", test_module=TEST_MODULE, build_dir=folder,
                    test_dir=folder, results_xml=str(results), log_file=log,
                    testcase=expected if only else None, seed=1)
    except SystemExit as err:
        raise BenchError(f"cocotb run stopped ({err.code}), see {log}") from None
    except subprocess.CalledProcessError as err:
        raise BenchError(f"{err.cmd[0]} failed ({err.returncode}), see {folder}") from None
    return read_results(results, expected)


def run_reset_test(folder):
    image = folder / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test",
                            *map(str, RTL), str(TB / "reset_test.sv")],
                           capture_output=True, text=True)
    if build.returncode:
        raise BenchError("reset test does not build:\n" + build.stderr)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"reset test stopped (exit {run.returncode}), see {folder}")
    for line in run.stdout.splitlines():
        if line.startswith("unknown outputs"):
            say(line)
    return parse_reset_log(run.stdout)


def parse_reset_log(text):
    """Unknown output bits from the reset test's log, which must have run some checks."""
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.M)
    checks = re.findall(r"^checks = (\d+)$", text, re.M)
    if len(found) != 1 or len(checks) != 1 or int(checks[0]) == 0:
        raise BenchError("reset test printed no single count after its checks")
    return int(found[0])


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(argv):
    parser = argparse.ArgumentParser(description="cocotb cases around the model and the reset test")
    parser.add_argument("cases", nargs="*", help="run only these cases")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    if folder.exists() and not os.environ.get("SIGNOFF_DIR"):
        shutil.rmtree(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        unknowns = run_reset_test(folder)
        outcome = run_cases(folder / "cocotb", args.cases)
    except BenchError as err:
        print(f"logic bench failed: {err}", file=sys.stderr)
        say(f"cpu_minutes = {cpu_minutes():.2f}")
        return 1
    for name, passed in outcome.items():
        say(f"{'pass' if passed else 'FAIL'}  {name}")
    say(f"cases = {len(outcome)}")
    say(f"failures = {sum(not passed for passed in outcome.values())}")
    say(f"reset_unknowns = {unknowns}")
    say(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
