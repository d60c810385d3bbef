#!/usr/bin/env python3
"""Place and route wake_seq with the stock OpenROAD flow and print its figures."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
PROJECT_DIR = FLOW_DIR.parent
DESIGN = "wake_seq"
PLATFORM = "ihp-sg13g2"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run_logged(command, log_path, env, cwd):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log_path}")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        fail(f"{what}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{what}: '{text}' is not a finite number")
    return value


def last_match(pattern, path, what):
    if not path.is_file():
        fail(f"{what}: {path} is missing")
    matches = re.findall(pattern, path.read_text(errors="replace"), re.MULTILINE)
    if not matches:
        fail(f"{what}: no match for /{pattern}/ in {path}")
    return matches[-1]


def route_violations(log_dir):
    log = log_dir / "5_2_route.log"
    text = last_match(r"DRT-0199\]\s+Number of violations = (\d+)\.", log, "route_violations")
    return number(text, "route_violations")


def derate_pct(sdc_path):
    if not sdc_path.is_file():
        fail(f"derate_pct: {sdc_path} is missing")
    derates = {}
    for line in sdc_path.read_text().splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if any(word in ("-clock", "-data", "-cell_check") or word.startswith("[") for word in words):
            continue
        # A derate without a delay type covers cell and net delays alike.
        kinds = [word[1:] for word in words if word in ("-cell_delay", "-net_delay")]
        kinds = kinds or ["cell_delay", "net_delay"]
        edges = [word[1:] for word in words if word in ("-early", "-late")]
        if len(edges) != 1:
            continue
        for kind in kinds:
            derates[(kind, edges[0])] = number(words[-1], f"derate in {sdc_path}")
    margins = []
    for kind in ("cell_delay", "net_delay"):
        for edge, sign in (("early", -1.0), ("late", 1.0)):
            if (kind, edge) not in derates:
                fail(f"derate_pct: no {edge} {kind} derate in {sdc_path}")
            margins.append(sign * (derates[(kind, edge)] - 1.0) * 100.0)
    return round(min(margins), 6)


def corner_slacks(corner, results_dir, sta_dir, env):
    corner_env = dict(env)
    corner_env.update(
        SEQ_CORNER=corner,
        SEQ_LIB_FILE=str(Path(env["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / CORNER_LIBS[corner]),
        SEQ_RESULTS_DIR=str(results_dir),
        SEQ_STA_DIR=str(sta_dir),
    )
    log = sta_dir / f"{corner}.log"
    run_logged(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW_DIR / "sta.tcl")],
               log, corner_env, sta_dir)
    text = log.read_text(errors="replace")
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        fail(f"OpenSTA reported an error at the {corner} corner, see {log}")
    setup = last_match(r"^worst slack max (\S+)", log, f"setup slack at {corner}")
    hold = last_match(r"^worst slack min (\S+)", log, f"hold slack at {corner}")
    return number(setup, f"setup slack at {corner}"), number(hold, f"hold slack at {corner}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME must point to the OpenROAD-flow-scripts flow folder")

    run_dir = Path(os.environ.get("SIGNOFF_DIR") or PROJECT_DIR / "build" / "flow").resolve()
    work_dir = run_dir / "orfs"
    sta_dir = run_dir / "sta"
    for folder in (work_dir, sta_dir):
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)

    env = dict(os.environ)
    env.update(NUM_CORES="1", OMP_NUM_THREADS="1")

    # The flow runs from the run folder, so that stray files of its tools land there.
    make = ["make", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work_dir}",
            "FLOW_VARIANT=base", "NUM_CORES=1", "finish"]
    run_logged(make, run_dir / "flow.log", env, run_dir)

    subpath = Path(PLATFORM) / DESIGN / "base"
    results_dir = work_dir / "results" / subpath
    log_dir = work_dir / "logs" / subpath
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results_dir / name).is_file():
            fail(f"the flow wrote no {results_dir / name}")

    figures = {"route_violations": route_violations(log_dir)}
    slacks = {corner: corner_slacks(corner, results_dir, sta_dir, env) for corner in CORNER_LIBS}
    figures["derate_pct"] = min(derate_pct(sta_dir / f"{corner}.sdc") for corner in CORNER_LIBS)
    for corner, (setup, hold) in slacks.items():
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
