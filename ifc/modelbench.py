"""Model bench: block simulations at the corner, the model, and a full AC run of the channel."""

import math
import os
import re
import resource
import sys
from pathlib import Path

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

NOISE_BAND = (10e6, 40e6)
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


def block_mim(env):
    lines = header(env, "MIM units alone")
    for k, (w, l) in enumerate(MIM_SIZES):
        lines += [f"Vc{k} c{k} 0 dc 0 ac 1", f"Xc{k} c{k} 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}"]
    session = session_for(env, "block_mim", lines)
    try:
        session.run([f"option temp={env['temp']:g}"])
        names = [f"imag(i(vc{k}))" for k in range(len(MIM_SIZES))]
        v = scalars(session, names, "ac lin 1 1e6 1e6")
    finally:
        session.close()
    caps = [abs(v[n]) / (2 * math.pi * 1e6) for n in names]
    return model.fit_mim(MIM_SIZES, caps)


def block_tune(env, code):
    """ifc_tune with its bias, the master and slave nodes held at VCM; gives the
    injected current per side and the string current."""
    held = ["ap", "an", "bpp", "bpn", "mp", "mn"]
    lines = header(env, "tuning block with its nodes held") + [f"Vdd vdd 0 {env['vdd']:g}"] \
        + bias_lines() + sel_lines(code) + [
        "Xtune ap an bpp bpn tp tn mp mn vc ncas pfix pcma pcmb pcmm "
        + " ".join(f"sel{k}" for k in CODES) + " iref iptat vcm nbias pbias pd vdd 0 ifc_tune",
        "Ehold held 0 vcm 0 1",
    ] + [f"Vh_{n} {n} held 0" for n in held]
    session = session_for(env, "block_tune", lines)
    try:
        session.run(conditions(env["temp"], env["vdd"]) + sel_commands(code, env["vdd"]))
        v = scalars(session, ["i(vh_mp)", "i(vh_mn)", "v(xtune.rt)", "v(xtune.rb)", "v(tn)", "v(tp)",
                              "v(vcm)"])
    finally:
        session.close()
    return v


def core_lines(env, code):
    """The extracted array and its tuning as in ifc_core, with A, B and the
    input forced through large capacitors, so that an AC run measures the
    nodal admittances at the operating point the loops set."""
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
        f"Bp inp 0 v = v(vdet) + {carrier}",
        f"Bn inn 0 v = v(vdet) - {carrier}",
        "Xdet inp inn env envref vdet iptat pd vdd 0 ifc_det",
        "Xslicer env envref slice nbias pd vdd 0 ifc_slicer",
    ]
    session = session_for(env, "block_det", lines)
    stop = DET_DWELL * len(DET_AMPLITUDES)
    try:
        session.run(conditions(env["temp"], env["vdd"]))
        data = bench.transient(session, env, "det", stop, ["env", "envref"], DET_STEP, 7)
    finally:
        session.close()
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
    return rises, idle_ref - idle, idle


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


def extracted_node_caps(text, fits_mim):
    """MIM and wiring capacitance on A and B of the extracted array, per half."""
    lines = bench.spice_lines(text)
    inside, mims, wires = False, {}, {}
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "ifc_gmc"]:
            inside = True
            continue
        if inside and words[0] == ".ends":
            break
        if not inside:
            continue
        if "cap_mim_m3_1" in line:
            params = dict(w.split("=") for w in words if "=" in w)
            c = model.mim(float(params["w"]), float(params["l"]), *fits_mim)
            for node in words[1:3]:
                if node != "vss":
                    mims[node] = mims.get(node, 0.0) + c
        elif words[0].startswith("c") and len(words) >= 4:
            a, b, value = words[1], words[2], float(words[3])
            wires[(a, b)] = wires.get((a, b), 0.0) + value
    if not mims:
        raise BenchError("the extracted array holds no MIM capacitor")

    def wiring(node, mirror):
        total = 0.0
        for (a, b), c in wires.items():
            if node in (a, b):
                other = b if a == node else a
                total += 2 * c if other == mirror else c
        return total

    return {"ca_mim": mims.get("ap", 0.0), "cb_mim": mims.get("bpp", 0.0),
            "ca_wire": wiring("ap", "an"), "cb_wire": wiring("bpp", "bpn")}


def channel(env, start_code):
    """The whole channel: trim search from the model's code, AC at the corner, .noise."""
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
        low, high = NOISE_BAND
        session.run([f"noise v(xdut.ampp, xdut.ampn) vsp lin 121 {low:g} {high:g}",
                     "setplot noise1", "wrdata channel_noise.txt onoise_spectrum", "destroy all"])
    finally:
        session.close()
    figures = measure.bandpass(*measure.read_ac(env["dir"] / "channel_ac.txt"))
    noise = measure.integrated_noise(*measure.read_noise(env["dir"] / "channel_noise.txt"))
    return code, figures, gain, noise


def run(env):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    temp = env["temp"]

    # passives and tuning
    r_tap, r_total, sheet_fits, width, _ = block_string(env)
    sheet27, tc1, tc2 = model.temperature_terms(STRING_TEMPS, [sheet_fits[t][0] for t in STRING_TEMPS])
    print(f"sheet_ohm_sq = {sheet_fits[temp][0]:.2f}")
    print(f"head_ohm_um = {sheet_fits[temp][1]:.1f}")
    print(f"sheet_tc1_ppm = {tc1 * 1e6:.1f}")
    print(f"sheet_tc2_ppm = {tc2 * 1e6:.3f}")
    area, fringe = block_mim(env)
    print(f"mim_area_ff_um2 = {area * 1e15:.4f}")
    print(f"mim_fringe_ff_um = {fringe * 1e15:.4f}")
    caps = extracted_node_caps(env["netlist"].read_text(), (area, fringe))

    core = session_for(env, "block_core", core_lines(env, MIDDLE_CODE))
    try:
        # the model's own trim, at 27 C and 1.8 V
        env27 = dict(env, vdd=1.8)
        _, _, b27 = core_admittances(core, env27, MIDDLE_CODE, model.REFERENCE_TEMP)
        table = model.code_table(b27, r_tap[27.0], r_tap[27.0][MIDDLE_CODE])
        model_code = model.nearest_code(table, TARGET_HZ)
        print("model: f0 by code at 27 C (MHz) "
              + " ".join(f"{c}:{table[c] / 1e6:.3f}" for c in CODES))
        print(f"code = {model_code}")

        # transistors, then the model at the transistors' code and the corner
        code, ac, gain, noise = channel(env, model_code)
        op, y, b = core_admittances(core, env, code, temp)
    finally:
        core.close()
    tune = block_tune(env, code)
    rises, threshold, idle = block_detector(env)
    trip_up, trip_down = block_slicer(env, idle)
    bench.print_cpu(before)

    # the master's law at the code against the unit the core block shows
    i_inj = (tune["i(vh_mp)"] - tune["i(vh_mn)"]) / 2
    i_string = (tune["v(xtune.rt)"] - tune["v(xtune.rb)"]) / r_total[temp]
    k_inj = abs(i_inj) / i_string
    gm_law = model.master_unit_gm(k_inj, r_tap[temp][code])
    print(f"k_inj = {k_inj:.4f}")
    print(f"r_tap_ohm = {r_tap[temp][code]:.1f}")
    print(f"gm_law_us = {gm_law * 1e6:.3f}")
    print(f"gm_us = {b.gm * 1e6:.3f}")
    print(f"gm_law_error_pct = {(b.gm / gm_law - 1) * 100:.2f}")
    print(f"tau_ps = {b.tau * 1e12:.1f}")
    print(f"excess_phase_deg = {math.degrees(2 * math.pi * EVAL_HZ * b.tau):.3f}")
    print(f"go_a_us = {b.go_a * 1e6:.4f}")
    print(f"go_b_us = {b.go_b * 1e6:.4f}")
    print(f"ca_pf = {b.ca * 1e12:.4f}")
    print(f"cb_pf = {b.cb * 1e12:.4f}")
    print(f"cx_ff = {b.cx * 1e15:.2f}")
    for node in ("ca", "cb"):
        print(f"{node}_mim_pf = {caps[node + '_mim'] * 1e12:.4f}")
        print(f"{node}_wire_pf = {caps[node + '_wire'] * 1e12:.4f}")
        rest = getattr(b, node) - caps[node + "_mim"] - caps[node + "_wire"]
        print(f"{node}_device_pf = {rest * 1e12:.4f}")
    print(f"vc_v = {op['v(vc)']:.4f}")

    # f0 at the corner, and after the model's own trim
    mine = model.figures(b)
    ideal = model.ideal(b)
    print(f"f0_mhz = {mine['f0_hz'] / 1e6:.4f}")
    print(f"f0_lossless_mhz = {ideal['f0_hz'] / 1e6:.4f}")
    print(f"q = {mine['q']:.4f}")
    print(f"gain_db = {mine['gain_db']:.4f}")
    print(f"f0_channel_mhz = {ac['f0_hz'] / 1e6:.4f}")
    print(f"q_channel = {ac['q']:.4f}")
    print(f"f0_error_pct = {abs(mine['f0_hz'] / ac['f0_hz'] - 1) * 100:.3f}")
    trimmed = model.figures(b.scaled(gm_factor=r_tap[temp][code] / r_tap[temp][model_code]))
    print(f"f0_trimmed_mhz = {trimmed['f0_hz'] / 1e6:.4f}")

    # BER estimate from the envelope, threshold, hysteresis and noise
    a_on = model.detector_amplitude(DET_AMPLITUDES, rises, threshold + trip_up)
    a_off = model.detector_amplitude(DET_AMPLITUDES, rises, threshold + trip_down)
    print(f"threshold_mv = {threshold * 1e3:.2f}")
    print(f"slicer_trip_up_mv = {trip_up * 1e3:.2f}")
    print(f"slicer_trip_down_mv = {trip_down * 1e3:.2f}")
    print(f"detector_on_mv = {a_on * 1e3:.2f}")
    print(f"detector_off_mv = {a_off * 1e3:.2f}")
    print(f"gain_to_detector = {gain:.3f}")
    print(f"noise_at_detector_mvrms = {noise * 1e3:.3f}")
    ber = lambda vpp: model.bit_error_rate(gain * vpp / 2, noise, a_on, a_off)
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
