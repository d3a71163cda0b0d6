"""Sequencer logic bench: the self-checking bench and the reset test in Icarus, RTL and gates."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/ifc_seq.sv"
BENCH = ROOT / "tb/ifc_seq_tb.sv"
RESET = ROOT / "tb/ifc_seq_reset_tb.sv"
TOOLS = ("make", "yosys", "iverilog", "vvp")
# The kit's models: functional, with a unit delay from clock to Q in the flip-flops
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
# Each step takes about a second; a step past these limits has hung.
SYNTH_TIMEOUT = 300
COMPILE_TIMEOUT = 300
SIM_TIMEOUT = 300
# Lines of each run's failures or unknown bits repeated on the output
SHOWN = 20


class LogicError(RuntimeError):
    pass


def environment():
    """The run's folder and the kit's cell models; fails outside signoff."""
    if not os.environ.get("SIGNOFF_DIR"):
        raise LogicError("not run under signoff: SIGNOFF_DIR unset")
    if not os.environ.get("PDK_ROOT"):
        raise LogicError("PDK_ROOT unset")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LogicError("missing tool: " + ", ".join(missing))
    models = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.ref/sky130_fd_sc_hd/verilog"
    cells = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for path in (RTL, BENCH, RESET, ROOT / "Makefile", *cells):
        if not path.is_file():
            raise LogicError(f"missing file {path}")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return {"dir": folder, "cells": cells}


def run(command, log, timeout, cwd):
    """One tool run, its output in `log`; fails on a non-zero exit or a time-out."""
    try:
        done = subprocess.run([str(part) for part in command], cwd=cwd, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        output = error.stdout or ""
        log.write_text(output.decode(errors="replace") if isinstance(output, bytes) else output)
        raise LogicError(f"{Path(command[0]).name} timed out after {timeout} s; see {log}") from None
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {done.returncode}; see {log}")
    return done.stdout


def synthesise(env):
    """The gate netlist, from the Makefile's seq rule with its folder moved into
    the run's folder, so that it is made from this project's RTL."""
    folder = env["dir"] / "seq"
    run(["make", "-B", "-C", ROOT, f"SEQ={folder}", f"PDK_ROOT={os.environ['PDK_ROOT']}",
         f"{folder}/ifc_seq.json"], env["dir"] / "synth_make.log", SYNTH_TIMEOUT, ROOT)
    netlist = folder / "ifc_seq.v"
    if not netlist.is_file():
        raise LogicError(f"synthesis wrote no {netlist}")
    return netlist


def figure(text, name):
    """The one value of a line `name = N`, N a whole number of zero or more.

    A missing line, a second one, or a value that is not a whole number fails.
    """
    found = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=(.*)$", text, re.MULTILINE)
    if not found:
        raise LogicError(f"no line '{name} = N'")
    if len(found) > 1:
        raise LogicError(f"{len(found)} lines '{name} = N'")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"'{name} = {value}' is not a whole number")
    return int(value)


def bench_result(text):
    """(failures, checks, failure lines) of a bench run's output."""
    failures, checks = figure(text, "failures"), figure(text, "checks")
    lines = [line.strip() for line in text.splitlines() if line.startswith("FAIL")]
    if checks == 0:
        raise LogicError("the bench ran no check")
    if failures > checks or (failures == 0) != (not lines) or len(lines) > failures:
        raise LogicError(f"{failures} failures of {checks} checks, but {len(lines)} FAIL lines")
    return failures, checks, lines


def reset_result(text):
    """(unknown output bits, their lines) of a reset test's output."""
    unknown = figure(text, "unknown_outputs")
    lines = [line.strip() for line in text.splitlines() if line.startswith("UNKNOWN")]
    if len(lines) != unknown:
        raise LogicError(f"unknown_outputs = {unknown}, but {len(lines)} UNKNOWN lines")
    return unknown, lines


def simulate(env, name, sources, defines=()):
    """Compile and run one bench; returns its output."""
    binary = env["dir"] / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", binary, *sources], env["dir"] / f"{name}_compile.log",
        COMPILE_TIMEOUT, env["dir"])
    text = run(["vvp", "-n", binary], env["dir"] / f"{name}.log", SIM_TIMEOUT, env["dir"])
    if "$finish called" not in text:
        raise LogicError(f"{name} did not reach its end; see {env['dir'] / (name + '.log')}")
    return text


def show(label, lines):
    for line in lines[:SHOWN]:
        print(f"logic: {label}: {line}")
    if len(lines) > SHOWN:
        print(f"logic: {label}: {len(lines) - SHOWN} more in its log")


def main():
    try:
        env = environment()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        version = run(["iverilog", "-V"], env["dir"] / "iverilog_version.log", COMPILE_TIMEOUT, env["dir"])
        print(f"logic: {version.splitlines()[0] if version.strip() else 'iverilog gave no version'}")
        netlist = synthesise(env)
        # (sources, defines of the bench, defines of the reset test) of each design
        designs = {"rtl": ([RTL], [], []),
                   "gate": ([netlist, *env["cells"]], ["-DGATE", *GATE_DEFINES], GATE_DEFINES)}
        failures = unknown = 0
        for design, (sources, bench_defines, reset_defines) in designs.items():
            text = simulate(env, f"bench_{design}", [BENCH, *sources], bench_defines)
            count, checks, lines = bench_result(text)
            print(f"logic: {design} bench: {count} of {checks} checks failed")
            show(f"{design} bench", lines)
            for line in text.splitlines():
                if line.startswith(("ready after PD falls", "release half a period")):
                    print(f"logic: {design} bench: {line}")
            failures += count
            text = simulate(env, f"reset_{design}", [RESET, *sources], reset_defines)
            count, lines = reset_result(text)
            print(f"logic: {design} reset test: {count} output bits unknown")
            show(f"{design} reset test", lines)
            unknown += count
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
