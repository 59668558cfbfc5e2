"""Tests of an ngspice run's own CPU time."""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from kelso import spice  # noqa: E402
from kelso.spice import SimulationError  # noqa: E402

BUSY = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end:\n    pass\n"


def test_spawn_counts_the_child_cpu_not_the_wall_time(tmp_path):
    code, stdout, _, busy = spice.spawn([sys.executable, "-c", BUSY + "print('done')"], tmp_path)
    assert code == 0 and stdout.strip() == "done"
    assert 0.35 < busy < 2.0
    _, _, _, idle = spice.spawn([sys.executable, "-c", "import time; time.sleep(0.4)"], tmp_path)
    assert idle < 0.2
    assert not list(tmp_path.iterdir())


def test_spawn_keeps_the_exit_code_and_stderr(tmp_path):
    code, _, stderr, _ = spice.spawn([sys.executable, "-c", "import sys; sys.exit('broken')"], tmp_path)
    assert code == 1 and "broken" in stderr


def fake_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    return SimpleNamespace(header=header, netlist=header, replacements={}, folder=tmp_path, corner="typ", vdd=1.2)


def test_run_returns_figures_that_carry_the_cpu(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "pll.sp").write_text("* pll\n")
    (tmp_path / "benches" / "t.sp").write_text("* t\n.param code=1\n")
    monkeypatch.setattr(spice, "STDCELLS", tmp_path / "header.spice")
    monkeypatch.setattr(spice, "spawn", lambda command, folder: (0, "freq_ghz = 2.41\namplitude_v = 0.5\n", "", 3.25))
    figures, seconds = spice.run(fake_environment(tmp_path), tmp_path / "run", "t.sp", {"code": 4})
    assert figures == {"freq_ghz": 2.41, "amplitude_v": 0.5}
    assert figures.cpu_seconds == 3.25 and figures.wall_seconds == seconds
    assert "code=4" in (tmp_path / "run" / "run.sp").read_text()

    monkeypatch.setattr(spice, "spawn", lambda command, folder: (1, "", "", 0.1))
    with pytest.raises(SimulationError, match="exit 1"):
        spice.run(fake_environment(tmp_path), tmp_path / "run", "t.sp")
    monkeypatch.setattr(spice, "spawn", lambda command, folder: (0, "Error: no such vector\n", "", 0.1))
    with pytest.raises(SimulationError, match="no such vector"):
        spice.run(fake_environment(tmp_path), tmp_path / "run", "t.sp")
