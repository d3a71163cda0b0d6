"""The datasheet's plots, drawn from the files that a signoff run leaves.

    python3 -m ifc.plots RUN_FOLDER OUT_FOLDER [--amplitudes AMPLITUDES_FOLDER]

RUN_FOLDER is the --out folder of `signoff run` (or of `signoff sim`); the
plots are read from its ac and ook run folders, so every curve is a
simulation of that run, with the core's array extracted and the other
leaves as schematics. AMPLITUDES_FOLDER is the --out folder of
`python3 -m ifc.amplitudes`, for DATA's pulse widths. Each PNG names the
run folder it came from.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ifc import amplitudes, bench, measure  # noqa: E402

CORNERS = ("slow_cold", "tt", "fast_hot")


def run_folder(root, bench, corner, temp=27):
    folder = Path(root) / "spec" / bench / f"{corner}_temp_{temp}"
    if not folder.is_dir():
        folder = Path(root) / "spec" / bench / corner
    if not folder.is_dir():
        raise FileNotFoundError(f"no {bench} run for {corner} under {root}")
    return folder


def finish(fig, ax, labels, title, path):
    ax.set_xlabel(labels[0])
    ax.set_ylabel(labels[1])
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_ac(root, out):
    """Trimmed bandpass response at the three corners, 27 C."""
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        freq, response = measure.read_ac(run_folder(root, "ac", corner) / "ac.txt", bench.AC_SWEEP)
        figures = measure.bandpass(freq, response)
        ax.semilogx(freq / 1e6, 20 * np.log10(np.abs(response)),
                    label=f"{corner}: f0 {figures['f0_hz'] / 1e6:.2f} MHz, Q {figures['q']:.2f}")
    ax.axvline(20, color="0.7", lw=0.8)
    ax.set_ylim(-30, 5)
    ax.grid(True, which="minor", lw=0.3)
    finish(fig, ax, ("frequency (MHz)", "differential gain (dB)"),
           f"Trimmed biquad, 27 C, extracted core; from run {root}", Path(out) / "ac_corners.png")


def plot_trim(root, out):
    """Untrimmed f0 against code at the three corners, 27 C."""
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        folder = run_folder(root, "ac", corner)
        codes, f0 = [], []
        for path in sorted(folder.glob("trim_*.txt")):
            codes.append(int(path.stem.split("_")[1]))
            f0.append(measure.bandpass(*measure.read_ac(path, bench.AC_SWEEP))["f0_hz"] / 1e6)
        if len(codes) != 16:
            raise ValueError(f"{folder}: {len(codes)} trim codes, expected 16")
        ax.plot(codes, f0, "o-", ms=3, label=corner)
    ax.axhspan(19, 21, color="0.9", label="20 MHz ± 5 %")
    finish(fig, ax, ("TRIM code", "f0 (MHz)"),
           f"f0 by trim code, 27 C, extracted core; from run {root}", Path(out) / "trim_codes.png")


def plot_ook(root, out):
    """Envelope, replica threshold, READY and DATA of the tt ook run (its
    columns: time, DATA, READY, env, envref, the slicer's output)."""
    data = np.loadtxt(run_folder(root, "ook", "tt") / "ook.txt")
    if data.ndim != 2 or data.shape[1] != 6:
        raise ValueError(f"ook.txt: unexpected shape {data.shape}")
    time = data[:, 0] * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    top.plot(time, data[:, 3], lw=0.6, label="env")
    top.plot(time, data[:, 4], lw=0.8, label="envref")
    top.set_ylabel("V")
    top.legend(fontsize=8)
    top.grid(True, lw=0.3)
    bottom.plot(time, data[:, 2], lw=0.8, label="READY")
    bottom.plot(time, data[:, 1], lw=0.8, label="DATA")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=8)
    bottom.grid(True, lw=0.3)
    top.set_title(f"OOK at tt, 20 mVpp, 1 Mb/s, extracted core; from run {root}", fontsize=9)
    fig.tight_layout()
    fig.savefig(Path(out) / "ook_tt.png")
    plt.close(fig)


def printed(folder, name):
    """A figure that a command printed as `name = value` in its log."""
    text = (folder / "command.log").read_text()
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{folder}: {len(found)} lines '{name} = ...'")
    return float(found[0])


def plot_temperature(root, out):
    """f0 of the part trimmed at 27 C, from -20 to 85 C, at the three corners."""
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    temps = (-20, 27, 85)
    for corner in CORNERS:
        f0 = [printed(run_folder(root, "ac", corner, temp), "f0_mhz") for temp in temps]
        ax.plot(temps, f0, "o-", ms=4, label=corner)
    ax.axhspan(19, 21, color="0.9", label="20 MHz ± 5 %")
    finish(fig, ax, ("temperature (C)", "f0 after the 27 C trim (MHz)"),
           f"Trimmed f0 over temperature, extracted core; from run {root}",
           Path(out) / "f0_temperature.png")


def plot_ber(root, out):
    """The model's BER estimate against the input amplitude at the three corners."""
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        text = (run_folder(root, "model", corner) / "command.log").read_text()
        match = re.search(r"^model: BER estimate by input \(mVpp\) (.*)$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"{corner}: the model printed no BER curve")
        points = [tuple(float(x) for x in item.split(":")) for item in match.group(1).split()]
        vpp, ber = zip(*points)
        ax.semilogy(vpp, ber, "o-", ms=3, label=corner)
    ax.axhline(1e-3, color="0.6", lw=0.8)
    ax.axvline(20, color="0.7", lw=0.8)
    ax.set_ylim(1e-15, 1)
    finish(fig, ax, ("input (mVpp, differential)", "bit-error rate (estimate)"),
           f"Model BER estimate from .noise, not a transient count; from run {root}",
           Path(out) / "ber_estimate.png")


def pulse_points(root):
    """(GAIN level, input in V, worst pulse-width error in s with its sign, or None when
    DATA gave fewer pulses than runs of 1 bits) of every run under an
    amplitudes folder."""
    points = []
    for gain, levels in amplitudes.AMPLITUDES.items():
        for vpp in levels:
            name = amplitudes.bench_name(gain, vpp)
            log = Path(root) / f"{name}.log"
            if not log.is_file():
                raise FileNotFoundError(f"no run {name} under {root}")
            lines = log.read_text().splitlines()
            first = next((line for line in lines if line.startswith(f"{name} tt")), None)
            if first is None:
                raise ValueError(f"{name}: signoff printed no line for tt")
            values = amplitudes.figures(first)
            lost = re.search(r"pulses: (\d+) pulses for (\d+) runs", first)
            if "pulse_error_us" in values:
                points.append((gain, vpp, float(values["pulse_error_us"]) * 1e-6))
            elif lost and int(lost.group(1)) < int(lost.group(2)):
                points.append((gain, vpp, None))
            else:
                raise ValueError(f"{name}: neither a pulse-width error nor a lost pattern: {first}")
    return points


def plot_pulses(root, out):
    """DATA's worst pulse-width error against the input, both GAIN levels, tt."""
    points = pulse_points(root)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for gain, label, marker in (("normal", "GAIN high (full gain)", "o-"),
                                ("reduced", "GAIN low (about 20 dB less)", "s-")):
        kept = [(vpp, error) for level, vpp, error in points if level == gain and error is not None]
        lost = [vpp for level, vpp, error in points if level == gain and error is None]
        if kept:
            vpp, error = zip(*kept)
            ax.semilogx(np.array(vpp) * 1e3, np.array(error) * 1e6, marker, ms=4, label=label)
        for vpp in lost:
            ax.annotate("no DATA", (vpp * 1e3, 0), fontsize=7, ha="center",
                        xytext=(0, 6), textcoords="offset points")
            ax.plot([vpp * 1e3], [0], "x", color="0.3")
    ax.axhline(0.3, color="0.6", lw=0.8)
    ax.axhline(-0.3, color="0.6", lw=0.8)
    finish(fig, ax, ("input (mVpp, differential)", "worst pulse-width error (us)"),
           f"DATA against the bits' widths, tt, extracted core; from run {root}",
           Path(out) / "pulse_width.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run")
    parser.add_argument("out")
    parser.add_argument("--amplitudes", help="out folder of python3 -m ifc.amplitudes")
    args = parser.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for plot in (plot_ac, plot_trim, plot_ook, plot_temperature, plot_ber):
        plot(args.run, args.out)
    if args.amplitudes:
        plot_pulses(args.amplitudes, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
