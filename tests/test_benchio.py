"""Bench result readers"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import benchio  # noqa: E402


def write(folder, text, name="values.txt"):
    path = folder / name
    path.write_text(text)
    return path


# Values


def test_values_in_ngspice_formats(tmp_path):
    path = write(tmp_path, "* ngspice\n# comment\n\na = 0.0012345\nb = -2.46372E-07\nc = 1.2e-3\nd = +5\ne = .5\n")
    values = benchio.read_values(path, ["a", "b", "c", "d", "e"])
    print(values)
    assert values == {"a": 0.0012345, "b": -2.46372e-07, "c": 1.2e-3, "d": 5.0, "e": 0.5}


def test_values_keep_only_the_asked_names(tmp_path):
    path = write(tmp_path, "a = 1\nextra = 2\nb = 3\n")
    assert benchio.read_values(path, ["b", "a"]) == {"b": 3.0, "a": 1.0}


@pytest.mark.parametrize("text, message", [
    ("a 1\n", r"line 1: expected 'name = number'"),
    ("a = 1 2\n", r"line 1: expected 'name = number'"),
    ("a =\n", r"line 1: expected 'name = number'"),
    ("a=1\n", r"line 1: expected 'name = number'"),
    ("a == 1\n", r"line 1: expected 'name = number'"),
    ("v(out) = 1\n", r"line 1: expected 'name = number'"),
    ("a = 1\n\na = 2\n", r"line 3: a is given a second time"),
    ("a = 1\nb = nan\n", r"line 2: nan is not a finite number"),
    ("a = -inf\n", r"line 1: -inf is not a finite number"),
    ("a = 1e999\n", r"line 1: 1e999 is not a finite number"),
    ("a = 1_000\n", r"line 1: '1_000' is not a number"),
    ("a = 0x10\n", r"line 1: '0x10' is not a number"),
    ("a = 1.2.3\n", r"line 1: '1.2.3' is not a number"),
    ("a = 1mV\n", r"line 1: '1mV' is not a number"),
])
def test_bad_values_fail(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(benchio.BenchError, match=message):
        benchio.read_values(path, ["a"])


@pytest.mark.parametrize("text, message", [
    ("a = 1\n", r"has no value for b$"),
    ("* nothing yet\n", r"has no value for a, b$"),
    ("", r"has no value for a, b$"),
])
def test_missing_names_fail(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(benchio.BenchError, match=message):
        benchio.read_values(path, ["a", "b"])


def test_second_name_fails_even_when_not_asked(tmp_path):
    path = write(tmp_path, "a = 1\nextra = 2\nextra = 2\n")
    with pytest.raises(benchio.BenchError, match="extra is given a second time"):
        benchio.read_values(path, ["a"])


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(benchio.BenchError, match=r"can't read .*values.txt"):
        benchio.read_values(tmp_path / "values.txt", ["a"])


def test_binary_values_file_fails(tmp_path):
    path = tmp_path / "values.txt"
    path.write_bytes(b"a = 1\n\xff\xfe\x00\n")
    with pytest.raises(benchio.BenchError, match="is not a text file"):
        benchio.read_values(path, ["a"])


# Columns


def test_columns_as_wrdata_writes_them(tmp_path):
    path = write(tmp_path, " 0.00000000e+00  1.00000000e-01 \n 1.00000000e-09\t-2.46372E-07\n")
    assert benchio.read_columns(path, 2) == [(0.0, 0.1), (1e-9, -2.46372e-07)]


@pytest.mark.parametrize("text, message", [
    ("", r"holds no rows"),
    ("\n\n# only a note\n", r"holds no rows"),
    ("0 1\n1 2 3\n", r"line 2: expected 2 numbers, found 3"),
    ("0 1\n1\n", r"line 2: expected 2 numbers, found 1"),
    ("time v(out)\n0 1\n", r"line 1: 'time' is not a number"),
    ("0 1\n1 nan\n", r"line 2: nan is not a finite number"),
    ("0 1\n1 INF\n", r"line 2: INF is not a finite number"),
])
def test_bad_columns_fail(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(benchio.BenchError, match=message):
        benchio.read_columns(path, 2)


def test_missing_columns_file_fails(tmp_path):
    with pytest.raises(benchio.BenchError, match="can't read"):
        benchio.read_columns(tmp_path / "wave.txt", 2)


# Run folder, figures and exit


def test_run_folder_needs_signoff_dir(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(benchio.BenchError, match="SIGNOFF_DIR is not set"):
        benchio.run_folder()
    monkeypatch.setenv("SIGNOFF_DIR", "")
    with pytest.raises(benchio.BenchError, match="SIGNOFF_DIR is not set"):
        benchio.run_folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchio.run_folder() == tmp_path


def test_figures_print_as_name_and_value(capsys):
    benchio.print_figures({"gain_db": 20.0, "best_code": 17, "step_mv": 381 / 63})
    assert capsys.readouterr().out == "gain_db = 20\nbest_code = 17\nstep_mv = 6.047619048\n"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_non_finite_figure_prints_nothing(capsys, value):
    with pytest.raises(benchio.BenchError, match="step_mv came out as"):
        benchio.print_figures({"gain_db": 20.0, "step_mv": value})
    assert capsys.readouterr().out == ""


def test_run_exits_1_on_bench_error(capsys):
    def main():
        raise benchio.BenchError("the wave ends early")

    with pytest.raises(SystemExit) as stop:
        benchio.run("some_post", main)
    assert stop.value.code == 1
    assert capsys.readouterr().err == "some_post: the wave ends early\n"


def test_run_exits_0_when_main_returns(capsys):
    with pytest.raises(SystemExit) as stop:
        benchio.run("some_post", lambda: print("gain_db = 20"))
    assert stop.value.code == 0
    assert capsys.readouterr().out == "gain_db = 20\n"
