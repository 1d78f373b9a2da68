#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# cpu.py  CPU of the sign-off runs, by bench
# -----------------------------------------------------------------------------
"""cpu.py watch FOLDER OUT | cpu.py table OUT

watch samples /proc every two seconds until it is killed, and keeps the CPU
seconds of every process working under FOLDER, keyed by its working folder.
table sums them by configuration and bench. A process is counted up to its
last sample, so each run may lose up to two seconds.
"""

import os
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

INTERVAL = 2.0
TICKS = os.sysconf("SC_CLK_TCK")


def processes(folder):
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            cwd = os.readlink(f"/proc/{entry.name}/cwd")
            fields = Path(f"/proc/{entry.name}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        if cwd.startswith(folder):
            # utime and stime are fields 14 and 15, the start time field 22
            yield (entry.name, fields[19]), cwd, (int(fields[11]) + int(fields[12])) / TICKS


def watch(folder, out):
    seen = {}
    done = []
    signal.signal(signal.SIGTERM, lambda *_: done.append(True))
    while not done:
        for key, cwd, seconds in processes(folder):
            seen[key] = (cwd, seconds)
        with open(out + ".tmp", "w") as handle:
            for cwd, seconds in seen.values():
                handle.write(f"{seconds:.2f} {cwd}\n")
        os.replace(out + ".tmp", out)
        time.sleep(INTERVAL)


def bench_of(cwd):
    parts = Path(cwd).parts
    if "signoff" not in parts:
        return "other"
    rest = parts[parts.index("signoff") + 1:]
    if not rest:
        return "sign-off folder"
    if len(rest) >= 3 and rest[1] == "spec":
        return f"{rest[0]} {rest[2]}"
    if len(rest) >= 3 and rest[1] == "faults":
        return f"{rest[0]} fault {rest[2]}"
    return f"{rest[0]} {'/'.join(rest[1:2]) or 'checks'}"


def table(out):
    minutes = defaultdict(float)
    for line in Path(out).read_text().splitlines():
        seconds, cwd = line.split(" ", 1)
        minutes[bench_of(cwd)] += float(seconds) / 60
    for name, value in sorted(minutes.items(), key=lambda item: -item[1]):
        print(f"ci: {value:7.1f} CPU-min  {name}")
    print(f"ci: {sum(minutes.values()):7.1f} CPU-min  all sign-off runs")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "watch":
        watch(os.path.abspath(sys.argv[2]), sys.argv[3])
    elif len(sys.argv) == 3 and sys.argv[1] == "table":
        table(sys.argv[2])
    else:
        raise SystemExit(__doc__)
