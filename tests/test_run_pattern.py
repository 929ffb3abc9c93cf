# ============================================================================
# test_run_pattern.py    refusals of the main command
# ============================================================================

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("run_pattern", ROOT / "tools" / "run_pattern.py")
run_pattern = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_pattern)


def test_corners_come_from_the_limits():
    assert run_pattern.corners() == ["tt_27C_1v80", "ss_n40C_1v50", "ff_105C_1v95",
                                     "sf_n40C_1v50", "fs_105C_1v95"]


def test_unknown_corner_is_refused(capsys):
    assert run_pattern.main(["--corner", "xx_27C_1v80"]) == 2
    assert "unknown corner" in capsys.readouterr().err
    assert not (ROOT / "build" / "run" / "xx_27C_1v80").exists()


def test_missing_kit_is_refused(monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    assert run_pattern.main(["--corner", "tt_27C_1v80"]) == 2
    assert "no sky130A kit" in capsys.readouterr().err
