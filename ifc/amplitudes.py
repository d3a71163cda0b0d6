"""DATA's pulse-width error against input amplitude, at both GAIN levels.

Writes a configuration with one pulses bench per amplitude and level next to
the channel's own, runs each once at tt through `signoff sim`, and collects
what they printed in one summary. Nothing here gates CI.
"""

import argparse
import sys
from pathlib import Path

from ifc import bench, crossings

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ifchannel.toml"
CELLS = bench.CHANNEL_CELLS

# amplitudes (V peak to peak) run at each GAIN level
AMPLITUDES = {
    "normal": [0.01, 0.02, 0.1, 0.3, 1.0],
    "reduced": [0.1, 0.3, 1.0],
}
FIGURES = ["bit_errors", "pulse_error_us", "pulse_error_max_us", "fall_delay_max_us", "env_peak_mv", "cpu_s"]


def bench_name(gain, vpp):
    return f"pulses_{gain}_{vpp * 1e3:g}mv"


def write_config(out, base=CONFIG):
    lines = [f'include = "{base}"', ""]
    for gain, amplitudes in AMPLITUDES.items():
        for vpp in amplitudes:
            lines += ["[[bench]]", f'name = "{bench_name(gain, vpp)}"',
                      f'command = "python3 -m ifc.bench pulses --vpp {vpp:g} --gain {gain}"',
                      "cell = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]", ""]
    path = out / "amplitudes.toml"
    path.write_text("\n".join(lines))
    return path


def command(config, bench, out):
    return ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", "tt",
            "--samples", "0", "-j", "1", "--out", str((out / bench).relative_to(ROOT))]


def run_all(config, out, jobs, benches):
    crossings.run_queue([(command(config, bench, out), out / f"{bench}.log") for bench in benches], jobs)


def figures(line):
    """name=value pairs of the line that signoff prints for a run."""
    values = {}
    for item in line.split(":", 1)[-1].split(","):
        name, _, value = item.strip().partition("=")
        if value:
            values[name] = value
    return values


def summary(out, benches):
    lines = ["| GAIN | Input (mVpp) | " + " | ".join(FIGURES) + " |",
             "| --- | --- |" + " --- |" * len(FIGURES)]
    for gain, amplitudes in AMPLITUDES.items():
        for vpp in amplitudes:
            bench = bench_name(gain, vpp)
            if bench not in benches:
                continue
            log = out / f"{bench}.log"
            text = log.read_text().splitlines() if log.is_file() else []
            first = next((line for line in text if line.startswith(f"{bench} tt")), "")
            values = figures(first)
            if values:
                row = " | ".join(values.get(name, "not printed") for name in FIGURES)
            else:
                row = (first.split(":", 1)[-1].strip() or "not run") + " |" * (len(FIGURES) - 1)
            lines.append(f"| {gain} | {vpp * 1e3:g} | {row} |")
    path = out / "summary.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="work/amplitudes")
    parser.add_argument("--config", default=CONFIG, help="the configuration the benches extend")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", help="only these benches, by name")
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    names = [bench_name(gain, vpp) for gain, amplitudes in AMPLITUDES.items() for vpp in amplitudes]
    unknown = sorted(set(args.bench or []) - set(names))
    if unknown:
        parser.error("no bench " + ", ".join(unknown) + "; the benches are " + ", ".join(names))
    benches = args.bench or names
    config = write_config(out, args.config)
    run_all(config, out, args.jobs, benches)
    print(summary(out, benches).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
