"""Magic's antenna check on ifc_gmc, at the kit's ratios and at half of them."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.tech"
MAGICRC = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"
DONE = "ANTENNA CHECK DONE"
TIME_LIMIT = 600

# Feedback that extraction leaves besides antenna errors: the dummy
# half-units' devices have every terminal on one ground net.
KNOWN_FEEDBACK = [re.compile(r"device missing \d+ terminals?;\s*connecting remainder to node \S+", re.S)]

SCRIPT = """crashbackups stop
drc off
{tech}
gds read {gds}
load {cell}
select top cell
expand
extract do local
extract no all
extract all
antennacheck debug
antennacheck
feedback save {feedback}
puts "{done} [feedback count]"
quit -noprompt
"""


class AntennaError(Exception):
    pass


def scaled_tech(text, scale):
    """The tech file with every layer's ratio without a diode times scale."""
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["antenna"] and len(words) >= 4 and words[3] != "none":
            words[3] = f"{float(words[3]) * scale:g}"
            line = " " + " ".join(words)
            count += 1
        lines.append(line)
    if count == 0:
        raise AntennaError("the tech file holds no antenna ratios")
    return "\n".join(lines) + "\n"


def parse(log, feedback):
    """Antenna errors as (plane, x, y) boxes in um, from Magic's saved feedback.

    Every feedback entry must be an antenna error or a known extraction note,
    and the run must have reached its end with the same number of entries.
    """
    if "antennacheck finished." not in log:
        raise AntennaError("Magic did not finish the antenna check")
    done = re.findall(rf"^{DONE} (\d+)$", log, re.M)
    if len(done) != 1:
        raise AntennaError("Magic's run did not reach its end")
    entries = re.findall(r'^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)\nfeedback add "(.*?)"\s*\w*$',
                         feedback, re.M | re.S)
    if len(entries) != int(done[0]):
        raise AntennaError(f"{len(entries)} feedback entries read of {done[0]}")
    errors = []
    for x0, y0, x1, y1, text in entries:
        plane = re.fullmatch(r"Antenna error at plane (\w+(?: contact)?)\s*", text)
        if plane:
            # feedback boxes are in Magic's internal units of 5 nm
            errors.append((plane.group(1), (int(x0) + int(x1)) * 0.0025, (int(y0) + int(y1)) * 0.0025))
        elif not any(known.fullmatch(text.strip()) for known in KNOWN_FEEDBACK):
            raise AntennaError(f"unread feedback: {text.strip()[:80]}")
    return errors


def ratios(log):
    """The effective ratios that Magic prints for some of its errors."""
    return [(plane, float(value), float(limit)) for plane, value, limit in re.findall(
        r"Antenna violation detected at plane (\w+(?: contact)?)\s*\n\s*Effective antenna ratio "
        r"([\d.eE+-]+) > limit ([\d.eE+-]+)", log)]


def run(gds, cell, scale, work):
    if shutil.which("magic") is None:
        raise AntennaError("magic is not on the path")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    tech = ""
    if scale != 1.0:
        path = work / f"sky130A_x{scale:g}.tech"
        path.write_text(scaled_tech(TECH.read_text(), scale))
        tech = f"tech load {path}"
    feedback = work / f"feedback_x{scale:g}.txt"
    feedback.unlink(missing_ok=True)
    script = work / f"antenna_x{scale:g}.tcl"
    script.write_text(SCRIPT.format(tech=tech, gds=Path(gds).resolve(), cell=cell,
                                    feedback=feedback, done=DONE))
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                                cwd=work, capture_output=True, text=True, timeout=TIME_LIMIT,
                                stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise AntennaError(f"Magic ran past {TIME_LIMIT} s") from error
    log = result.stdout + result.stderr
    (work / f"antenna_x{scale:g}.log").write_text(log)
    if result.returncode != 0:
        raise AntennaError(f"Magic exited with {result.returncode}")
    if not feedback.exists():
        raise AntennaError("Magic wrote no feedback file")
    return parse(log, feedback.read_text()), ratios(log)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/ifc_gmc.gds")
    parser.add_argument("--cell", default="ifc_gmc")
    parser.add_argument("--out", default="build/antenna")
    parser.add_argument("--scan", action="store_true",
                        help="also bracket the largest ratio with smaller limits")
    args = parser.parse_args()

    # At half the kit's ratios a net without a diode must pass too; a net
    # that fails there needs a kit diode beside its gates.
    failed = False
    scales = [1.0, 0.5] + ([0.25, 0.125, 0.0625] if args.scan else [])
    for scale in scales:
        try:
            errors, printed = run(args.gds, args.cell, scale, Path(args.out))
        except AntennaError as error:
            print(f"antenna x{scale:g}: {error}")
            return 1
        planes = sorted({plane for plane, _, _ in errors})
        print(f"antenna x{scale:g}: {len(errors)} errors" + (f" on {', '.join(planes)}" if planes else ""))
        for plane, value, limit in sorted(printed, key=lambda item: -item[1] / item[2])[:3]:
            print(f"  {plane}: ratio {value:.3g} against {limit:g}")
        for plane, x, y in errors[:10]:
            print(f"  {plane} at ({x:.2f}, {y:.2f})")
        if scale >= 0.5 and errors:
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
