import os

from tool_runs import refused, run_tool


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    log = folder / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_core_minutes_summed_per_bench(tmp_path):
    make_run(tmp_path / "kumrel" / "spec" / "steady" / "tt_1", 1000, 1120)
    make_run(tmp_path / "kumrel" / "spec" / "steady" / "tt_2", 1000, 1060)
    make_run(tmp_path / "kumrel" / "spec" / "loop" / "tt", 2000, 2030)
    result = run_tool("bench_time.py", str(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| kumrel | loop | 1 | 0.5 |" in lines
    assert "| kumrel | steady | 2 | 3.0 |" in lines
    assert lines[-1] == "| all | | | 3.5 |"


def test_command_bench_counted_from_its_command_log(tmp_path):
    folder = tmp_path / "kumrel" / "spec" / "ctrl_bench" / "tt"
    folder.mkdir(parents=True)
    for name, stamp in (("command.log.cmd", 100), ("command.log", 190)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (stamp, stamp))
    result = run_tool("bench_time.py", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "| kumrel | ctrl_bench | 1 | 1.5 |" in result.stdout.splitlines()


def test_run_without_its_log_is_refused(tmp_path):
    make_run(tmp_path / "kumrel" / "spec" / "steady" / "tt_1", 1000, 1120)
    folder = tmp_path / "kumrel" / "spec" / "steady" / "tt_2"
    folder.mkdir()
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    result = run_tool("bench_time.py", str(tmp_path))
    assert result.returncode != 0
    assert "lacks run.log.cmd and run.log" in result.stderr


def test_folder_without_runs_is_refused(tmp_path):
    refused(run_tool("bench_time.py", str(tmp_path)), "no signoff run folder")
