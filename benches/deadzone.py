#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# deadzone.py  Ringamp dead-zone sweep over corners and samples
# -----------------------------------------------------------------------------
"""Dead-zone sweep: python3 benches/deadzone.py [--jobs 4] [--samples 2] [--reuse].

Runs the ringamp testbench on the schematic netlists with the injection
capacitors CINJP and CINJN set to each side in SIDES, at the corners in
CORNERS, for fixed-seed mismatch samples. The sweep runs outside sign-off and
outside CI, and reads the schematic, not an extracted layout. It stops after
the two largest steps (both signs), which is where lock is hardest. The table
and the plot go to doc/deadzone_sweep.txt and doc/deadzone_sweep.png; --reuse
reads the logs of the last sweep instead of running it again.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "deadzone"
NETLIST = ROOT / "build" / "netlist"
DOC = ROOT / "doc"

CELLS = ["bias", "strongarm", "flash", "bootswitch", "raboost", "stageload", "ringamp", "mdac", "stage_core"]
LIMIT_MV = 0.5

# ---------------------------------------------------------------- corners
# name: MOS corner, passives, supply, temperature
CORNERS = {
    "ss_cold": ("ss", "wcs", 1.08, -40),
    "ff_hot":  ("ff", "bcs", 1.32, 105),
    "ff_cold": ("ff", "bcs", 1.32, -40),
    "sf":      ("sf", "typ", 1.20, 27),
    "fs":      ("fs", "typ", 1.20, 27),
}

# Injection capacitor side in um, so VOS grows with the side squared. Sides
# under 1.14 um are smaller than the kit's smallest MIM and show the trend only.
SIDES = [0.85, 1.0, 1.15, 1.3, 1.45]


# ---------------------------------------------------------------- deck
def header(corner, seed):
    mos, passive, vdd, temp = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    diode = {"ss": "ss", "ff": "ff"}.get(mos, "tt")
    lines = [
        f"* dead-zone sweep at {corner}, sample {seed}",
        f".lib {models}/cornerMOSlv.lib mos_{mos}_mismatch",
        f".lib {models}/cornerMOShv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".lib {models}/cornerHBT.lib hbt_{passive}",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param dvdd={vdd}",
        ".param vrp=0.85",
        ".param vrn=0.25",
        ".param vcm=0.55",
    ]
    return "\n".join(lines) + "\n"


def cells(side):
    """The leaf netlists, with both injection capacitors set to one side."""
    text = ""
    for cell in CELLS:
        path = NETLIST / f"{cell}.spice"
        if not path.exists():
            raise SystemExit(f"deadzone: {path} missing, run make all first")
        text += path.read_text() + "\n"
    pattern = re.compile(r"^(XCINJ[PN] .* cap_cmim) w=\S+ l=\S+", re.MULTILINE)
    text, count = pattern.subn(rf"\1 w={side}e-6 l={side}e-6", text)
    if count != 2:
        raise SystemExit(f"deadzone: expected two injection capacitors, found {count}")
    return text


def bench():
    """The testbench after its include line, cut to the two largest steps."""
    text = (ROOT / "benches" / "ringamp.sp").read_text()
    text = text.split(".include spice/stage.spice", 1)[1]
    text, stop = re.subn(r"^tran 100p \S+ ", "tran 100p 175n ", text, flags=re.MULTILINE)
    text, loop = re.subn(r"^while window < \d+", "while window < 2", text, flags=re.MULTILINE)
    if stop != 1 or loop != 2:
        raise SystemExit("deadzone: bench layout changed, update the cut")
    stage = (ROOT / "spice" / "stage.spice").read_text()
    return stage + text


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {kit / n}\n" for n in names)


# ---------------------------------------------------------------- runs
def run(job, reuse=False):
    corner, side, seed = job
    folder = BUILD / f"{corner}_cinj{side}_s{seed}"
    log = folder / "run.log"
    if not reuse:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(spiceinit())
        (folder / "cells.spice").write_text(cells(side))
        (folder / "run.sp").write_text(header(corner, seed) + ".include cells.spice\n" + bench())
        with open(log, "w") as out:
            subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if not log.exists():
        return job, {}
    figures = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return job, figures


def table(results, samples):
    lines = [f"Dead-zone sweep, schematic, {samples} mismatch samples a point, two largest steps.",
             "Drift and X error are the worst over stage 1 and stage 2 and the samples.",
             "",
             f"{'corner':8} {'cinj_um':>7} {'vos_mv':>7} {'drift_mv':>9} {'x_error_mv':>10} {'locks':>5}"]
    for corner in CORNERS:
        for side in SIDES:
            rows = [figures for (c, s, _), figures in results if c == corner and s == side]
            def worst(name):
                values = [row.get(name, float("nan")) for row in rows]
                return max(values) if values and all(v == v for v in values) else float("nan")
            def mean(name):
                values = [row[name] for row in rows if name in row]
                return sum(values) / len(values) if values else float("nan")
            drift, error = worst("drift_mv"), worst("x_error_mv")
            locks = "yes" if drift <= LIMIT_MV and error <= LIMIT_MV else "no"
            lines.append(f"{corner:8} {side:7.2f} {mean('vos_mv'):7.1f} "
                         f"{drift:9.3f} {error:10.3f} {locks:>5}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- plot
def plot(results, path):
    """Worst drift or X error against VOS, one colour a corner, log scale."""
    width, height, left, bottom, top, right = 480, 320, 60, 40, 30, 110
    colours = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e"]
    points = {}
    for corner in CORNERS:
        for side in SIDES:
            rows = [f for (c, s, _), f in results if c == corner and s == side]
            if rows and all("drift_mv" in r and "vos_mv" in r for r in rows):
                vos = sum(r["vos_mv"] for r in rows) / len(rows)
                drift = max(max(r["drift_mv"], r.get("x_error_mv", 0)) for r in rows)
                points.setdefault(corner, []).append((vos, max(drift, 1e-3)))
    every = [p for line in points.values() for p in line]
    if not every:
        raise SystemExit("deadzone: no run printed its figures")
    import math
    xmax = max(v for v, _ in every) * 1.1
    ymin, ymax = -2, 2
    def x(v):
        return left + (width - left - right) * v / xmax
    def y(d):
        return height - bottom - (height - top - bottom) * (math.log10(d) - ymin) / (ymax - ymin)
    svg = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
           f'font-family="DejaVu Sans">',
           f'<rect width="{width}" height="{height}" fill="white"/>',
           f'<line x1="{left}" y1="{height - bottom}" x2="{width - right}" y2="{height - bottom}" stroke="black"/>',
           f'<line x1="{left}" y1="{top}" x2="{left}" y2="{height - bottom}" stroke="black"/>']
    for power in range(ymin, ymax + 1):
        svg.append(f'<text x="{left - 6}" y="{y(10 ** power) + 4}" font-size="11" text-anchor="end">'
                   f'1e{power}</text>')
    svg.append(f'<line x1="{left}" y1="{y(LIMIT_MV)}" x2="{width - right}" y2="{y(LIMIT_MV)}" '
               f'stroke="grey" stroke-dasharray="4,3"/>')
    for step in range(0, 6):
        value = xmax * step / 5
        svg.append(f'<text x="{x(value)}" y="{height - bottom + 16}" font-size="11" '
                   f'text-anchor="middle">{value:.0f}</text>')
    svg.append(f'<text x="{(width - right + left) / 2}" y="{height - 6}" font-size="12" '
               f'text-anchor="middle">VOS at the INV2 inputs (mV)</text>')
    svg.append(f'<text x="{left}" y="{top - 6}" font-size="12">worst drift or X error (mV)</text>')
    for index, (corner, line) in enumerate(points.items()):
        colour = colours[index % len(colours)]
        line.sort()
        for v, d in line:
            svg.append(f'<circle cx="{x(v):.1f}" cy="{y(d):.1f}" r="3" fill="{colour}"/>')
        svg.append(f'<text x="{width - right + 8}" y="{top + 16 * (index + 1)}" font-size="12" '
                   f'fill="{colour}">{corner}</text>')
    svg.append("</svg>")
    source = BUILD / "deadzone_sweep.svg"
    source.write_text("\n".join(svg) + "\n")
    subprocess.run(["magick", str(source), str(path)], check=True)


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--samples", type=int, default=2)
    parser.add_argument("--reuse", action="store_true")
    options = parser.parse_args()

    BUILD.mkdir(parents=True, exist_ok=True)
    jobs = [(corner, side, seed) for corner in CORNERS for side in SIDES
            for seed in range(1, options.samples + 1)]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda job: run(job, options.reuse), jobs))

    failed = [job for job, figures in results if "drift_mv" not in figures]
    text = table(results, options.samples)
    if failed:
        text += "\nRuns that printed no drift: " + ", ".join(f"{c} cinj {s} seed {n}" for c, s, n in failed) + "\n"
    (DOC / "deadzone_sweep.txt").write_text(text)
    plot(results, DOC / "deadzone_sweep.png")
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
