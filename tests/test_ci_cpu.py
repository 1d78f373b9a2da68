# -----------------------------------------------------------------------------
# test_ci_cpu.py  CPU table of the sign-off runs
# -----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

SPEC = importlib.util.spec_from_file_location("ci_cpu", Path(__file__).parent.parent / ".ci/cpu.py")
cpu = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu)


def test_runs_grouped_by_configuration_and_bench(tmp_path, capsys):
    root = "/repo/build/signoff"
    (tmp_path / "cpu.txt").write_text(
        f"60 {root}/orcet/spec/stage1/tt\n"
        f"30 {root}/orcet/spec/stage1/tt_sample_1\n"
        f"120 {root}/orcet/spec/adc_record/tt/segment0\n"
        f"6 {root}/orcet/faults/ringamp_dead_zone_swap/run/spec/stage1/tt\n"
        f"12 {root}/stage_core/pex\n"
        f"0 {root}\n")
    cpu.table(tmp_path / "cpu.txt")
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["ci:", "2.0", "CPU-min", "orcet", "adc_record"]
    assert "1.5 CPU-min  orcet stage1" in lines[1]
    assert "0.2 CPU-min  stage_core pex" in lines[2]
    assert "0.1 CPU-min  orcet fault ringamp_dead_zone_swap" in lines[3]
    assert "0.0 CPU-min  sign-off folder" in lines[4]
    assert lines[-1].split()[1] == "3.8"


def test_own_processes_found_under_folder():
    found = list(cpu.processes(str(Path.cwd())))
    assert any(seconds >= 0 for _, _, seconds in found)
