#!/usr/bin/env python3
"""KELSO logic bench."""

import argparse
import ast
import contextlib
import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

LOGIC = Path(__file__).resolve().parent
ROOT = LOGIC.parent
BUILD = ROOT / "build" / "logic"
FIT = ROOT / "tests" / "cases" / "fit_typ.json"
# the free-running cases run on the slow fit too, whose PHASE_OK window is the widest
SLOW_FIT = ROOT / "tests" / "cases" / "fit_slow.json"
WINDOW_CASES = ("pump_disabled_near_target", "pump_disabled_beyond_count")
DESIGN = LOGIC / "kelso_ctrl.sv"
CASES = LOGIC / "kelso_cases.py"
RESET_TEST = LOGIC / "reset_test.sv"
COLD_LOCK_CASES = ("cold_lock_channel0", "cold_lock_channel1", "target_above_code_zero")

sys.path.insert(0, str(LOGIC))
sys.path.insert(0, str(ROOT))


class BenchError(RuntimeError):
    """A tool, a simulation or a result that the bench cannot use."""


def progress(message):
    print(f"[{time.strftime('%H:%M:%S')}] {message}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def need(tool):
    path = shutil.which(tool)
    if path is None:
        raise BenchError(f"{tool} is not on PATH")
    return path


@contextlib.contextmanager
def stdout_to_stderr():
    """Send the simulator's own output to stderr, so stdout holds only figures."""
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        yield
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)


def case_names():
    tree = ast.parse(CASES.read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise BenchError(f"no cases found in {CASES.name}")
    return names


def fit_path(requested):
    """The fit to close the loop around; the committed typ fit unless another is named."""
    from model.parameters import Parameters

    path = Path(requested) if requested is not None else FIT
    if not path.is_file():
        raise BenchError(f"fit {path} does not exist")
    try:
        params = Parameters.from_json(path)
    except ValueError as error:
        raise BenchError(f"fit {path} cannot be used: {error}") from error
    if params.phase_ok_window_s is None:
        raise BenchError(f"fit {path} holds no PHASE_OK window, which the lock detector needs")
    progress(f"fit {path}: {params.origin}")
    return path


# Cases that fail and stay in, each with its reason. They are reported on every run and listed
# in signoff/pending, and they do not count as failures.
LISTED_MISSES = {}


def read_results(xml_path, names, misses=None):
    """Failed case count from cocotb's results file; every case must have run.

    A case named in misses is a listed miss: its outcome is reported but not counted.
    """
    misses = misses or {}
    if not xml_path.is_file():
        raise BenchError(f"no results file {xml_path}")
    try:
        tree = ElementTree.parse(xml_path)
    except ElementTree.ParseError as error:
        raise BenchError(f"results file {xml_path} cannot be read: {error}") from error
    outcome = {}
    for case in tree.iter("testcase"):
        if case.find("skipped") is not None:
            continue
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = failed
    missing = [name for name in names if name not in outcome]
    if missing:
        raise BenchError("cases that did not run: " + ", ".join(missing))
    for name in names:
        state = "FAILED" if outcome[name] else "passed"
        if name in misses:
            state += f" (listed miss, not counted: {misses[name]})"
        progress(f"case {name}: {state}")
    return sum(outcome[name] for name in names if name not in misses)


def run_cases(names, fit, label, seed=None):
    """Run the named cocotb cases on Icarus; returns (failures, figures).

    A seed spreads the bank and the start phase of the cold-lock cases.
    """
    need("iverilog")
    need("vvp")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error

    # Give each fit its own folder, since the model bench runs its corners at once
    digest = hashlib.sha1(str(Path(fit).resolve()).encode()).hexdigest()[:10]
    folder = BUILD / label / (digest if seed is None else f"{digest}_seed{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "figures.json"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    started = time.time()
    progress(f"building {DESIGN.name} for the {label} cases")
    try:
        with stdout_to_stderr():
            runner.build(sources=[DESIGN], hdl_toplevel="kelso_ctrl", build_dir=folder,
                         timescale=("1ns", "1ps"), always=True)
            progress(f"running {len(names)} cases on {fit}" + ("" if seed is None else f" with seed {seed}"))
            pattern = r"^kelso_cases\.(" + "|".join(names) + ")$"
            xml_path = runner.test(test_module="kelso_cases", hdl_toplevel="kelso_ctrl", test_filter=pattern,
                                   build_dir=folder, test_dir=folder,
                                   extra_env={"KELSO_FIT": str(Path(fit).resolve()), "KELSO_RESULTS": str(results),
                                              "KELSO_SEED": "" if seed is None else str(seed)})
    except SystemExit as error:
        raise BenchError(f"the simulation ended with code {error.code}") from error
    except subprocess.CalledProcessError as error:
        raise BenchError(f"{error.cmd[0]} failed with code {error.returncode}") from error
    failures = read_results(Path(xml_path), names, LISTED_MISSES)
    figures = json.loads(results.read_text()) if results.exists() else {}
    progress(f"{label} cases took {time.time() - started:.0f} s")
    return failures, figures


def run_reset_test():
    """Number of unknown output bits after reset in Icarus."""
    iverilog, vvp = need("iverilog"), need("vvp")
    folder = BUILD / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_test.vvp"
    progress("running the reset test")
    build = subprocess.run([iverilog, "-g2012", "-o", str(image), str(DESIGN), str(RESET_TEST)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog failed on the reset test:\n" + build.stderr)
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, cwd=folder)
    sys.stderr.write(run.stdout)
    if run.returncode != 0:
        raise BenchError(f"the reset test ended with code {run.returncode}:\n{run.stderr}")
    return unknown_bits(run.stdout)


def unknown_bits(text):
    """The reset test's count of unknown output bits, printed exactly once."""
    found = re.findall(r"^unknown output bits: (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} counts of unknown output bits, not one")
    return int(found[0])


def cpu_seconds():
    """CPU time of this process and of every simulator run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["all", "cold-lock"])
    parser.add_argument("--fit", help="fit JSON to close the loop around (default: the committed typ fit)")
    parser.add_argument("--case", action="append", help="run only this case (all mode, while working)")
    parser.add_argument("--seed", type=int, help="spread the bank and the start phase by this seed (cold-lock mode)")
    args = parser.parse_args(argv)
    if args.seed is not None and (args.mode != "cold-lock" or args.seed < 0):
        parser.error("--seed takes a number from 0 up, in cold-lock mode only")
    started = time.time()
    try:
        BUILD.mkdir(parents=True, exist_ok=True)
        fit = fit_path(args.fit)
        if args.mode == "all":
            names = case_names()
            if args.case:
                unknown = sorted(set(args.case) - set(names))
                if unknown:
                    raise BenchError("no such case: " + ", ".join(unknown))
                names = [name for name in names if name in args.case]
            failures, _ = run_cases(names, fit, "cases")

            # Run the window cases again on the slow fit unless another fit was named
            slow_names = [name for name in WINDOW_CASES if name in names]
            if args.fit is None and slow_names:
                failures += run_cases(slow_names, fit_path(SLOW_FIT), "slow_fit")[0]
            unknown_bits = run_reset_test()
            figure("failures", failures)
            figure("reset_unknown", unknown_bits)
            figure("logic_cpu_s", f"{cpu_seconds():.1f}")
        else:
            failures, figures = run_cases(COLD_LOCK_CASES, fit, "cold_lock", args.seed)
            if failures:
                progress(f"{failures} cold-lock cases failed; see the log above")
            times = [figures.get(f"{name}_us") for name in COLD_LOCK_CASES]
            if any(value is None for value in times):
                raise BenchError("a cold-lock case recorded no time")
            figure("cold_lock_us", f"{max(times):.3f}")
    except BenchError as error:
        print(f"logic bench {args.mode}: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    progress(f"logic bench {args.mode} took {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
