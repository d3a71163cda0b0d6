"""Bench commands of the IF channel: trim search, then the bench at the corner.

Run as `python3 -m ifc.bench NAME` from the project's root under signoff, which
sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP and SIGNOFF_VDD.
Every figure is printed as `name = value`.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from ifc import loopgain, measure, pulses, trim, wakefit

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells/ifc_top.spice"
# the leaves that every whole-channel bench lists in its configuration
CHANNEL_CELLS = ["ifc_bias", "ifc_input", "ifc_shunt", "ifc_gmc", "ifc_tune", "ifc_amp", "ifc_det", "ifc_slicer"]
CORE = ROOT / "cells/ifc_core.spice"
SEQUENCER = ROOT / "build/seq/ifc_seq.spice"
TARGET_HZ = 20e6
CODES = range(16)
NOMINAL_STEP = 0.04

# wake-up timing (seconds)
RELEASE = 0.2e-6
CLK_PERIOD = 62.5e-9
CLK_CYCLES = 136
WAKE_STOP = RELEASE + 9e-6
# The counter counts right only with a step that never spans a flip-flop's
# switching after a clock edge, or its new Q reaches its own D in the same
# step. Rather than a fine step or a tight trtol everywhere, the clock source
# carries a breakpoint every EDGE_STEP for EDGE_WINDOW after each rising
# edge, and ngspice restarts with a short step at each one. The sequencer's
# design notes give the search behind these values.
WAKE_STEP = 2.5e-9
WAKE_TRTOL = 7
CLK_EDGE = 0.5e-9
EDGE_STEP = 1e-9
EDGE_WINDOW = 2e-9

# OOK pattern, from the tuned operating point with READY preset
PATTERN = "1010011010"
BIT = 1e-6
FIRST_BIT = 0.5e-6
LATENCY = 0.25e-6
OOK_VPP = 20e-3
# GAIN pin: high for the full gain, low for the input shunt's 20 dB less
GAIN_LEVELS = {"normal": 1.8, "reduced": 0.0}
IBIAS = 10e-6
# Eighty points a carrier cycle. Forty and sixty moved env by 1.3 to 1.5 mV
# against eighty, and 160 moved it by 0.23 mV (see the bench notes).
OOK_STEP = 1 / (TARGET_HZ * 80)
OOK_TRTOL = 7

# KLU runs the whole-channel transient about a third faster than Sparse 1.3,
# with the same waveforms, and halves the operating points of the ac and stab
# benches (see the bench notes). .noise stays on Sparse, because KLU breaks it.
KLU = [".options klu"]


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run under signoff: " + ", ".join(missing) + " unset")
    for path in (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], TOP, CORE, SEQUENCER):
        if not Path(path).is_file():
            raise BenchError(f"missing file {path}")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def std_cells():
    root = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A")
    path = root / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path


def used_cells(env, extra=("sky130_fd_sc_hd__clkbuf_4",)):
    """The kit's standard cells that the sequencer and the benches use, written
    to the run folder; the whole library costs about 2 s of parsing a run."""
    library = std_cells().read_text()
    bodies = {m.group(1).lower(): m.group(0) for m in
              re.finditer(r"^\.subckt (\S+).*?^\.ends[^\n]*\n", library, re.MULTILINE | re.DOTALL | re.IGNORECASE)}
    wanted = set(re.findall(r"sky130_fd_sc_hd__\w+", SEQUENCER.read_text().lower())) | set(extra)
    kept, queue = {}, sorted(wanted)
    while queue:
        name = queue.pop()
        if name in kept:
            continue
        if name not in bodies:
            raise BenchError(f"{name} is not in the kit's cells")
        kept[name] = bodies[name]
        queue += [n for n in re.findall(r"sky130_fd_sc_hd__\w+", bodies[name].lower()) if n not in kept]
    path = env["dir"] / "std_cells.spice"
    path.write_text(f"* the kit's cells that the sequencer uses, copied from {std_cells()}\n"
                    + "".join(kept[name] for name in sorted(kept)))
    return path


def storage_node(cell, output="Q"):
    """Internal node of a kit flip-flop that drives the gates of its output
    inverter, so that Q is its inverse."""
    text = std_cells().read_text()
    match = re.search(rf"^\.subckt {re.escape(cell)} (.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{cell} is not in the kit's cells")
    gates = set()
    for line in match.group(1).splitlines()[1:]:
        words = line.split()
        if len(words) >= 6 and words[0].upper().startswith("X") and output in (words[1], words[3]):
            gates.add(words[2])
    if len(gates) != 1:
        raise BenchError(f"{cell}: {len(gates)} nets drive the gates on {output}")
    return gates.pop()


def ready_preset():
    """READY high from the operating point on, set on its flip-flop's storage node."""
    node = storage_node("sky130_fd_sc_hd__dfrtp_1")
    if "xreg_ready " not in SEQUENCER.read_text():
        raise BenchError(f"{SEQUENCER} has no flip-flop xreg_ready; run make seq")
    return [f".ic v(xdut.xseq.xreg_ready.{node})=0"]


def trim_levels(code):
    return [1.8 if code >> bit & 1 else 0.0 for bit in range(4)]


def fixture(env, vdd_tran, pd_tran, clk_tran, input_lines, code=0, clock_buffer=False, pd_cells=False,
            extra=()):
    """The macro with its bench sources. DC values serve the trim search and the
    AC runs (1.8 V, PD low, CLK low); the transient functions serve tran only.

    With clock_buffer, CLK comes from a kit clock buffer, as on the chip,
    so that its edges take about 0.2 ns; with pd_cells, PD comes through two
    kit inverters, so that a short pulse reaches the pin as logic drives it. GAIN sits at the level that
    env['gain'] names, the full gain unless given.
    """
    lines = [
        "* IF channel bench",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {used_cells(env)}",
        f".include {SEQUENCER}",
        f".include {CORE}",
        f".include {TOP}",
        "",
        "* supplies, IBIAS from a PMOS mirror on the bias generator's own rail",
        f"Vdd vdd 0 dc 1.8 {vdd_tran}",
        "Vbg vbg 0 1.8",
        f"Iref_bg bgd 0 {IBIAS * env.get('ibias_scale', 1.0):g}",
        "Xbg_diode bgd bgd vbg vbg sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Xbg_out ibias bgd vbg vbg sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "",
        "* control pins through a source impedance, PD through two kit inverters on request",
        f"Vpd pd_src 0 dc 0 {pd_tran}",
        *(["Xpd1 pd_src 0 0 vdd vdd pd_b sky130_fd_sc_hd__inv_1",
           "Xpd2 pd_b 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1"] if pd_cells else ["Rpd pd_src pd 1k"]),
        f"Vclk clk_src 0 dc 0 {clk_tran}",
        "Xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4" if clock_buffer
        else "Rclk clk_src clk 1k",
    ]
    lines += [f"Vgain gain_src 0 dc {GAIN_LEVELS[env.get('gain', 'normal')]:g}",
              "Rgain gain_src gain 1k"]
    for bit, level in enumerate(trim_levels(code)):
        lines += [f"Vtrim{bit} trim{bit}_src 0 dc {level} {trim_wave(level, level)}",
                  f"Rtrim{bit} trim{bit}_src trim{bit} 1k"]
    lines += ["", "* 200 ohm differential source"] + input_lines + [
        "Rsp src_p inp 100",
        "Rsn src_n inn 100",
        "Cdata data 0 20f",
        "Cready ready 0 20f",
        "",
        "Xdut vdd 0 inp inn ibias pd gain clk trim0 trim1 trim2 trim3 data ready ifc_top",
        ".options keepopinfo",
        *extra,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ac_input(signal_p="0", signal_n="0"):
    """AC drive on a DC common mode; a transient signal rides on it through B sources."""
    return [f"Vsp src_p sig_p dc 0.9 ac 0.5", f"Vsn src_n sig_n dc 0.9 ac 0.5 180",
            f"Bsp sig_p 0 v = {signal_p}", f"Bsn sig_n 0 v = {signal_n}"]


# ngspice's words for a failed command. An operating point that found no
# solution by Newton, gmin or source stepping and started from a transient
# ramp counts too: that point is a power-up without the start-up sequence,
# and it once gave a noise figure 150 times too large (bench notes).
ERRORS = (r"\berror\b|interrupted|not parsed|singular|timestep too small|operating point failed"
          r"|aborted|transient op started|source stepping failed")


def ngspice_errors(lines):
    """The lines of ngspice's output that report a failure."""
    return [line.strip() for line in lines if re.search(ERRORS, line, re.IGNORECASE)]


def open_session(env, name, deck_text):
    deck = env["dir"] / f"{name}.sp"
    deck.write_text(deck_text)
    return Session(deck, env["dir"] / f"{name}.log")


class Session:
    """One interactive ngspice process: the deck is parsed once for every analysis.

    Parsing the whole macro costs most of a minute, and a mismatch sample keeps
    its draws only within one process, so the trim search and the bench share it.
    """

    MARK = "@@ifc-done"

    def __init__(self, deck_path, log_path):
        self.deck = deck_path
        self.log = log_path.open("w")
        self.count = 0
        self.gmin_steppings = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck_path)], cwd=deck_path.parent, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.run(["set num_threads=1", "set wr_singlescale"])

    def run(self, commands):
        self.count += 1
        mark = f"{self.MARK} {self.count}"
        text = "\n".join(commands + [f"echo {mark}"]) + "\n"

        # A long list (a guess for every MOSFET) overfills the pipe while
        # ngspice echoes, so it is written from a thread of its own.
        def feed():
            try:
                self.process.stdin.write(text)
                self.process.stdin.flush()
            except BrokenPipeError:
                pass

        writer = threading.Thread(target=feed, daemon=True)
        writer.start()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip().endswith(mark) and not line.lstrip().startswith("ngspice"):
                break
            lines.append(line)
        else:
            raise BenchError("ngspice ended before the commands finished")
        writer.join()
        self.log.flush()
        self.gmin_steppings += sum("starting dynamic gmin stepping" in line.lower() for line in lines)
        errors = ngspice_errors(lines)
        if errors:
            raise BenchError("ngspice: " + "; ".join(errors[:3]))
        return "".join(lines)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()


AC_SWEEP = measure.Sweep("dec", 200, 7e6, 50e6)
NOISE_SWEEP = measure.Sweep("lin", 301, 10e6, 40e6)

# Started from a guess, Newton stops once a step is under reltol, which at the
# default 1e-3 left VC 0.8 mV (0.25 % of f0) from the gmin-stepped solution, so
# the search tightens it for its operating points.
OP_RELTOL = 1e-5
DEFAULT_RELTOL = 1e-3

# The switch from one trim code to the next: the trim pins ramp in SWITCH_EDGE
# and the transient runs to SWITCH_STOP, long enough for the decoder and the
# muxes to settle and too short for the analog loops to move far.
SWITCH_EDGE = 0.2e-9
SWITCH_STOP = 2e-9
SWITCH_STEP = 0.1e-9
# a longer step than ngspice's default of a fiftieth of the run, because only
# the last point is kept (0.5 ns gave 43 to 47 s for a corner run against 54
# to 62 s, with the same figures)
SWITCH_MAX_STEP = 0.5e-9
# a device's guess is written again only when one of its voltages moved more
GUESS_CHANGE = 2e-3
# vectors per save command
CHUNK = 100


def ac_sweep_lines(prefix):
    return [
        f"ac {AC_SWEEP.command()}",
        "let h = (v(xdut.bpp) - v(xdut.bpn)) / (v(inp) - v(inn))",
        f"wrdata {prefix} h",
        "destroy all",
    ]


def sweep(session, prefix, keep_op=False, internal=False, source_prefix=None):
    """One AC sweep of the channel's response into `prefix`; with keep_op, also
    the DC node voltages of the sweep's own operating point (.options
    keepopinfo), by name. With source_prefix, the response from the source's
    open-circuit voltage goes there too."""
    commands = ac_sweep_lines(prefix)[:-1]
    if source_prefix:
        commands += ["let hs = (v(xdut.bpp) - v(xdut.bpn)) / (v(src_p) - v(src_n))",
                     f"wrdata {source_prefix} hs"]
    session.run(commands)
    values = operating_point(session, internal) if keep_op else {}
    session.run(["destroy all"])
    return values


def operating_point(session, internal=False):
    """Node voltages of the kept operating point. Names with '#' (device
    internals, branch currents) are left out unless `internal`, which keeps
    every node but the branch currents."""
    listing = session.run(["setplot"])
    plots = re.findall(r"^\s*(?:Current\s+)?(\S+)\s.*\(AC Operating Point\)", listing, re.MULTILINE)
    if len(plots) != 1:
        raise BenchError("no operating point kept with the AC sweep")
    text = session.run([f"setplot {plots[0]}", "print all"])
    values = {}
    for name, value in re.findall(r"^(\S+) = (\S+)$", text, re.MULTILINE):
        if "#" not in name or (internal and not name.endswith("#branch")):
            try:
                values[name] = float(value)
            except ValueError:
                raise BenchError(f"ngspice printed {value!r} for {name}") from None
    return values


def mosfets(listing):
    """(name, drain, gate, source, bulk) of every MOSFET in the output of
    `listing expand`."""
    devices = []
    for line in listing.splitlines():
        words = line.split(":", 1)[-1].split()
        if words and words[0].lower().startswith("m."):
            if len(words) < 6:
                raise BenchError(f"MOSFET line with {len(words)} fields: {line.strip()}")
            devices.append(tuple(word.lower() for word in words[:5]))
    if not devices:
        raise BenchError("no MOSFET in the expanded deck")
    return devices


def guess_commands(devices, voltages, guesses, change=GUESS_CHANGE):
    """alter commands that set each MOSFET's initial condition (vds, vgs, vbs)
    from node voltages, for the devices whose guess moved by more than
    `change`; `guesses` holds the values written so far and is updated."""
    commands = []
    for name, drain, gate, source, bulk in devices:
        try:
            vd, vg, vs, vb = (0.0 if node == "0" else voltages[node]
                              for node in (drain, gate, source, bulk))
        except KeyError as error:
            raise BenchError(f"no voltage for node {error} of {name}") from None
        new = (vd - vs, vg - vs, vb - vs)
        old = guesses.get(name)
        if old is None or max(abs(a - b) for a, b in zip(new, old)) > change:
            commands.append(f"alter @{name}[ic] = [ {new[0]:.10g} {new[1]:.10g} {new[2]:.10g} ]")
            guesses[name] = new
    return commands


def trim_wave(before, after):
    return f"pwl(0 {before:g} {SWITCH_EDGE:g} {after:g})"


def set_code(code, before=None):
    """Trim levels for DC and AC, and the transient ramp from code `before`
    (constant without it)."""
    levels = trim_levels(code)
    start = levels if before is None else trim_levels(before)
    return [command for bit, (old, new) in enumerate(zip(start, levels))
            for command in (f"alter @vtrim{bit}[dc] = {new}",
                            f"alter @vtrim{bit}[pwl] = [ 0 {old:g} {SWITCH_EDGE:g} {new:g} ]")]


class Guesses:
    """Starts each operating point from the solution of the code before.

    ngspice starts every operating point again from its junction guesses,
    which here takes about a thousand gmin-stepping iterations. A MOSFET's
    initial condition (`ic`) is used as its first guess and never enforced,
    so it is set from the previous solution. Newton does not converge from
    the old code's logic levels, though, so a short transient first ramps the
    trim pins from the old code to the new one with the analog loops nearly
    still, and its last point is the guess. Disabled, it only sets the code.
    """

    def __init__(self, session, env, enabled=True):
        self.session, self.env, self.enabled = session, env, enabled
        self.devices, self.nodes, self.written = [], [], {}
        self.code = None
        if enabled:
            path = env["dir"] / "expanded.txt"
            session.run([f"listing expand > {path.name}"])
            self.devices = mosfets(path.read_text())
            self.nodes = sorted({node for device in self.devices for node in device[1:]} - {"0"})

    def take(self, voltages):
        if self.enabled:
            self.session.run(guess_commands(self.devices, voltages, self.written))

    def switch(self, code):
        """Sets the trim code; from the second code on, through the ramp."""
        if not self.enabled or self.code is None or self.code == code:
            self.session.run(set_code(code))
            self.code = code
            return
        if not self.written:
            raise BenchError("no solution to start the switch from")
        saves = [f"save {' '.join(f'v({node})' for node in self.nodes[k:k + CHUNK])}"
                 for k in range(0, len(self.nodes), CHUNK)]
        self.session.run(
            set_code(code, before=self.code) + [f"option reltol={DEFAULT_RELTOL:g}", "option noinit"]
            + saves + [f"tran {SWITCH_STEP:g} {SWITCH_STOP:g} 0 {SWITCH_MAX_STEP:g}", "delete all",
                       f"option reltol={OP_RELTOL:g}"])
        # wrdata parses each v() expression slowly, so the saved vectors are
        # written whole under their names
        path = self.env["dir"] / "switch.txt"
        self.session.run(["set wr_vecnames", f"wrdata {path.name} all", "unset wr_vecnames",
                          "destroy all"] + set_code(code))
        voltages = measure.read_final_point(path, self.nodes, SWITCH_STOP)
        self.take(voltages)
        self.code = code

    def release(self):
        """Clears every guess and returns reltol to its default, so that later
        analyses start as they would without the search."""
        self.session.run([f"alter @{name}[ic] = [ 0 0 0 ]" for name in self.written]
                         + [f"option reltol={DEFAULT_RELTOL:g}"])
        self.written = {}


def trim_search(session, env, sweep_all=False, start=None, figure="code", guesses=True,
                keep_guesses=True):
    """Steps the code at the corner's process, 27 C and 1.8 V; keeps the nearest f0.

    With sweep_all the remaining codes are measured too, for the step and the
    untrimmed spread, after the choice is made. start, when given, is the code
    to search from; the code kept is printed as `figure`. Each code starts
    from the solution of the one before unless `guesses` is false (Guesses);
    without keep_guesses the analyses after the search start afresh, at the
    default reltol.
    """
    session.run(["option temp=27", "alter @vdd[dc] = 1.8", f"option reltol={OP_RELTOL:g}"])
    start_points = Guesses(session, env, guesses)
    steppings = session.gmin_steppings
    measured = {}

    def f0_of(code):
        if code not in measured:
            path = env["dir"] / f"trim_{code:02d}.txt"
            start_points.switch(code)
            first = guesses and not start_points.written
            op = sweep(session, path.name, keep_op=first, internal=True)
            measured[code] = measure.bandpass(*measure.read_ac(path, AC_SWEEP))["f0_hz"]
            if first:
                start_points.take(op)
        return measured[code]

    # Unless given a start, the search starts from the code that the middle
    # code's f0 and the nominal step predict, so that it walks one or two
    # codes, not eight.
    if start is None:
        middle = CODES[len(CODES) // 2]
        start = middle + round(math.log(TARGET_HZ / f0_of(middle)) / math.log(1 + NOMINAL_STEP))
        start = min(max(start, CODES[0]), CODES[-1])
    code, _ = trim.step_search(f0_of, CODES, TARGET_HZ, start=start)
    f0 = dict(measured)
    if sweep_all:
        # Newton takes longer from a guess several codes away, so the codes
        # are walked in order
        for other in trim.walk_order(CODES, measured, start_points.code):
            f0[other] = f0_of(other)
        print(f"trim_step_max_pct = {abs(trim.largest_step(f0)) * 100:.3f}")
        print(f"f0_code0_mhz = {f0[0] / 1e6:.4f}")
        print(f"f0_code15_mhz = {f0[15] / 1e6:.4f}")
    print("trim: f0 by code (MHz) " + " ".join(f"{c}:{f0[c] / 1e6:.3f}" for c in sorted(f0)))
    start_points.switch(code)
    print(f"trim: {len(measured)} codes, {session.gmin_steppings - steppings} operating points "
          f"from gmin stepping, {len(start_points.devices)} MOSFET guesses")
    print(f"{figure} = {code}")
    if not keep_guesses:
        start_points.release()
    session.run([f"option temp={env['temp']:g}", f"alter @vdd[dc] = {env['vdd']:g}"])
    return code


# Extracted wiring that the design review expects on each source node of a
# unit transconductor, 5 fF on each half-unit's node
SOURCE_WIRING = 10e-15
TRIODE_GATE = "vc"


def spice_lines(text):
    """Logical lines of a netlist, lower case, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def subcircuits(text):
    """Each subcircuit's ports and instances (name, nodes, cell) by name."""
    cells, current = {}, None
    for line in spice_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = {"ports": [w for w in words[2:] if "=" not in w], "instances": []}
            cells[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x":
            plain = [w for w in words if "=" not in w]
            current["instances"].append((plain[0], plain[1:-1], plain[-1]))
    return cells


def triode_nets(text, cell="ifc_gmc", gate=TRIODE_GATE):
    """Drain and source nets of every nfet in `cell` whose gate is its port `gate`,
    in a hierarchical schematic or a flat extracted netlist.

    Returns the triodes' paths and, for each subcircuit that holds one of those
    nets, the local net names; a net is kept where it is local, so that one
    capacitor on it in that subcircuit lands on every placement.
    """
    cells = subcircuits(text)
    if cell not in cells:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    triodes, found, placements = [], {}, {}

    def walk(name, path, nets):
        placements.setdefault(name, set()).add(path)
        definition = cells[name]
        for instance, nodes, kind in definition["instances"]:
            if kind in cells:
                inner = cells[kind]["ports"]
                if len(inner) != len(nodes):
                    raise BenchError(f"{instance} in {name}: {len(nodes)} nodes for {len(inner)} ports")
                walk(kind, path + (instance,),
                     {port: resolve(node, name, path, nets) for port, node in zip(inner, nodes)})
            elif "nfet" in kind and len(nodes) == 4:
                drain, gate_net, source = (resolve(n, name, path, nets) for n in nodes[:3])
                if gate_net == ("", (), gate):
                    triodes.append(path + (instance,))
                    for net in (drain, source):
                        found.setdefault(net, set()).add(path + (instance,))

    def resolve(node, name, path, nets):
        return nets[node] if node in nets else (name, path, node)

    walk(cell, (), {port: ("", (), port) for port in cells[cell]["ports"]})
    if not triodes:
        raise BenchError(f"no nfet in {cell} has its gate on {gate}")
    if len(found) != 2 * len(triodes) or any(len(users) != 1 for users in found.values()):
        raise BenchError(f"{len(triodes)} triodes on {gate} share or short their "
                         f"source nets ({len(found)} nets)")
    if any(net[0] == "" for net in found):
        raise BenchError(f"a triode on {gate} connects to a port of {cell}")
    local = {}
    for name, path, node in found:
        local.setdefault(name, {}).setdefault(node, set()).add(path)
    for name, nodes in local.items():
        for node, paths in nodes.items():
            if paths != placements[name]:
                raise BenchError(f"{node} of {name} is a triode net in only some placements")
    return triodes, {name: sorted(nodes) for name, nodes in local.items()}, placements


def add_wiring(text, local):
    """The netlist with a capacitor of zero on each net of `local`, named cwire_N."""
    lines = text.splitlines()
    names = {}
    for name, nodes in local.items():
        rows = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
        if len(rows) != 1:
            raise BenchError(f"netlist has {len(rows)} definitions of {name}")
        end = next(i for i in range(rows[0], len(lines)) if lines[i].lower().startswith(".ends"))
        added = [f"cwire_{k} {node} 0 0" for k, node in enumerate(nodes)]
        lines[end:end] = ["* source-node wiring of the ac bench, set by alter"] + added
        names[name] = [f"cwire_{k}" for k in range(len(nodes))]
    return "\n".join(lines) + "\n", names


def source_wiring(env, cell="ifc_gmc", top="xdut.xcore.xgmc"):
    """A copy of the netlist with wiring capacitors on the triodes' source nets,
    and the commands that set them to the review's value."""
    text = env["netlist"].read_text()
    triodes, local, placements = triode_nets(text, cell)
    wired, names = add_wiring(text, local)
    path = env["dir"] / "cells_wired.spice"
    path.write_text(wired)
    value = f"{SOURCE_WIRING / 2:g}"
    commands = []
    for name, capacitors in names.items():
        for placement in sorted(placements[name]):
            prefix = ".".join((top,) + placement)
            commands += [f"alter @c.{prefix}.{capacitor}[capacitance] = {value}"
                         for capacitor in capacitors]
    print(f"ac: {len(triodes)} triodes on {TRIODE_GATE}, {len(commands)} source nets "
          f"at {SOURCE_WIRING / 2 * 1e15:g} fF each")
    return path, commands


# the master's inputs (the string taps through the muxes) and the slaves' nodes
CM_NODES = ["xdut.vc", "xdut.xcore.tp", "xdut.xcore.tn", "xdut.xcore.ap", "xdut.xcore.an",
            "xdut.bpp", "xdut.bpn"]


def command_ac(env):
    wired_netlist, wiring = source_wiring(env)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    session = open_session(env, "ac", fixture(dict(env, netlist=wired_netlist), "", "", "",
                                              ac_input(), extra=KLU))
    # The whole sweep is for the trim step, a figure of the corner at 27 C (the
    # trim search itself always runs at 27 C and 1.8 V). Mismatch samples and
    # the other temperatures keep to the stepping search.
    step_run = not os.environ.get("SIGNOFF_SEED") and env["temp"] == 27
    # The shunt's attenuation is a figure of the nominal part; mismatch
    # samples skip its sweep.
    atten_run = not os.environ.get("SIGNOFF_SEED")
    try:
        trim_search(session, env, sweep_all=step_run)
        op = sweep(session, "ac.txt", keep_op=True, source_prefix="ac_source.txt")
        missing = [node for node in CM_NODES if node not in op]
        if missing:
            raise BenchError("no operating point for " + ", ".join(missing))

        # the trimmed part with GAIN low
        if atten_run:
            session.run([f"alter @vgain[dc] = {GAIN_LEVELS['reduced']:g}"])
            sweep(session, "ac_reduced.txt", source_prefix="ac_reduced_source.txt")
            session.run([f"alter @vgain[dc] = {GAIN_LEVELS['normal']:g}"])

        # the 27 C trim at both ends of the temperature range
        for label, temp in (("cold", -20), ("hot", 85)):
            session.run([f"option temp={temp:g}"])
            sweep(session, f"ac_{label}.txt")
        session.run([f"option temp={env['temp']:g}"])

        # the same trimmed part with the review's extracted source-node wiring
        session.run(wiring)
        sweep(session, "ac_wired.txt")
    finally:
        session.close()
    print_cpu(before)
    figures = measure.bandpass(*measure.read_ac(env["dir"] / "ac.txt", AC_SWEEP))
    wired = measure.bandpass(*measure.read_ac(env["dir"] / "ac_wired.txt", AC_SWEEP))
    print(f"f0_mhz = {figures['f0_hz'] / 1e6:.4f}")
    print(f"q = {figures['q']:.4f}")
    print(f"gain_db = {figures['gain_db']:.4f}")
    print(f"rej10_db = {figures['rej10_db']:.4f}")
    print(f"rej40_db = {figures['rej40_db']:.4f}")
    print(f"vc_headroom_v = {env['vdd'] - op['xdut.vc']:.4f}")
    master = (op["xdut.xcore.tp"] + op["xdut.xcore.tn"]) / 2
    print(f"cm_a_mv = {((op['xdut.xcore.ap'] + op['xdut.xcore.an']) / 2 - master) * 1e3:.4f}")
    print(f"cm_b_mv = {((op['xdut.bpp'] + op['xdut.bpn']) / 2 - master) * 1e3:.4f}")
    for label in ("cold", "hot"):
        end = measure.bandpass(*measure.read_ac(env["dir"] / f"ac_{label}.txt", AC_SWEEP))
        print(f"f0_{label}_mhz = {end['f0_hz'] / 1e6:.4f}")
    print(f"q_source_wired = {wired['q']:.4f}")
    print(f"f0_source_wired_mhz = {wired['f0_hz'] / 1e6:.4f}")
    if not atten_run:
        print("ac: GAIN's reduced mode not swept on a mismatch sample")
        return 0
    normal = measure.bandpass(*measure.read_ac(env["dir"] / "ac_source.txt", AC_SWEEP))
    reduced = measure.bandpass(*measure.read_ac(env["dir"] / "ac_reduced_source.txt", AC_SWEEP))
    print(f"ac: from the source, {normal['gain_db']:.3f} dB with GAIN high and "
          f"{reduced['gain_db']:.3f} dB with GAIN low, f0 {reduced['f0_hz'] / 1e6:.4f} MHz")
    print(f"atten_db = {normal['gain_db'] - reduced['gain_db']:.4f}")
    return 0


def clock_points(vdd, first, cycles, edge_step=EDGE_STEP, window=EDGE_WINDOW):
    """PWL points of CLK from `first`, with a point every edge_step for `window`
    after each rising edge; edge_step 0 gives the plain clock.

    Past each breakpoint ngspice takes a step of a tenth of the distance to the
    next one at most, then lets it grow again.
    """
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = first + cycle * CLK_PERIOD
        points += [(rise, 0.0), (rise + CLK_EDGE, vdd)]
        if edge_step > 0:
            count = int(round(window / edge_step))
            points += [(rise + CLK_EDGE + k * edge_step, vdd) for k in range(1, count + 1)]
        fall = rise + CLK_PERIOD / 2
        points += [(fall, vdd), (fall + CLK_EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:.7g} {v:g}" for t, v in points) + ")"


PD_FALL = 2e-9


def wake_sources(vdd, edge_step=EDGE_STEP, pd_fall=PD_FALL):
    """PD high at the operating point, then released over `pd_fall`; CLK runs
    until just past READY."""
    pd = f"pwl(0 {vdd:g} {RELEASE:g} {vdd:g} {RELEASE + pd_fall:g} 0)"
    clock = clock_points(vdd, RELEASE + CLK_PERIOD / 2, CLK_CYCLES, edge_step)
    return "", pd, clock


def read_columns(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != count:
        raise BenchError(f"{path}: unexpected shape {data.shape}")
    return data


def usage_figure(text, label):
    match = re.search(rf"^{label}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"ngspice gave no '{label}'")
    return float(match.group(1))


def transient(session, env, name, stop, vectors, step, trtol):
    """Transient from the operating point at time zero; fails when that point did
    not converge, because ngspice then starts from its own transient ramp.

    ngspice's analysis times are wall clock in this build, so the CPU time
    comes from the process itself (print_cpu).
    """
    text = session.run([f"option trtol={trtol:g}", f"save {' '.join(vectors)}",
                        f"tran {step:g} {stop:g} 0 {step:g}",
                        "rusage trantime tranpoints",
                        f"wrdata {name}.txt " + " ".join(f"v({vector})" for vector in vectors)])
    print(f"tran_elapsed_s = {usage_figure(text, 'Transient analysis time'):.1f}")
    print(f"tran_points = {usage_figure(text, 'Transient timepoints'):.0f}")
    data = read_columns(env["dir"] / f"{name}.txt", 1 + len(vectors))
    if data[-1, 0] < stop * 0.999:
        raise BenchError("the transient stopped early")
    return data


def print_cpu(before):
    """CPU time of the ngspice process, which has ended by now."""
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"cpu_s = {used:.1f}")


def key_waveform(pattern=PATTERN, first=FIRST_BIT):
    points = ["0 0"]
    previous = 0.0
    for index, bit in enumerate(pattern):
        start = first + index * BIT
        level = 1.0 if bit == "1" else 0.0
        points += [f"{start:g} {previous:g}", f"{start + 2e-9:g} {level:g}"]
        previous = level
    return "pwl(" + " ".join(points) + ")"


def command_ook(env, step=OOK_STEP, trtol=OOK_TRTOL, vpp=OOK_VPP, interferer=None):
    """The pattern at `vpp` from the 200 ohm source; `interferer`, when given,
    is (frequency, vpp) of a continuous tone added to it."""
    vdd = env["vdd"]
    carrier = f"{vpp / 4:g} * v(key) * sin(2 * pi * {TARGET_HZ:g} * time)"
    if interferer:
        tone_hz, tone_vpp = interferer
        carrier = f"({carrier} + {tone_vpp / 4:g} * sin(2 * pi * {tone_hz:g} * time))"
    print(f"ook: {vpp * 1e3:g} mVpp" + (f", interferer {interferer[1] * 1e3:g} mVpp at "
                                         f"{interferer[0] / 1e6:g} MHz" if interferer else ""))
    source = [f"Vkey key 0 {key_waveform()}"] + ac_input(carrier, "-" + carrier)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    session = open_session(env, "ook", fixture(env, "", "", "", source,
                                               extra=ready_preset() + KLU))
    last_sample = FIRST_BIT + (len(PATTERN) - 0.5) * BIT + LATENCY
    stop = last_sample + 10e-9
    try:
        trim_search(session, env, keep_guesses=False)
        data = transient(session, env, "ook", stop,
                         ["data", "ready", "xdut.env", "xdut.envref", "xdut.slice"], step, trtol)
    finally:
        session.close()
    print_cpu(before)
    time, data_pin, ready = data[:, 0], data[:, 1], data[:, 2]
    window = (time >= FIRST_BIT) & (time <= last_sample)
    ready_low = float(np.min(ready[window]))
    print(f"ready_min_v = {ready_low:.3f}")
    if ready_low < vdd / 2:
        print("READY is not high from the first bit to the last", file=sys.stderr)
        return 1
    errors = 0
    received = ""
    for index, bit in enumerate(PATTERN):
        sample = FIRST_BIT + index * BIT + BIT / 2 + LATENCY
        got = "1" if float(np.interp(sample, time, data_pin)) > vdd / 2 else "0"
        received += got
        errors += got != bit
    print(f"sent {PATTERN} received {received}")
    print(f"bit_errors = {errors}")
    # With bits lost the slicer may never switch both ways, and a run of a
    # datasheet sweep must still give its bit errors; the margin and delay
    # rows then fail for want of their figures.
    try:
        ook_timing(time, data[:, 3] - data[:, 4], data[:, 5], data_pin, vdd)
    except measure.MeasureError as error:
        print(f"ook: no margins or delays: {error}")
    return 0


def bit_edges():
    """Times of the key's changes, each with its sense (True for 0 to 1)."""
    edges, previous = [], "0"
    for index, bit in enumerate(PATTERN):
        if bit != previous:
            edges.append((FIRST_BIT + index * BIT, bit == "1"))
        previous = bit
    return edges


def ook_timing(time, difference, slice_out, data_pin, vdd):
    """Margins of env - envref at the sampling instants and the DATA delays.

    The set and release levels are env - envref where the slicer's output
    switched in this run (measure.ook_margins), so they hold its offset and
    hysteresis at the speed env moved here. The delays run from each edge of
    the key to DATA's crossing of half the supply.
    """
    samples = [(FIRST_BIT + index * BIT + BIT / 2 + LATENCY, bit) for index, bit in enumerate(PATTERN)]
    margins = measure.ook_margins(time, difference, slice_out, vdd / 2, samples)
    rise, fall = measure.edge_delays(time, data_pin, vdd / 2, bit_edges(), BIT)
    print(f"slicer_set_mv = {margins['set'] * 1e3:.2f}")
    print(f"slicer_release_mv = {margins['release'] * 1e3:.2f}")
    print(f"margin_one_mv = {margins['one'] * 1e3:.2f}")
    print(f"margin_zero_mv = {margins['zero'] * 1e3:.2f}")
    print(f"data_rise_delay_us = {rise * 1e6:.4f}")
    print(f"data_fall_delay_us = {fall * 1e6:.4f}")


def command_pulses(env, vpp, gain, step=OOK_STEP):
    """The ook bench with GAIN at `gain`, then DATA's pulse widths against the
    runs of 1 bits."""
    print(f"pulses: GAIN {gain}")
    status = command_ook(dict(env, gain=gain), step=step, vpp=vpp)
    if status:
        return status
    vdd = env["vdd"]
    time, data_pin, _, envelope, reference, _ = read_columns(env["dir"] / "ook.txt", 6).T
    stop = FIRST_BIT + len(PATTERN) * BIT + LATENCY
    runs = pulses.runs_of_ones(PATTERN, BIT, FIRST_BIT)
    found = pulses.pulses(time, data_pin, vdd / 2, FIRST_BIT, min(stop, time[-1]))
    errors = pulses.width_errors(found, runs)
    for (rise, fall), (begin, end), error in zip(found, runs, errors):
        print(f"pulses: run {begin * 1e6:.2f} to {end * 1e6:.2f} us, DATA {rise * 1e6:.3f} to "
              f"{fall * 1e6:.3f} us, width error {error * 1e6:+.3f} us")
    print(f"pulse_error_us = {pulses.worst(errors) * 1e6:.4f}")
    print(f"pulse_error_max_us = {max(abs(error) for error in errors) * 1e6:.4f}")
    print(f"fall_delay_max_us = {max(fall - end for (_, fall), (_, end) in zip(found, runs)) * 1e6:.4f}")
    print(f"env_peak_mv = {float(np.max(envelope - reference)) * 1e3:.2f}")
    return 0


def command_wake(env):
    vdd = env["vdd"]
    amplitude = 1.5e-3
    tones = " + ".join(f"sin(2 * pi * {tone:g} * time)" for tone in wakefit.TONES_HZ)
    source = ac_input(f"{amplitude:g} * ({tones})", f"-{amplitude:g} * ({tones})")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    session = open_session(env, "wake", fixture(env, *wake_sources(vdd), source, clock_buffer=True,
                                                extra=KLU))
    try:
        # PD is high at the start of this deck's transient, so the switch
        # between codes would start from a sleeping channel
        trim_search(session, env, guesses=False, keep_guesses=False)
        data = transient(session, env, "wake", WAKE_STOP,
                         ["pd", "ready", "xdut.vinp", "xdut.vinn", "xdut.bpp", "xdut.bpn"],
                         WAKE_STEP, WAKE_TRTOL)
    finally:
        session.close()
    print_cpu(before)
    time = data[:, 0]
    pd, ready = data[:, 1], data[:, 2]
    vin, vout = data[:, 3] - data[:, 4], data[:, 5] - data[:, 6]
    released, t_ready = ready_time(time, pd, ready, vdd)
    track = wakefit.f0_track(time, vin, vout, released, WAKE_STOP)
    for end, f0 in track:
        print(f"wake: window ending {(end - released) * 1e6:.2f} us, f0 {f0 / 1e6:.3f} MHz")
    settle, final = wakefit.settle_time(track, released)
    print(f"f0_final_mhz = {final / 1e6:.4f}")
    print(f"t_settle_us = {settle * 1e6:.3f}")
    print(f"t_ready_us = {t_ready * 1e6:.4f}")
    print(f"ready_cycles = {t_ready / CLK_PERIOD:.3f}")
    print(f"ready_margin_us = {(t_ready - settle) * 1e6:.3f}")
    return 0


# PD pulses on the awake, tuned channel (PD low at the operating point, READY
# preset): the first rises at PULSE_START, each stays high for its width and
# the next rises PULSE_GAP after the one before has fallen. CLK runs from half
# a period after the last fall until just past READY. A, B and VC are read
# against their tuned values over RECOVERY_WINDOW ending RECOVERY_AT after the
# last release, before any signal, and the pattern follows from
# PULSE_FIRST_BIT after that release. The step is the wake bench's, twenty
# points a carrier cycle: this case counts bits and takes no margins, and at
# tt forty points moved env - envref at the 1 bits by 0.9 mV and at the 0
# bits by less than 0.01 mV, for 21,801 time points against 13,882 (bench
# notes).
PULSE_START = 0.2e-6
PULSE_EDGE = 2e-9
PULSE_GAP = 5e-6
PULSE_PATTERN = "1110100101"
RECOVERY_AT = 10e-6
RECOVERY_WINDOW = 0.5e-6
PULSE_FIRST_BIT = RECOVERY_AT
PULSE_STEP = WAKE_STEP
PULSE_VECTORS = ["pd", "ready", "data", "xdut.vc", "xdut.xcore.ap", "xdut.xcore.an", "xdut.bpp",
                 "xdut.bpn", "xdut.xcore.xtune.hold", "xdut.env", "xdut.envref"]


def pulse_sources(vdd, widths):
    """PD's source high for each of `widths` in turn, between the half-supply
    points of its edges; CLK from half a period after the last release, which
    is returned too."""
    points, rise = [(0.0, 0.0)], PULSE_START
    for width in widths:
        fall = rise + width
        points += [(rise, 0.0), (rise + PULSE_EDGE, vdd), (fall, vdd), (fall + PULSE_EDGE, 0.0)]
        rise = fall + PULSE_EDGE + PULSE_GAP
    release = fall + PULSE_EDGE / 2
    pd = "pwl(" + " ".join(f"{t:.7g} {v:g}" for t, v in points) + ")"
    return pd, clock_points(vdd, release + CLK_PERIOD / 2, CLK_CYCLES), release


def command_pd_pulse(env, widths, step=PULSE_STEP):
    """PD pulsed high for each of `widths` on the awake channel, then the
    pattern at OOK_VPP after READY: bit errors, and how far A's and B's common
    modes and VC stand from their tuned values RECOVERY_AT after the last
    release."""
    vdd = env["vdd"]
    pd, clock, release = pulse_sources(vdd, widths)
    first_bit = release + PULSE_FIRST_BIT
    carrier = f"{OOK_VPP / 4:g} * v(key) * sin(2 * pi * {TARGET_HZ:g} * time)"
    source = [f"Vkey key 0 {key_waveform(PULSE_PATTERN, first_bit)}"] + ac_input(carrier, "-" + carrier)
    print(f"pd_pulse: PD high for {', then '.join(f'{w * 1e9:g} ns' for w in widths)}, pattern "
          f"{PULSE_PATTERN} at {OOK_VPP * 1e3:g} mVpp from {PULSE_FIRST_BIT * 1e6:g} us after the release")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    session = open_session(env, "pd_pulse", fixture(env, "", pd, clock, source, clock_buffer=True,
                                                    pd_cells=True, extra=ready_preset() + KLU))
    last_sample = first_bit + (len(PULSE_PATTERN) - 0.5) * BIT + LATENCY
    stop = last_sample + 10e-9
    try:
        trim_search(session, env, keep_guesses=False)
        data = transient(session, env, "pd_pulse", stop, PULSE_VECTORS, step, WAKE_TRTOL)
    finally:
        session.close()
    print_cpu(before)
    time, pd_pin, ready, data_pin, vc, ap, an, bpp, bpn, hold, envelope, reference = data.T
    released = 0.0
    for index in range(len(widths)):
        rise = measure.crossing(time, pd_pin, vdd / 2, rising=True, after=released)
        released = measure.crossing(time, pd_pin, vdd / 2, rising=False, after=rise)
        print(f"pd: pulse {index + 1} high for {(released - rise) * 1e9:.2f} ns at the pin")
    print(f"pd_high_ns = {(released - rise) * 1e9:.2f}")
    if ready[0] < vdd / 2:
        raise BenchError("READY is not high at the operating point")
    # the start-up hold after the release, zero when it is already low
    held = 0.0
    if float(np.interp(released, time, hold)) > vdd / 2:
        held = measure.crossing(time, hold, vdd / 2, rising=False, after=released) - released
    print(f"hold_after_release_us = {held * 1e6:.3f}")
    try:
        t_ready = measure.crossing(time, ready, vdd / 2, rising=True, after=released) - released
        print(f"t_ready_us = {t_ready * 1e6:.4f}")
    except measure.MeasureError:
        print("pd_pulse: READY did not rise again after the release")
    # The window ends where the key starts to rise: RECOVERY_AT after the
    # release of PD's source, which the pin follows about 1 ns later.
    start, end = first_bit - RECOVERY_WINDOW, first_bit
    shifts = {}
    for label, signal in (("cm_a", (ap + an) / 2), ("cm_b", (bpp + bpn) / 2), ("vc", vc)):
        shifts[label] = (measure.window_mean(time, signal, start, end) - signal[0]) * 1e3
        print(f"{label}_shift_mv = {shifts[label]:.4f}")
    print(f"recovery_mv = {max(abs(value) for value in shifts.values()):.4f}")
    errors, received, levels = 0, "", {"0": [], "1": []}
    for index, bit in enumerate(PULSE_PATTERN):
        sample = first_bit + index * BIT + BIT / 2 + LATENCY
        got = "1" if float(np.interp(sample, time, data_pin)) > vdd / 2 else "0"
        received += got
        errors += got != bit
        levels[bit].append(float(np.interp(sample, time, envelope - reference)))
    print(f"sent {PULSE_PATTERN} received {received}")
    print(f"bit_errors = {errors}")
    # env - envref at the sampling instants, for comparison between runs
    print(f"env_one_min_mv = {min(levels['1']) * 1e3:.2f}")
    print(f"env_zero_max_mv = {max(levels['0']) * 1e3:.2f}")
    return 0


def sequencer_fixture(env, pd_tran, clk_tran):
    """The sequencer alone, CLK from the same kit buffer as in the wake bench."""
    lines = [
        "* IF channel sequencer alone",
        f".include {env['header']}",
        f".include {std_cells()}",
        f".include {SEQUENCER}",
        "",
        f"Vdd vdd 0 dc {env['vdd']:g}",
        f"Vpd pd_src 0 dc 0 {pd_tran}",
        "Rpd pd_src pd 1k",
        "Cpd pd 0 60f",
        f"Vclk clk_src 0 dc 0 {clk_tran}",
        "Xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4",
        "Vslice slice 0 0",
    ]
    lines += [f"Vtrim{bit} trim{bit} 0 0" for bit in range(4)]
    lines += ["Cdata data 0 20f", "Cready ready 0 20f", "",
              "Xseq pd clk slice trim0 trim1 trim2 trim3 " + " ".join(f"sel{k}" for k in range(16))
              + " data ready vdd 0 ifc_seq", ".end"]
    return "\n".join(lines) + "\n"


def ready_time(time, pd, ready, vdd):
    """READY's rise after PD's fall, both at half the supply."""
    released = measure.crossing(time, pd, vdd / 2, rising=False)
    return released, measure.crossing(time, ready, vdd / 2, rising=True, after=released) - released


def command_seq(env, step=WAKE_STEP, trtol=WAKE_TRTOL, edge_step=EDGE_STEP):
    """The wake bench's count on the sequencer alone, with its transient settings."""
    vdd = env["vdd"]
    _, pd, clock = wake_sources(vdd, edge_step)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    session = open_session(env, "seq", sequencer_fixture(env, pd, clock))
    try:
        data = transient(session, env, "seq", WAKE_STOP, ["pd", "clk", "ready"], step, trtol)
    finally:
        session.close()
    print_cpu(before)
    time, pd, clk, ready = data.T
    _, t_ready = ready_time(time, pd, ready, vdd)
    print(f"t_ready_us = {t_ready * 1e6:.4f}")
    print(f"ready_cycles = {t_ready / CLK_PERIOD:.3f}")
    return 0


# node-voltage tolerance of the noise analysis's operating point (ngspice's
# default is 1 uV)
NOISE_VNTOL = 1e-4


def corner_noise(session, commands):
    """Runs `commands`, which hold one .noise, after a trim search, at the
    default reltol and a node-voltage tolerance of NOISE_VNTOL.

    At fast_hot (85 C, 1.98 V) and the search's reltol of 1e-5 the noise
    analysis's own operating point failed Newton, gmin and source stepping
    while an AC point from the same guesses converged; ngspice then started
    from a transient ramp, and its point gave the channel almost no gain, so
    the input-referred noise read 258 mV (bench notes). At the default reltol
    it converged there, but not on the ff RC corners at 27 C, which needed
    the looser vntol too. Session.run fails on any such fallback.
    """
    return session.run([f"option reltol={DEFAULT_RELTOL:g}", f"option vntol={NOISE_VNTOL:g}"] + commands)


def command_noise(env):
    # one floating source, so that the input-referred noise is per differential volt
    source = ["Vcm src_n 0 dc 0.9", "Vin src_p src_n dc 0 ac 1"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    session = open_session(env, "noise", fixture(env, "", "", "", source))
    try:
        trim_search(session, env)
        corner_noise(session, [f"noise v(xdut.ampp, xdut.ampn) vin {NOISE_SWEEP.command()}",
                               "setplot noise1", "wrdata noise.txt inoise_spectrum"])
    finally:
        session.close()
    print_cpu(before)
    total = measure.integrated_noise(*measure.read_noise(env["dir"] / "noise.txt", NOISE_SWEEP))
    print(f"vn_in_uvrms = {total * 1e6:.2f}")
    return 0


# loop breaks inside ifc_tune: (loop, net, instance that drives the net)
LOOPS = [
    ("tuning", "vc", "xerr"),
    ("cmfb_a", "pcma", "xcmfba"),
    ("cmfb_b", "pcmb", "xcmfbb"),
    ("cmfb_master", "pcmm", "xcmfbm"),
    ("string_servo", "gsink", "xservo"),
]


def probe_netlist(text, cell, loops):
    """The netlist with a probe on each loop net of `cell`: the driving
    instance's pin moves to NET_drv, a zero voltage source joins NET_drv to
    NET, and a zero current source injects into NET_drv."""
    lines = text.splitlines()
    start = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(start) != 1:
        raise BenchError(f"netlist has {len(start)} definitions of {cell}")
    end = next((i for i in range(start[0], len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise BenchError(f"{cell} has no .ends")
    for _, net, instance in loops:
        rows = [i for i in range(start[0], end) if lines[i].split()[:1] == [instance]]
        if len(rows) != 1 or lines[rows[0] + 1].startswith("+"):
            raise BenchError(f"{cell}: instance {instance} not found on one line")
        tokens = lines[rows[0]].split()
        hits = [k for k in range(1, len(tokens) - 1) if tokens[k] == net]
        if len(hits) != 1:
            raise BenchError(f"{cell}: {instance} has net {net} on {len(hits)} pins")
        tokens[hits[0]] = f"{net}_drv"
        lines[rows[0]] = " ".join(tokens)
    probes = []
    for _, net, _ in loops:
        probes += [f"Vstb_{net} {net} {net}_drv dc 0 ac 0", f"Istb_{net} 0 {net}_drv dc 0 ac 0"]
    lines[end:end] = ["* loop-gain probes of the stab bench"] + probes
    return "\n".join(lines) + "\n"


def command_stab(env):
    probed = env["dir"] / "cells_probed.spice"
    probed.write_text(probe_netlist(env["netlist"].read_text(), "ifc_tune", LOOPS))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    session = open_session(env, "stab", fixture(dict(env, netlist=probed), "", "", "", ac_input(),
                                                extra=KLU))
    path = "xdut.xcore.xtune"
    margins = {}
    try:
        trim_search(session, env)
        session.run(["alter @vsp[acmag] = 0", "alter @vsn[acmag] = 0"])
        for loop, net, _ in LOOPS:
            vsrc, isrc = f"@v.{path}.vstb_{net}[acmag]", f"@i.{path}.istb_{net}[acmag]"
            # y may be a port net named from above, so only x is read: V(y) = V(x) + 1
            x, current = f"{path}.{net}_drv", f"i(v.{path}.vstb_{net})"
            session.run([f"alter {vsrc} = 1", "ac dec 20 1e3 2e9",
                         f"wrdata stab_{loop}_v.txt v({x})", "destroy all",
                         f"alter {vsrc} = 0", f"alter {isrc} = 1", "ac dec 20 1e3 2e9",
                         f"wrdata stab_{loop}_i.txt {current}", "destroy all",
                         f"alter {isrc} = 0"])
            volt = read_columns(env["dir"] / f"stab_{loop}_v.txt", 3)
            curr = read_columns(env["dir"] / f"stab_{loop}_i.txt", 3)
            if not np.allclose(volt[:, 0], curr[:, 0]):
                raise BenchError(f"{loop}: the two sweeps differ in frequency")
            t = loopgain.from_probe(volt[:, 1] + 1j * volt[:, 2], curr[:, 1] + 1j * curr[:, 2])
            crossover, margin = loopgain.phase_margin(volt[:, 0], t)
            print(f"stab: {loop} loop on {net}: |T| at 1 kHz {abs(t[0]):.1f}, "
                  f"crossover {crossover / 1e6:.3f} MHz, margin {margin:.1f} deg")
            margins[loop] = margin
    finally:
        session.close()
    print_cpu(before)
    cmfb = {loop: m for loop, m in margins.items() if loop.startswith("cmfb_")}
    worst = min(cmfb, key=cmfb.get)
    print(f"pm_tuning_deg = {margins['tuning']:.2f}")
    print(f"pm_cmfb_deg = {cmfb[worst]:.2f}")
    print(f"stab: worst common-mode loop is {worst}")
    print(f"pm_servo_deg = {margins['string_servo']:.2f}")
    return 0


COMMANDS = {"ac": command_ac, "ook": command_ook, "wake": command_wake, "noise": command_noise,
            "stab": command_stab, "seq": command_seq, "pulses": command_pulses,
            "pdpulse": command_pd_pulse}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(COMMANDS))
    # settings for convergence checks of the ook and seq transients
    parser.add_argument("--max-step", type=float, help="maximum time step")
    parser.add_argument("--trtol", type=float, help="truncation tolerance")
    parser.add_argument("--edge-step", type=float, default=EDGE_STEP,
                        help="seq: breakpoint spacing after each clock edge, 0 for none")
    # conditions outside the specification's, for the datasheet's runs
    parser.add_argument("--vpp", type=float, default=OOK_VPP, help="ook: input amplitude (V peak to peak)")
    parser.add_argument("--interferer-hz", type=float, help="ook: frequency of a continuous interferer")
    parser.add_argument("--interferer-vpp", type=float, help="ook: its amplitude (V peak to peak)")
    parser.add_argument("--ibias-scale", type=float, default=1.0, help="IBIAS over its nominal 10 uA")
    parser.add_argument("--gain", choices=sorted(GAIN_LEVELS), default="normal",
                        help="pulses: GAIN's level")
    parser.add_argument("--pd-high", type=float, nargs="+",
                        help="pdpulse: PD's high time of each pulse in turn (s)")
    args = parser.parse_args(argv)
    if (args.interferer_hz is None) != (args.interferer_vpp is None):
        parser.error("--interferer-hz and --interferer-vpp go together")
    try:
        env = dict(environment(), ibias_scale=args.ibias_scale)
        if args.bench == "ook":
            interferer = (args.interferer_hz, args.interferer_vpp) if args.interferer_hz else None
            return command_ook(env, args.max_step or OOK_STEP, args.trtol or OOK_TRTOL, args.vpp,
                               interferer) or 0
        if args.bench == "pulses":
            return command_pulses(env, args.vpp, args.gain, args.max_step or OOK_STEP) or 0
        if args.bench == "pdpulse":
            if not args.pd_high or min(args.pd_high) <= 0:
                parser.error("pdpulse needs a positive --pd-high")
            return command_pd_pulse(env, args.pd_high, args.max_step or PULSE_STEP) or 0
        if args.bench == "seq":
            return command_seq(env, args.max_step or WAKE_STEP, args.trtol or WAKE_TRTOL,
                               args.edge_step) or 0
        return COMMANDS[args.bench](env) or 0
    except (BenchError, measure.MeasureError, loopgain.LoopError, ValueError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
