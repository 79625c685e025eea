"""Tests of the ngspice counts"""

import shutil
import subprocess
from pathlib import Path

import pytest

from delmix import cpu

CASES = Path(__file__).parent / "cases" / "cpu"


def test_counts_of_one_log():
    counts = cpu.read_counts((CASES / "run/spec/gain/tt/gain.log").read_text())
    assert counts == cpu.Counts(accepted=40012, rejected=311, iterations=131207, seconds=181.5)


def test_counts_sum_per_bench_and_corner():
    counts = cpu.run_counts(CASES / "run")
    assert sorted(counts) == ["gain", "model", "nf"]
    totals = cpu.totals(counts)
    assert totals[("gain", "tt")] == (1, cpu.Counts(40012, 311, 131207, 181.5), 181.5)
    assert totals[("gain", "ss_-40")] == (1, cpu.Counts(52000, 17, 160000, 240.25), 240.25)
    assert totals[("nf", "tt")] == (1, cpu.Counts(seconds=3.5), 3.5)
    assert totals[("model", "tt")] == (1, cpu.Counts(seconds=1.25), 1.25)


def test_counts_add():
    total = cpu.Counts(1, 2, 3, 4.0) + cpu.Counts(10, 20, 30, 0.5)
    assert total == cpu.Counts(11, 22, 33, 4.5)


@pytest.mark.parametrize("name", ["garbled.log", "cut.log"])
def test_unreadable_log_fails(name):
    with pytest.raises(cpu.CountError):
        cpu.read_counts((CASES / name).read_text(), name)


def test_only_the_analysis_time_is_not_enough():
    with pytest.raises(cpu.CountError):
        cpu.read_counts((CASES / "run/spec/nf/tt/nf.log").read_text())


def test_command_fails_on_a_garbled_log(tmp_path, capsys):
    shutil.copytree(CASES / "run", tmp_path / "run")
    assert cpu.main(["cpu", str(tmp_path / "run")]) == 0
    assert "| gain | ss_-40 | 1 | 52000 | 17 | 160000 | 240 | 240 |" in capsys.readouterr().out
    shutil.copy(CASES / "garbled.log", tmp_path / "run/spec/gain/tt/gain.log")
    assert cpu.main(["cpu", str(tmp_path / "run")]) == 1


def test_command_fails_without_logs(tmp_path):
    assert cpu.main(["cpu", str(tmp_path)]) == 1



def fake_ngspice(log_text, returncode=0):
    """Stands in for ngspice, writing this text as its log."""
    def run(command, cwd, stdout, stderr):
        stdout.write(log_text)
        return subprocess.CompletedProcess(command, returncode)
    return run


def test_reference_counts_a_fixed_deck(tmp_path, monkeypatch, capsys):
    log = (CASES / "run/spec/gain/tt/gain.log").read_text()
    monkeypatch.setattr(cpu.subprocess, "run", fake_ngspice(log))
    counts, seconds = cpu.reference(CASES / "tiny.sp", tmp_path)
    assert counts == cpu.Counts(40012, 311, 131207, 181.5) and seconds >= 0
    assert (tmp_path / "reference.sp").read_text() == (CASES / "tiny.sp").read_text()
    assert cpu.main(["cpu", "--reference", str(CASES / "tiny.sp"), str(tmp_path)]) == 0
    assert "4.536 ms an accepted point" in capsys.readouterr().out


@pytest.mark.parametrize("log, returncode", [
    ("Accepted timepoints = 40012\n", 0),
    ("Accepted timepoints = 0\n\nRejected timepoints = 0\n\nTotal iterations = 0\n\n"
     "Total analysis time (seconds) = 0\n", 0),
    ("", 1),
])
def test_reference_fails_without_counts(tmp_path, monkeypatch, log, returncode):
    monkeypatch.setattr(cpu.subprocess, "run", fake_ngspice(log, returncode))
    with pytest.raises(cpu.CountError):
        cpu.reference(CASES / "tiny.sp", tmp_path)
    assert cpu.main(["cpu", "--reference", str(CASES / "tiny.sp"), str(tmp_path)]) == 1


def test_reference_needs_its_deck(tmp_path):
    assert cpu.main(["cpu", "--reference", str(CASES / "missing.sp"), str(tmp_path)]) == 1
