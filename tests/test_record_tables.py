"""The formatter of the records in runs/, on a known values.csv."""

import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import record_tables  # noqa: E402

CASE = CASES / "record_tables"


def run_folder(tmp_path):
    """A copy of the case's run, its files beside its folder as the Makefile leaves them."""
    for name in ("run.command", "run.status", "run.log"):
        shutil.copy(CASE / name, tmp_path / name)
    shutil.copytree(CASE / "run", tmp_path / "run")
    return tmp_path / "run"


def format_record(tmp_path, folder):
    output = tmp_path / "record.md"
    completed = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "record_tables.py"), str(output), str(folder),
         "--title", "Test", "--target", "test", "--revision", "abc1234",
         "--figures", "sparam.s21_db,sparam.s11_db"],
        capture_output=True, text=True, timeout=60)
    return completed, output


def test_known_table(tmp_path):
    completed, output = format_record(tmp_path, run_folder(tmp_path))
    text = output.read_text()

    # the failed run is kept, so the exit is 1 with the record written
    assert completed.returncode == 1
    assert "made on revision abc1234 by `make test`" in text
    assert "| tt | 14.48 | -19.82 |" in text
    assert "| ff_hot | 10.50 ○ | -7.50 ✗ |" in text
    assert "| tt | 16.30 | -18.87 |" in text
    assert "| ff_hot | failed | failed |" in text
    assert "- sparam.s11_db -7.50 at ff_hot: s11 at most -8" in text
    assert "- sparam ff_hot hg=1.0: ngspice: timestep too small" in text


def test_mode_rows_judge_their_mode_only(tmp_path):
    _, output = format_record(tmp_path, run_folder(tmp_path))
    text = output.read_text()

    # 14.48 dB in normal mode misses the 15 dB of s21_hg, which holds at hg 1 only
    assert "s21_hg at least 15" not in text.split("## High gain")[0]
    assert "| sparam.s21_db | 16.30 (tt) | 16.30 (tt) | s21_hg at least 15 |" in text


def test_worst_sample_of_the_mismatch_runs(tmp_path):
    _, output = format_record(tmp_path, run_folder(tmp_path))
    text = output.read_text()
    assert ("| tt | sparam.s21_db | 3 | 14.48 | 9.50 (sample 2) ✗ | 14.90 (sample 1) |"
            in text)
    assert "- sparam.s21_db 9.50 at tt: s21 at least 10" in text


@pytest.mark.parametrize("found", [[(1.5, "a"), (-2.0, "b")], [(-2.0, "b"), (1.5, "a")]])
def test_extremes_in_either_order(found):
    assert record_tables.extremes(found) == ((-2.0, "b"), (1.5, "a"))


def expect_no_record(tmp_path, folder, text):
    completed, output = format_record(tmp_path, folder)
    assert completed.returncode != 0
    assert text in completed.stderr
    assert not output.exists()


def test_missing_values_fail(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    expect_no_record(tmp_path, folder, "cannot read")


def test_garbled_value_fails(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("-7.5,", "-7.5.1,"))
    expect_no_record(tmp_path, folder, "line 12: not a number")


def test_missing_column_fails(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "spec" / "values.csv"
    lines = [",".join(line.split(",")[:3] + line.split(",")[4:])
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    expect_no_record(tmp_path, folder, "expected ['row', 'where', 'value', 'unit', 'netlist']")


def test_unfinished_run_fails(tmp_path):
    folder = run_folder(tmp_path)
    log = tmp_path / "run.log"
    log.write_text("".join(log.read_text().splitlines(keepends=True)[:-1]))
    expect_no_record(tmp_path, folder, "no closing line")


def test_configuration_error_fails(tmp_path):
    folder = run_folder(tmp_path)
    (tmp_path / "run.status").write_text("2\n")
    expect_no_record(tmp_path, folder, "exited with '2'")


def test_unmeasured_row_from_the_printed_lines(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("s21")))
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("row s21, met: 10.5 dB",
                                           "row s21, not measured: 1 of 4 runs gave no value"))
    _, output = format_record(tmp_path, folder)
    text = output.read_text()
    assert "so 3 figures come from the lines that signoff sim printed" in text
    assert "| ff_hot | 10.50 ○ | -7.50 ✗ |" in text
    assert "| tt | 16.30 | -18.87 |" in text
