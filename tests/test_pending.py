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


def stand_in_config(folder, row="arcs"):
    (folder / "esso_io_1v8.toml").write_text(f'[[spec]]\nname = "{row}"\nfigure = "b.arcs_pct"\nmax = 5\n')


def test_tool_row_with_its_stand_in_passes(tmp_path):
    print("tool: a tool row on an arcs item stands when it names a spec row that the configuration holds")
    stand_in_config(tmp_path)
    path = tmp_path / "pending"
    path.write_text("esso_io_1v8:arcs:esso_driver_1v8/tt_025C_1v80/slew/A-PAD/rise  tool: index read as an external "
                    "load; stand-in: spec row arcs\n")
    assert read(path)[0].accuracy and read(path)[0].tool
    assert main([str(path)]) == 0


@pytest.mark.parametrize("reason", [
    "index read as an external load; stand-in: spec row arcs",
    "tool: index read as an external load",
    "tool: index read as an external load; stand-in: spec row arcs_lvt",
    "tool: stand-in: arcs",
])
def test_tool_row_without_a_held_stand_in_fails(tmp_path, reason):
    print(f"tool: {reason!r} may not stand")
    stand_in_config(tmp_path)
    path = tmp_path / "pending"
    path.write_text(f"esso_io_1v8:arcs:esso_driver_1v8/tt_025C_1v80/slew/A-PAD/rise  {reason}\n")
    assert main([str(path)]) == 1


def test_tool_row_cannot_excuse_an_own_spec_row(tmp_path):
    print("tool: the project's own accuracy row never stands, whatever its reason")
    stand_in_config(tmp_path)
    path = tmp_path / "pending"
    path.write_text("esso_io_1v8:spec:arcs  tool: stand-in: spec row arcs\n")
    assert main([str(path)]) == 1


def test_stand_in_needs_a_readable_configuration(tmp_path):
    print("tool: a stand-in in a configuration that cannot be read fails")
    path = tmp_path / "pending"
    path.write_text("esso_io_1v8:arcs:x  tool: y; stand-in: spec row arcs\n")
    assert main([str(path)]) == 2
