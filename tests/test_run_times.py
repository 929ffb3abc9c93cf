# ============================================================================
# test_run_times.py    testbench CPU times from a run folder
# ============================================================================

import importlib.util
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("run_times", ROOT / "tools" / "run_times.py")
run_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_times)


def _run(folder, bench, corner, start, stop, log="run.log", peak=None):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "run.sp").write_text("*\n")
    text = "" if peak is None else "Maximum ngspice program size =   %.3f MB.\n" % peak
    (run / log).write_text("No. of Data Rows : 12\n" + text)
    os.utime(run / "run.sp", (start, start))
    os.utime(run / log, (stop, stop))


def test_times_add_up_per_bench(tmp_path):
    _run(tmp_path, "macro", "tt", 1000.0, 1600.0)
    _run(tmp_path, "macro", "ss", 1000.0, 1900.0, log="post.log")
    _run(tmp_path, "read", "tt", 2000.0, 2060.0)
    times = run_times.bench_times(tmp_path)
    assert times == {"macro": (2, 1500.0, None), "read": (1, 60.0, None)}


def test_command_bench_is_timed_from_its_command_line(tmp_path):
    run = tmp_path / "spec" / "model_split" / "tt"
    run.mkdir(parents=True)
    for name, when in (("command.log.cmd", 100.0), ("command.log", 1300.0)):
        (run / name).write_text("\n")
        os.utime(run / name, (when, when))
    assert run_times.bench_times(tmp_path) == {"model_split": (1, 1200.0, None)}


def test_empty_folder_fails(tmp_path, capsys):
    assert run_times.main(["run_times.py", str(tmp_path)]) == 1
    assert run_times.main(["run_times.py"]) == 2


def test_peak_memory_is_the_largest_of_the_runs_either_order(tmp_path):
    for first, second in ((2800.5, 410.0), (410.0, 2800.5)):
        folder = tmp_path / ("%d" % first)
        _run(folder, "read", "tt", 0.0, 60.0, peak=first)
        _run(folder, "read", "ss", 0.0, 60.0, peak=second)
        assert run_times.bench_times(folder)["read"][2] == 2800.5


def test_peak_memory_of_a_command_bench_comes_from_its_decks(tmp_path):
    run = tmp_path / "spec" / "model_split" / "tt"
    (run / "reference").mkdir(parents=True)
    for name, when in (("command.log.cmd", 100.0), ("command.log", 1300.0)):
        (run / name).write_text("\n")
        os.utime(run / name, (when, when))
    (run / "reference" / "wordline.log").write_text("Maximum ngspice program size = 2790.000 MB.\n")
    (run / "detector.log").write_text("Maximum ngspice program size = 120.000 MB.\n")
    assert run_times.bench_times(tmp_path)["model_split"][2] == 2790.0


def test_table_prints_peak_memory(tmp_path, capsys):
    _run(tmp_path, "macro", "tt", 1000.0, 1600.0, peak=2812.4)
    _run(tmp_path, "bist_bench", "tt", 1000.0, 1060.0)
    assert run_times.main(["run_times.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "2812" in out.splitlines()[1] and out.splitlines()[2].split()[-1] == "-"
