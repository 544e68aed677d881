# ------------------------------------------------------------------------------
# test_cli.py : the command line's help, errors and progress lines
# ------------------------------------------------------------------------------

import argparse
import os

from nemora import cli, sim, sizing_bench, veriloga


def _commands():
    top = cli.parser()
    steps = next(action for action in top._actions if isinstance(action, argparse._SubParsersAction))
    return steps.choices


def test_every_argument_of_every_command_is_described():
    bare = [f"{name} {action.dest}" for name, command in _commands().items() for action in command._actions
            if not action.help and not isinstance(action, argparse._HelpAction)]
    assert bare == []


def test_every_command_opens_its_help_with_its_line_of_the_list():
    assert all(command.description for command in _commands().values())
    assert _commands()["budget"].description.startswith("rank each device's share")


def test_an_unknown_cell_of_predict_goes_to_stderr(capsys):
    assert cli.main(["predict", "nokit_cell"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("nemora predict: the prediction check covers bump, sine, cosine, not 'nokit_cell'")


def test_a_missing_record_of_predict_goes_to_stderr(capsys, tmp_path):
    assert cli.main(["predict", "bump", "--record", str(tmp_path / "absent.json")]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("nemora predict: ")
    assert "absent.json" in captured.err


def test_mc_on_a_cell_without_samples_goes_to_stderr(capsys, monkeypatch):
    class Bare:
        pass
    monkeypatch.setattr(cli, "models", lambda: {"bare": Bare()})
    assert cli.main(["predict", "bare", "--mc", "4"]) == 1
    assert capsys.readouterr().err.startswith("nemora predict: --mc sets a figure's spread")


def test_views_of_another_cell_are_refused(capsys):
    assert cli.main(["views", "bump", "--root", "unused"]) == 1
    assert "come from their sizing" in capsys.readouterr().err


def test_views_of_the_cosine_cell_equal_the_committed_ones(tmp_path, capsys):
    from pathlib import Path

    root = Path(__file__).resolve().parents[1]
    assert cli.main(["views", "cosine", "--designs", str(root / "designs"), "--root", str(tmp_path)]) == 0
    written = [line.split(" ", 1)[1] for line in capsys.readouterr().out.splitlines()]
    assert len(written) == 6
    for path in map(Path, written):
        assert path.read_text() == (root / path.relative_to(tmp_path)).read_text(), path


def test_views_from_a_record_without_predictions_fail(tmp_path, capsys):
    import json
    from pathlib import Path

    root = Path(__file__).resolve().parents[1]
    raw = json.loads((root / "designs" / "cosine.json").read_text())
    del raw["predicted"]
    (tmp_path / "designs").mkdir()
    (tmp_path / "designs" / "cosine.json").write_text(json.dumps(raw))
    assert cli.main(["views", "cosine", "--designs", str(tmp_path / "designs"), "--root", str(tmp_path / "out")]) == 1
    assert "no predicted figures" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_every_jobs_default_is_the_cores_this_process_may_use():
    cores = len(os.sched_getaffinity(0))
    defaults = {name: action.default for name, command in _commands().items() for action in command._actions
                if action.dest == "jobs"}
    assert len(defaults) == 11
    assert {name: int(value) for name, value in defaults.items()} == {name: cores for name in defaults}
    assert sim.cores() == cores


def test_the_sizing_benchmark_and_the_verilog_a_pool_default_to_the_same_cores(monkeypatch):
    cores = len(os.sched_getaffinity(0))
    assert sizing_bench.parser().get_default("jobs") == cores
    seen = []
    monkeypatch.setattr(veriloga.sim, "each", lambda function, jobs, workers: seen.append(workers) or [])
    veriloga.pooled(len, list(range(64)))
    veriloga.pooled(len, [1])
    assert seen == [min(cores, 64), 1]
