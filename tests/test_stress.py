# -----------------------------------------------------------------------------
# test_stress.py  MOS terminal stress from a netlist and a raw file
# -----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.stress import DRAIN_SCALE, mos_devices, read_raw, worst_stress

ROOT = Path(__file__).resolve().parent.parent
NETLIST = (Path(__file__).parent / "cases" / "stress_netlist.spice").read_text()


def write_raw(path, columns, points=5):
    names = ["time"] + list(columns)
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{i}\t{'time' if n == 'time' else f'v({n})'}\tvoltage" for i, n in enumerate(names)]
    data = np.zeros((points, len(names)))
    data[:, 0] = np.linspace(0, 4e-9, points)
    for i, values in enumerate(columns.values(), start=1):
        data[:, i] = values
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())
    return path


def quiet(**levels):
    # every node of the case netlist at 0.6 V unless given
    nodes = ["vdd", "in", "xs1.mid", "xs1.xb.g", "xs1.xb.t", "xs2.mid", "xs2.xb.g", "xs2.xb.t", "out1", "out2"]
    columns = {node: np.full(5, 0.6) for node in nodes}
    for node, values in levels.items():
        columns[node.replace("__", ".")] = np.asarray(values, dtype=float)
    return columns


# ---------------------------------------------------------------- netlist
def test_devices_are_flattened_with_hierarchical_nodes():
    devices = mos_devices([NETLIST], ["xs1"])
    names = [device.name for device in devices]
    assert names == ["xs1.xmn1", "xs1.xmp1", "xs1.xb.xmg"]
    gate_device = devices[2]
    assert (gate_device.drain, gate_device.gate, gate_device.source, gate_device.bulk) == \
        ("xs1.mid", "xs1.xb.g", "xs1.xb.t", "0")
    assert devices[0].drain == "out1" and devices[1].bulk == "vdd"


def test_each_instance_is_searched():
    assert len(mos_devices([NETLIST], ["xs1", "xs2"])) == 6


def test_missing_instance_fails():
    with pytest.raises(ValueError):
        mos_devices([NETLIST], ["xs9"])


def test_port_count_mismatch_fails():
    broken = NETLIST.replace("xs2 in out2 vdd 0 cell", "xs2 in out2 vdd cell")
    with pytest.raises(ValueError):
        mos_devices([broken], ["xs2"])


# ---------------------------------------------------------------- stress
def test_gate_source_is_found(tmp_path):
    raw = write_raw(tmp_path / "a.raw", quiet(xs1__xb__g=[0.6, 1.9, 1.9, 1.9, 0.6], xs1__xb__t=[0.6, -0.2, -0.2, 0.6, 0.6]))
    stress, device, pair = worst_stress(mos_devices([NETLIST], ["xs1"]), read_raw(raw))
    assert stress == pytest.approx(2.1)
    assert device == "xs1.xb.xmg" and pair == "gate-source"


def test_drain_source_is_scaled(tmp_path):
    raw = write_raw(tmp_path / "a.raw", quiet(out1=[0.6, 1.5, 1.5, 0.6, 0.6], xs1__mid=[0.6, 0.0, 0.0, 0.6, 0.6],
                                                 **{"in": [0.6, 0.9, 0.9, 0.6, 0.6]}))
    devices = mos_devices([NETLIST], ["xs1"])
    stress, device, pair = worst_stress(devices, read_raw(raw))
    # mn1: drain out1 1.5 V, source 0: 1.5 * 1.1 beats gate-source 0.9
    assert stress == pytest.approx(1.5 * DRAIN_SCALE)
    assert DRAIN_SCALE == pytest.approx(1.1)
    assert device == "xs1.xmn1" and pair == "drain-source scaled"


def test_gate_against_bulk_does_not_count(tmp_path):
    # a switch that is on, boosted 1.7 V above ground with its channel at 1.2 V
    raw = write_raw(tmp_path / "a.raw", quiet(xs1__xb__g=[1.7] * 5, xs1__xb__t=[1.2] * 5, xs1__mid=[1.2] * 5))
    stress, device, pair = worst_stress(mos_devices([NETLIST], ["xs1"]), read_raw(raw))
    assert stress == pytest.approx(0.6 * DRAIN_SCALE)
    assert device == "xs1.xmn1" and pair == "drain-source scaled"


@pytest.mark.parametrize("first, second, expected", [(1.2, 1.8, "xs2.xb.xmg"), (1.8, 1.2, "xs1.xb.xmg")])
def test_worst_is_picked_in_either_order(tmp_path, first, second, expected):
    raw = write_raw(tmp_path / "a.raw", quiet(xs1__xb__g=[first] * 5, xs1__xb__t=[0.0] * 5,
                                                 xs2__xb__g=[second] * 5, xs2__xb__t=[0.0] * 5))
    stress, device, _ = worst_stress(mos_devices([NETLIST], ["xs1", "xs2"]), read_raw(raw))
    assert device == expected and stress == pytest.approx(max(first, second))


def test_unsaved_node_fails(tmp_path):
    columns = quiet()
    del columns["xs1.mid"]
    raw = write_raw(tmp_path / "a.raw", columns)
    with pytest.raises(ValueError):
        worst_stress(mos_devices([NETLIST], ["xs1"]), read_raw(raw))


# ---------------------------------------------------------------- raw file
def test_truncated_raw_fails(tmp_path):
    raw = write_raw(tmp_path / "a.raw", quiet())
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(ValueError):
        read_raw(raw)


def test_text_that_is_no_raw_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("time v(a)\n0 1\n")
    with pytest.raises(ValueError):
        read_raw(path)
    with pytest.raises(ValueError):
        read_raw(tmp_path / "missing.raw")


def test_command_prints_figure_or_fails(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(NETLIST)
    raw = write_raw(tmp_path / "a.raw", quiet(xs1__xb__g=[1.4] * 5, xs1__xb__t=[0.0] * 5))
    command = [sys.executable, "-m", "measure", "stress", str(raw), str(netlist), "--instances", "xs1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert "stress_v = 1.4000" in done.stdout.splitlines()
    command[4] = str(tmp_path / "missing.raw")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "stress_v" not in done.stdout
