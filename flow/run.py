#!/usr/bin/env python3
"""KELSO control logic flow."""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
WORK = ROOT / "build" / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "kelso_ctrl.sdc"
TIMING = FLOW / "timing.tcl"
THREADS = 2

sys.path.insert(0, str(FLOW))
from reports import CORNERS, ReportError, figures_from  # noqa: E402


class FlowError(RuntimeError):
    """A tool or a step of the flow that failed."""


def progress(message):
    print(f"[{time.strftime('%H:%M:%S')}] {message}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def need(tool):
    path = shutil.which(tool)
    if path is None:
        raise FlowError(f"{tool} is not on PATH")
    return path


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME must name the OpenROAD flow's folder (the one with its Makefile)")
    return Path(home)


def clean_environment(extra=None):
    """The caller's environment without the make variables of an outer make."""
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment.update(extra or {})
    return environment


def make_command(home, *targets):
    return [need("make"), f"--file={home / 'Makefile'}", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", *targets]


def run_logged(command, log, environment):
    """Run a tool in the work folder with its output in log, and echo its stages."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=WORK, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            out.write(line)
            if line.startswith("Running ") and ", stage " in line:
                progress("  " + line.strip())
        code = process.wait()
    if code != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {code}; see {log}")


def settings(home, names):
    """Values of the flow's make variables for this design."""
    result = subprocess.run(make_command(home, *(f"print-{name}" for name in names)), cwd=WORK,
                            env=clean_environment(), capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's settings could not be read: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    empty = [name for name in names if not values.get(name)]
    if empty:
        raise FlowError("the flow does not set " + ", ".join(empty))
    return values


def main():
    started = time.time()
    try:
        home = flow_home()
        if WORK.exists():
            shutil.rmtree(WORK)
        WORK.mkdir(parents=True)

        # Synthesise, place, build the tree and route
        progress(f"flow: {CONFIG.relative_to(ROOT)} through the stock flow in {WORK.relative_to(ROOT)}")
        run_logged(make_command(home, "route"), WORK / "flow.log", clean_environment())
        values = settings(home, ["RESULTS_DIR", "LOG_DIR", "RCX_RULES", "OPENROAD_EXE"]
                          + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS])

        # Time the routed layout one corner at a time
        timing = WORK / "timing"
        timing.mkdir()
        for corner in CORNERS:
            progress(f"flow: timing the routed layout at {corner}")
            run_logged([values["OPENROAD_EXE"], "-exit", "-no_init", "-threads", str(THREADS), str(TIMING)],
                       timing / f"{corner}.log",
                       clean_environment({
                           "KELSO_CORNER": corner,
                           "KELSO_LIBERTY": values[f"{corner.upper()}_LIB_FILES"],
                           "KELSO_ODB": str(Path(values["RESULTS_DIR"]) / "5_route.odb"),
                           "KELSO_SDC": str(SDC),
                           "KELSO_RCX_RULES": values["RCX_RULES"],
                           "KELSO_TIMING_DIR": str(timing),
                       }))

        # Report the figures
        found = figures_from(Path(values["LOG_DIR"]) / "5_2_route.log",
                             {corner: timing / f"{corner}.log" for corner in CORNERS})
    except (FlowError, ReportError, OSError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    figure("route_violations", found["route_violations"])
    figure("setup_slack_ns", f"{found['setup_slack_ns']:.4f}")
    figure("hold_slack_ns", f"{found['hold_slack_ns']:.4f}")
    figure("derate_pct", f"{found['derate_pct']:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime
    figure("flow_cpu_s", f"{cpu:.1f}")
    progress(f"flow took {time.time() - started:.0f} s wall and {cpu:.0f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
