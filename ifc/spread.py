"""Untrimmed and trimmed f0 spread from the model bench, outside CI."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ifchannel.toml"
TARGET_MHZ = 20.0
CODES = range(16)
SEED = 20261224
POPULATION = 10000

# the kit's RC corners at 27 C and 1.8 V: process, then res and cap together
PROCESSES = ("tt", "ss", "ff")
PASSIVES = ("typical", "low", "high")


def corner_name(process, passives):
    return f"rc_{process}_{passives}"


def write_config(out):
    lines = [f'include = "{CONFIG}"', ""]
    for process in PROCESSES:
        for passives in PASSIVES:
            lines += ["[[corner]]", f'name = "{corner_name(process, passives)}"',
                      f'process = "{process}"']
            if passives != "typical":
                lines += [f'res = "{passives}"', f'cap = "{passives}"']
            lines += ["vdd = 1.8", "temp = 27", ""]
    path = out / "spread.toml"
    path.write_text("\n".join(lines))
    return path


def simulate(arguments, log):
    with log.open("w") as handle:
        return subprocess.run(["signoff", "sim"] + arguments, cwd=ROOT, stdout=handle,
                              stderr=subprocess.STDOUT).returncode


def run_corners(out, jobs):
    config = write_config(out)
    names = ",".join(corner_name(p, r) for p in PROCESSES for r in PASSIVES)
    return simulate([str(config.relative_to(ROOT)), "model", "--corner", names, "-j", str(jobs),
                     "--samples", "0", "--out", str((out / "corners").relative_to(ROOT))],
                    out / "corners.log")


def run_mismatch(out, jobs, samples):
    return simulate([CONFIG, "model", "--corner", "tt", "--samples", str(samples), "-j", str(jobs),
                     "--out", str((out / "mismatch").relative_to(ROOT))], out / "mismatch.log")


def read_run(folder):
    """What one model run printed: its figures and its f0 by code at 27 C."""
    log = folder / "command.log"
    if not log.is_file():
        return {"folder": folder.name, "failed": "no command.log"}
    text = log.read_text()
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.MULTILINE)}
    table = re.search(r"^model: f0 by code at 27 C \(MHz\) (.*)$", text, re.MULTILINE)
    run = {"folder": folder.name, "figures": figures}
    if not table or "f0_error_pct" not in figures:
        # the bench prints its error last, after its own "model:" lines
        run["failed"] = next((line for line in reversed(text.splitlines()) if line.startswith("model:")
                              and "by code" not in line and "BER" not in line), "no figures")
        return run
    run["table"] = {int(c): float(f) for c, f in (item.split(":") for item in table.group(1).split())}
    if sorted(run["table"]) != list(CODES):
        run["failed"] = "the f0 table lacks codes"
    return run


def runs_in(folder):
    spec = folder / "spec" / "model"
    return [read_run(path) for path in sorted(spec.iterdir())] if spec.is_dir() else []


def trimmed(table):
    code = min(table, key=lambda c: (abs(table[c] - TARGET_MHZ), c))
    return code, table[code]


def population(samples, count=POPULATION, seed=SEED):
    """Dies drawn from the model: each code's f0 scales with one lognormal
    factor, of the spread the mismatch samples show at the middle code."""
    untrimmed = np.array([run["table"][8] for run in samples])
    if len(untrimmed) < 4:
        raise ValueError("the population needs four or more mismatch samples")
    sigma = float(np.std(np.log(untrimmed), ddof=1))
    mean_table = {c: float(np.exp(np.mean([math.log(run["table"][c]) for run in samples])))
                  for c in CODES}
    rng = np.random.default_rng(seed)
    factors = np.exp(rng.normal(0.0, sigma, count))
    codes = np.array(list(CODES))
    grid = np.array([mean_table[c] for c in codes])[None, :] * factors[:, None]
    best = np.argmin(np.abs(grid - TARGET_MHZ), axis=1)
    return sigma, grid[:, 8], grid[np.arange(count), best]


def report(out, figure):
    corners, samples = runs_in(out / "corners"), runs_in(out / "mismatch")
    lines = ["# f0 spread from the model bench", "",
             f"Written by `python3 -m ifc.spread report` from the runs in {out.relative_to(ROOT)}.", "",
             "## RC corners at 27 C and 1.8 V", "",
             "| Run | f0 at code 8 (MHz) | Model code | Trimmed f0 (MHz) | Channel code | Model against channel (%) |",
             "| --- | --- | --- | --- | --- | --- |"]
    for run in corners + samples:
        if run in samples and run is samples[0]:
            lines += ["", "## Mismatch samples at tt", "",
                      "| Run | f0 at code 8 (MHz) | Model code | Trimmed f0 (MHz) | Channel code | Model against channel (%) |",
                      "| --- | --- | --- | --- | --- | --- |"]
        if "failed" in run:
            lines.append(f"| {run['folder']} | failed: {run['failed']} | | | | |")
            continue
        code, f0 = trimmed(run["table"])
        fig = run["figures"]
        lines.append(f"| {run['folder']} | {run['table'][8]:.3f} | {code} | {f0:.3f} | "
                     f"{fig.get('code_channel', float('nan')):.0f} | {fig['f0_error_pct']:.3f} |")
    good_corners = [r for r in corners if "failed" not in r]
    # the nominal run that comes with the samples is no draw of the population
    good_samples = [r for r in samples if "failed" not in r and r["folder"] != "tt"]
    lines += [""]
    if good_corners:
        at8 = [r["table"][8] for r in good_corners]
        lines.append(f"Untrimmed f0 at code 8 over the RC corners: {min(at8):.3f} to {max(at8):.3f} MHz "
                     f"(ratio {max(at8) / min(at8):.3f}).")
        ends = [(r["folder"], r["table"][0], r["table"][15]) for r in good_corners]
        outside = [name for name, low, high in ends if not low <= TARGET_MHZ <= high]
        lines.append("Corners whose codes do not reach 20 MHz: " + (", ".join(outside) or "none") + ".")
    try:
        sigma, raw, done = population(good_samples)
    except ValueError as error:
        lines.append(f"No model population: {error}.")
    else:
        lines += ["", f"Model population of {POPULATION} dies at tt (seed {SEED}), one lognormal Gm/C "
                  f"factor of sigma {sigma * 100:.2f} % from {len(good_samples)} mismatch samples: "
                  f"untrimmed f0 at code 8 {np.percentile(raw, 0.135):.3f} to {np.percentile(raw, 99.865):.3f} MHz "
                  f"(plus and minus three sigma), trimmed {done.min():.3f} to {done.max():.3f} MHz."]
        draw(figure, raw, done, good_corners)
    (out / "summary.md").write_text("\n".join(lines) + "\n")
    return out / "summary.md"


def draw(path, raw, done, corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    bins = np.linspace(17, 23, 121)
    ax.hist(raw, bins=bins, alpha=0.6, label="untrimmed, code 8")
    ax.hist(done, bins=bins, alpha=0.6, label="trimmed")
    for run in corners:
        ax.axvline(trimmed(run["table"])[1], color="k", lw=0.6)
    ax.axvspan(19, 21, color="g", alpha=0.08, label="±5 %")
    ax.set_xlabel("f0 at 27 °C (MHz)")
    ax.set_ylabel("dies")
    ax.set_title("Model population at tt; lines: trimmed RC corners", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["corners", "mismatch", "report"])
    parser.add_argument("--out", default="work/spread")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--samples", type=int, default=16)
    parser.add_argument("--figure", default="doc/img/f0_spread.png")
    parser.add_argument("--summary", default="doc/design-notes/f0_spread.md")
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if args.step == "corners":
        return run_corners(out, args.jobs)
    if args.step == "mismatch":
        return run_mismatch(out, args.jobs, args.samples)
    summary = report(out, ROOT / args.figure)
    (ROOT / args.summary).write_text(summary.read_text())
    print(summary.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
