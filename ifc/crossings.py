"""Each block's shortest bench at the crossings of the specification's ranges.

Writes a configuration with the crossing corners next to the channel's own, runs
every bench once at each crossing through `signoff sim`, and collects what the
runs printed in one summary. Nothing here gates CI.
"""

import argparse
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ifchannel.toml"

# name: process, res and cap, vdd, temp
CROSSINGS = {
    "ss_cold_low": ("ss", "typical", 1.62, -20),
    "ff_hot_low": ("ff", "low", 1.62, 85),
    "ss_passives_low": ("ss", "low", 1.62, -20),
    "ff_passives_high": ("ff", "high", 1.98, 85),
}

# the shortest bench that exercises each block
BENCHES = {
    "startup": "ifc_bias",
    "ac": "ifc_input, ifc_gmc, ifc_tune",
    "ook": "ifc_amp, ifc_det, ifc_slicer",
}


def write_config(out, base=CONFIG):
    lines = [f'include = "{base}"', ""]
    for name, (process, passives, vdd, temp) in CROSSINGS.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"']
        if passives != "typical":
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        lines += [f"vdd = {vdd}", f"temp = {temp}", ""]
    path = out / "crossings.toml"
    path.write_text("\n".join(lines))
    return path


def command(config, bench, crossing, out):
    temp = CROSSINGS[crossing][3]
    return ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", crossing,
            "--samples", "0", "--at", f"temp={temp}", "-j", "1",
            "--out", str((out / f"{crossing}_{bench}").relative_to(ROOT))]


def run_queue(runs, jobs):
    """Runs each (argv, log path) from the project's root, `jobs` at a time."""
    pending, running = list(runs), []
    while pending or running:
        while pending and len(running) < jobs:
            argv, path = pending.pop(0)
            log = path.open("w")
            running.append((subprocess.Popen(argv, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log))
        for process, log in list(running):
            if process.poll() is not None:
                log.close()
                running.remove((process, log))
        time.sleep(5)


def run_all(config, out, jobs, benches, crossings):
    run_queue([(command(config, bench, crossing, out), out / f"{crossing}_{bench}.log")
               for crossing in crossings for bench in benches], jobs)


def summary(out, benches, crossings):
    lines = ["| Crossing | Bench | Printed |", "| --- | --- | --- |"]
    for crossing in crossings:
        for bench in benches:
            log = out / f"{crossing}_{bench}.log"
            text = log.read_text().splitlines() if log.is_file() else ["not run"]
            first = next((line for line in text if line.startswith(bench)), "no figures")
            lines.append(f"| {crossing} | {bench} | {first} |")
            for line in text:
                if line.startswith("row "):
                    lines.append(f"| {crossing} | {bench} | {line} |")
    path = out / "summary.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="work/crossings")
    parser.add_argument("--config", default=CONFIG, help="the configuration the crossings extend")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS))
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    benches = args.bench or list(BENCHES)
    crossings = args.crossing or list(CROSSINGS)
    config = write_config(out, args.config)
    run_all(config, out, args.jobs, benches, crossings)
    print(summary(out, benches, crossings).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
