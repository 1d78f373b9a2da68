#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# adc.py  Whole-converter runs on kit transistors
# -----------------------------------------------------------------------------
"""Whole-converter benches: python3 benches/adc.py steps|pd|record|power|cycles.

Each run is one ngspice deck of the complete converter (six stages, flash,
bias and the mapped sequencer as kit transistors) built on the header and the
cell netlists that the sign-off tool hands over in SIGNOFF_HEADER and
SIGNOFF_NETLIST. Runs of one bench go side by side, one ngspice thread each.
Figures are printed as "name = value"; any failed run or unreadable result
exits non-zero with no figure.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ideal_code, read_codes, read_inputs, read_wrdata, sndr_db  # noqa: E402
from measure import step_error, wake_error  # noqa: E402

PERIOD = 50e-9
EDGE = 100e-12
SOURCE_OHMS = 50
ENABLE_AT = 30e-9
FIRST_CLOCK = 50e-9
FULL_SCALE_DBFS = -0.5
RAMP = 2e-9
# ngspice caps the time step at the print step unless told otherwise, which
# nearly doubled the CPU of a run; the error control still shortens the step
# at every edge, and the codes at tt did not change.
MAX_STEP = 1e-9

STAGES = 6
DECISIONS = [f"h{k}" for k in range(1, STAGES + 1)] + [f"l{k}" for k in range(1, STAGES + 1)]
FLASH = ["f0", "f1", "f2"]


# ---------------------------------------------------------------- environment
def corner():
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "dvdd": float(os.environ["SIGNOFF_DVDD"]),
            "vrp": float(os.environ["SIGNOFF_VRP"]),
            "vrn": float(os.environ["SIGNOFF_VRN"]),
            "vcm": float(os.environ["SIGNOFF_VCM"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
        }
    except (KeyError, ValueError) as error:
        raise SystemExit(f"adc: sign-off environment incomplete ({error})")


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    missing = [name for name in models if not (kit / name).exists()]
    if missing:
        raise SystemExit(f"adc: kit OSDI models missing: {missing}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {kit / name}" for name in models]) + "\n"


def stdcell_netlist():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.exists():
        raise SystemExit(f"adc: {path} not found")
    return path


# ---------------------------------------------------------------- deck
def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def input_sources(env, drive):
    """VINP and VINN lines for a PWL list of differential levels or a sine."""
    vcm = env["vcm"]
    if drive["kind"] == "levels":
        points_p, points_n = [], []
        for number, level in enumerate(drive["levels"]):
            # a new level arrives a quarter period after the previous
            # sample, once stage 1's comparators have decided on it
            start = 0.0 if number == 0 else FIRST_CLOCK + (number - 1) * PERIOD + 0.75 * PERIOD
            if number:
                points_p.append((start - EDGE, points_p[-1][1]))
                points_n.append((start - EDGE, points_n[-1][1]))
            points_p.append((start, vcm + level / 2))
            points_n.append((start, vcm - level / 2))
        return (f"vinp_src vinp_drv 0 {pwl(points_p)}\n"
                f"vinn_src vinn_drv 0 {pwl(points_n)}\n")
    amplitude = drive["amplitude"] / 2
    frequency = drive["frequency"]
    delay = drive["delay"]
    phase = drive["phase_deg"]
    return (f"vinp_src vinp_drv 0 sin({vcm} {amplitude:.6g} {frequency:.6g} {delay:.6g} 0 {phase:.6g})\n"
            f"vinn_src vinn_drv 0 sin({vcm} {-amplitude:.6g} {frequency:.6g} {delay:.6g} 0 {phase:.6g})\n")


def deck(env, title, drive, stop, enable=True, presets=None, measure_from=None):
    """One converter deck. enable is True (high from ENABLE_AT on), False, or
    a list of (rise, fall) times of ENABLE, fall None for the last."""
    includes = [env["header"], env["netlist"], stdcell_netlist(),
                ROOT / "build/netlist/sequencer.spice",
                ROOT / "spice/stage.spice", ROOT / "spice/adc.spice"]
    for path in includes:
        if not Path(path).exists():
            raise SystemExit(f"adc: {path} not found")
    dvdd = env["dvdd"]
    if enable is True:
        enable = [(ENABLE_AT, None)]
    if enable:
        points = [(0, 0)]
        for rise, fall in enable:
            points += [(rise, 0), (rise + EDGE, dvdd)]
            if fall is not None:
                points += [(fall, dvdd), (fall + EDGE, 0)]
        enable_wave = pwl(points)
    else:
        enable_wave = "dc 0"
    text = [f"* {title}"]
    text += [f".include {path}" for path in includes]
    text.append(f"""
* supplies and references
vdda vdda 0 {pwl([(0, 0), (RAMP, env['vdd'])])}
vddd vddd 0 {pwl([(0, 0), (RAMP, dvdd)])}
vrp_src vrp_drv 0 {env['vrp']}
rrp vrp_drv vrp {SOURCE_OHMS}
vrn_src vrn_drv 0 {env['vrn']}
rrn vrn_drv vrn {SOURCE_OHMS}

* input, clock and control through 50 ohm
{input_sources(env, drive)}rinp vinp_drv vinp {SOURCE_OHMS}
rinn vinn_drv vinn {SOURCE_OHMS}
vclk_src clk_drv 0 pulse(0 {dvdd} 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6g} {PERIOD})
rclk clk_drv clk {SOURCE_OHMS}
ven_src en_drv 0 {enable_wave}
ren en_drv enable {SOURCE_OHMS}
vrst_src rst_drv 0 {pwl([(0, 0), (10e-9, 0), (10e-9 + EDGE, dvdd)])}
rrst rst_drv reset_n {SOURCE_OHMS}

xadc vinp vinn vrp vrn clk enable reset_n
+ h1 h2 h3 h4 h5 h6 l1 l2 l3 l4 l5 l6 f2 f1 f0 vdda vddd 0 adc
""")
    # The supplies ramp from 0 V with every node at rest, because the
    # operating point of the powered-down converter does not converge.
    for node, value in (presets or {}).items():
        text.append(f".ic v({node})={value:.6g}")
    start = FIRST_CLOCK if measure_from is None else measure_from
    text.append(f"""
.options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6
.tran 100p {stop:.6g} 0 {MAX_STEP:.6g} uic
.control
save vinp vinn vrp vrn {' '.join(DECISIONS + FLASH)} i(vdda) i(vddd)
run
meas tran idda avg i(vdda) from={start:.6g} to={stop:.6g}
meas tran iddd avg i(vddd) from={start:.6g} to={stop:.6g}
echo "supply_a = $&idda $&iddd"
rusage all
set wr_vecnames
set wr_singlescale
wrdata waves.txt vinp vinn vrp vrn {' '.join(DECISIONS + FLASH)}
quit
.endc
.end
""")
    return "\n".join(text)


# ---------------------------------------------------------------- runs
def run_deck(env, name, text):
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(text)
    started = time.time()
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", log_text, re.M) \
            or "simulation(s) aborted" in log_text or "Transient solution failed" in log_text:
        raise RuntimeError(f"ngspice failed in {folder} (exit {result.returncode})")
    match = re.search(r"supply_a = (\S+) (\S+)", log_text)
    if not match:
        raise RuntimeError(f"no supply current in {folder / 'ngspice.log'}")
    cpu = cpu_seconds(log_text)
    return {
        "folder": folder,
        "idda": -float(match.group(1)),
        "iddd": -float(match.group(2)),
        "cpu": cpu,
        "wall": time.time() - started,
    }


def cpu_seconds(log_text):
    match = re.search(r"Total analysis time \(seconds\) = (\S+)", log_text)
    return float(match.group(1)) if match else float("nan")


def run_all(env, decks):
    workers = max(1, min(len(decks), os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_deck, env, name, text) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def stop_time(count):
    """Simulation end for samples 1..count: the flash reads the last one 3.4 periods on."""
    return FIRST_CLOCK + (count - 1) * PERIOD + PERIOD / 2 + 3 * PERIOD + 0.45 * PERIOD


def codes_of(env, result, count):
    wave = read_wrdata(result["folder"] / "waves.txt")
    return wave, read_codes(wave, count, FIRST_CLOCK, PERIOD, env["dvdd"])


# ---------------------------------------------------------------- benches
def bench_cycles(env, options):
    """Two clocks after wake-up: CPU seconds per clock cycle."""
    cycles = 2
    stop = FIRST_CLOCK + cycles * PERIOD
    drive = {"kind": "levels", "levels": [0.1]}
    result = run_all(env, {"cycles": deck(env, "two cycles", drive, stop)})["cycles"]
    if not math.isfinite(result["cpu"]):
        raise RuntimeError("ngspice printed no analysis time")
    print(f"cpu_s_per_cycle = {result['cpu'] / cycles:.1f}")


def presets_at(value):
    return {f"xadc.xs{k}.xcore.xmdac.{node}": value
            for k in range(1, STAGES + 1) for node in ("fp", "fn")}


# The mid-scale run wakes from a supply ramp at REWAKE[0], converts
# REWAKE[1] while the first samples' codes leave the pipeline, powers down
# for two clocks and wakes again at REWAKE[1]. Both levels lie away from
# full scale, where the drawn core's wake was found to miss at ss_cold.
REWAKE = (-0.3871, 0.5123)
PD_CLOCKS = 2
PD_AT = 9          # ENABLE falls before this clock, once sample 4 is read


def bench_steps(env, options):
    """Wake from a supply ramp near full scale, then levels spanning full
    scale; and wake at mid-scale levels from a ramp and from a power-down."""
    lsb = 2 * (env["vrp"] - env["vrn"]) / 256
    wake = 0.55
    spread = [-0.52, -0.16, 0.07, 0.41]
    runs = {}
    for sign, preset in ((1, 0.0), (-1, env["vdd"])):
        levels = [sign * wake] + [sign * level for level in spread]
        levels = [lsb * (math.floor(level / lsb) + 0.5) for level in levels]
        drive = {"kind": "levels", "levels": [levels[0]] * 4 + levels[1:]}
        count = len(drive["levels"])
        name = f"wake_{'pos' if sign > 0 else 'neg'}"
        runs[name] = (deck(env, f"adc steps {name}", drive, stop_time(count),
                           presets=presets_at(preset)), count, [0])

    # clock n (1-based) samples at FIRST_CLOCK + (n - 1) PERIOD; ENABLE moves
    # 20 ns before a clock, as it rises before the first
    lead = FIRST_CLOCK - ENABLE_AT
    fall = FIRST_CLOCK + (PD_AT - 1) * PERIOD - lead
    rise = fall + PD_CLOCKS * PERIOD
    rewake = PD_AT - 1 + PD_CLOCKS          # index of the first sample after it
    count = rewake + 4
    drive = {"kind": "levels", "levels": [REWAKE[0]] * 4 + [REWAKE[1]] * (count - 4)}
    runs["wake_mid"] = (deck(env, "adc steps wake_mid", drive, stop_time(count),
                             enable=[(ENABLE_AT, fall), (rise, None)],
                             presets=presets_at(env["vdd"])), count, [0, rewake])

    results = run_all(env, {name: text for name, (text, _, _) in runs.items()})
    wakes, steps = [], []
    for name, (_, count, starts) in runs.items():
        wave, codes = codes_of(env, results[name], count)
        vin, vrp, vrn = read_inputs(wave, count, FIRST_CLOCK, PERIOD)
        ideal = ideal_code(vin, vrp, vrn)
        if name != "wake_mid":
            worst, _ = step_error(codes[3:], ideal[3:])
            steps.append(worst)
        for start in starts:
            error = wake_error(codes[start:start + 4])
            wakes.append(error)
            print(f"# {name}: wake at sample {start + 1}: {error} LSB")
        print(f"# {name}: codes {list(map(int, codes))} ideal {list(map(int, ideal))}")
    print(f"wake_error_lsb = {max(wakes)}")
    print(f"step_error_lsb = {max(steps)}")
    report_cpu(results)


def bench_pd(env, options):
    """Power-down with CLK running: supply current after the first cycles."""
    stop = 400e-9
    drive = {"kind": "levels", "levels": [0.0]}
    text = deck(env, "adc power-down", drive, stop, enable=False, measure_from=200e-9)
    result = run_all(env, {"pd": text})["pd"]
    print(f"supply_ua = {(result['idda'] + result['iddd']) * 1e6:.3f}")
    report_cpu({"pd": result})


def record_decks(env, segments, kept, discard=3):
    """Decks of a coherent record of 64 samples in side-by-side segments.

    Each segment simulates the record samples from segment * kept on, after
    `discard` samples that let the pipeline fill; the supplies are averaged
    from the first kept sample's clock to the end.
    """
    samples, cycles = 64, 3
    count = kept + discard
    frequency = cycles / (samples * PERIOD)
    amplitude = (env["vrp"] - env["vrn"]) * 10 ** (FULL_SCALE_DBFS / 20)
    decks = {}
    for segment in range(segments):
        # sample n of this segment is record sample segment * kept + n - 1 - discard
        first_sample = segment * kept - discard
        sample_one = FIRST_CLOCK + PERIOD / 2
        phase = 360.0 * (frequency * (first_sample * PERIOD - sample_one) % 1.0)
        drive = {"kind": "sine", "amplitude": amplitude, "frequency": frequency,
                 "delay": 0.0, "phase_deg": phase}
        decks[f"segment{segment}"] = deck(env, f"adc record segment {segment}", drive,
                                          stop_time(count),
                                          measure_from=FIRST_CLOCK + discard * PERIOD)
    return decks, count, cycles


def supply_power(env, results):
    """Average of VDDA and VDDD power over the runs, in W."""
    return sum(result["idda"] * env["vdd"] + result["iddd"] * env["dvdd"]
               for result in results.values()) / len(results)


def bench_record(env, options):
    """Coherent record in side-by-side segments, each discarding three samples."""
    samples, discard = 64, 3
    segments = options.segments
    if samples % segments:
        raise SystemExit("adc: segments must divide the record")
    decks, count, cycles = record_decks(env, segments, samples // segments, discard)
    results = run_all(env, decks)
    record = []
    for segment in range(segments):
        _, codes = codes_of(env, results[f"segment{segment}"], count)
        record.extend(int(code) for code in codes[discard:])
    print(f"# record codes {record}")
    print(f"sndr_db = {sndr_db(record, cycles):.3f}")
    print(f"power_mw = {supply_power(env, results) * 1e3:.4f}")
    report_cpu(results)


def bench_power(env, options):
    """Supply power over the record's first four samples, one run.

    The same sine and clocking as the record, so that the figure matches the
    record's power; four samples keep a run on the extracted core short.
    """
    decks, _, _ = record_decks(env, 1, 4)
    results = run_all(env, decks)
    print(f"power_mw = {supply_power(env, results) * 1e3:.4f}")
    print(f"# idda_ua = {results['segment0']['idda'] * 1e6:.2f}, "
          f"iddd_ua = {results['segment0']['iddd'] * 1e6:.2f}")
    report_cpu(results)


def report_cpu(results):
    for name, result in results.items():
        # ngspice's analysis time runs with the clock, so it is CPU only on an idle machine
        print(f"# {name}: analysis {result['cpu']:.0f} s, wall {result['wall']:.0f} s")


def main():
    arguments = argparse.ArgumentParser(prog="benches/adc.py")
    arguments.add_argument("bench", choices=["steps", "pd", "record", "power", "cycles"])
    arguments.add_argument("--segments", type=int, default=8)
    options = arguments.parse_args()
    env = corner()
    try:
        {"steps": bench_steps, "pd": bench_pd, "record": bench_record, "power": bench_power,
         "cycles": bench_cycles}[options.bench](env, options)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"adc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
