"""Pending list and its accuracy rule"""

import pytest

from essotables.pending import PendingError, main, read


def test_project_rows_pass(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\nessotables:playback  not built yet\n\nesso_io_1v8:liberty  tool: reason\n")
    rows = read(path)
    print("rows:", [row.key for row in rows])
    assert [row.key for row in rows] == ["essotables:playback", "esso_io_1v8:liberty"]
    assert not any(row.accuracy for row in rows)
    assert main([str(path)]) == 0


@pytest.mark.parametrize("key", [
    "esso_io_1v8:arcs",
    "esso_io_3v3:reference",
    "esso_hd_sample:arcs:inv_1/tt",
    "esso_io_1v8:spec:interpolation",
    "esso_io_1v8-base:spec:interpolation",
    "esso_io_1v8:spec:*",
    "esso_io_1v8:*",
])
def test_accuracy_rows_fail(tmp_path, key):
    path = tmp_path / "pending"
    path.write_text(f"essotables:playback  not built yet\n{key}  unmet\n")
    assert main([str(path)]) == 1


def test_rule_rows_are_not_accuracy(tmp_path):
    path = tmp_path / "pending"
    path.write_text("esso_io_1v8:spec:isso_pd_match  not met\n")
    assert read(path)[0].accuracy is False


def test_garbled_and_missing_lists_fail(tmp_path):
    path = tmp_path / "pending"
    path.write_text("essotables:playback\n")
    with pytest.raises(PendingError, match=":1: not a row"):
        read(path)
    assert main([str(path)]) == 2
    assert main([str(tmp_path / "absent")]) == 2
