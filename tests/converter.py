# -----------------------------------------------------------------------------
# converter.py  Ideal pipeline and synthetic run records
# -----------------------------------------------------------------------------
import numpy as np

from measure.timing import decision_times, sample_times

VREF = 0.6
VCM = 0.55


def pipeline(vin, vref=VREF, high_offsets=None, low_offsets=None):
    """H, L and flash bits of an ideal 1.5-bit pipeline, thresholds +-vref/4."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    high_offsets = np.zeros(6) if high_offsets is None else high_offsets
    low_offsets = np.zeros(6) if low_offsets is None else low_offsets
    high = np.zeros((vin.size, 6), dtype=int)
    low = np.zeros((vin.size, 6), dtype=int)
    flash = np.zeros((vin.size, 3), dtype=int)
    for n, value in enumerate(vin):
        residue = value
        for k in range(6):
            high[n, k] = residue > vref / 4 + high_offsets[k]
            low[n, k] = residue > -vref / 4 + low_offsets[k]
            residue = 2 * residue - (high[n, k] + low[n, k] - 1) * vref
        flash[n] = [residue > -vref / 2, residue > 0, residue > vref / 2]
    return high, low, flash


def run_record(path, vin, first_clock=52.5e-9, period=50e-9, vdd=1.2,
               vrp=0.849, vrn=0.252, step=0.5e-9):
    """Write a wrdata file (singlescale, with names) of a converter run.

    Each decision is driven only inside the window in which a real stage holds
    it, from 1 ns after its latch edge to 1 ns before the next half period,
    and shows the inverted bit elsewhere, so a read at the wrong time fails.
    """
    vin = np.asarray(vin, dtype=float)
    count = vin.size
    high, low, flash = pipeline(vin, vrp - vrn)
    read = decision_times(count, first_clock, period, read_delay=0.0)
    end = read.max() + period
    time = np.arange(0.0, end, step)

    columns = {}
    nodes = [(f"h{k + 1}", high[:, k], k) for k in range(6)]
    nodes += [(f"l{k + 1}", low[:, k], k) for k in range(6)]
    nodes += [(f"f{j}", flash[:, j], 6) for j in range(3)]
    for name, bits, position in nodes:
        level = np.zeros_like(time)
        for n in range(count):
            start = read[n, position] + 1e-9
            stop = read[n, position] + period / 2 - 1e-9
            inside = (time >= start) & (time < stop)
            level[inside] = vdd * bits[n]
            before = (time >= start - period / 2) & (time < start)
            level[before] = vdd * (1 - bits[n])
        columns[name] = level

    edges = sample_times(count, first_clock, period)
    held = np.full_like(time, vin[0])
    for n in range(count):
        held[time >= edges[n] - period / 2] = vin[n]
    columns["vinp"] = VCM + held / 2
    columns["vinn"] = VCM - held / 2
    columns["vrp"] = np.full_like(time, vrp)
    columns["vrn"] = np.full_like(time, vrn)

    names = list(columns)
    with open(path, "w") as out:
        out.write(" time " + " ".join(f"v({name})" for name in names) + "\n")
        for i, t in enumerate(time):
            out.write(f" {t:.8e} " + " ".join(f"{columns[name][i]:.8e}" for name in names) + "\n")
    return high, low, flash
