"""Model bench: block simulations at the corner, the model, and a full AC run of the channel."""

import math
import re
import resource
import sys

import numpy as np

from ifc import bench, measure, model
from ifc.bench import BenchError

ROOT = bench.ROOT
TARGET_HZ = bench.TARGET_HZ
CODES = list(bench.CODES)
MIDDLE_CODE = 8
EVAL_HZ = 20e6

I_STRING = 30e-6
STRING_TEMPS = (-20.0, 27.0, 85.0)
MIM_SIZES = ((8.65, 8.65), (20.0, 20.0), (8.65, 30.0))

# detector input amplitudes (peak, differential) for the envelope curve
DET_AMPLITUDES = (0.0, 0.02, 0.04, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2, 0.25)
DET_DWELL = 1.2e-6
DET_STEP = 0.625e-9

# slicer input ramp, differential
SLICER_SPAN = 0.02
SLICER_RAMP = 20e-6

CHANNEL_NOISE = measure.Sweep("lin", 121, 10e6, 40e6)
# the detector's envelope response, from an AC drive of both follower gates
DETECTOR_AC = measure.Sweep("dec", 20, 1e4, 1e8)
OOK_VPP = 20e-3
BER_TARGET = 1e-3


def header(env, title):
    return [f"* {title}", f".include {env['header']}", f".include {env['netlist']}"]


def bias_lines():
    """IBIAS from a PMOS mirror on the bias generator's own rail, as in the channel benches."""
    return [
        "Vbg vbg 0 1.8",
        "Iref_bg bgd 0 10u",
        "Xbg_diode bgd bgd vbg vbg sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Xbg_out ibias bgd vbg vbg sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Vpd pd 0 0",
        "Xbias vdd 0 ibias pd nbias pbias vcm iref iptat vdet ifc_bias",
    ]


def sel_lines(code):
    return [f"Vsel{k} sel{k} 0 dc {1.8 if k == code else 0.0:g}" for k in CODES]


def sel_commands(code, vdd):
    return [f"alter @vsel{k}[dc] = {vdd if k == code else 0.0:g}" for k in CODES]


def conditions(temp, vdd):
    return [f"option temp={temp:g}", f"alter @vdd[dc] = {vdd:g}"]


def scalars(session, names, analysis="op"):
    """Values of real expressions after one analysis."""
    text = session.run([analysis] + [f"print {name}" for name in names] + ["destroy all"])
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise BenchError(f"ngspice printed no value for {name}")
        try:
            values[name] = float(match.group(1).rstrip(","))
        except ValueError:
            raise BenchError(f"ngspice printed {match.group(1)!r} for {name}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is not finite")
    return values


def session_for(env, name, lines):
    return bench.open_session(env, name, "\n".join(lines + [".end"]) + "\n")


# string: tap resistances, and the resistor law fitted to its segments
def string_geometry(text):
    """Upper-half segments of ifc_rstring: (node, node) -> list of (w, l)."""
    cells = bench.spice_lines(text)
    inside, segments = False, {}
    for line in cells:
        words = line.split()
        if words[:2] == [".subckt", "ifc_rstring"]:
            inside = True
        elif inside and words[0] == ".ends":
            break
        elif inside and words[0].startswith("xr") and "res_high_po" in line:
            params = dict(w.split("=") for w in words if "=" in w)
            segments.setdefault((words[1], words[2]), []).append((float(params["w"]), float(params["l"])))
    if not segments:
        raise BenchError("no res_high_po segments in ifc_rstring")
    return segments


def block_string(env):
    taps = [f"u{k}" for k in CODES] + [f"l{k}" for k in CODES]
    lines = header(env, "string alone at its operating level") + [
        "Vtop top 0 1.8",
        f"Istring top rt {I_STRING:g}",
        "Vrb rb 0 0.6",
        "Xstring rt rc rb " + " ".join(taps) + " 0 ifc_rstring",
    ]
    session = session_for(env, "block_string", lines)
    nodes = ["rt", "rc", "rb"] + taps
    temps = sorted(set(STRING_TEMPS) | {env["temp"]})
    results = {}
    try:
        for temp in temps:
            session.run([f"option temp={temp:g}"])
            results[temp] = scalars(session, [f"v({n})" for n in nodes])
    finally:
        session.close()

    geometry = string_geometry(env["netlist"].read_text())
    upper = [("rt", "u0")] + [(f"u{k}", f"u{k + 1}") for k in CODES[:-1]] + [("u15", "rc")]
    fits = {}
    for temp, v in results.items():
        lengths, resistances = [], []
        for a, b in upper:
            devices = geometry.get((a, b)) or geometry.get((b, a))
            if not devices or len({d for d in devices}) != 1:
                raise BenchError(f"string segment {a}-{b} is not a set of equal devices")
            width, length = devices[0]
            lengths.append(length)
            resistances.append(abs(v[f"v({a})"] - v[f"v({b})"]) / I_STRING * len(devices))
        fits[temp] = model.fit_resistor(lengths, width, resistances)
    r_tap = {temp: {k: (v[f"v(u{k})"] - v[f"v(l{k})"]) / (2 * I_STRING) for k in CODES}
             for temp, v in results.items()}
    r_total = {temp: (v["v(rt)"] - v["v(rb)"]) / I_STRING for temp, v in results.items()}
    return r_tap, r_total, fits, width, geometry


def block_mim(env, temp):
    lines = header(env, "MIM units alone")
    for k, (w, l) in enumerate(MIM_SIZES):
        lines += [f"Vc{k} c{k} 0 dc 0 ac 1", f"Xc{k} c{k} 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}"]
    session = session_for(env, f"block_mim_{temp:g}", lines)
    try:
        session.run([f"option temp={temp:g}"])
        names = [f"imag(i(vc{k}))" for k in range(len(MIM_SIZES))]
        v = scalars(session, names, "ac lin 1 1e6 1e6")
    finally:
        session.close()
    caps = [abs(v[n]) / (2 * math.pi * 1e6) for n in names]
    return model.fit_mim(MIM_SIZES, caps)


def block_tune(env, code, temp, vdd):
    """ifc_tune and the gain stage with their bias, the master and slave nodes
    held at VCM: the injected current, the string current, the bias lines, and
    the admittance of every gate that ifc_tune and ifc_amp hang on A and B."""
    held = ["ap", "an", "bpp", "bpn", "mp", "mn"]
    lines = header(env, "tuning block and gain stage with their nodes held") \
        + [f"Vdd vdd 0 {vdd:g}"] + bias_lines() + sel_lines(code) + [
        "Xtune ap an bpp bpn tp tn mp mn vc ncas pfix pcma pcmb pcmm "
        + " ".join(f"sel{k}" for k in CODES) + " iref iptat vcm nbias pbias pd vdd 0 ifc_tune",
        "Xamp bpp bpn ampp ampn vdet iptat pd vdd 0 ifc_amp",
        "Ehold held 0 vcm 0 1",
    ] + [f"Vh_{n} {n} held dc 0 ac 0" for n in held]
    session = session_for(env, "block_tune", lines)
    names = ["i(vh_mp)", "i(vh_mn)", "v(xtune.rt)", "v(xtune.rb)", "v(tn)", "v(tp)", "v(vcm)",
             "v(nbias)", "v(pfix)", "v(ncas)", "v(pcmm)"]
    try:
        session.run(conditions(temp, vdd) + sel_commands(code, vdd))
        values = scalars(session, names)
        for plus, minus in (("ap", "an"), ("bpp", "bpn")):
            session.run([f"alter @vh_{plus}[acmag] = 0.5", f"alter @vh_{minus}[acmag] = 0.5",
                         f"alter @vh_{minus}[acphase] = 180"])
            currents = [f"real(i(vh_{plus}))", f"imag(i(vh_{plus}))",
                        f"real(i(vh_{minus}))", f"imag(i(vh_{minus}))"]
            ac = scalars(session, currents, f"ac lin 1 {EVAL_HZ:g} {EVAL_HZ:g}")
            # current into the gates per volt on the node, both sides averaged
            into = (complex(-ac[currents[0]], -ac[currents[1]])
                    - complex(-ac[currents[2]], -ac[currents[3]])) / 2 / 0.5
            values[f"y_other_{plus}"] = into
            session.run([f"alter @vh_{plus}[acmag] = 0", f"alter @vh_{minus}[acmag] = 0",
                         f"alter @vh_{minus}[acphase] = 0"])
    finally:
        session.close()
    return values


# The master group carved from the array: the unit's own block
GROUP_PORTS = {"tp": "inp", "tn": "inn", "mp": "outp", "mn": "outn", "vc": "vc", "ncas": "ncas",
               "pfix": "pfix", "pcmm": "pcm", "nbias": "nbias", "vdd": "vdd", "vss": "vss"}


def flatten(text, cell="ifc_gmc"):
    """Elements of `cell` with every level below it expanded: (name, nodes, kind, params).

    Kit devices are X lines whose cell the netlist does not define; capacitors
    are C lines with a value. Local nets of a level get its path as prefix.
    """
    cells, current = {}, None
    for line in bench.spice_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = {"ports": [w for w in words[2:] if "=" not in w], "elements": []}
            cells[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] in "xc":
            current["elements"].append(words)
    if cell not in cells:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    flat = []

    def walk(name, prefix, nets):
        for words in cells[name]["elements"]:
            plain = [w for w in words if "=" not in w]
            params = dict(w.split("=", 1) for w in words if "=" in w)
            local = lambda node: nets.get(node, prefix + node)
            if words[0][0] == "c":
                if len(plain) < 4:
                    raise BenchError(f"capacitor {words[0]} in {name} has no value")
                flat.append((prefix + plain[0], [local(n) for n in plain[1:3]], "c",
                             {"c": float(bench_value(plain[3]))}))
                continue
            kind, nodes = plain[-1], plain[1:-1]
            if kind in cells:
                inner = cells[kind]["ports"]
                if len(inner) != len(nodes):
                    raise BenchError(f"{plain[0]} in {name}: {len(nodes)} nodes for {len(inner)} ports")
                walk(kind, prefix + plain[0] + ".", {p: local(n) for p, n in zip(inner, nodes)})
            else:
                flat.append((prefix + plain[0], [local(n) for n in nodes], kind, params))

    walk(cell, "", {port: port for port in cells[cell]["ports"]})
    return flat, cells[cell]["ports"]


def bench_value(text):
    """A SPICE number with an engineering suffix."""
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?\w*", text)
    if not match:
        raise BenchError(f"cannot read the value {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def master_group(flat, ports):
    """The master's units as drawn: every device reached from tp, tn, mp and mn
    through nets that are not ports of the array, with their own wiring.

    Wiring from the group's inner nets to its signal ports, or to nets outside
    the group, is kept on the inner net and moved to ground, so that the
    ports' own wiring stays with the array's nets where the model counts it.
    """
    seeds = {"tp", "tn", "mp", "mn"}
    devices = [e for e in flat if e[2] != "c" and "cap_mim" not in e[2]]
    chosen, inner = set(), set()
    frontier = set(seeds)
    while frontier:
        found = set()
        for element in devices:
            if element[0] in chosen or not frontier & set(element[1]):
                continue
            chosen.add(element[0])
            found |= {n for n in element[1] if n not in ports and n not in inner}
        inner |= found
        frontier = found
    group = [e for e in devices if e[0] in chosen]
    stray = {n for e in group for n in e[1] if n in ports and n not in GROUP_PORTS}
    if stray:
        raise BenchError("the master group reaches " + ", ".join(sorted(stray)))
    gates = {side: sum(1 for e in group if "fet" in e[2] and e[1][1] == side) for side in ("tp", "tn")}
    if not gates["tp"] or gates["tp"] != gates["tn"]:
        raise BenchError(f"the master group has {gates['tp']} and {gates['tn']} gates on tp and tn")
    wiring = []
    for name, (a, b), _, params in (e for e in flat if e[2] == "c"):
        if a in inner or b in inner:
            a, b = (n if n in inner or n in ("vss", "vdd", "nbias", "vc", "ncas", "pfix", "pcmm")
                    else "vss" for n in (a, b))
            if a != b:
                wiring.append((name, [a, b], "c", params))
    return group, wiring, inner


def group_subckt(group, wiring, name="ifc_master_group"):
    rename = lambda n: GROUP_PORTS.get(n, "n_" + re.sub(r"[^a-z0-9_]", "_", n))
    ports = ["inp", "inn", "outp", "outn", "vc", "ncas", "pfix", "pcm", "nbias", "vdd", "vss"]
    lines = [f".subckt {name} " + " ".join(ports)]
    for index, (_, nodes, kind, params) in enumerate(group):
        lines.append(f"xg{index} " + " ".join(rename(n) for n in nodes) + f" {kind} "
                     + " ".join(f"{k}={v}" for k, v in params.items()))
    for index, (_, (a, b), _, params) in enumerate(wiring):
        lines.append(f"cg{index} {rename(a)} {rename(b)} {params['c']:.6g}")
    return lines + [f".ends {name}"]


# master's units alone: VC swept, then AC at each code's tuned VC
# The chord and slope are smooth in VC, so 20 mV steps interpolate them well:
# against 5 mV steps f0 moved by 5 ppm and Q by 4e-5 at tt, and the bench's
# CPU time fell from 188 s to 103 s (bench notes, Run times).
VC_STEP = 0.02
SLOPE_DRIVE = 2e-3


def sweep_grid(low, high, step):
    count = int(round((high - low) / step)) + 1
    return np.linspace(low, low + (count - 1) * step, count)


def side_current(session, env, name, drive, grid, units):
    """Current into one output per unit, (I(outp) - I(outn)) / 2, against VC,
    with +drive / 2 and -drive / 2 on the two inputs."""
    half = drive / 2
    session.run([f"alter @vip[dc] = {half:.9g}", f"alter @vin[dc] = {half:.9g}",
                 f"dc vvc {grid[0]:.6g} {grid[-1]:.6g} {VC_STEP:g}",
                 f"wrdata {name} i(vop) i(von)", "destroy all"])
    data = bench.read_columns(env["dir"] / name, 3)
    if len(data) != len(grid) or not np.allclose(data[:, 0], grid, atol=1e-6):
        raise BenchError(f"{name}: the VC sweep does not hold the {len(grid)} points requested")
    return (data[:, 1] - data[:, 2]) / 2 / units


def tuned_vc(grid, chord, target):
    """VC at which the chord reaches target; the top of the sweep when it never does."""
    if np.any(np.diff(chord) <= 0):
        raise BenchError("the unit's chord does not rise with VC")
    if target <= chord[0]:
        raise BenchError(f"the law asks for {target * 1e6:.2f} uS, below the unit's range")
    if target >= chord[-1]:
        return float(grid[-1]), False
    return float(np.interp(target, chord, grid)), True


def block_unit(env, group, units, bias, temp, vdd, drives, targets):
    """The master's units driven alone, outputs and inputs held about VCM.

    drives maps code to the master's differential input and targets to the
    law's g. Returns per code: VC, chord, slope at zero input, and the AC
    figures at 20 MHz (transadmittance, output and input admittance), per unit.
    """
    lines = header(env, "master units alone") + group + [
        f"Vdd vdd 0 {vdd:g}",
        f"Vnbias nbias 0 {bias['v(nbias)']:.9g}",
        f"Vpfix pfix 0 {bias['v(pfix)']:.9g}",
        f"Vncas ncas 0 {bias['v(ncas)']:.9g}",
        f"Vpcm pcm 0 {bias['v(pcmm)']:.9g}",
        f"Vcm cm 0 {bias['v(vcm)']:.9g}",
        f"Vvc vc 0 {vdd:g}",
        "Vip inp cm dc 0 ac 0",
        "Vin cm inn dc 0 ac 0",
        "Vop outp cm dc 0 ac 0",
        "Von outn cm dc 0 ac 0",
        "Xunits inp inn outp outn vc ncas pfix pcm nbias vdd 0 ifc_master_group",
    ]
    grid = sweep_grid(0.5, vdd, VC_STEP)
    session = session_for(env, f"block_unit_{temp:g}", lines)
    tag = f"{temp:g}_{vdd:g}"
    results = {}
    try:
        session.run(conditions(temp, vdd))
        rise = side_current(session, env, f"unit_{tag}_up.txt", SLOPE_DRIVE, grid, units)
        fall = side_current(session, env, f"unit_{tag}_down.txt", -SLOPE_DRIVE, grid, units)
        slope = (rise - fall) / SLOPE_DRIVE
        for code, drive in drives.items():
            up = side_current(session, env, f"unit_{tag}_{code:02d}p.txt", drive, grid, units)
            down = side_current(session, env, f"unit_{tag}_{code:02d}n.txt", -drive, grid, units)
            chord = (up - down) / drive
            vc, inside = tuned_vc(grid, chord, targets[code])
            results[code] = {"vc": vc, "inside": inside,
                             "chord": float(np.interp(vc, grid, chord)),
                             "slope": float(np.interp(vc, grid, slope))}
        session.run(["alter @vip[dc] = 0", "alter @vin[dc] = 0"])
        for code in drives:
            results[code].update(unit_admittances(session, results[code]["vc"], units))
    finally:
        session.close()
    return results


def unit_admittances(session, vc, units):
    w = 2 * math.pi * EVAL_HZ
    figures = {}
    for drive, (plus, minus) in {"in": ("vip", "vin"), "out": ("vop", "von")}.items():
        phase = 0 if drive == "in" else 180
        session.run([f"alter @vvc[dc] = {vc:.9g}", f"alter @{plus}[acmag] = 0.5",
                     f"alter @{minus}[acmag] = 0.5", f"alter @{minus}[acphase] = {phase}"])
        names = [f"{part}(i({source}))" for source in ("vip", "vin", "vop", "von")
                 for part in ("real", "imag")]
        v = scalars(session, names, f"ac lin 1 {EVAL_HZ:g} {EVAL_HZ:g}")
        i = {s: complex(v[f"real(i({s}))"], v[f"imag(i({s}))"]) for s in ("vip", "vin", "vop", "von")}
        if drive == "in":
            # outputs shorted: current out of outp less out of outn, per side volt
            y21 = (i["vop"] - i["von"]) / units
            # into inp is -i(vip), into inn is i(vin); inp at +0.5, inn at -0.5
            y_in = (-i["vip"] - i["vin"]) / 2 / 0.5 / units
            figures.update(gm_ac=abs(y21), tau=-math.atan2(y21.imag, y21.real) / w,
                           c_in=y_in.imag / w)
        else:
            y_out = (-i["vop"] + i["von"]) / 2 / 0.5 / units
            figures.update(g_out=y_out.real, c_out=y_out.imag / w)
        session.run([f"alter @{plus}[acmag] = 0", f"alter @{minus}[acmag] = 0",
                     f"alter @{minus}[acphase] = 0"])
    return figures


def core_lines(env, code):
    """The array and its tuning as in ifc_core, with A, B and the input forced
    through large capacitors, so that an AC run measures the nodal admittances
    at the operating point the loops set. A diagnostic only."""
    lines = header(env, "core with its nodes forced in AC") + [f"Vdd vdd 0 {env['vdd']:g}"] \
        + bias_lines() + sel_lines(code) + [
        "Vsp src_p 0 0.9", "Vsn src_n 0 0.9", "Rsp src_p inp 100", "Rsn src_n inn 100",
        "Xinput inp inn vinp vinn vcm 0 ifc_input",
        "Xgmc vinp vinn bpp bpn ap an tp tn mp mn vc ncas pfix pcma pcmb pcmm nbias vdd 0 ifc_gmc",
        "Xtune ap an bpp bpn tp tn mp mn vc ncas pfix pcma pcmb pcmm "
        + " ".join(f"sel{k}" for k in CODES) + " iref iptat vcm nbias pbias pd vdd 0 ifc_tune",
        "* the gain stage loads B as in the channel",
        "Xamp bpp bpn ampp ampn vdet iptat pd vdd 0 ifc_amp",
    ]
    for node in ("ap", "an", "bpp", "bpn", "vinp", "vinn"):
        lines += [f"Vf_{node} f_{node} 0 dc 0 ac 0", f"Cf_{node} f_{node} {node} 1"]
    return lines


DRIVES = {"a": ("ap", "an"), "b": ("bpp", "bpn"), "v": ("vinp", "vinn")}


def core_admittances(session, env, code, temp):
    """Op point, then one AC run per driven pair; returns VC and the nodal matrix."""
    session.run(conditions(temp, env["vdd"]) + sel_commands(code, env["vdd"]))
    op = scalars(session, ["v(vc)", "v(ap)", "v(bpp)", "v(vcm)"])
    y = {}
    for drive, (plus, minus) in DRIVES.items():
        commands = [f"alter @vf_{plus}[acmag] = 0.5", f"alter @vf_{minus}[acmag] = 0.5",
                    f"alter @vf_{minus}[acphase] = 180"]
        session.run(commands)
        names = []
        for sense, (sp, sn) in DRIVES.items():
            if sense == "v":
                continue
            # current into the node from outside, per differential volt
            names += [f"real(i(vf_{sn}) - i(vf_{sp}))", f"imag(i(vf_{sn}) - i(vf_{sp}))"]
        values = scalars(session, names, f"ac lin 1 {EVAL_HZ:g} {EVAL_HZ:g}")
        for sense, (sp, sn) in DRIVES.items():
            if sense == "v":
                continue
            y[sense + drive] = complex(values[f"real(i(vf_{sn}) - i(vf_{sp}))"],
                                       values[f"imag(i(vf_{sn}) - i(vf_{sp}))"])
        session.run([f"alter @vf_{plus}[acmag] = 0", f"alter @vf_{minus}[acmag] = 0",
                     f"alter @vf_{minus}[acphase] = 0"])
    biquad = model.from_admittances(EVAL_HZ, y["aa"], y["ab"], y["ba"], y["bb"], y["bv"])
    return op, y, biquad


def block_amp(env, level):
    """ifc_amp alone with its detector load, its inputs held at B's operating
    level `level` by the bench: the gain from B to the detector input and the
    stage's own output noise."""
    lines = header(env, "gain stage alone") + [f"Vdd vdd 0 {env['vdd']:g}"] + bias_lines() + [
        f"Vinp inp 0 dc {level:.6g} ac 0.5",
        f"Vinn inn 0 dc {level:.6g} ac 0.5 180",
        "Xamp inp inn ampp ampn vdet iptat pd vdd 0 ifc_amp",
        "Xdet ampp ampn env envref vdet iptat pd vdd 0 ifc_det",
    ]
    session = session_for(env, "block_amp", lines)
    try:
        session.run(conditions(env["temp"], env["vdd"]) + [
            f"ac {CHANNEL_NOISE.command()}", "let g = v(ampp) - v(ampn)", "wrdata amp_gain.txt g",
            "destroy all"])
        bench.corner_noise(session, [f"noise v(ampp, ampn) vinp {CHANNEL_NOISE.command()}",
                                     "setplot noise1", "wrdata amp_noise.txt onoise_spectrum",
                                     "destroy all"])
    finally:
        session.close()
    freq, gain = measure.read_ac(env["dir"] / "amp_gain.txt", CHANNEL_NOISE)
    _, density = measure.read_noise(env["dir"] / "amp_noise.txt", CHANNEL_NOISE)
    return freq, gain, density


def block_detector(env):
    """ifc_det with its bias, the carrier stepped through DET_AMPLITUDES."""
    points, t = [], 0.0
    for amplitude in DET_AMPLITUDES:
        points += [(t, amplitude), (t + DET_DWELL - 2e-9, amplitude)]
        t += DET_DWELL
    envelope = "pwl(" + " ".join(f"{a:.7g} {b:g}" for a, b in points) + ")"
    carrier = f"v(amp) / 2 * sin(2 * pi * {EVAL_HZ:g} * time)"
    lines = header(env, "detector alone") + [f"Vdd vdd 0 {env['vdd']:g}"] + bias_lines() + [
        f"Vamp amp 0 {envelope}",
        "* moves both gates together in AC, for the envelope's own response",
        "Vgates gates 0 dc 0 ac 1",
        f"Bp inp 0 v = v(vdet) + v(gates) + {carrier}",
        f"Bn inn 0 v = v(vdet) + v(gates) - {carrier}",
        "Xdet inp inn env envref vdet iptat pd vdd 0 ifc_det",
        "Xslicer env envref slice nbias pd vdd 0 ifc_slicer",
    ]
    session = session_for(env, "block_det", lines)
    stop = DET_DWELL * len(DET_AMPLITUDES)
    try:
        session.run(conditions(env["temp"], env["vdd"]) + [
            f"ac {DETECTOR_AC.command()}", "wrdata det_ac.txt v(env)", "destroy all"])
        data = bench.transient(session, env, "det", stop, ["env", "envref"], DET_STEP, 7)
    finally:
        session.close()
    offsets, response = measure.read_ac(env["dir"] / "det_ac.txt", DETECTOR_AC)
    time, env_v, ref_v = data.T
    levels = []
    for index in range(len(DET_AMPLITUDES)):
        end = (index + 1) * DET_DWELL
        window = (time > end - 0.3e-6) & (time < end - 0.01e-6)
        if np.count_nonzero(window) < 10:
            raise BenchError("the detector record has too few points in a step")
        levels.append((float(np.mean(env_v[window])), float(np.mean(ref_v[window]))))
    idle, idle_ref = levels[0]
    rises = [e - idle for e, _ in levels]
    return rises, idle_ref - idle, idle, (offsets, response)


def block_slicer(env, level):
    """ifc_slicer alone, its input swept up and down across zero about the env level."""
    half = SLICER_RAMP / 2
    ramp = (f"pwl(0 {-SLICER_SPAN:g} {half:g} {SLICER_SPAN:g} {SLICER_RAMP:g} {-SLICER_SPAN:g})")
    lines = header(env, "slicer alone") + [f"Vdd vdd 0 {env['vdd']:g}"] + bias_lines() + [
        f"Vramp ramp 0 {ramp}",
        f"Vlevel level 0 {level:g}",
        "Bp inp 0 v = v(level) + v(ramp) / 2",
        "Bn inn 0 v = v(level) - v(ramp) / 2",
        "Xslicer inp inn out nbias pd vdd 0 ifc_slicer",
        "Cout out 0 5f",
    ]
    session = session_for(env, "block_slicer", lines)
    try:
        session.run(conditions(env["temp"], env["vdd"]))
        data = bench.transient(session, env, "slicer", SLICER_RAMP, ["ramp", "out"], 5e-9, 7)
    finally:
        session.close()
    time, ramp_v, out = data.T
    half_index = time <= half
    up = measure.crossing(time, out, env["vdd"] / 2, rising=True)
    down = measure.crossing(time, out, env["vdd"] / 2, rising=False, after=up)
    trip_up = float(np.interp(up, time, ramp_v))
    trip_down = float(np.interp(down, time, ramp_v))
    if not np.any(half_index) or trip_up <= trip_down:
        raise BenchError("the slicer shows no hysteresis in its sweep")
    return trip_up, trip_down


def node_caps(flat, fits_mim):
    """MIM units and wiring on A and B of the array, per half: the MIM count
    and size come from the netlist, their value from the fitted terms."""
    mims, wires = {}, {}
    for _, nodes, kind, params in flat:
        if "cap_mim" in kind:
            c = model.mim(float(params["w"]), float(params["l"]), *fits_mim)
            for node in nodes[:2]:
                if node != "vss":
                    mims[node] = mims.get(node, 0.0) + c
        elif kind == "c":
            key = tuple(nodes)
            wires[key] = wires.get(key, 0.0) + params["c"]
    if not mims.get("ap") or not mims.get("bpp"):
        raise BenchError("the array holds no MIM capacitor on A or B")

    def between(a, b):
        return wires.get((a, b), 0.0) + wires.get((b, a), 0.0)

    def wiring(node, mirror):
        total = 0.0
        for (a, b), c in wires.items():
            if node in (a, b) and a != b:
                other = b if a == node else a
                total += 2 * c if other == mirror else c
        return total

    return {"ca_mim": (mims.get("ap", 0.0) + mims.get("an", 0.0)) / 2,
            "cb_mim": (mims.get("bpp", 0.0) + mims.get("bpn", 0.0)) / 2,
            "ca_wire": (wiring("ap", "an") + wiring("an", "ap")) / 2,
            "cb_wire": (wiring("bpp", "bpn") + wiring("bpn", "bpp")) / 2,
            "cx": (between("ap", "bpp") + between("an", "bpn")
                   - between("ap", "bpn") - between("an", "bpp")) / 2}


def channel(env, start_code):
    """The whole channel: trim search from the model's code, AC at the corner, and .noise
    at B and at the detector input."""
    session = bench.open_session(env, "channel", bench.fixture(env, "", "", "", bench.ac_input()))
    try:
        code = bench.trim_search(session, env, start=start_code, figure="code_channel")
        session.run(bench.ac_sweep_lines("channel_ac.txt"))
        text = session.run(["ac lin 1 20e6 20e6",
                            "print mag((v(xdut.ampp) - v(xdut.ampn)) / (v(inp) - v(inn)))",
                            "destroy all"])
        match = re.search(r"^mag\(.*?\)\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise BenchError("no gain to the gain stage output")
        gain = float(match.group(1))
        # the biquad's own output at B, with the input network, the source's
        # resistors and the gain stage as its load
        bench.corner_noise(session, [f"noise v(xdut.bpp, xdut.bpn) vsp {CHANNEL_NOISE.command()}",
                                     "setplot noise1", "wrdata biquad_noise.txt onoise_spectrum",
                                     "destroy all"])
        bench.corner_noise(session, [f"noise v(xdut.ampp, xdut.ampn) vsp {CHANNEL_NOISE.command()}",
                                     "setplot noise1", "wrdata channel_noise.txt onoise_spectrum",
                                     "destroy all"])
    finally:
        session.close()
    figures = measure.bandpass(*measure.read_ac(env["dir"] / "channel_ac.txt", bench.AC_SWEEP))
    biquad = measure.read_noise(env["dir"] / "biquad_noise.txt", CHANNEL_NOISE)
    noise = measure.integrated_noise(*measure.read_noise(env["dir"] / "channel_noise.txt", CHANNEL_NOISE))
    return code, figures, gain, noise, biquad


def law_table(env, flat, group_lines, r_tap, r_total, temp, vdd):
    """f0 from the laws at every code, with each parameter from its own block
    at this temperature and supply."""
    area, fringe = block_mim(env, temp)
    caps = node_caps(flat, (area, fringe))
    tune = block_tune(env, MIDDLE_CODE, temp, vdd)
    i_inj = (tune["i(vh_mp)"] - tune["i(vh_mn)"]) / 2
    i_string = (tune["v(xtune.rt)"] - tune["v(xtune.rb)"]) / r_total[temp]
    k_inj = abs(i_inj) / i_string
    drives = {code: 2 * i_string * r_tap[temp][code] for code in CODES}
    laws = {code: model.master_unit_gm(k_inj, r_tap[temp][code]) for code in CODES}
    units = block_unit(env, group_lines, model.UNITS["master"], tune, temp, vdd, drives, laws)

    w = 2 * math.pi * EVAL_HZ
    other_a, other_b = tune["y_other_ap"], tune["y_other_bpp"]
    fixed_a = {"c": caps["ca_mim"] + caps["ca_wire"] + other_a.imag / w, "g": other_a.real}
    fixed_b = {"c": caps["cb_mim"] + caps["cb_wire"] + other_b.imag / w, "g": other_b.real}
    rows = {}
    for code in CODES:
        unit = dict(units[code])
        # the law holds for the chord at the master's drive; the slaves work
        # about zero input, where the unit's slope applies
        unit["ratio"] = unit["slope"] / unit["chord"]
        unit["law"] = laws[code]
        unit["g"] = laws[code] * unit["ratio"] if unit["inside"] else unit["slope"]
        biquad = model.from_laws(unit, fixed_a, fixed_b, caps["cx"])
        rows[code] = {"unit": unit, "biquad": biquad, "figures": model.figures(biquad)}
    return {"rows": rows, "k_inj": k_inj, "i_string": i_string, "caps": caps, "mim": (area, fringe),
            "other": (other_a, other_b), "tune": tune}


def print_terms(table, code, temp):
    row = table["rows"][code]
    unit, b, caps = row["unit"], row["biquad"], table["caps"]
    w = 2 * math.pi * EVAL_HZ
    other_a, other_b = table["other"]
    print(f"k_inj = {table['k_inj']:.4f}")
    print(f"i_string_ua = {table['i_string'] * 1e6:.3f}")
    print(f"mim_area_ff_um2 = {table['mim'][0] * 1e15:.4f}")
    print(f"mim_fringe_ff_um = {table['mim'][1] * 1e15:.4f}")
    print(f"gm_law_us = {unit['law'] * 1e6:.3f}")
    print(f"slope_chord_ratio = {unit['ratio']:.4f}")
    print(f"gm_us = {b.gm * 1e6:.3f}")
    print(f"vc_model_v = {unit['vc']:.4f}")
    if not unit["inside"]:
        print(f"model: at code {code} and {temp:g} C the law asks more than the unit gives at VC = VDD")
    print(f"tau_ps = {b.tau * 1e12:.1f}")
    print(f"excess_phase_deg = {math.degrees(w * b.tau):.3f}")
    print(f"g_out_unit_us = {unit['g_out'] * 1e6:.4f}")
    print(f"go_a_us = {b.go_a * 1e6:.4f}")
    print(f"go_b_us = {b.go_b * 1e6:.4f}")
    for node, other, outputs, inputs in (("a", other_a, 5, 5), ("b", other_b, 7, 6)):
        print(f"c{node}_mim_pf = {caps[f'c{node}_mim'] * 1e12:.4f}")
        print(f"c{node}_wire_pf = {caps[f'c{node}_wire'] * 1e12:.4f}")
        device = (sum(model.UNITS[k] for k in model.OUTPUTS[node]) * unit["c_out"]
                  + sum(model.UNITS[k] for k in model.INPUTS[node]) * unit["c_in"])
        print(f"c{node}_device_pf = {device * 1e12:.4f}")
        print(f"c{node}_other_pf = {other.imag / w * 1e12:.4f}")
    print(f"ca_pf = {b.ca * 1e12:.4f}")
    print(f"cb_pf = {b.cb * 1e12:.4f}")
    print(f"cx_ff = {b.cx * 1e15:.2f}")


def run(env):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    temp, vdd = env["temp"], env["vdd"]

    # passives
    r_tap, r_total, sheet_fits, width, _ = block_string(env)
    sheet27, tc1, tc2 = model.temperature_terms(STRING_TEMPS, [sheet_fits[t][0] for t in STRING_TEMPS])
    print(f"sheet_ohm_sq = {sheet_fits[temp][0]:.2f}")
    print(f"head_ohm_um = {sheet_fits[temp][1]:.1f}")
    print(f"sheet_tc1_ppm = {tc1 * 1e6:.1f}")
    print(f"sheet_tc2_ppm = {tc2 * 1e6:.3f}")

    # the master's units as the netlist holds them
    flat, ports = flatten(env["netlist"].read_text())
    group, wiring, _ = master_group(flat, ports)
    group_lines = group_subckt(group, wiring)
    print(f"model: master group of {len(group)} devices and {len(wiring)} wiring capacitors "
          "taken from the array")

    # the model's own trim at 27 C and 1.8 V, then the laws at the corner
    trim_table = law_table(env, flat, group_lines, r_tap, r_total, model.REFERENCE_TEMP, 1.8)
    table = {c: trim_table["rows"][c]["figures"]["f0_hz"] for c in CODES}
    model_code = model.nearest_code(table, TARGET_HZ)
    print("model: f0 by code at 27 C (MHz) " + " ".join(f"{c}:{table[c] / 1e6:.3f}" for c in CODES))
    print(f"code = {model_code}")
    if (temp, vdd) == (model.REFERENCE_TEMP, 1.8):
        corner = trim_table
    else:
        corner = law_table(env, flat, group_lines, r_tap, r_total, temp, vdd)

    # transistors, from the model's code
    code, ac, gain, noise, (noise_freq, biquad_density) = channel(env, model_code)
    core = session_for(env, "block_core", core_lines(env, code))
    try:
        op, _, front = core_admittances(core, env, code, temp)
    finally:
        core.close()
    _, amp_gain, amp_density = block_amp(env, op["v(bpp)"])
    rises, threshold, idle, (offsets, envelope_response) = block_detector(env)
    trip_up, trip_down = block_slicer(env, idle)
    bench.print_cpu(before)

    print_terms(corner, code, temp)
    row = corner["rows"][code]
    mine, ideal = row["figures"], model.ideal(row["biquad"])
    print(f"r_tap_ohm = {r_tap[temp][code]:.1f}")
    print(f"f0_mhz = {mine['f0_hz'] / 1e6:.4f}")
    print(f"f0_lossless_mhz = {ideal['f0_hz'] / 1e6:.4f}")
    print(f"q = {mine['q']:.4f}")
    print(f"gain_db = {mine['gain_db']:.4f}")
    print(f"f0_channel_mhz = {ac['f0_hz'] / 1e6:.4f}")
    print(f"q_channel = {ac['q']:.4f}")
    print(f"f0_error_pct = {model.error_pct(mine['f0_hz'], ac['f0_hz']):.3f}")
    trimmed = corner["rows"][model_code]["figures"]
    print(f"f0_trimmed_mhz = {trimmed['f0_hz'] / 1e6:.4f}")

    # the front end's own linearisation, printed beside the laws and judged by no row
    diagnostic = model.figures(front)
    print(f"model: diagnostic, the front end's admittance matrix at code {code}: "
          f"g {front.gm * 1e6:.3f} uS, tau {front.tau * 1e12:.1f} ps, C_A {front.ca * 1e12:.4f} pF, "
          f"C_B {front.cb * 1e12:.4f} pF, G_A {front.go_a * 1e6:.3f} uS, G_B {front.go_b * 1e6:.3f} uS, "
          f"f0 {diagnostic['f0_hz'] / 1e6:.4f} MHz, Q {diagnostic['q']:.4f}, VC {op['v(vc)']:.4f} V")

    # noise at the detector from the blocks, and as the envelope sees it
    detector_density = np.sqrt(biquad_density ** 2 * np.abs(amp_gain) ** 2 + amp_density ** 2)
    sigma = model.shaped_noise(noise_freq, detector_density, offsets, envelope_response, ac["f0_hz"])
    edge = model.response_edge(offsets, envelope_response)
    print(f"noise_biquad_uvrms = {measure.integrated_noise(noise_freq, biquad_density) * 1e6:.1f}")
    print(f"noise_amp_own_mvrms = {measure.integrated_noise(noise_freq, amp_density) * 1e3:.3f}")
    print(f"noise_at_detector_mvrms = {measure.integrated_noise(noise_freq, detector_density) * 1e3:.3f}")
    print(f"noise_channel_at_detector_mvrms = {noise * 1e3:.3f}")
    print(f"detector_bandwidth_mhz = {edge / 1e6:.3f}")
    print(f"noise_envelope_mvrms = {sigma * 1e3:.3f}")

    # BER estimate from the envelope, threshold, slicer's set level and that noise
    a_on = model.detector_amplitude(DET_AMPLITUDES, rises, threshold + trip_up)
    print(f"threshold_mv = {threshold * 1e3:.2f}")
    print(f"slicer_trip_up_mv = {trip_up * 1e3:.2f}")
    print(f"slicer_trip_down_mv = {trip_down * 1e3:.2f}")
    print(f"detector_on_mv = {a_on * 1e3:.2f}")
    print(f"gain_to_detector = {gain:.3f}")
    print(f"vpp_noise_free_mv = {2 * a_on / gain * 1e3:.3f}")
    print(f"false_one_estimate = {model.false_one_rate(a_on, sigma):.3e}")
    ber = lambda vpp: model.bit_error_rate(gain * vpp / 2, sigma, a_on)
    print(f"ber_estimate_20mvpp = {ber(OOK_VPP):.3e}")
    amplitude = model.amplitude_at_ber(ber, BER_TARGET, 1e-4, 0.2)
    print(f"vpp_at_ber_1e3_estimate_mv = {amplitude * 1e3:.3f}")
    curve = [(vpp, ber(vpp)) for vpp in np.geomspace(2e-3, 40e-3, 15)]
    print("model: BER estimate by input (mVpp) "
          + " ".join(f"{vpp * 1e3:.2f}:{value:.2e}" for vpp, value in curve))
    return 0


def main():
    try:
        env = bench.environment()
        return run(env)
    except (BenchError, measure.MeasureError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
