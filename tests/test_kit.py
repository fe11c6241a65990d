"""Kit and corners"""

import pytest

from essotables.engine.kit import KitError, corner_by_name, find_kit, read_corners


def test_corners_come_from_the_locked_limits():
    corners = read_corners("esso_io_1v8")
    print("corners:", [(corner.name, corner.column) for corner in corners])
    assert [corner.process for corner in corners] == ["tt", "ss", "ff"]
    assert [corner.column for corner in corners] == ["typ", "min", "max"]
    assert [corner.vdd for corner in corners] == [1.8, 1.6, 1.95]
    assert [corner.temp for corner in corners] == [25, 100, -40]


def test_missing_pdk_root_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        find_kit()


def test_unknown_kit_stops():
    with pytest.raises(KitError, match="kit nokit not found"):
        find_kit("nokit")


def test_missing_model_library_stops(tmp_path):
    (tmp_path / "sky130A" / ".config").mkdir(parents=True)
    with pytest.raises(KitError, match="model library .* is missing"):
        find_kit(pdk_root=str(tmp_path))


def test_unknown_corner_stops():
    with pytest.raises(KitError, match="unknown corner 'nokit'"):
        corner_by_name("nokit")


def test_garbled_limits_stop(tmp_path):
    garbled = tmp_path / "garbled.limits.toml"
    garbled.write_text('kind = "models"\n[[corner]]\nname = "tt_025C_1v80"\nprocess = \n')
    with pytest.raises(KitError, match="cannot read the corners"):
        read_corners(path=garbled)
    unknown = tmp_path / "unknown.limits.toml"
    unknown.write_text('[[corner]]\nname = "x"\nprocess = "nokit"\nvdd = 1.8\ntemp = 25\n')
    with pytest.raises(KitError, match="not one of tt, ss, ff"):
        read_corners(path=unknown)
    incomplete = tmp_path / "incomplete.limits.toml"
    incomplete.write_text('[[corner]]\nname = "x"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(KitError, match="has no vdd"):
        read_corners(path=incomplete)


def test_kit_version_is_the_device_model_commit():
    kit = find_kit()
    print("kit version:", kit.version)
    assert kit.version.startswith("sky130_fd_pr ")
    assert kit.model_library.name == "sky130.lib.spice"
