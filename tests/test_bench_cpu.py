import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("bench_cpu", Path(__file__).parents[1] / "doc" / "bench_cpu.py")
bench_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_cpu)


def run_folder(root, bench, run, post=None, log=None):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    if post is not None:
        (folder / "post.log").write_text(post)
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def test_printed_time_wins_over_analysis_time(tmp_path):
    run_folder(tmp_path, "top", "tt", post="ready_ns = 565\ncpu_s = 240\n", log="Total analysis time (seconds) = 10\n")
    run_folder(tmp_path, "quad", "tt_sample_1", post="elapsed_s = 30\n")
    run_folder(tmp_path, "quad", "tt_sample_2", post="elapsed_s = 90\n")
    run_folder(tmp_path, "quad", "ss_hot_split_1.0", post="elapsed_s = 60\n")
    run_folder(tmp_path, "ldo_ac", "ff_cold", post="elapsed_s = 6\n")
    run_folder(tmp_path, "ldo_ac", "ff_cold_iload_7m", post="elapsed_s = 54\n")
    table = bench_cpu.bench_minutes(tmp_path)
    assert table["top"] == {"tt": pytest.approx(4.0)}
    assert table["quad"] == {"tt": pytest.approx(2.0), "ss_hot": pytest.approx(1.0)}
    assert table["ldo_ac"] == {"ff_cold": pytest.approx(1.0)}


def test_plain_deck_adds_its_analyses(tmp_path):
    log = "Total analysis time (seconds) = 3\nmore\nTotal analysis time (seconds) = 9\n"
    run_folder(tmp_path, "lobuf", "ff_cold", log=log)
    assert bench_cpu.bench_minutes(tmp_path)["lobuf"]["ff_cold"] == pytest.approx(0.2)


def test_deck_with_elapsed_time_only(tmp_path):
    run_folder(tmp_path, "ldo", "tt", log="vddc_settled_v = 1.8\nTotal elapsed time (seconds) = 90 \n")
    run_folder(tmp_path, "flow", "tt", post=None)
    (tmp_path / "spec" / "flow" / "tt" / "command.log").write_text("route_violations = 0\ncpu_s = 120\n")
    table = bench_cpu.bench_minutes(tmp_path)
    assert table["ldo"]["tt"] == pytest.approx(1.5)
    assert table["flow"]["tt"] == pytest.approx(2.0)


def test_run_without_time_fails(tmp_path):
    run_folder(tmp_path, "ldo", "tt", log="vddc_settled_v = 1.8\n")
    with pytest.raises(ValueError, match="no printed time"):
        bench_cpu.bench_minutes(tmp_path)


def test_missing_run_folder_fails(tmp_path, capsys):
    assert bench_cpu.main([str(tmp_path / "nothing")]) != 0
