"""Command line and its failures"""

import pytest

from essotables import bench, cli, pending, reports
from essotables.engine.ngspice import SimulationError


def test_failed_build_leaves_the_old_files(tmp_path, monkeypatch, capsys):
    ibs = tmp_path / "ibis" / "esso_drivers.ibs"
    ibs.parent.mkdir()
    ibs.write_text("previous model\n")
    (tmp_path / "reports").mkdir()
    report = tmp_path / "reports" / "isso_rules.md"
    report.write_text("previous report\n")
    monkeypatch.setattr(cli, "IBIS_FILE", ibs)
    monkeypatch.setattr(reports, "REPORTS", tmp_path / "reports")

    def fail(*arguments, **options):
        raise SimulationError("'dc vesso_driver_1v8_pad' failed", "build/runs/x.spice", ["Error: nokit"])

    monkeypatch.setattr(cli, "characterise", fail)
    assert cli.main(["build", "-j", "1"]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "failed" in message and "build/runs/x.spice" in message and "Error: nokit" in message
    assert ibs.read_text() == "previous model\n"
    assert report.read_text() == "previous report\n"
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["esso_drivers.ibs", "ibis", "isso_rules.md", "reports"]


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert cli.main(["bench", "ibis", "--cell", "esso_driver_1v8"]) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


def test_bench_without_a_model_fails(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_1v80")
    monkeypatch.setattr(bench, "MEASURED_FILE", tmp_path / "none.ibs")
    assert cli.main(["bench", "ibis", "--cell", "esso_driver_1v8"]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "none.ibs is missing" in message


def test_bench_with_an_unknown_corner_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    assert cli.main(["bench", "ibis", "--cell", "esso_driver_1v8"]) == 1
    assert "unknown corner 'nokit'" in capsys.readouterr().err


@pytest.mark.parametrize("template", ["iv", "isso", "edge", "offcap", "timing", "hidden"])
def test_measurement_decks_render_alone(template, capsys):
    assert cli.main(["deck", template, "--cell", "esso_driver_1v8", "--corner", "ss_100C_1v60"]) == 0
    text = capsys.readouterr().out
    print(text.splitlines()[0])
    assert text.startswith("* essotables")
    assert ".lib " in text and " ss\n" in text and ".control" in text and text.rstrip().endswith(".end")


def test_build_with_a_garbled_row_stops_before_any_run(tmp_path, monkeypatch, capsys):
    listed = tmp_path / "pending"
    listed.write_text("esso_driver_3v3:ibis_power  left out: more or less\n")
    monkeypatch.setattr(pending, "PENDING", listed)

    def fail(*arguments, **options):
        raise AssertionError("the build simulated before it read the list")

    monkeypatch.setattr(cli, "characterise", fail)
    assert cli.main(["build", "-j", "1"]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "line 1 (esso_driver_3v3:ibis_power)" in message and "must read 'left out" in message


@pytest.mark.parametrize("row, said", [
    ("esso_hd_sample__tt_025C_1v80:library  about 12 %", "its reason must begin with 'left out'"),
    ("esso_hd_sample__nokit:library  left out: 12 %", "nokit is no corner of esso_hd_sample"),
])
def test_build_with_a_garbled_sample_row_stops_before_any_run(row, said, tmp_path, monkeypatch, capsys):
    listed = tmp_path / "pending"
    listed.write_text(row + "\n")
    monkeypatch.setattr(pending, "PENDING", listed)

    def fail(*arguments, **options):
        raise AssertionError("the build simulated before it read the list")

    monkeypatch.setattr(cli, "characterise", fail)
    assert cli.main(["build", "-j", "1"]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "signoff/pending line 1" in message and said in message
