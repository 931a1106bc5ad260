import os

import pytest

from imacal import runner

FAKE = """#!/bin/sh
# stands in for ngspice: fails while the deck lacks the given options, or always with ALWAYS set
if [ -n "$ALWAYS" ] || ! grep -qF "{options}" "$2"; then exit 1; fi
echo done > record.txt
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text(FAKE.format(options=runner.RETRY_OPTIONS[0]))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text("title\nv1 a 0 1\n.control\nrun\n.endc\n.end\n")
    return folder


def whole(folder):
    return (folder / "record.txt").exists()


def test_a_run_that_stops_early_runs_once_more(fake_ngspice):
    assert runner.run_with_retry(fake_ngspice, "run.sp", 60, whole) == 1
    retry = (fake_ngspice / "run_retry.sp").read_text()
    assert retry.index(runner.RETRY_OPTIONS[0]) < retry.index(".control")


def test_the_second_set_of_options_runs_when_the_first_fails(fake_ngspice):
    (fake_ngspice.parent / "bin" / "ngspice").write_text(FAKE.format(options=runner.RETRY_OPTIONS[1]))
    assert runner.run_with_retry(fake_ngspice, "run.sp", 60, whole) == 2
    assert runner.RETRY_OPTIONS[1] in (fake_ngspice / "run_retry2.sp").read_text()
    assert runner.RETRY_OPTIONS[1] not in (fake_ngspice / "run_retry.sp").read_text()


def test_every_failure_gives_none(fake_ngspice, monkeypatch):
    monkeypatch.setenv("ALWAYS", "1")
    assert runner.run_with_retry(fake_ngspice, "run.sp", 60, whole) is None


def test_a_short_record_counts_as_a_failure(fake_ngspice):
    assert runner.run_with_retry(fake_ngspice, "run.sp", 60, lambda folder: False) is None


@pytest.mark.parametrize("workers", [None, 1, 2])
def test_folders_keep_their_order(fake_ngspice, workers):
    folders = []
    for index in range(3):
        folder = fake_ngspice.parent / f"part{index}"
        folder.mkdir()
        (folder / "run.sp").write_text((fake_ngspice / "run.sp").read_text())
        folders.append(folder)
    # the second folder holds a deck that passes at once, the others need the retry
    (folders[1] / "run.sp").write_text(f"title\n{runner.RETRY_OPTIONS[0]}\n.end\n")
    assert runner.run_folders(folders, "run.sp", 60, whole, workers) == [1, 0, 1]


def test_includes_of_the_project_are_inlined(tmp_path):
    (tmp_path / "part.inc").write_text("r1 a b 1k\n")
    text = runner.expand(f"title\n.include $ROOT/part.inc\n.include /elsewhere/model.lib\n", tmp_path)
    assert text == "title\nr1 a b 1k\n.include /elsewhere/model.lib"


def test_command_deck_puts_signoff_first(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.model logic d_cosim\nv1 a 0 1\n")
    text = runner.command_deck(deck, "head.spice", "cells.spice", ".param speed=1", drop=(".model logic ",))
    assert text.startswith("title\n.include head.spice\n.include cells.spice\n.param speed=1\n")
    assert "v1 a 0 1" in text and "d_cosim" not in text


def test_powerup_command_without_signoff_gives_no_figure(tmp_path):
    import subprocess
    import sys
    from pathlib import Path
    script = Path(__file__).resolve().parent.parent / "benches" / "powerup_run.py"
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 2 and "overlap_ns" not in result.stdout


def parts(tmp_path, monkeypatch, count):
    monkeypatch.setattr(runner, "write_part_deck", lambda deck, folder, include, options="": "run.sp")
    return [tmp_path / f"part{index}" for index in range(count)]


def test_parts_count_the_transients_run_again(tmp_path, monkeypatch):
    folders = parts(tmp_path, monkeypatch, 3)
    reruns = dict(zip(folders, [0, 2, 1]))
    total = runner.run_parts("bench", "deck.sp", folders, "part.inc", "record.txt", (), 60,
                             run=lambda folder, *arguments: reruns[folder])
    assert total == 3


def test_a_failed_part_gives_no_count(tmp_path, monkeypatch, capsys):
    folders = parts(tmp_path, monkeypatch, 3)
    reruns = dict(zip(folders, [2, None, 0]))
    total = runner.run_parts("bench", "deck.sp", folders, "part.inc", "record.txt", (), 60,
                             run=lambda folder, *arguments: reruns[folder])
    assert total is None and "part1" in capsys.readouterr().err


def test_figures_carry_the_reruns(capsys):
    assert runner.print_figures("bench", lambda: ({"x": 1}, []), lambda figures, lines: "x = 1", 0, 3) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["x = 1", "reruns = 3"]


def test_no_reruns_are_printed_without_figures(capsys):
    def evaluate():
        raise ValueError("record garbled")
    assert runner.print_figures("bench", evaluate, lambda figures, lines: "", 0, 1) == 1
    captured = capsys.readouterr()
    assert "reruns" not in captured.out and "record garbled" in captured.err
