"""The cocotb bench of the March C- controller around the word model of the macro, at every corner of the model."""

import argparse
import importlib
import os
import re
import resource
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from rgs.macro_model import CASES, corner_figures, save_figures

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "rgs_bist.sv"
BENCH = ROOT / "rtl" / "tb"
TEST_MODULE = "bist_march"
CHECK_LOG = "bist_checks.log"
RESULTS = "results.xml"

CHECK = re.compile(r"check (\w+) (\w+) (\w+) expected=(\S+) observed=(\S+)")
TEST_NAME = re.compile(r"march/corner=(\w+)/case=(\w+)")


class BenchError(Exception):
    pass


def read_checks(text):
    """[(corner, case, item, expected, observed)] from the bench's check log."""
    checks = []
    for number, line in enumerate(text.splitlines(), 1):
        match = CHECK.fullmatch(line)
        if not match:
            raise BenchError(f"check log line {number} not understood: {line!r}")
        checks.append(match.groups())
    if not checks:
        raise BenchError("the check log is empty")
    return checks


def read_results(text):
    """{(corner, case): passed} from cocotb's JUnit results."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"results not readable: {error}") from None
    results = {}
    for case in root.iter("testcase"):
        match = TEST_NAME.fullmatch(case.get("name", ""))
        if not match:
            raise BenchError(f"test {case.get('name')!r} is not a run of the march")
        if match.groups() in results:
            raise BenchError(f"test {match[0]} is repeated in the results")
        if case.find("skipped") is not None:
            raise BenchError(f"test {match[0]} was skipped")
        results[match.groups()] = case.find("failure") is None and case.find("error") is None
    if not results:
        raise BenchError("the results hold no test")
    return results


def tally(checks, results, corners, cases):
    """Checks that went the wrong way; a test that never ran, or failed without a wrong check, is an error."""
    expected_runs = {(corner, case) for corner in corners for case in cases}
    if set(results) != expected_runs:
        raise BenchError(f"tests ran for {sorted(results)}, expected {sorted(expected_runs)}")
    logged = {(corner, case) for corner, case, *_ in checks}
    if logged != expected_runs:
        raise BenchError(f"checks missing for {sorted(expected_runs - logged)}, unexpected for "
                         f"{sorted(logged - expected_runs)}")

    wrong = [(corner, case) for corner, case, _, expected, observed in checks if expected != observed]
    failed = {run for run, passed in results.items() if not passed}
    if failed != set(wrong):
        crashed = sorted(failed - set(wrong))
        unflagged = sorted(set(wrong) - failed)
        raise BenchError(f"tests failed without a wrong check (a crash): {crashed}; "
                         f"wrong checks in passing tests: {unflagged}")
    return len(wrong)


def corner_failures(checks, corners):
    return {corner: sum(run_corner == corner and expected != observed
                        for run_corner, _, _, expected, observed in checks) for corner in corners}


def simulate(folder, figures):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None

    save_figures(folder / "figures.json", figures)
    for name in (CHECK_LOG, RESULTS):
        (folder / name).unlink(missing_ok=True)

    runner = get_runner("icarus")
    environment = {"RGS_BIST_FIGURES": str(folder / "figures.json"), "RGS_BIST_CHECKS": str(folder / CHECK_LOG)}
    # the runner hands the simulator this process's search path
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    # the runner ends the process on a failed simulation, which is taken here as an error of the bench
    try:
        runner.build(sources=[SOURCE], hdl_toplevel="rgs_bist", build_dir=folder / "sim_build", always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
        runner.test(test_module=TEST_MODULE, hdl_toplevel="rgs_bist", test_dir=folder, extra_env=environment,
                    results_xml=str(folder / RESULTS), log_file=folder / "sim.log", seed=1)
    except SystemExit as error:
        raise BenchError(f"the simulation exited with {error.code}; see {folder / 'sim.log'}") from None
    except Exception as error:
        raise BenchError(f"cocotb or Icarus failed: {error}; see {folder}") from None

    for name in (CHECK_LOG, RESULTS):
        if not (folder / name).is_file():
            raise BenchError(f"the bench wrote no {folder / name}")
    checks = read_checks((folder / CHECK_LOG).read_text())
    results = read_results((folder / RESULTS).read_text())
    return checks, tally(checks, results, [item.corner for item in figures], list(CASES))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--model", default="rgs.model", help="module with the model's interface")
    arguments = parser.parse_args()
    if not arguments.folder:
        sys.exit("bist_model: give a folder or set SIGNOFF_DIR")
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        model = importlib.import_module(arguments.model)
        figures = []
        for corner in model.CORNERS:
            # the mismatch sensitivities take about half of a corner's runs and the word model needs none
            p = model.parameters(corner, folder / f"model_{corner}", sensitivities=False)
            figures.append(corner_figures(model, p, corner))
        checks, failures = simulate(folder, figures)
    except BenchError as error:
        sys.exit(f"bist_model: {error}")
    except Exception as error:
        sys.exit(f"bist_model: the model failed: {type(error).__name__}: {error}")

    by_corner = corner_failures(checks, [item.corner for item in figures])
    for item in figures:
        print(f"failures_{item.corner} = {by_corner[item.corner]}")
        print(f"read_access_{item.corner}_ns = {item.read_access_ns:.3f}")
    print(f"checks = {len(checks)}")
    print(f"failures = {failures}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.2f}")
    print(f"peak_mem_mb = {max(own.ru_maxrss, children.ru_maxrss) / 1024:.0f}")


if __name__ == "__main__":
    main()
