#!/usr/bin/env python3
# Stock OpenROAD flow of the SAR sequencer

import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from flowreports import (  # noqa: E402
    ReportError, antenna_violations, clock_to_output, read_report, route_violations, timing_paths,
    unannotated_drivers, unrouted_nets, worst_slack)

ROOT = Path(__file__).resolve().parent.parent
DESIGN_FILES = ["flow/config.mk", "flow/constraint.sdc", "flow/make_tracks.tcl", "flow/fastroute.tcl",
                "flow/final_checks.tcl", "rtl/sar_logic.sv"]
PHASE_OUTPUTS = ["en_rst_h", "en_shr_l", "en_smp", "en_az", "en_az_h", "en_az4", "en_int", "en_fix",
                 "en_cmp_l", "en_wake", "en_park"]
STAGE_FOLDER = "ihp-sg13g2/sar_logic/base"
ORFS_UNSET = {"PYTHON_EXE", "MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "MAKEFILES"}

# the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, as in the flow's repair
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def prepare(run):
    design = run / "design"
    for folder in ("design", "work", "judge"):
        shutil.rmtree(run / folder, ignore_errors=True)
    design.mkdir(parents=True)
    for name in DESIGN_FILES:
        shutil.copy(ROOT / name, design)
    return design


def run_flow(design, work, log_path):
    flow_home = environment("FLOW_HOME")
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={design / 'config.mk'}", f"WORK_HOME={work}",
               "NUM_CORES=2", "finish"]

    # Keep the calling make's flags and the project's PYTHON_EXE away from ORFS, whose scripts need
    # a Python with yaml, which the project's venv lacks.
    env = {name: value for name, value in os.environ.items() if name not in ORFS_UNSET}

    print(f"flow: running ORFS into {work}, log in {log_path}", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running "):
                print(f"flow:   {line.split(',')[-1].strip()}", flush=True)
        status = process.wait()
    if status != 0:
        tail = Path(log_path).read_text().splitlines()[-20:]
        raise FlowError("ORFS stopped with status {}:\n{}".format(status, "\n".join(tail)))


def count_violations(work):
    logs = work / "logs" / STAGE_FOLDER
    route_log = read_report(logs / "5_2_route.log")
    counts = {
        "drc": route_violations(route_log),
        "antenna": antenna_violations(route_log),
        "unrouted": unrouted_nets(read_report(logs / "6_report.log")),
    }
    print("flow: " + ", ".join(f"{kind} {count}" for kind, count in counts.items()), flush=True)
    return sum(counts.values())


def judge(corner, design, work, folder):
    results = work / "results" / STAGE_FOLDER
    folder.mkdir(parents=True)
    liberty = environment("PDK_ROOT") / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[corner]
    env = dict(os.environ, JUDGE_LIBERTY=str(liberty), JUDGE_ODB=str(results / "6_final.odb"),
               JUDGE_SPEF=str(results / "6_final.spef"), JUDGE_SDC=str(design / "constraint.sdc"),
               JUDGE_REPORTS=str(folder))
    for name in ("JUDGE_ODB", "JUDGE_SPEF"):
        if not Path(env[name]).is_file():
            raise FlowError(f"the flow left no {env[name]}")
    print(f"flow: timing at {corner} with {liberty.name}", flush=True)
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow" / "judge.tcl")]
    with open(folder / "openroad.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=folder).returncode
    if status != 0:
        raise FlowError(f"openroad stopped with status {status} at {corner}, see {folder / 'openroad.log'}")

    # every endpoint constrained and every wire annotated
    problems = (folder / "check_setup.rpt").read_text().strip()
    if problems:
        raise FlowError(f"check_setup at {corner}:\n{problems}")
    # The tree builder's dummy loads drive no net, so they alone may stay unannotated.
    missing = [pin for pin in unannotated_drivers(read_report(folder / "annotation.rpt"))
               if not pin.startswith("clkload")]
    if missing:
        raise FlowError(f"unannotated drivers at {corner}: {' '.join(missing)}")

    return timing_paths(read_report(folder / "setup.rpt")), timing_paths(read_report(folder / "hold.rpt"))


def main():
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    design = prepare(run)
    work = run / "work"
    run_flow(design, work, run / "flow.log")
    violations = count_violations(work)

    paths = {corner: judge(corner, design, work, run / "judge" / corner) for corner in LIBERTY}
    figures = {"violations": violations}
    for corner, (setup, hold) in paths.items():
        figures[f"setup_slack_{corner}_ns"] = worst_slack(setup)
        figures[f"hold_slack_{corner}_ns"] = worst_slack(hold)
    figures["tcq_min_ns"] = clock_to_output(paths["fast"][1], PHASE_OUTPUTS, longest=False)
    figures["tcq_max_ns"] = clock_to_output(paths["slow"][0], PHASE_OUTPUTS, longest=True)

    order = ["violations", "setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
             "tcq_min_ns", "tcq_max_ns"]
    for name in order:
        value = figures[name]
        print(f"{name} = {value}" if name == "violations" else f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ReportError, OSError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
