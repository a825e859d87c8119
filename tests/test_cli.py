import re
import subprocess
import tempfile
from pathlib import Path

import pytest

from contra_mode import batch, cli, history, kit, optimise, sizing
from conftest import CASES, ROOT
from test_optimise import passing

SIZING = ROOT / "design/bbamp.toml"
CELL = ROOT / "cells/bbamp.spice"
SEVEN = "tt, slow, fast, ss_bcs, ff_wcs, ss_cold, ff_hot_low"


def fake_run(corner, folder, cell_text, with_steps=True, params=None):
    return passing(corner.name)


def no_run(*arguments, **keywords):
    raise AssertionError("a run was started")


def one_line(err):
    lines = [line for line in err.splitlines() if line.strip()]
    assert len(lines) == 1, err
    assert "Traceback" not in err
    return lines[0]


# SIZING FILES
def test_optimise_writes_under_build_and_leaves_the_committed_sizing(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(batch, "run", fake_run)
    before = SIZING.read_bytes()
    try:
        code = cli.main(["optimise", "--evals", "4", "--seed", "1", "--runs", str(tmp_path)])
    finally:
        after = SIZING.read_bytes()
        SIZING.write_bytes(before)
    assert code == 0
    assert after == before
    best = tmp_path / "area/best.toml"
    assert f"wrote {best}" in capsys.readouterr().out
    assert sizing.load(best).active_area > 0


def test_worstcase_run_leaves_the_baseline(monkeypatch, tmp_path):
    monkeypatch.setattr(batch, "run", lambda corner, *rest, **keywords: passing(corner.name, worst_case_db=70.0))
    baseline = ROOT / "design/bbamp_worstcase.toml"
    before = baseline.read_bytes()
    try:
        code = cli.main(["optimise", "--evals", "3", "--seed", "1", "--mode", "worstcase", "--runs", str(tmp_path)])
    finally:
        after = baseline.read_bytes()
        baseline.write_bytes(before)
    assert code == 0 and after == before
    assert (tmp_path / "worstcase/best.toml").is_file()


def test_a_larger_sizing_is_not_adopted_unless_asked(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(batch, "run", fake_run)
    out = tmp_path / "bbamp.toml"
    out.write_bytes(SIZING.read_bytes())
    command = ["optimise", "--evals", "4", "--seed", "1", "--runs", str(tmp_path / "runs"), "--out", str(out)]
    assert cli.main(command) == 1
    err = capsys.readouterr().err
    assert f"{out} is not replaced: its active area {sizing.load(SIZING).active_area:.1f} um2 is less" in err
    assert out.read_bytes() == SIZING.read_bytes()
    kept = tmp_path / "runs/area/best.toml"
    assert sizing.load(kept).active_area > sizing.load(SIZING).active_area
    assert cli.main(command + ["--allow-larger"]) == 0
    assert out.read_text() == kept.read_text()


def test_a_smaller_sizing_replaces_the_named_one(monkeypatch, tmp_path):
    monkeypatch.setattr(batch, "run", fake_run)
    out = tmp_path / "bbamp.toml"
    out.write_bytes((CASES / "sizing_large_capacitor.toml").read_bytes())
    code = cli.main(["optimise", "--evals", "4", "--seed", "1", "--runs", str(tmp_path / "runs"), "--out", str(out)])
    assert code == 0
    assert out.read_text() == (tmp_path / "runs/area/best.toml").read_text()
    assert sizing.load(out).active_area < 40000


def test_a_garbled_file_at_out_is_refused_before_the_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(batch, "run", no_run)
    out = tmp_path / "notes.toml"
    out.write_text("these are notes\n")
    code = cli.main(["optimise", "--evals", "4", "--seed", "1", "--runs", str(tmp_path / "runs"), "--out", str(out)])
    assert code == 2
    assert "is there and is not a sizing file" in one_line(capsys.readouterr().err)
    assert out.read_text() == "these are notes\n" and not (tmp_path / "runs").exists()


def test_make_size_is_the_target_that_adopts():
    lines = subprocess.run(["make", "-n", "size", "EVALS=12", "SEED=7"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.splitlines()
    assert any(line.endswith("optimise --evals 12 --seed 7 --mode process --engine pymoo --objective area --out design/bbamp.toml")
               for line in lines)
    commands = [line for line in lines if "contra_mode" in line]
    assert commands[-1].endswith("build --no-layout --sizing design/bbamp.toml --netlist cells/bbamp.spice")
    lines = subprocess.run(["make", "-n", "optimise", "EVALS=12", "SEED=7"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.splitlines()
    assert not any("--out" in line for line in lines)


def test_the_sizing_header_repeats_the_population():
    run = optimise.Run(3, 40, [], 0.0, 1, Path("history.csv"), 0.5, budget=40, population=40)
    assert optimise.command_line(run) == "contra-mode optimise --evals 40 --seed 3 --population 40"
    run.population = 12
    assert optimise.command_line(run) == "contra-mode optimise --evals 40 --seed 3 --population 12"


# SET-UP
def test_every_command_of_the_readme_is_reachable_after_set_up():
    text = (ROOT / "README.md").read_text()
    table = text[text.index("## Commands"):text.index("## Layout of the repository")]
    commands = [match[1] for match in re.finditer(r"^\| `([^`]+)` \|", table, re.M)]
    assert len(commands) >= 10
    reachable = ("make ", ".venv/bin/contra-mode ", "signoff ", "PYTHONPATH=. .venv/bin/python ")
    assert [command for command in commands if not command.startswith(reachable)] == []
    done = subprocess.run([str(ROOT / ".venv/bin/contra-mode"), "--help"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and "optimise" in done.stdout


# BAD INPUT
def test_op_on_a_missing_netlist(tmp_path, capsys):
    code = cli.main(["op", "--corner", "tt", "--netlist", str(tmp_path / "MISSING"), "--runs", str(tmp_path / "runs")])
    assert code == 2
    assert one_line(capsys.readouterr().err) == f"contra-mode: cell netlist missing: {tmp_path / 'MISSING'}"
    assert not (tmp_path / "runs").exists()


def test_an_empty_pdk_root_stops_optimise_before_its_first_candidate(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(batch, "run", no_run)
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    code = cli.main(["optimise", "--evals", "4", "--seed", "1", "--runs", str(tmp_path / "runs")])
    assert code == 2
    assert one_line(capsys.readouterr().err) == f"contra-mode: no ihp-sg13g2 under PDK_ROOT ({tmp_path / 'empty'})"
    assert not (tmp_path / "runs").exists()


def configuration(tmp_path, kit_line):
    """The project's sign-off configuration, copied with its limits file's kit line changed."""
    limits = (ROOT / "signoff/bbamp.limits.toml").read_text()
    assert limits.count('kit = "ihp-sg13g2"\n') == 1
    (tmp_path / "limits.toml").write_text(limits.replace('kit = "ihp-sg13g2"\n', kit_line))
    config = (ROOT / "signoff/bbamp.toml").read_text()
    assert config.startswith('include = "signoff/bbamp.limits.toml"\n')
    path = tmp_path / "bbamp.toml"
    path.write_text(config.replace("signoff/bbamp.limits.toml", str(tmp_path / "limits.toml"), 1))
    return path


@pytest.mark.parametrize("command", [["bench", "dc", "--corner", "tt"], ["cmrr", "--corner", "tt"], ["op"], ["mc"]])
def test_a_kit_that_is_not_served_is_refused(command, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(kit, "CONFIG", configuration(tmp_path, 'kit = "nokit"\n'))
    code = cli.main(command + ["--runs", str(tmp_path / "runs")])
    assert code == 2
    assert one_line(capsys.readouterr().err) == \
        f"contra-mode: {tmp_path / 'limits.toml'} names the kit 'nokit', and contra-mode serves ihp-sg13g2 only"
    assert not (tmp_path / "runs").exists()


def test_a_configuration_without_a_kit_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "CONFIG", configuration(tmp_path, ""))
    with pytest.raises(kit.KitError, match="name no kit"):
        kit.corners()
    monkeypatch.setattr(kit, "CONFIG", configuration(tmp_path, 'kit = "ihp-sg13g2"\n'))
    assert len(kit.corners()) == 7


@pytest.mark.parametrize("case,line,words", [("history_cut_first.csv", 2, "4 fields where the header has 10"),
                                             ("history_cut_last.csv", 4, "4 fields where the header has 10"),
                                             ("history_extra_field.csv", 3, "11 fields where the header has 10"),
                                             ("history_bad_current.csv", 3, "current_ua = '2x.0' can't be read")])
def test_a_cut_or_garbled_history_row_fails_with_its_line(case, line, words, capsys):
    with pytest.raises(optimise.OptimiseError, match=re.escape(f"line {line}: {words}")):
        history.read_history(CASES / case)
    assert cli.main(["history", str(CASES / case), "--counts", "1"]) == 2
    assert f"line {line}" in one_line(capsys.readouterr().err)


def test_a_sizing_that_cannot_be_drawn_is_refused_before_the_netlist(tmp_path, capsys):
    netlist = tmp_path / "bbamp.spice"
    case = CASES / "sizing_off_grid_finger.toml"
    code = cli.main(["build", "--sizing", str(case), "--netlist", str(netlist), "--gds", str(tmp_path / "bbamp.gds")])
    assert code == 2
    assert one_line(capsys.readouterr().err) == (f"contra-mode: {case}: [bias]: a finger of 255 nm is under 300 nm and "
                                                 "off the 10 nm grid, so it can't be laid out")
    assert not netlist.exists()


def a_file(tmp_path):
    path = tmp_path / "file"
    path.write_text("a file\n")
    return path


@pytest.mark.parametrize("command,where", [
    (["build", "--netlist", "{folder}", "--no-layout"], "{folder}: is a folder, not a file"),
    (["build", "--netlist", "{file}/bbamp.spice", "--no-layout"], "{file}/bbamp.spice: can't be made, because {file} is a file"),
    (["build", "--netlist", "{folder}/bbamp.spice", "--gds", "{file}/bbamp.gds"], "{file}/bbamp.gds: can't be made"),
    (["bench", "dc", "--corner", "tt", "--runs", "{file}"], "{file}: is a file, not a folder"),
    (["bench", "dc", "--corner", "tt", "--runs", "{file}/runs"], "{file}/runs: can't be made, because {file} is a file"),
    (["op", "--corner", "tt", "--runs", "{file}/runs"], "{file}/runs: can't be made"),
    (["cmrr", "--corner", "tt", "--runs", "{file}/runs"], "{file}/runs: can't be made"),
    (["mc", "--corner", "tt", "--samples", "2", "--runs", "{file}/runs"], "{file}/runs: can't be made"),
    (["optimise", "--evals", "4", "--seed", "1", "--runs", "{file}/runs"], "{file}/runs/area: can't be made"),
    (["optimise", "--evals", "4", "--seed", "1", "--runs", "{folder}/runs", "--out", "{folder}"], "{folder}: is a folder"),
    (["optimise", "--evals", "4", "--seed", "1", "--runs", "{folder}/runs", "--out", "{file}/bbamp.toml"], "{file}/bbamp.toml: can't be made"),
    (["wiring", "--netlist", str(CASES / "wiring_extracted.spice"), "--out", "{folder}"], "{folder}: is a folder, not a file"),
])
def test_an_output_that_cannot_be_written_is_refused_before_any_run(command, where, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(batch, "run", no_run)
    monkeypatch.setattr(cli.runner, "run", no_run)
    folder, file = tmp_path / "folder", a_file(tmp_path)
    folder.mkdir()
    fill = {"folder": str(folder), "file": str(file)}
    code = cli.main([part.format(**fill) for part in command])
    assert code == 2
    assert one_line(capsys.readouterr().err).startswith("contra-mode: " + where.format(**fill))
    assert sorted(path.name for path in tmp_path.iterdir()) == ["file", "folder"]
    assert list(folder.iterdir()) == []


def test_a_folder_that_refuses_writing_is_refused(monkeypatch, tmp_path, capsys):
    def refused(*arguments, **keywords):
        raise PermissionError(13, "Permission denied")

    monkeypatch.setattr(tempfile, "TemporaryFile", refused)
    code = cli.main(["bench", "dc", "--corner", "tt", "--runs", str(tmp_path)])
    assert code == 2
    assert one_line(capsys.readouterr().err) == f"contra-mode: {tmp_path}: can't be written (Permission denied)"


@pytest.mark.parametrize("option,value,words", [("--workers", "-2", "-2 is below 1"), ("--workers", "0", "0 is below 1"),
                                                ("--population", "0", "0 is below 1"), ("--population", "-3", "-3 is below 1"),
                                                ("--evals", "0", "0 is below 1"), ("--local", "1.5", "1.5 lies outside 0 to 1"),
                                                ("--workers", "two", "invalid count value: 'two'")])
def test_a_count_below_one_is_refused(option, value, words, monkeypatch, capsys):
    monkeypatch.setattr(batch, "run", no_run)
    command = {"--evals": "4", "--seed": "1"}
    command[option] = value
    with pytest.raises(SystemExit) as stop:
        cli.main(["optimise", *[part for pair in command.items() for part in pair]])
    assert stop.value.code == 2
    assert words in capsys.readouterr().err


@pytest.mark.parametrize("command,words", [(["cmrr", "--terms", "-2"], "-2 is below 0"),
                                           (["mc", "--samples", "0"], "0 is below 1"),
                                           (["mc", "--seed", "0"], "0 is below 1"),
                                           (["history", str(CASES / "history_small.csv"), "--counts", "0"], "0 is below 1")])
def test_other_counts_are_refused(command, words, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(command)
    assert stop.value.code == 2
    assert words in capsys.readouterr().err


def test_a_missing_schematic_is_refused_before_any_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cli.runner, "run", no_run)
    code = cli.main(["mc", "--samples", "2", "--schematic", str(tmp_path / "MISSING"), "--runs", str(tmp_path / "runs")])
    assert code == 2
    assert one_line(capsys.readouterr().err) == f"contra-mode: schematic netlist missing: {tmp_path / 'MISSING'}"
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("command", [["bench", "dc", "--corner", "tt", "--corner", "nocorner"],
                                     ["op", "--corner", "tt", "--corner", "nocorner"],
                                     ["cmrr", "--corner", "nocorner"], ["mc", "--corner", "nocorner"],
                                     ["optimise", "--evals", "4", "--seed", "1", "--corner", "nocorner"]])
def test_every_corner_name_is_checked_before_any_run(command, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(batch, "run", no_run)
    monkeypatch.setattr(cli.runner, "run", no_run)
    code = cli.main(command + ["--runs", str(tmp_path / "runs")])
    assert code == 2
    assert one_line(capsys.readouterr().err) == f"contra-mode: no corner named 'nocorner'; the corners are {SEVEN}"
    assert not (tmp_path / "runs").exists()


def test_an_unknown_bench_is_refused_before_any_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cli.runner, "run", no_run)
    code = cli.main(["bench", "dc", "nobench", "--corner", "tt", "--runs", str(tmp_path / "runs")])
    assert code == 2
    assert "bench missing" in one_line(capsys.readouterr().err)
    assert not (tmp_path / "runs").exists()


# TEMPORARY FILES
def test_temporary_files_of_the_tests_stay_under_build(tmp_path):
    build = (ROOT / "build").resolve()
    assert Path(tempfile.gettempdir()).resolve().is_relative_to(build)
    assert tmp_path.resolve().is_relative_to(build)
    with tempfile.TemporaryDirectory() as scratch:
        assert Path(scratch).resolve().is_relative_to(build)
