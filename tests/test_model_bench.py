import os
import subprocess
import sys

import pytest

from model import bench, corners, figures, noise

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_bench_without_a_run_folder_fails():
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "model/bench.py", "model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "jitter_ps" not in result.stdout


def test_bench_with_a_wrong_mode_fails(tmp_path):
    assert bench.main(["bench.py", "spur"]) != 0


def test_bench_fails_when_the_block_figures_fail(tmp_path, monkeypatch, capsys):
    def broken():
        raise corners.CornerError("the block figures hold no dco_kdco_hz")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "corner_from_blocks", broken)
    assert bench.main(["bench.py", "model"]) == 1
    assert "jitter_ps" not in capsys.readouterr().out


def test_bench_prints_every_figure_and_the_plot(tmp_path, monkeypatch, capsys):
    corner = corners.typed("tt")
    corner.update({"pn_f2_hz": 10.0, "pn_f3_hz2": 2e6, "ref_jitter_fs": 100.0})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "corner_from_blocks", lambda: corner)
    monkeypatch.setattr(noise, "NOISE_CYCLES", 1 << 14)
    monkeypatch.setattr(figures, "RECORD_CYCLES", 1024)
    assert bench.main(["bench.py", "model"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("jitter_ps", "bandwidth_mhz", "peaking_db", "relock_cycles", "drift_relock_us", "relock_wake_cycles"):
        assert float(printed[name]) >= 0
    assert 1.0 < float(printed["bandwidth_mhz"]) < 4.0
    assert os.path.getsize(tmp_path / "phase_noise.png") > 1000


def test_loop_bench_fails_when_the_transistor_run_fails(tmp_path, monkeypatch):
    corner = corners.typed("tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "corner_from_blocks", lambda noise=True: corner)

    def no_model(*arguments, **keywords):
        raise RuntimeError("ngspice failed")
    monkeypatch.setattr(bench, "transistor_figures", no_model)
    assert bench.main(["bench.py", "loop"]) == 1


def test_loop_bench_prints_the_transistor_figures_alone(tmp_path, monkeypatch, capsys):
    corner = corners.typed("tt")
    asked = []

    def blocks(noise=True):
        asked.append(noise)
        return corner

    def no_model(*arguments, **keywords):
        raise AssertionError("the loop bench ran the model's figures")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "corner_from_blocks", blocks)
    monkeypatch.setattr(bench, "model_figures", no_model)
    monkeypatch.setattr(bench, "transistor_figures", lambda corner, directory: {"settled": 1, "dj_ps": 1.5})
    assert bench.main(["bench.py", "loop"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert asked == [False]
    assert printed["settled"] == "1" and float(printed["dj_ps"]) == 1.5
    assert "jitter_ps" not in printed
