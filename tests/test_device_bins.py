"""Device bins of the output drivers against the kit's corners"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import jinja2
import pytest

from essotables.engine.decks import CELLS, project_header
from essotables.engine.kit import find_kit, read_corners
from essotables.engine.pool import Job, Point, run_jobs

CASES = Path(__file__).parent / "cases" / "decks"
DECK = CASES / "pfet_hvt_fingers.spice"
BINS_DECK = CASES / "driver_bins.spice"

# drivers of each supply domain
DOMAINS = {
    "esso_io_1v8": ("esso_driver_1v8", "esso_driver_1v8_lvt"),
    "esso_io_3v3": ("esso_driver_3v3",),
}

_DEVICE = re.compile(r"^x\S+(?:\s+\S+){4}\s+(sky130_fd_pr__[np]fet_\w+)((?:\s+\w+=\S+)+)\s*$")


@dataclass(frozen=True, order=True)
class Bin:
    device: str
    width: float
    length: float

    @property
    def channel(self) -> str:
        return "n" if self.device.startswith("sky130_fd_pr__nfet") else "p"


def netlist_bins(path: Path) -> set[Bin]:
    """Every (device, W, L) of a driver netlist"""
    bins = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*") or line.lower().startswith((".subckt", ".ends")):
            continue
        match = _DEVICE.match(line)
        if not match:
            raise ValueError(f"{path.name}:{number} is not a device line: {line}")
        parameters = dict(word.split("=", 1) for word in match.group(2).split())
        try:
            bins.add(Bin(match.group(1), float(parameters["w"]), float(parameters["l"])))
        except (KeyError, ValueError) as error:
            raise ValueError(f"{path.name}:{number} has no usable w and l: {line}") from error
    if not bins:
        raise ValueError(f"{path.name} holds no device")
    return bins


def check_order(name: str, currents: dict[str, float]) -> None:
    """Fail unless the drain current is positive and ff > tt > ss"""
    missing = {"tt", "ss", "ff"} - set(currents)
    if missing:
        raise AssertionError(f"{name}: no current at {', '.join(sorted(missing))}")
    if not all(math.isfinite(currents[process]) and currents[process] > 0 for process in ("tt", "ss", "ff")):
        raise AssertionError(f"{name}: currents {currents} are not all positive and finite")
    if not currents["ff"] > currents["tt"] > currents["ss"]:
        raise AssertionError(f"{name}: ff {currents['ff']:.6e} A, tt {currents['tt']:.6e} A, "
                             f"ss {currents['ss']:.6e} A are not in the order ff > tt > ss")


def test_seven_micron_fingers_are_faster_at_ff():
    kit = find_kit()
    corners = {corner.process: corner for corner in read_corners()}
    template = jinja2.Template(DECK.read_text(), undefined=jinja2.StrictUndefined)
    point = Point((), "op", ("vd5#branch", "vd7#branch"), 1)
    jobs = [Job(f"fingers.{name}", template.render(header=project_header(kit, corners[name]),
                                                   vcc=corners[name].vdd), {"op": point})
            for name in ("tt", "ff")]
    results, _ = run_jobs(jobs, workers=2, cache=None)
    current = {(name, width): float(results[f"fingers.{name}"]["op"][f"vd{width}#branch"][0])
               for name in ("tt", "ff") for width in (5, 7)}
    for (name, width), value in current.items():
        print(f"{name} w={width} um: {value * 1e3:.4f} mA at Vcc/2")

    # the kit's bin at 5 um gives less current at ff than at tt; 7 um does not
    assert current[("ff", 7)] > current[("tt", 7)]
    assert current[("ff", 5)] < current[("tt", 5)]


def test_every_driver_bin_gives_more_current_at_ff_than_tt_than_ss():
    kit = find_kit()
    template = jinja2.Template(BINS_DECK.read_text(), undefined=jinja2.StrictUndefined,
                               trim_blocks=True, lstrip_blocks=True)

    # collect the bins of each domain
    bins = {}
    for domain, cells in DOMAINS.items():
        bins[domain] = sorted(set().union(*(netlist_bins(CELLS / f"{cell}.spice") for cell in cells)))
        print(f"{domain}: {len(bins[domain])} bins from {', '.join(cells)}")

    # build one deck per corner with every bin of its domain
    jobs = []
    processes = {}
    for domain, domain_bins in bins.items():
        corners = read_corners(domain)
        assert sorted(corner.process for corner in corners) == ["ff", "ss", "tt"], f"{domain} corners"
        vectors = tuple(f"vd{index}#branch" for index in range(len(domain_bins)))
        for corner in corners:
            name = f"bins.{domain}.{corner.name}"
            deck = template.render(header=project_header(kit, corner), vcc=corner.vdd, bins=domain_bins)
            jobs.append(Job(name, deck, {"op": Point((), "op", vectors, 1)}))
            processes[name] = (domain, corner.process)
    results, stats = run_jobs(jobs, workers=2, cache=None, progress=lambda name: print(f"ran {name}"))
    print(stats)

    # drain current, positive into the nfet drain and out of the pfet drain
    currents = {}
    for name, (domain, process) in processes.items():
        found = results[name]["op"]
        for index, device_bin in enumerate(bins[domain]):
            branch = float(found[f"vd{index}#branch"][0])
            current = -branch if device_bin.channel == "n" else branch
            currents.setdefault((domain, device_bin), {})[process] = current

    # report every bin, then fail on any out of order
    failures = []
    for (domain, device_bin), values in currents.items():
        label = f"{domain} {device_bin.device} w={device_bin.width:g} l={device_bin.length:g}"
        print(f"{label}: " + ", ".join(f"{process} {values[process] * 1e3:.4f} mA" for process in ("tt", "ss", "ff")))
        try:
            check_order(label, values)
        except AssertionError as error:
            failures.append(str(error))
    assert not failures, "\n".join(failures)


def test_bins_of_a_driver_netlist():
    bins = netlist_bins(CELLS / "esso_driver_1v8.spice")
    print(sorted(bins))
    assert Bin("sky130_fd_pr__pfet_01v8_hvt", 7.0, 0.15) in bins
    assert Bin("sky130_fd_pr__nfet_01v8", 5.0, 0.15) in bins
    assert {device_bin.channel for device_bin in bins} == {"n", "p"}


@pytest.mark.parametrize("case, message", [
    ("truncated_driver.spice", "is not a device line"),
    ("driver_without_length.spice", "has no usable w and l"),
    ("divider.spice", "is not a device line"),
])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(ValueError, match=message):
        netlist_bins(CASES / case)


def test_missing_netlist_fails():
    with pytest.raises(OSError):
        netlist_bins(CELLS / "nokit_driver.spice")


def test_corner_order():
    check_order("in order", {"ff": 1.000001e-3, "tt": 1e-3, "ss": 0.999999e-3})
    failing = {
        "ff just below tt": {"ff": 0.999999e-3, "tt": 1e-3, "ss": 0.5e-3},
        "ff equal to tt": {"ff": 1e-3, "tt": 1e-3, "ss": 0.5e-3},
        "ss just above tt": {"ff": 2e-3, "tt": 1e-3, "ss": 1.000001e-3},
        "ss equal to tt": {"ff": 2e-3, "tt": 1e-3, "ss": 1e-3},
        "ff and ss swapped": {"ff": 0.5e-3, "tt": 1e-3, "ss": 2e-3},
        "wrong sign": {"ff": -0.5e-3, "tt": -1e-3, "ss": -2e-3},
        "not finite": {"ff": math.nan, "tt": 1e-3, "ss": 0.5e-3},
        "no ss": {"ff": 2e-3, "tt": 1e-3},
    }
    for name, currents in failing.items():
        with pytest.raises(AssertionError):
            check_order(name, currents)
        print(f"{name}: fails as it must")
