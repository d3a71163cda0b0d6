"""The sequencer through the stock OpenROAD flow, with its violations and corner slacks."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/ifc_seq.sdc"
REPORT = ROOT / "flow/report.tcl"
DESIGN = "sky130hd/ifc_seq/base"
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
           "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
FLOW_SECONDS = 900
REPORT_SECONDS = 300


class FlowError(RuntimeError):
    pass


def run_folder(out):
    folder = out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("SIGNOFF_DIR is unset and no --out was given")
    folder = Path(folder).resolve()
    flow_home = Path(flow_home_dir()).resolve()
    if folder == flow_home or flow_home in folder.parents:
        raise FlowError(f"{folder} is inside FLOW_HOME")
    return folder


def flow_home_dir():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    return home


def run(command, log, seconds, env=None, cwd=None):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    env=env, cwd=cwd, timeout=seconds)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {seconds} s, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")


def run_flow(folder):
    """The flow's make runs from the run folder, so that nothing lands in
    FLOW_HOME, and on one thread to share the machine."""
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    home = flow_home_dir()
    command = ["make", "-f", f"{home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", "NUM_CORES=1", "finish"]
    run(command, folder / "flow.log", FLOW_SECONDS, cwd=folder)
    results = folder / "results" / DESIGN
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")


def run_report(folder, corner):
    log = folder / f"timing_{corner}.log"
    env = dict(os.environ,
               IFC_LIBERTY=str(Path(os.environ["PDK_ROOT"], KIT_LIB, CORNERS[corner])),
               IFC_RESULTS=str(folder / "results" / DESIGN),
               IFC_SDC=str(SDC))
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(REPORT)], log,
        REPORT_SECONDS, env=env, cwd=folder)
    return log.read_text()


def one_number(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} {what} in the report, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise FlowError(f"{what}: {found[0]!r} is not a number") from None


def worst_slacks(text):
    """Worst setup and hold slack in ns, from report_worst_slack."""
    setup = one_number(r"^worst slack max (\S+)$", text, "setup slacks")
    hold = one_number(r"^worst slack min (\S+)$", text, "hold slacks")
    return setup, hold


def antenna_violations(text):
    return int(one_number(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", text,
                          "antenna counts"))


def cell_usage(text):
    usage = {name: one_number(rf"^{name} = (\S+)$", text, name)
             for name in ("cells", "cell_area_um2", "die_area_um2")}
    usage["cells"] = int(usage["cells"])
    return usage


def route_violations(log, drc):
    """The router's count after its last iteration, which must agree with the
    entries of its final DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    count = int(counts[-1])
    entries = len(re.findall(r"^violation type:", drc, re.MULTILINE))
    if entries != count:
        raise FlowError(f"the route log gives {count} violations, its DRC report {entries}")
    return count


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def figures(folder):
    logs = folder / "logs" / DESIGN
    reports = folder / "reports" / DESIGN
    route = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))

    found = {}
    for corner in CORNERS:
        text = run_report(folder, corner)
        setup, hold = worst_slacks(text)
        found[f"setup_{corner}_ns"] = setup
        found[f"hold_{corner}_ns"] = hold
        found[f"slack_{corner}_ns"] = min(setup, hold)
        if corner == "slow":
            antennas = antenna_violations(text)
            usage = cell_usage(text)

    found["route_violations"] = route
    found["antenna_violations"] = antennas
    found["violations"] = route + antennas
    found.update(usage)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--report-only", action="store_true",
                        help="read the figures of a finished run again")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        folder = run_folder(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        if not args.report_only:
            run_flow(folder)
        found = figures(folder)
    except (FlowError, KeyError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_s"] = used.ru_utime + used.ru_stime
    found["wall_s"] = time.monotonic() - start
    for name, value in found.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
