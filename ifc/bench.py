"""Bench commands of the IF channel: trim search, then the bench at the corner.

Run as `python3 -m ifc.bench NAME` from the project's root under signoff, which
sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP and SIGNOFF_VDD.
Every figure is printed as `name = value`.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ifc import loopgain, measure, trim, wakefit

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells/ifc_top.spice"
CORE = ROOT / "cells/ifc_core.spice"
SEQUENCER = ROOT / "build/seq/ifc_seq.spice"
TARGET_HZ = 20e6
CODES = range(16)

# wake-up timing of every transient bench (seconds)
RAMP = 1e-6
RELEASE = 2e-6
CLK_PERIOD = 62.5e-9
CLK_CYCLES = 136
# The sequencer's counter needs both: with ngspice's default truncation
# tolerance (trtol 7), or with a step of 0.5 ns at ff and 1.98 V, the
# simulator steps across a flip-flop's clock edge and its new output reaches
# its own D input inside the same step, a count the circuit cannot make (see
# the sequencer's design notes).
MAX_STEP = 0.25e-9
TRTOL = 1

# OOK pattern
PATTERN = "1010011010"
BIT = 1e-6
FIRST_BIT = 11e-6
LATENCY = 0.25e-6
OOK_VPP = 20e-3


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


def trim_levels(code):
    return [1.8 if code >> bit & 1 else 0.0 for bit in range(4)]


def fixture(env, vdd_tran, pd_tran, clk_tran, input_lines, code=0):
    """The macro with its bench sources. DC values serve the trim search and the
    AC runs (1.8 V, PD low, CLK low); the transient functions serve tran only."""
    lines = [
        "* IF channel bench",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {std_cells()}",
        f".include {SEQUENCER}",
        f".include {CORE}",
        f".include {TOP}",
        "",
        "* supplies, IBIAS from a PMOS mirror on the bias generator's own rail",
        f"Vdd vdd 0 dc 1.8 {vdd_tran}",
        "Vbg vbg 0 1.8",
        "Iref_bg bgd 0 10u",
        "Xbg_diode bgd bgd vbg vbg sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Xbg_out ibias bgd vbg vbg sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "",
        "* control pins through a source impedance",
        f"Vpd pd_src 0 dc 0 {pd_tran}",
        "Rpd pd_src pd 1k",
        f"Vclk clk_src 0 dc 0 {clk_tran}",
        "Rclk clk_src clk 1k",
    ]
    for bit, level in enumerate(trim_levels(code)):
        lines += [f"Vtrim{bit} trim{bit}_src 0 dc {level}", f"Rtrim{bit} trim{bit}_src trim{bit} 1k"]
    lines += ["", "* 200 ohm differential source"] + input_lines + [
        "Rsp src_p inp 100",
        "Rsn src_n inn 100",
        "Cdata data 0 20f",
        "Cready ready 0 20f",
        "",
        "Xdut vdd 0 inp inn ibias pd clk trim0 trim1 trim2 trim3 data ready ifc_top",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ac_input(signal_p="0", signal_n="0"):
    """AC drive on a DC common mode; a transient signal rides on it through B sources."""
    return [f"Vsp src_p sig_p dc 0.9 ac 0.5", f"Vsn src_n sig_n dc 0.9 ac 0.5 180",
            f"Bsp sig_p 0 v = {signal_p}", f"Bsn sig_n 0 v = {signal_n}"]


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
        self.log = log_path.open("w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck_path)], cwd=deck_path.parent, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.run(["set num_threads=1", "set wr_singlescale"])

    def run(self, commands):
        self.count += 1
        mark = f"{self.MARK} {self.count}"
        self.process.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip().endswith(mark) and not line.lstrip().startswith("ngspice"):
                break
            lines.append(line)
        else:
            raise BenchError("ngspice ended before the commands finished")
        self.log.flush()
        errors = [line.strip() for line in lines
                  if re.search(r"\berror\b|interrupted|not parsed|singular|timestep too small",
                               line, re.IGNORECASE)]
        if errors:
            raise BenchError("ngspice: " + "; ".join(errors[:3]))
        return "".join(lines)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()


def ac_sweep_lines(prefix):
    return [
        "ac dec 200 9.5e6 42e6",
        "let h = (v(xdut.bpp) - v(xdut.bpn)) / (v(inp) - v(inn))",
        f"wrdata {prefix} h",
        "destroy all",
    ]


def trim_search(session, env, sweep_all=False):
    """Steps the code at the corner's process, 27 C and 1.8 V; keeps the nearest f0.

    With sweep_all the remaining codes are measured too, for the step and the
    untrimmed spread, after the choice is made.
    """
    session.run(["option temp=27", "alter @vdd[dc] = 1.8"])

    def f0_of(code):
        session.run(set_code(code) + ac_sweep_lines(f"trim_{code:02d}.txt"))
        freq, response = measure.read_ac(env["dir"] / f"trim_{code:02d}.txt")
        return measure.bandpass(freq, response)["f0_hz"]

    code, f0 = trim.step_search(f0_of, CODES, TARGET_HZ)
    if sweep_all:
        for other in CODES:
            if other not in f0:
                f0[other] = f0_of(other)
        print(f"trim_step_max_pct = {abs(trim.largest_step(f0)) * 100:.3f}")
        print(f"f0_code0_mhz = {f0[0] / 1e6:.4f}")
        print(f"f0_code15_mhz = {f0[15] / 1e6:.4f}")
    print("trim: f0 by code (MHz) " + " ".join(f"{c}:{f0[c] / 1e6:.3f}" for c in sorted(f0)))
    print(f"code = {code}")
    session.run(set_code(code) + [f"option temp={env['temp']:g}",
                                  f"alter @vdd[dc] = {env['vdd']:g}"])
    return code


def operating_voltage(session, node):
    """DC voltage of one node at the present code, temperature and supply."""
    text = session.run(["op", f"print v({node})", "destroy all"])
    match = re.search(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"no operating point for {node}")
    return float(match.group(1))


def set_code(code):
    return [f"alter @vtrim{bit}[dc] = {level}" for bit, level in enumerate(trim_levels(code))]


# Extracted wiring that the design review expects on each source node of a
# unit transconductor; the schematic carries the smaller pre-layout estimate.
SOURCE_WIRING = 10e-15


def unit_instances(netlist_text, cell="ifc_gmc", unit="ifc_gm"):
    """Names of the unit transconductors placed in `cell`."""
    names, inside = [], False
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].lower().startswith("x") and words[-1] == unit:
            names.append(words[0].lower())
    if not names:
        raise BenchError(f"no {unit} instances in {cell}")
    return names


def source_wiring_lines(env):
    """Adds SOURCE_WIRING to both source-node wire loads of every unit."""
    # a unit is two half-units, each with its own pair of source nodes
    value = f"{SOURCE_WIRING / 2:g}"
    lines = []
    for name in unit_instances(env["netlist"].read_text()):
        for half in ("xh1", "xh2"):
            for side in ("cw_s1", "cw_s2"):
                path = f"@c.xdut.xcore.xgmc.{name}.{half}.{side}[capacitance]"
                lines.append(f"let base = {path}")
                lines.append(f"alter {path} = base + {value}")
    return lines


def command_ac(env):
    session = open_session(env, "ac", fixture(env, "", "", "", ac_input()))
    try:
        trim_search(session, env, sweep_all=True)
        headroom = env["vdd"] - operating_voltage(session, "xdut.vc")
        session.run(ac_sweep_lines("ac.txt"))
        # the same trimmed part with the review's extracted source-node wiring
        session.run(source_wiring_lines(env) + ac_sweep_lines("ac_wired.txt"))
    finally:
        session.close()
    figures = measure.bandpass(*measure.read_ac(env["dir"] / "ac.txt"))
    wired = measure.bandpass(*measure.read_ac(env["dir"] / "ac_wired.txt"))
    print(f"f0_mhz = {figures['f0_hz'] / 1e6:.4f}")
    print(f"q = {figures['q']:.4f}")
    print(f"gain_db = {figures['gain_db']:.4f}")
    print(f"rej10_db = {figures['rej10_db']:.4f}")
    print(f"rej40_db = {figures['rej40_db']:.4f}")
    print(f"vc_headroom_v = {headroom:.4f}")
    print(f"q_source_wired = {wired['q']:.4f}")
    print(f"f0_source_wired_mhz = {wired['f0_hz'] / 1e6:.4f}")
    return 0


def wake_sources(vdd):
    """VDD ramp with PD high, PD release, then CLK for just past READY."""
    ramp = f"pwl(0 0 {RAMP:g} {vdd:g})"
    pd = f"pwl(0 0 {RAMP:g} {vdd:g} {RELEASE:g} {vdd:g} {RELEASE + 2e-9:g} 0)"
    first = RELEASE + CLK_PERIOD / 2
    clock = (f"pulse(0 {vdd:g} {first:g} 2n 2n {CLK_PERIOD / 2 - 2e-9:g} {CLK_PERIOD:g} "
             f"{CLK_CYCLES})")
    return ramp, pd, clock


def read_columns(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != count:
        raise BenchError(f"{path}: unexpected shape {data.shape}")
    return data


def transient(session, env, name, stop, vectors):
    session.run([f"option trtol={TRTOL}", f"save {' '.join(vectors)}",
                 f"tran 1n {stop:g} 0 {MAX_STEP:g} uic",
                 f"wrdata {name}.txt " + " ".join(f"v({vector})" for vector in vectors)])
    data = read_columns(env["dir"] / f"{name}.txt", 1 + len(vectors))
    if data[-1, 0] < stop * 0.999:
        raise BenchError("the transient stopped early")
    return data


def key_waveform():
    points = ["0 0"]
    previous = 0.0
    for index, bit in enumerate(PATTERN):
        start = FIRST_BIT + index * BIT
        level = 1.0 if bit == "1" else 0.0
        points += [f"{start:g} {previous:g}", f"{start + 2e-9:g} {level:g}"]
        previous = level
    return "pwl(" + " ".join(points) + ")"


def command_ook(env):
    vdd = env["vdd"]
    amplitude = OOK_VPP / 4
    carrier = f"{amplitude:g} * v(key) * sin(2 * pi * {TARGET_HZ:g} * time)"
    source = [f"Vkey key 0 {key_waveform()}"] + ac_input(carrier, "-" + carrier)
    session = open_session(env, "ook", fixture(env, *wake_sources(vdd), source))
    stop = FIRST_BIT + len(PATTERN) * BIT
    try:
        trim_search(session, env)
        data = transient(session, env, "ook", stop, ["data", "ready", "xdut.env", "xdut.envref"])
    finally:
        session.close()
    time, data_pin, ready = data[:, 0], data[:, 1], data[:, 2]
    ready_first = float(np.interp(FIRST_BIT, time, ready))
    print(f"ready_at_first_bit_v = {ready_first:.3f}")
    if ready_first < vdd / 2:
        print("READY is low at the first bit", file=sys.stderr)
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
    return 0


def command_wake(env):
    vdd = env["vdd"]
    amplitude = 1.5e-3
    tones = " + ".join(f"sin(2 * pi * {tone:g} * time)" for tone in wakefit.TONES_HZ)
    source = ac_input(f"{amplitude:g} * ({tones})", f"-{amplitude:g} * ({tones})")
    session = open_session(env, "wake", fixture(env, *wake_sources(vdd), source))
    stop = RELEASE + 12e-6
    try:
        trim_search(session, env)
        data = transient(session, env, "wake", stop,
                         ["ready", "xdut.vinp", "xdut.vinn", "xdut.bpp", "xdut.bpn"])
    finally:
        session.close()
    time = data[:, 0]
    ready, vin, vout = data[:, 1], data[:, 2] - data[:, 3], data[:, 4] - data[:, 5]
    track = wakefit.f0_track(time, vin, vout, RELEASE, stop)
    for end, f0 in track:
        print(f"wake: window ending {(end - RELEASE) * 1e6:.2f} us, f0 {f0 / 1e6:.3f} MHz")
    settle, final = wakefit.settle_time(track, RELEASE)
    rising = np.nonzero((ready[1:] > vdd / 2) & (ready[:-1] <= vdd / 2))[0]
    if len(rising) == 0:
        raise BenchError("READY never rose")
    t_ready = float(time[rising[0] + 1]) - RELEASE
    print(f"f0_final_mhz = {final / 1e6:.4f}")
    print(f"t_settle_us = {settle * 1e6:.3f}")
    print(f"t_ready_us = {t_ready * 1e6:.3f}")
    print(f"ready_margin_us = {(t_ready - settle) * 1e6:.3f}")
    return 0


def command_noise(env):
    # one floating source, so that the input-referred noise is per differential volt
    source = ["Vcm src_n 0 dc 0.9", "Vin src_p src_n dc 0 ac 1"]
    session = open_session(env, "noise", fixture(env, "", "", "", source))
    try:
        trim_search(session, env)
        session.run(["noise v(xdut.ampp, xdut.ampn) vin lin 301 10e6 40e6",
                     "setplot noise1", "wrdata noise.txt inoise_spectrum"])
    finally:
        session.close()
    total = measure.integrated_noise(*measure.read_noise(env["dir"] / "noise.txt"))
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
    session = open_session(env, "stab", fixture(dict(env, netlist=probed), "", "", "", ac_input()))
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
    cmfb = {loop: m for loop, m in margins.items() if loop.startswith("cmfb_")}
    worst = min(cmfb, key=cmfb.get)
    print(f"pm_tuning_deg = {margins['tuning']:.2f}")
    print(f"pm_cmfb_deg = {cmfb[worst]:.2f}")
    print(f"stab: worst common-mode loop is {worst}")
    print(f"pm_servo_deg = {margins['string_servo']:.2f}")
    return 0


COMMANDS = {"ac": command_ac, "ook": command_ook, "wake": command_wake, "noise": command_noise,
            "stab": command_stab}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(COMMANDS))
    args = parser.parse_args(argv)
    try:
        env = environment()
        return COMMANDS[args.bench](env) or 0
    except (BenchError, measure.MeasureError, loopgain.LoopError, ValueError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
