"""Tests of tools/logic_counts.py on hand-written logs."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import logic_counts  # noqa: E402


def run(tmp_path, capsys, search, resets):
    if search is not None:
        (tmp_path / "search.log").write_text(search)
    paths = []
    for number, text in enumerate(resets):
        path = tmp_path / f"reset{number}.log"
        if text is not None:
            path.write_text(text)
        paths.append(str(path))
    code = logic_counts.main(["--search", str(tmp_path / "search.log"), "--reset", *paths])
    output = capsys.readouterr()
    return code, dict(line.split(" = ") for line in output.out.splitlines())


def reset(failures, unknown):
    return f"pass reset with no clock\nunknown_outputs = {unknown}\nreset_failures = {failures}\n"


def test_known_answer(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, "FAIL one case\nfailures = 3\n", [reset(1, 0), reset(4, 7)])
    assert code == 0
    assert figures == {"failures": "8", "unknown_outputs": "7"}


def test_counts_are_not_swapped(tmp_path, capsys):
    _, figures = run(tmp_path, capsys, "failures = 0\n", [reset(0, 2), reset(5, 0)])
    assert figures == {"failures": "5", "unknown_outputs": "2"}


@pytest.mark.parametrize("search, resets", [
    (None, [reset(0, 0)]),
    ("failures = 0\n", [None]),
    ("failures = 0\n", [reset(0, 0), None]),
    ("no summary\n", [reset(0, 0)]),
    ("failures = 0\nfailures = 0\n", [reset(0, 0)]),
    ("failures = x\n", [reset(0, 0)]),
    ("failures = -1\n", [reset(0, 0)]),
    ("failures = 0\n", ["unknown_outputs = 0\n"]),
    ("failures = 0\n", ["reset_failures = 0\nunknown_outputs = 1.5\n"]),
])
def test_missing_or_garbled_log_fails(tmp_path, capsys, search, resets):
    code, figures = run(tmp_path, capsys, search, resets)
    assert code == 1
    assert figures == {}
