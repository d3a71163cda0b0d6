"""Conditions of use for the datasheet: blocking, IBIAS drift after trim, PD edge rate.

Each target runs its benches through `signoff sim` from a derived configuration,
records every run (failures too) in its out folder, and rewrites its own
section of the conditions note. Nothing here gates CI.
"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from ifc import bench, loopgain, measure, wakefit

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ifchannel.toml"
NOTE = "doc/design-notes/conditions.md"
CELLS = bench.CHANNEL_CELLS
F0_LOW_MHZ, F0_HIGH_MHZ = 19.0, 21.0
WANTED_VPP = 20e-3

# blocking search: geometric steps until a pass and a fail are found, then
# geometric bisection until they are within RESOLUTION of each other
BLOCKING_HZ = (10e6, 40e6)
BLOCKING_START_VPP = 40e-3
BLOCKING_FACTOR = 2.0
BLOCKING_RESOLUTION = 1.2
BLOCKING_RUNS = 5

# IBIAS after the 27 C trim, as multiples of 10 uA; walked outwards from the
# nominal so that each operating point starts near the one before
IBIAS_SCALES = (1.0, 1.05, 1.1, 1.15, 1.2, 0.95, 0.9, 0.85, 0.8)
IBIAS_CORNERS = ("tt", "slow_cold", "fast_hot")
# the f0 budget after trim without IBIAS drift (trim residual, PTAT drift,
# tracking and extraction), against the specification's 5 %
F0_BUDGET_PCT = 3.5
F0_LIMIT_PCT = 5.0

# PD fall times of the wake runs; the first is the bench's own edge and the reference
PD_FALLS = (2e-9, 50e-9, 200e-9, 1e-6, 2e-6)
CLK_PERIOD = bench.CLK_PERIOD
# extra release lag allowed against the fast edge: the sequencer's gate-level
# bench already lets READY lag its CLK edge by up to 2 ns
RELEASE_LAG_ALLOWED = 2e-9
READY_WINDOW = (129.0, 130.0)


class ConditionError(ValueError):
    pass


# ---------------------------------------------------------------- run records

def relative(path):
    return str(Path(path).resolve().relative_to(ROOT))


def bench_config(path, name, command, minutes=30):
    lines = [f'include = "{CONFIG}"', "", "[[bench]]", f'name = "{name}"', f'command = "{command}"',
             "cell = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]", f"minutes = {minutes}", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


class Job:
    """One `signoff sim` of a derived configuration, with its own CPU time
    (signoff and every process under it) from wait4."""

    def __init__(self, out, name, bench_name, command, corner, params):
        self.name, self.bench_name, self.corner, self.params = name, bench_name, corner, params
        self.out = out
        config = bench_config(out / "configs" / f"{name}.toml", bench_name, command)
        self.argv = ["signoff", "sim", relative(config), bench_name, "--corner", corner, "--samples", "0",
                     "-j", "1", "--out", relative(out / name)]
        self.log = (out / f"{name}.log").open("w")
        self.start = time.time()
        self.process = subprocess.Popen(self.argv, cwd=ROOT, stdout=self.log, stderr=subprocess.STDOUT)
        print(f"started {name}: {' '.join(self.argv)}", flush=True)

    def poll(self):
        pid, status, usage = os.wait4(self.process.pid, os.WNOHANG)
        if pid == 0:
            return None
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.log.close()
        record = {"name": self.name, "corner": self.corner, "params": self.params,
                  "command": " ".join(self.argv), "returncode": self.process.returncode,
                  "wall_s": round(time.time() - self.start, 1),
                  "process_cpu_s": round(usage.ru_utime + usage.ru_stime, 1)}
        record.update(read_output(self.out / self.name, self.bench_name))
        if record["returncode"] != 0 and not record.get("error"):
            record["error"] = f"signoff exited with {record['returncode']}"
        with (self.out / "runs.jsonl").open("a") as handle:
            handle.write(json.dumps(record) + "\n")
        print(f"finished {self.name}: rc {record['returncode']}, "
              f"{record.get('error') or record.get('figures')}", flush=True)
        return record


def read_output(folder, bench_name):
    """Figures and text lines that a bench printed, from its command.log."""
    logs = sorted((folder / "spec" / bench_name).glob("*/command.log"))
    if len(logs) != 1:
        return {"error": f"{len(logs)} command logs under {relative(folder)}", "figures": {}, "lines": []}
    return parse_log(logs[0].read_text())


FIGURE = re.compile(r"^(\w+) = (\S+)$")


def parse_log(text):
    figures, lines, errors = {}, [], []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                errors.append(f"unreadable figure: {line}")
        else:
            lines.append(line)
    result = {"figures": figures, "lines": lines}
    if "cpu_s" not in figures:
        # the bench prints its CPU time after the simulation, so its absence
        # means that the run stopped early; its last line says why
        result["error"] = next((line for line in reversed(lines) if line.strip()), "empty log")
    elif errors:
        result["error"] = errors[0]
    return result


def run_streams(streams, jobs):
    """Runs the jobs that each stream hands out, one at a time per stream and
    at most `jobs` at once. A stream is a callable that takes the record of
    its last run (None at first) and returns the next job's arguments or None."""
    running, records, waiting = {}, [], list(range(len(streams)))
    last = {index: None for index in waiting}
    while waiting or running:
        for index in list(waiting):
            if len(running) >= jobs:
                break
            arguments = streams[index](last[index])
            waiting.remove(index)
            if arguments is not None:
                running[index] = Job(**arguments)
        for index, job in list(running.items()):
            record = job.poll()
            if record is not None:
                records.append(record)
                last[index] = record
                del running[index]
                waiting.append(index)
        time.sleep(2)
    return records


def read_records(out):
    path = out / "runs.jsonl"
    if not path.is_file():
        raise ConditionError(f"no run records in {relative(out)}")
    return [json.loads(line) for line in path.read_text().splitlines() if line.strip()]


def fresh(out):
    out.mkdir(parents=True, exist_ok=True)
    path = out / "runs.jsonl"
    if path.exists():
        path.unlink()
    return out


# ---------------------------------------------------------------- blocking

def next_amplitude(runs, start=BLOCKING_START_VPP, factor=BLOCKING_FACTOR,
                   resolution=BLOCKING_RESOLUTION, limit=BLOCKING_RUNS):
    """Next interferer amplitude from (vpp, clean) results so far, or None
    when the bracket is fine enough or the runs are used up."""
    if not runs:
        return start
    if any(vpp <= 0 or not math.isfinite(vpp) for vpp, _ in runs):
        raise ConditionError("an amplitude is not positive")
    low, high = bracket(runs)
    if len(runs) >= limit:
        return None
    if high is None:
        return low * factor
    if low is None:
        return high / factor
    if high / low <= resolution:
        return None
    return math.sqrt(low * high)


def bracket(runs):
    """Largest clean and smallest failing amplitude; fails when a clean run
    lies above a failing one, because then the search has no single edge."""
    clean = [vpp for vpp, ok in runs if ok]
    failed = [vpp for vpp, ok in runs if not ok]
    low, high = (max(clean) if clean else None), (min(failed) if failed else None)
    if low is not None and high is not None and low >= high:
        raise ConditionError(f"clean at {low * 1e3:g} mVpp but errors at {high * 1e3:g} mVpp")
    return low, high


def received(record):
    for line in record.get("lines", []):
        match = re.match(r"^sent (\d+) received (\d+)$", line)
        if match:
            return match.group(1), match.group(2)
    return None


def ook_verdict(record):
    """True for a run that sliced without error, False for one with errors;
    ConditionError for a run that gave no verdict."""
    if record.get("error"):
        raise ConditionError(f"{record['name']}: {record['error']}")
    errors = record["figures"].get("bit_errors")
    pattern = received(record)
    if errors is None or pattern is None:
        raise ConditionError(f"{record['name']}: no bit_errors or received pattern")
    counted = sum(a != b for a, b in zip(*pattern))
    if counted != errors or len(pattern[0]) != len(pattern[1]):
        raise ConditionError(f"{record['name']}: bit_errors {errors:g} against the pattern {pattern}")
    return errors == 0


def blocking_stream(out, frequency, corner="tt"):
    runs = []

    def stream(record):
        if record is not None:
            try:
                runs.append((record["params"]["interferer_vpp"], ook_verdict(record)))
            except ConditionError as error:
                print(f"blocking at {frequency / 1e6:g} MHz stops: {error}", flush=True)
                return None
        try:
            vpp = next_amplitude(runs)
        except ConditionError as error:
            print(f"blocking at {frequency / 1e6:g} MHz stops: {error}", flush=True)
            return None
        if vpp is None:
            return None
        vpp = float(f"{vpp:.4g}")
        name = f"ook_{frequency / 1e6:g}mhz_{vpp * 1e3:.4g}mv".replace(".", "p")
        command = (f"python3 -m ifc.bench ook --interferer-hz {frequency:g} "
                   f"--interferer-vpp {vpp:g}")
        return {"out": out, "name": name, "bench_name": "blocking", "command": command, "corner": corner,
                "params": {"interferer_hz": frequency, "interferer_vpp": vpp}}

    return stream


def blocking_summary(records, out):
    """The note's table of every run and the bracket at each frequency, and
    whether every run gave a verdict and each frequency found both ends."""
    complete = True
    lines = ["| Interferer | Amplitude (mVpp) | Over the wanted signal (dB) | Bit errors | Received "
             "(sent 1010011010) | Bench CPU (s) | Wall (s) | Run |", "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    results = {}
    for record in sorted(records, key=lambda r: (r["params"]["interferer_hz"], r["params"]["interferer_vpp"])):
        frequency, vpp = record["params"]["interferer_hz"], record["params"]["interferer_vpp"]
        try:
            clean = ook_verdict(record)
            results.setdefault(frequency, []).append((vpp, clean))
            errors, got = f"{record['figures']['bit_errors']:.0f}", received(record)[1]
        except ConditionError as error:
            errors, got, complete = "no verdict", str(error), False
        lines.append(f"| {frequency / 1e6:g} MHz | {vpp * 1e3:.4g} | {20 * math.log10(vpp / WANTED_VPP):.1f} | "
                     f"{errors} | {got} | {record['figures'].get('cpu_s', float('nan')):.0f} | "
                     f"{record['wall_s']:.0f} | `{relative(out / record['name'])}` |")
    lines += ["", "| Interferer | Largest clean amplitude (mVpp) | Smallest with errors (mVpp) | Runs |",
              "| --- | --- | --- | --- |"]
    for frequency in BLOCKING_HZ:
        runs = results.get(frequency, [])
        try:
            low, high = bracket(runs)
        except ConditionError as error:
            lines.append(f"| {frequency / 1e6:g} MHz | no single edge: {error} | | {len(runs)} |")
            complete = False
            continue
        complete = complete and low is not None and high is not None
        show = lambda value: "none found" if value is None else f"{value * 1e3:.4g}"
        lines.append(f"| {frequency / 1e6:g} MHz | {show(low)} | {show(high)} | {len(runs)} |")
    return lines, complete


def blocking_intro(corner):
    return ["The 20 mVpp pattern (1010011010 at 1 Mb/s) with a continuous tone added at the pins, "
            f"at {corner}, through the ook bench. A run is clean with no bit error. Each frequency "
            f"starts at {BLOCKING_START_VPP * 1e3:g} mVpp, steps by a factor of {BLOCKING_FACTOR:g} until "
            f"one run is clean and one is not, then halves the interval on a log scale until it is "
            f"within a factor of {BLOCKING_RESOLUTION:g}, in {BLOCKING_RUNS} runs at most.", ""]


def target_blocking(out, jobs, corner):
    out = fresh(out)
    return run_streams([blocking_stream(out, frequency, corner) for frequency in BLOCKING_HZ], jobs)


# ---------------------------------------------------------------- IBIAS

def parse_ibias(lines):
    """(scale, f0 in MHz, VC headroom in V) from the ibias bench's lines, in run order."""
    points = []
    for line in lines:
        if line.startswith("ibias:"):
            match = re.match(r"^ibias: scale (\S+) f0 (\S+) MHz headroom (\S+) V$", line)
            if not match:
                raise ConditionError(f"unparsed line: {line}")
            try:
                scale, f0, headroom = (float(value) for value in match.groups())
            except ValueError:
                raise ConditionError(f"unreadable number: {line}") from None
            if not (scale > 0 and f0 > 0 and math.isfinite(f0) and math.isfinite(headroom)):
                raise ConditionError(f"bad point: {line}")
            points.append((scale, f0, headroom))
    if len({point[0] for point in points}) != len(points):
        raise ConditionError("a scale appears twice")
    return points


def sensitivity(points, span=0.1):
    """Slope of f0 against IBIAS, in % of f0 per % of IBIAS, from the (scale,
    f0) points within `span` of the nominal, by least squares through the nominal."""
    nominal = dict(points).get(1.0)
    if nominal is None:
        raise ConditionError("no point at the nominal IBIAS")
    used = [(scale, f0) for scale, f0 in points if abs(scale - 1) <= span + 1e-9 and scale != 1.0]
    if not used:
        raise ConditionError("no point off the nominal")
    x = np.array([(scale - 1) * 100 for scale, _ in used])
    y = np.array([(f0 / nominal - 1) * 100 for _, f0 in used])
    return float(np.dot(x, y) / np.dot(x, x))


def allowed_range(points, low=F0_LOW_MHZ, high=F0_HIGH_MHZ):
    """IBIAS scales below and above the nominal at which f0 leaves [low, high],
    by linear interpolation between the points; None where no point reaches
    the limit (the range is then wider than the points)."""
    ordered = sorted(points)
    if not any(scale == 1.0 for scale, _ in ordered):
        raise ConditionError("no point at the nominal IBIAS")
    if not low <= dict(ordered)[1.0] <= high:
        raise ConditionError("f0 at the nominal IBIAS is outside the limits")
    index = [scale for scale, _ in ordered].index(1.0)

    def walk(steps):
        for a, b in steps:
            (s0, f0), (s1, f1) = ordered[a], ordered[b]
            for limit in (low, high):
                if (f1 - limit) * (f0 - limit) <= 0 and f1 != f0 and not (low <= f1 <= high):
                    return s0 + (limit - f0) * (s1 - s0) / (f1 - f0)
        return None

    down = walk([(k, k - 1) for k in range(index, 0, -1)])
    up = walk([(k, k + 1) for k in range(index, len(ordered) - 1)])
    return down, up


def ibias_stream(out, corner):
    started = []

    def stream(record):
        if started:
            return None
        started.append(corner)
        scales = ",".join(f"{scale:g}" for scale in IBIAS_SCALES)
        return {"out": out, "name": f"ibias_{corner}", "bench_name": "ibias", "corner": corner,
                "command": f"python3 -m ifc.conditions ibias-bench --scales {scales}",
                "params": {"scales": list(IBIAS_SCALES)}}

    return stream


def drift_limits(points):
    """For one corner's (scale, f0, headroom) points: the IBIAS range that keeps
    its own trimmed die within 19 to 21 MHz, and the range that moves f0 by
    less than the room left in the budget (F0_LIMIT_PCT - F0_BUDGET_PCT)."""
    pairs = [(scale, f0) for scale, f0, _ in points]
    nominal = dict(pairs)[1.0]
    room = (F0_LIMIT_PCT - F0_BUDGET_PCT) / 100
    return allowed_range(pairs), allowed_range(pairs, nominal * (1 - room), nominal * (1 + room))


def ibias_summary(records, out):
    """The note's table of the corners, and whether every corner gave figures."""
    complete = {r["corner"] for r in records} >= set(IBIAS_CORNERS)
    scales = sorted(IBIAS_SCALES)
    lines = ["| Corner | Code | " + " | ".join(f"{scale * 10:g} uA" for scale in scales)
             + " | Sensitivity (% per %) | IBIAS for 19 to 21 MHz | IBIAS for f0 within "
             f"{F0_LIMIT_PCT - F0_BUDGET_PCT:g} % | Bench CPU (s) | Run |",
             "| --- | --- | " + " | ".join("---" for _ in scales) + " | --- | --- | --- | --- | --- |"]
    edge = lambda value, beyond: f"beyond {beyond * 10:g}" if value is None else f"{value * 10:.2f}"
    budget_drift, headrooms = [], []
    for record in sorted(records, key=lambda r: IBIAS_CORNERS.index(r["corner"])
                         if r["corner"] in IBIAS_CORNERS else 99):
        run = f"`{relative(out / record['name'])}`"
        try:
            if record.get("error"):
                raise ConditionError(record["error"])
            points = parse_ibias(record["lines"])
            if sorted(point[0] for point in points) != scales:
                raise ConditionError("the run lacks scales")
            slope = sensitivity([point[:2] for point in points])
            (down, up), (budget_down, budget_up) = drift_limits(points)
        except ConditionError as error:
            lines.append(f"| {record['corner']} | failed: {error} | " + " | ".join("" for _ in scales)
                         + f" | | | | | {run} |")
            complete = False
            continue
        f0 = {scale: value for scale, value, _ in points}
        headrooms.append((min(point[2] for point in points), record["corner"]))
        budget_drift += [(1 - budget_down if budget_down else 1 - min(scales), record["corner"], "down"),
                         (budget_up - 1 if budget_up else max(scales) - 1, record["corner"], "up")]
        lines.append(f"| {record['corner']} | {record['figures'].get('code', float('nan')):.0f} | "
                     + " | ".join(f"{f0[scale]:.3f}" for scale in scales)
                     + f" | {slope:+.3f} | {edge(down, min(scales))} to {edge(up, max(scales))} uA | "
                     f"{edge(budget_down, min(scales))} to {edge(budget_up, max(scales))} uA | "
                     f"{record['figures'].get('cpu_s', float('nan')):.0f} | {run} |")
    lines += ["", "f0 in MHz at the corner's temperature and supply, with the code found at 10 uA."]
    if budget_drift:
        drift, corner, direction = min(budget_drift)
        lowest, where = min(headrooms)
        lines.append(f"The smallest IBIAS drift after trim that moves f0 by {F0_LIMIT_PCT - F0_BUDGET_PCT:g} % "
                     f"(the specification's {F0_LIMIT_PCT:g} % less the {F0_BUDGET_PCT:g} % of the rest of the "
                     f"budget) is {drift * 100:.1f} % ({corner}, IBIAS going {direction}). The least VC headroom "
                     f"(VDD minus VC) over the points is {lowest:.3f} V ({where}).")
    else:
        lines.append("No run gave figures.")
    return lines, complete


def ibias_intro(corner=None):
    return ["Each run trims at 10 uA (27 C, 1.8 V, at the corner's process), then holds the code and "
            "moves IBIAS in the fixture's source before each AC sweep, at the corner's own temperature "
            "and supply. The sensitivity is a least-squares slope through the nominal over the points "
            "within 10 % of it, and the IBIAS ranges are interpolated between the points.", ""]


def target_ibias(out, jobs, corner=None):
    out = fresh(out)
    return run_streams([ibias_stream(out, name) for name in IBIAS_CORNERS], jobs)


def command_ibias(scales):
    """Trim at the nominal IBIAS, then f0 at each scale with the code held."""
    env = dict(bench.environment(), ibias_scale=1.0)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    session = bench.open_session(env, "ibias", bench.fixture(env, "", "", "", bench.ac_input(),
                                                             extra=bench.KLU))
    results = []
    try:
        bench.trim_search(session, env)
        for scale in scales:
            session.run([f"alter @iref_bg[dc] = {bench.IBIAS * scale:g}"])
            path = f"ibias_{scale:g}.txt"
            op = bench.sweep(session, path, keep_op=True)
            if "xdut.vc" not in op:
                raise ConditionError("no operating point for xdut.vc")
            figures = measure.bandpass(*measure.read_ac(env["dir"] / path, bench.AC_SWEEP))
            results.append((scale, figures["f0_hz"], env["vdd"] - op["xdut.vc"]))
    finally:
        session.close()
    bench.print_cpu(before)
    for scale, f0, headroom in results:
        print(f"ibias: scale {scale:g} f0 {f0 / 1e6:.4f} MHz headroom {headroom:.4f} V")
    nominal = {scale: f0 for scale, f0, _ in results}.get(1.0)
    if nominal is None:
        raise ConditionError("the scales lack the nominal 1")
    print(f"f0_mhz = {nominal / 1e6:.4f}")
    return 0


# ---------------------------------------------------------------- PD edge

def release_nets(netlist_text):
    """Outputs of the sequencer's cells whose only signal input is PD (the
    inverters that drive the flip-flops' resets)."""
    nets = []
    for line in netlist_text.splitlines():
        words = line.split()
        # instance, one input, four supply pins, output, cell
        if len(words) == 8 and words[0].lower().startswith("x") and words[1] == "pd":
            nets.append(words[6])
    if not nets:
        raise ConditionError("no cell of the sequencer takes PD alone")
    return nets


def release_lag(time_s, pd, outputs, vdd):
    """Lag of the last PD inverter's output crossing behind PD's crossing of
    VDD/2, and the largest number of times any output crosses VDD/2."""
    time_s, pd = np.asarray(time_s, dtype=float), np.asarray(pd, dtype=float)
    fall = measure.crossing(time_s, pd, vdd / 2, rising=False)
    latest, crossings = None, 0
    for output in outputs:
        output = np.asarray(output, dtype=float)
        above = output > vdd / 2
        crossings = max(crossings, int(np.count_nonzero(above[1:] != above[:-1])))
        rise = measure.crossing(time_s, output, vdd / 2, rising=True)
        latest = rise if latest is None else max(latest, rise)
    if latest is None:
        raise ConditionError("no inverter output")
    return latest - fall, crossings


def lag_slope(points):
    """Release lag per second of PD fall time, a least-squares line through
    (fall, lag) points; returns (slope, intercept)."""
    if len(points) < 2 or len({fall for fall, _ in points}) < 2:
        raise ConditionError("a line needs two fall times")
    falls = np.array([fall for fall, _ in points])
    lags = np.array([lag for _, lag in points])
    slope, intercept = np.polyfit(falls, lags, 1)
    return float(slope), float(intercept)


def command_wake_edge(pd_fall):
    """The wake bench with PD falling over `pd_fall`, run long enough for READY
    after a slow edge, and with the PD inverters of the sequencer saved."""
    env = dict(bench.environment(), ibias_scale=1.0)
    vdd = env["vdd"]
    stop = bench.RELEASE + pd_fall + 9e-6
    cycles = math.ceil((stop - bench.RELEASE) / bench.CLK_PERIOD)
    _, pd, _ = bench.wake_sources(vdd, pd_fall=pd_fall)
    clock = bench.clock_points(vdd, bench.RELEASE + bench.CLK_PERIOD / 2, cycles)
    text = bench.SEQUENCER.read_text()
    nets = release_nets(text)
    second = flop_output(text, "xreg_release_sync1")
    gated = flop_clock(text, "xreg_ready")
    amplitude = 1.5e-3
    tones = " + ".join(f"sin(2 * pi * {tone:g} * time)" for tone in wakefit.TONES_HZ)
    source = bench.ac_input(f"{amplitude:g} * ({tones})", f"-{amplitude:g} * ({tones})")
    print(f"wake: PD falls over {pd_fall * 1e9:g} ns, {cycles} CLK cycles, stop {stop * 1e6:g} us, "
          f"{len(nets)} PD inverters saved")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    session = bench.open_session(env, "wake", bench.fixture(env, "", pd, clock, source, clock_buffer=True,
                                                            extra=bench.KLU))
    try:
        bench.trim_search(session, env, guesses=False, keep_guesses=False)
        vectors = ["pd", "ready", "xdut.vinp", "xdut.vinn", "xdut.bpp", "xdut.bpn"] \
            + [f"xdut.xseq.{net.lower()}" for net in [second, gated] + nets]
        data = bench.transient(session, env, "wake", stop, vectors, bench.WAKE_STEP, bench.WAKE_TRTOL)
    finally:
        session.close()
    bench.print_cpu(before)
    time_s, pd_pin, ready = data[:, 0], data[:, 1], data[:, 2]
    vin, vout = data[:, 3] - data[:, 4], data[:, 5] - data[:, 6]
    released, t_ready = bench.ready_time(time_s, pd_pin, ready, vdd)
    gate_open = measure.crossing(time_s, data[:, 7], vdd / 2, rising=True, after=released) - released
    edges = rising_edges(time_s, data[:, 8], vdd / 2, released, released + t_ready)
    gate_first = measure.crossing(time_s, data[:, 8], vdd / 2, rising=True, after=released) - released
    lag, crossings = release_lag(time_s, pd_pin, data[:, 9:].T, vdd)
    track = wakefit.f0_track(time_s, vin, vout, released, stop)
    settle, final = wakefit.settle_time(track, released)
    print(f"sync_high_cycles = {gate_open / CLK_PERIOD:.3f}")
    print(f"gated_edges = {edges}")
    print(f"gate_first_cycles = {gate_first / CLK_PERIOD:.3f}")
    print(f"pd_cross_us = {released * 1e6:.4f}")
    print(f"inverter_lag_ns = {lag * 1e9:.3f}")
    print(f"release_crossings = {crossings}")
    print(f"f0_final_mhz = {final / 1e6:.4f}")
    print(f"t_settle_us = {settle * 1e6:.3f}")
    print(f"t_ready_us = {t_ready * 1e6:.4f}")
    print(f"ready_cycles = {t_ready / bench.CLK_PERIOD:.3f}")
    print(f"ready_margin_us = {(t_ready - settle) * 1e6:.3f}")
    return 0


def flop_output(netlist_text, instance):
    """The net on Q of a kit flip-flop instance (its last pin before the cell)."""
    rows = [line.split() for line in netlist_text.splitlines() if line.split()[:1] == [instance]]
    if len(rows) != 1 or len(rows[0]) < 4:
        raise ConditionError(f"{len(rows)} lines for {instance} in the sequencer")
    return rows[0][-2]


def flop_clock(netlist_text, instance):
    """The net on CLK of a kit flip-flop instance (its first pin)."""
    rows = [line.split() for line in netlist_text.splitlines() if line.split()[:1] == [instance]]
    if len(rows) != 1 or len(rows[0]) < 4:
        raise ConditionError(f"{len(rows)} lines for {instance} in the sequencer")
    return rows[0][1]


def rising_edges(time_s, signal, level, start, stop):
    """Rising crossings of `level` between start and stop."""
    time_s, signal = np.asarray(time_s, dtype=float), np.asarray(signal, dtype=float)
    above = signal > level
    rises = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    return int(np.count_nonzero((time_s[rises] > start) & (time_s[rises] < stop)))


def bisect_lag(captured, low, high, resolution):
    """Smallest edge offset at which `captured(offset)` holds, by bisection
    between `low` (must not capture) and `high` (must capture). Returns the
    final (low, high) and the (offset, captured) steps in order."""
    steps = []
    for offset, expected in ((low, False), (high, True)):
        result = captured(offset)
        steps.append((offset, result))
        if result != expected:
            raise ConditionError(f"an edge {offset * 1e9:g} ns after PD's crossing "
                                 f"{'captured' if result else 'did not capture'}; the bracket is wrong")
    while high - low > resolution:
        middle = (low + high) / 2
        result = captured(middle)
        steps.append((middle, result))
        if result:
            high = middle
        else:
            low = middle
    return (low, high), steps


# edge offsets of the release search, against PD's VDD/2 crossing, and the
# phases of the sweep over one cycle from the first edge taken
PHASE_LOW = -CLK_PERIOD / 2
PHASE_HIGH = 3 * CLK_PERIOD
PHASE_RESOLUTION = 0.5e-9
PHASE_SWEEP = 8


def first_rise(time_s, signal, level, after):
    """First rising crossing of `level` after `after`, or None."""
    try:
        return measure.crossing(time_s, signal, level, rising=True, after=after)
    except measure.MeasureError:
        return None


def command_release_phase(pd_fall, low=PHASE_LOW, high=PHASE_HIGH, resolution=PHASE_RESOLUTION):
    """The sequencer alone, PD falling over `pd_fall`: the earliest CLK edge,
    against PD's VDD/2 crossing, that the synchroniser takes as released,
    then the first gated clock edge for edges over one cycle from there.

    Each step runs a short transient with CLK rising 2 periods before the
    edge under test and stops 2.25 periods after it. The second
    synchroniser flip-flop decides the release, because it opens the clock
    gate; READY follows the first gated edge by 127 cycles.
    """
    env = bench.environment()
    vdd = env["vdd"]
    cross = bench.RELEASE + pd_fall / 2
    _, pd, _ = bench.wake_sources(vdd, pd_fall=pd_fall)
    text = bench.SEQUENCER.read_text()
    second = f"xseq.{flop_output(text, 'xreg_release_sync1').lower()}"
    gated = f"xseq.{flop_clock(text, 'xreg_ready').lower()}"

    def clock(offset):
        return bench.clock_points(vdd, cross + offset - 2 * CLK_PERIOD, 5)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # signoff judges only a command that reads its netlist, so the deck
    # includes it, although the sequencer alone uses none of its cells
    deck = bench.sequencer_fixture(env, pd, clock(high)).replace(
        f".include {env['header']}\n", f".include {env['header']}\n.include {env['netlist']}\n", 1)
    session = bench.open_session(env, "phase", deck)
    count = [0]
    on_pins, first_gated = {}, {}

    def run(offset):
        count[0] += 1
        stop = cross + offset + 2.25 * CLK_PERIOD
        points = clock(offset)[4:-1].split()
        name = f"phase_{count[0]:02d}.txt"
        session.run([f"alter @vclk[pwl] = [ {' '.join(points)} ]", f"option trtol={bench.WAKE_TRTOL:g}",
                     f"save v(pd) v(clk) v({second}) v({gated})",
                     f"tran {bench.WAKE_STEP:g} {stop:g} 0 {bench.WAKE_STEP:g}",
                     f"wrdata {name} v(pd) v(clk) v({second}) v({gated})", "destroy all"])
        data = bench.read_columns(env["dir"] / name, 5)
        if data[-1, 0] < stop * 0.999:
            raise ConditionError("the transient stopped early")
        time_s, pd_pin, clk, second_q, gated_clk = data.T
        crossing = measure.crossing(time_s, pd_pin, vdd / 2, rising=False)
        edge = measure.crossing(time_s, clk, vdd / 2, rising=True, after=cross + offset - CLK_PERIOD / 4)
        on_pins[offset] = edge - crossing
        # the second flip-flop must be high before the tested edge's next one
        sync_rise = first_rise(time_s, second_q, vdd / 2, crossing - CLK_PERIOD)
        gate_rise = first_rise(time_s, gated_clk, vdd / 2, crossing - CLK_PERIOD)
        released = sync_rise is not None and sync_rise < edge + 1.25 * CLK_PERIOD
        if gate_rise is not None:
            first_gated[offset] = (gate_rise - crossing) / CLK_PERIOD
        print(f"phase: CLK edge {offset * 1e9:.3f} ns after PD's source crosses VDD/2, "
              f"{on_pins[offset] * 1e9:.3f} ns on the pins, {'released' if released else 'held'}, "
              + (f"synchroniser high at {(sync_rise - crossing) / CLK_PERIOD:.3f} cycles, "
                 if sync_rise is not None else "synchroniser low, ")
              + (f"first gated edge at {first_gated[offset]:.3f} cycles"
                 if gate_rise is not None else "no gated edge"))
        return released, sync_rise, gate_rise

    try:
        (earliest_held, latest), steps = bisect_lag(lambda offset: run(offset)[0], low, high, resolution)
        readies, races = [], 0
        for k in range(PHASE_SWEEP):
            offset = latest + k * CLK_PERIOD / PHASE_SWEEP
            released, sync_rise, gate_rise = run(offset)
            if not released or gate_rise is None:
                raise ConditionError(f"an edge {offset * 1e9:g} ns after PD's crossing gave no gated clock")
            # normally the gate opens a full cycle after the synchroniser
            races += gate_rise - sync_rise < CLK_PERIOD / 2
            readies.append(first_gated[offset] + 127)
    finally:
        session.close()
    bench.print_cpu(before)
    held, released_at = on_pins[earliest_held], on_pins[latest]
    print(f"release_lag_ns = {(held + released_at) / 2 * 1e9:.3f}")
    print(f"release_lag_low_ns = {held * 1e9:.3f}")
    print(f"release_lag_high_ns = {released_at * 1e9:.3f}")
    print(f"steps = {len(steps) + PHASE_SWEEP}")
    print(f"ready_min_cycles = {min(readies):.3f}")
    print(f"ready_max_cycles = {max(readies):.3f}")
    print(f"gate_races = {races}")
    return 0


def pd_stream(out, fall, corner, kind):
    started = []

    def stream(record):
        if started:
            return None
        started.append(fall)
        step = {"wake": "wake-bench", "phase": "phase-bench"}[kind]
        return {"out": out, "name": f"{kind}_{fall * 1e9:g}ns", "bench_name": f"pd_{kind}", "corner": corner,
                "command": f"python3 -m ifc.conditions {step} --pd-fall {fall:g}",
                "params": {"pd_fall": fall, "kind": kind}}

    return stream


WAKE_FIGURES = ("pd_cross_us", "sync_high_cycles", "gate_first_cycles", "gated_edges", "release_crossings", "t_ready_us",
                "ready_cycles", "ready_margin_us")
PHASE_FIGURES = ("release_lag_ns", "release_lag_low_ns", "release_lag_high_ns", "ready_min_cycles",
                 "ready_max_cycles", "gate_races")


def usable(record, names):
    """None for a run that gave every figure in `names`, else the reason."""
    missing = [name for name in names if name not in record["figures"]]
    return record.get("error") or ("no " + ", ".join(missing) if missing else None)


def pd_summary(records, out, corner):
    """The note's tables of the release searches and of the wake runs, the
    fall-time limit, and whether every run gave its figures."""
    kinds = {(r["params"].get("kind"), r["params"]["pd_fall"]) for r in records}
    complete = kinds >= {(kind, fall) for kind in ("wake", "phase") for fall in PD_FALLS}
    wakes = sorted((r for r in records if r["params"].get("kind") == "wake"), key=lambda r: r["params"]["pd_fall"])
    phases = sorted((r for r in records if r["params"].get("kind") == "phase"), key=lambda r: r["params"]["pd_fall"])
    good = {r["params"]["pd_fall"]: r["figures"] for r in phases if not usable(r, PHASE_FIGURES)}
    slack = RELEASE_LAG_ALLOWED / CLK_PERIOD

    lines = ["### Release on the sequencer alone", "",
             "| PD fall (ns) | Last CLK edge not taken (ns) | First CLK edge taken (ns) | Release lag (cycles) | "
             f"READY at {PHASE_SWEEP} phases (cycles) | READY over every phase (cycles) | "
             f"Phases with the gate opening early (of {PHASE_SWEEP}) | Bench CPU (s) | Run |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for record in phases:
        fall, figures = record["params"]["pd_fall"], record["figures"]
        run = f"`{relative(out / record['name'])}`"
        failed = usable(record, PHASE_FIGURES)
        if failed:
            complete = False
            lines.append(f"| {fall * 1e9:g} | failed: {failed} | | | | | | {figures.get('cpu_s', math.nan):.0f} | {run} |")
            continue
        lines.append(f"| {fall * 1e9:g} | {figures['release_lag_low_ns']:.2f} | {figures['release_lag_high_ns']:.2f} | "
                     f"{figures['release_lag_ns'] * 1e-9 / CLK_PERIOD:.3f} | {figures['ready_min_cycles']:.3f} to "
                     f"{figures['ready_max_cycles']:.3f} | " + "{:.3f} to {:.3f}".format(*every_phase(figures))
                     + f" | {figures['gate_races']:.0f} | {figures['cpu_s']:.0f} | {run} |")

    lines += ["", "### Wake runs of the whole channel", "",
              "| PD fall (ns) | PD at VDD/2 (us) | Next CLK edge (cycles) | Synchroniser high (cycles) | "
              "First gated edge (cycles) | Gated edges to READY | Crossings of each PD inverter | READY (us) | "
              "READY (cycles) | In 129 to 130 | READY after f0 settles (us) | Bench CPU (s) | Wall (s) | Run |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    glitches = []
    for record in wakes:
        fall, figures = record["params"]["pd_fall"], record["figures"]
        run = f"`{relative(out / record['name'])}`"
        failed = usable(record, WAKE_FIGURES)
        if failed:
            complete = False
            lines.append(f"| {fall * 1e9:g} | failed: {failed} | | | | | | | | | | "
                         f"{figures.get('cpu_s', math.nan):.0f} | {record['wall_s']:.0f} | {run} |")
            continue
        cycles = figures["ready_cycles"]
        if figures["release_crossings"] != 1:
            glitches.append(fall)
        lines.append(f"| {fall * 1e9:g} | {figures['pd_cross_us']:.4f} | {next_edge(figures['pd_cross_us'] * 1e-6):.3f} | "
                     f"{figures['sync_high_cycles']:.3f} | {figures['gate_first_cycles']:.3f} | "
                     f"{figures['gated_edges']:.0f} | {figures['release_crossings']:.0f} | {figures['t_ready_us']:.4f} | "
                     f"{cycles:.3f} | {'yes' if READY_WINDOW[0] <= cycles <= READY_WINDOW[1] else 'no'} | "
                     f"{figures['ready_margin_us']:.3f} | {figures['cpu_s']:.0f} | {record['wall_s']:.0f} | {run} |")
    lines.append("")
    reference = good.get(min(PD_FALLS))
    if reference is None or len(good) < 2:
        lines.append("Too few release searches for a fall-time limit.")
        return lines, False
    lags = {fall: figures["release_lag_ns"] * 1e-9 for fall, figures in good.items()}
    clean = [fall for fall, figures in good.items() if figures["gate_races"] == 0]
    line_points = sorted((fall, lag) for fall, lag in lags.items() if fall in clean)
    holds = [fall for fall, figures in sorted(good.items())
             if every_phase(figures)[0] >= READY_WINDOW[0] - slack
             and every_phase(figures)[1] <= READY_WINDOW[1] + slack]
    lines.append(f"READY stays within 129 to 130 cycles, to {RELEASE_LAG_ALLOWED * 1e9:g} ns, over every CLK phase at "
                 "fall times of " + (", ".join(f"{fall * 1e9:g} ns" for fall in holds) or "none") + ".")
    if len(line_points) >= 2:
        slope, intercept = lag_slope(line_points)
        limit = (lags[min(PD_FALLS)] + RELEASE_LAG_ALLOWED - intercept) / slope if slope > 0 else math.inf
        lines.append(f"Where the gate opens a cycle after the synchroniser, the release lags PD's VDD/2 crossing by "
                     f"{slope * 100:.2f} ns per 100 ns of fall time (a line through {len(line_points)} fall times, "
                     f"{intercept * 1e9:.2f} ns at zero), and the lag exceeds that of the {min(PD_FALLS) * 1e9:g} ns "
                     f"edge by {RELEASE_LAG_ALLOWED * 1e9:g} ns at a fall time of {limit * 1e9:.0f} ns ({corner}).")
    raced = [fall for fall, figures in sorted(good.items()) if figures["gate_races"] > 0]
    if raced:
        lines.append("The clock gate opened in the same cycle as the synchroniser's second flip-flop, a cycle "
                     "early, at fall times of " + ", ".join(f"{fall * 1e9:g} ns" for fall in raced) + ".")
    if glitches:
        lines.append("PD inverter outputs crossed VDD/2 more than once at fall times of "
                     + ", ".join(f"{fall * 1e9:g} ns" for fall in glitches) + ".")
    elif wakes:
        lines.append("Every PD inverter output crossed VDD/2 once in every wake run.")
    return lines, complete


def every_phase(figures):
    """READY's window over every CLK phase from a release search: the
    sweep's earliest READY, up to a cycle later, because the edge just before
    the first one taken is not taken, or the sweep's latest if later."""
    low = figures["ready_min_cycles"]
    return low, max(figures["ready_max_cycles"], low + 1)


def next_edge(instant, first=bench.RELEASE + CLK_PERIOD / 2):
    """Time from `instant` to the next rising edge of the wake bench's CLK
    source, in cycles (the kit buffer adds its own small delay)."""
    return ((first - instant) / CLK_PERIOD) % 1.0


def pd_intro(corner):
    return [f"PD falls linearly from VDD to 0 over the given time, at {corner}. On the sequencer alone a "
            "search moves one CLK edge against PD's VDD/2 crossing and finds the earliest edge that the "
            "synchroniser takes as the release (the release lag). CLK edges at eight phases over the next "
            "cycle then give the first gated clock edge, and READY 127 cycles after it, so the sweep covers "
            "the CLK phase that the wake bench holds fixed. The wake bench runs the whole channel with CLK "
            "rising first half a period after PD starts to fall, so its phase against PD's crossing moves "
            "with the fall time. In both, the gate should open a cycle after the synchroniser's second "
            "flip-flop rises, and a gate that opens in the same cycle counts as early.", ""]


def target_pd_edge(out, jobs, corner):
    out = fresh(out)
    streams = [pd_stream(out, fall, corner, "phase") for fall in PD_FALLS] \
        + [pd_stream(out, fall, corner, "wake") for fall in PD_FALLS]
    return run_streams(streams, jobs)


# ---------------------------------------------------------------- the note

SECTIONS = {"blocking": "Blocking", "ibias": "IBIAS drift after trim", "pd-edge": "PD edge rate"}
HEADER = ["# Conditions of use", "",
          "Generated by `python3 -m ifc.conditions` (`make blocking`, `make ibias`, `make pd-edge`). Each "
          "target rewrites its own section from the runs it has just made, and `python3 -m ifc.conditions "
          "note --target NAME` rewrites one from the runs recorded in its out folder. Every run goes through "
          "`signoff sim` from a configuration that includes `signoff/ifchannel.toml`. The ook, ac and wake "
          "runs are of the whole channel with the array extracted, and the release search runs the "
          "synthesised sequencer alone, on the kit's cells.", ""]


def replace_section(text, title, body):
    """The note with the section `title` replaced by `body`, or added at its
    place in SECTIONS' order; a note without the generated header fails."""
    if not text:
        text = "\n".join(HEADER)
    if not text.startswith(HEADER[0] + "\n"):
        raise ConditionError("the note does not begin with its title")
    parts = re.split(r"^## (.+)$", text, flags=re.MULTILINE)
    head, sections = "\n".join(HEADER), dict(zip(parts[1::2], parts[2::2]))
    unknown = set(sections) - set(SECTIONS.values())
    if unknown:
        raise ConditionError("unknown sections: " + ", ".join(sorted(unknown)))
    sections[title] = "\n\n" + "\n".join(body).strip() + "\n\n"
    ordered = [name for name in SECTIONS.values() if name in sections]
    return (head.rstrip() + "\n\n" + "".join(f"## {name}{sections[name]}" for name in ordered)).rstrip() + "\n"


def write_note(target, body, path=ROOT / NOTE):
    text = path.read_text() if path.is_file() else ""
    path.write_text(replace_section(text, SECTIONS[target], body))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=sorted(SECTIONS) + ["ibias-bench", "wake-bench", "phase-bench", "note"])
    parser.add_argument("--out", default=None)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--scales", default=",".join(f"{s:g}" for s in IBIAS_SCALES))
    parser.add_argument("--pd-fall", type=float)
    parser.add_argument("--target", choices=sorted(SECTIONS), help="note: the section to write from --out")
    args = parser.parse_args(argv)
    if args.step in ("ibias-bench", "wake-bench", "phase-bench"):
        if args.step != "ibias-bench" and args.pd_fall is None:
            parser.error(f"{args.step} needs --pd-fall")
        try:
            if args.step == "ibias-bench":
                return command_ibias([float(scale) for scale in args.scales.split(",")])
            if args.step == "phase-bench":
                return command_release_phase(args.pd_fall)
            return command_wake_edge(args.pd_fall)
        except (bench.BenchError, measure.MeasureError, loopgain.LoopError, ValueError, OSError,
                subprocess.TimeoutExpired) as error:
            print(f"{args.step}: {error}", file=sys.stderr)
            return 1
    target = args.target if args.step == "note" else args.step
    if target is None:
        parser.error("note needs --target")
    out = ROOT / (args.out or f"work/conditions/{target}")
    runner, intro, summary = TARGETS[target]
    records = read_records(out) if args.step == "note" else runner(out, args.jobs, args.corner)
    lines, complete = summary(records, out, args.corner)
    body = intro(args.corner) + lines
    write_note(target, body)
    print("\n".join(body))
    if not complete:
        print(f"{target}: some runs gave no figures or the search found no edge; see the note", file=sys.stderr)
        return 1
    return 0


TARGETS = {"blocking": (target_blocking, blocking_intro, lambda records, out, corner: blocking_summary(records, out)),
           "ibias": (target_ibias, ibias_intro, lambda records, out, corner: ibias_summary(records, out)),
           "pd-edge": (target_pd_edge, pd_intro, pd_summary)}


if __name__ == "__main__":
    sys.exit(main())
