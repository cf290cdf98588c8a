"""ngspice runner tests"""

import os
import shutil
from pathlib import Path

import pytest

from kaolin import ngspice
from kaolin.figures import read_figures
from kaolin.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ngspice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def deck(name):
    """Return the text of a test deck."""
    return (CASES / name).read_text()


def fake_ngspice(tmp_path, monkeypatch, script):
    """Put a shell script named ngspice first and alone on the PATH."""
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))


# Runs that succeed

def test_deck_runs_in_its_own_folder_beside_the_kits_spiceinit(tmp_path):
    folder = tmp_path / "divider"
    text = ngspice.run(folder, deck("divider.sp"), PDK_ROOT, outputs=("divider.txt",))
    print(text)
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "divider.txt", "run.log", "run.sp"]
    assert (folder / ".spiceinit").read_bytes() == SPICEINIT.read_bytes()
    assert (folder / "run.log").read_text() == text

    # Compare with the hand value 1 V * 3k / (1k + 3k)
    assert read_figures(text, required=["out_v"])["out_v"] == pytest.approx(0.75, rel=1e-9)


def test_deck_takes_the_name_given(tmp_path):
    folder = tmp_path / "divider"
    ngspice.run(folder, deck("divider.sp"), PDK_ROOT, name="slope.sp")
    assert (folder / "slope.sp").read_text() == deck("divider.sp")
    assert not (folder / "run.sp").exists()


def test_second_run_in_a_folder_replaces_the_log(tmp_path):
    folder = tmp_path / "divider"
    folder.mkdir()
    (folder / "run.log").write_text("out_v = 9\n")
    text = ngspice.run(folder, deck("divider.sp"), PDK_ROOT)
    assert "out_v = 9" not in (folder / "run.log").read_text()
    assert (folder / "run.log").read_text() == text


# Runs that fail

def test_failing_deck_raises_with_the_end_of_its_log(tmp_path):
    folder = tmp_path / "unknown"
    with pytest.raises(NgspiceError) as error:
        ngspice.run(folder, deck("unknown_subcircuit.sp"), PDK_ROOT)
    message = str(error.value)
    print(message)
    assert message.startswith(f"unknown: ngspice failed with exit status 1, see {folder / 'run.log'}")
    assert "unknown subckt" in message
    assert (folder / "run.log").is_file()


def test_missing_output_raises(tmp_path):
    with pytest.raises(NgspiceError, match="ngspice wrote no divider.raw"):
        ngspice.run(tmp_path / "divider", deck("divider.sp"), PDK_ROOT, outputs=("divider.txt", "divider.raw"))


def test_output_of_an_earlier_run_does_not_pass(tmp_path):
    folder = tmp_path / "divider"
    folder.mkdir()
    (folder / "divider.raw").write_text("stale\n")
    with pytest.raises(NgspiceError, match="ngspice wrote no divider.raw"):
        ngspice.run(folder, deck("divider.sp"), PDK_ROOT, outputs=("divider.raw",))


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="ngspice is not on the PATH"):
        ngspice.run(tmp_path / "divider", deck("divider.sp"), PDK_ROOT)


def test_exit_status_one_raises_and_zero_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "fake ngspice"\nread status < status\nexit "$status"\n')
    folder = tmp_path / "fake"
    folder.mkdir()
    (folder / "status").write_text("0\n")
    assert ngspice.run(folder, deck("divider.sp"), PDK_ROOT) == "fake ngspice\n"
    (folder / "status").write_text("1\n")
    with pytest.raises(NgspiceError, match="exit status 1, .*\n    fake ngspice$"):
        ngspice.run(folder, deck("divider.sp"), PDK_ROOT)


def test_time_out_raises_with_the_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f'echo "fake ngspice"\nexec {shutil.which("sleep")} 30\n')
    folder = tmp_path / "fake"
    with pytest.raises(NgspiceError, match="ran past its time-out of 0.5 s, .*\n    fake ngspice$"):
        ngspice.run(folder, deck("divider.sp"), PDK_ROOT, timeout=0.5)
    assert (folder / "run.log").read_text() == "fake ngspice\n"


def test_empty_log_is_said(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 1\n")
    with pytest.raises(NgspiceError, match="the log is empty"):
        ngspice.run(tmp_path / "fake", deck("divider.sp"), PDK_ROOT)


def test_wrong_kit_raises(tmp_path):
    with pytest.raises(NgspiceError, match="no ihp-sg13g2 .spiceinit"):
        ngspice.run(tmp_path / "divider", deck("divider.sp"), tmp_path / "nokit")


@pytest.mark.parametrize("line", ["set num_threads=2", "* set num_threads=1", ""])
def test_deck_without_one_thread_is_refused(tmp_path, line):
    text = deck("divider.sp").replace("set num_threads=1", line)
    with pytest.raises(NgspiceError, match="has no line set num_threads=1"):
        ngspice.run(tmp_path / "divider", text, PDK_ROOT)
    assert not (tmp_path / "divider").exists()
