"""OpenSTA power of one cell"""

import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from essotables.engine.kit import ROOT

SCRIPT = ROOT / "sta" / "power.tcl"
PINS = ("A", "EN", "PAD")
FIGURES = ("internal_w", "switching_w", "leakage_w", "total_w")
SETTINGS = ("library", "cell", "enabled", "load_pf", "interval_ns", "slew_ns")

# a run is stopped after this long, as a guard against a hung tool only
TIMEOUT = 120.0

# get_property prints an activity to six significant digits
ACTIVITY_TOLERANCE = 1e-5

_MESSAGE = re.compile(r"^\s*(Error|Warning)\b")


class StaError(RuntimeError):
    pass


@dataclass(frozen=True)
class Pins:
    """Roles of an instance's pins: one input toggles, the others hold a level, and the output's activity is
    propagated or zeroed"""
    toggle: str
    held: tuple[tuple[str, int], ...]
    output: str
    zeroed: bool

    @property
    def names(self) -> tuple[str, ...]:
        return (self.toggle, *(pin for pin, _ in self.held), self.output)


def driver_pins(enabled: bool) -> Pins:
    """A driver's pins: A toggles, EN holds its level, and PAD is zeroed with EN low"""
    return Pins("A", (("EN", int(enabled)),), "PAD", not enabled)


@dataclass(frozen=True)
class Activity:
    density: float
    duty: float
    origin: str


@dataclass
class Power:
    internal: float
    switching: float
    leakage: float
    total: float
    activities: dict[str, Activity]
    settings: dict[str, str]
    notes: list[str] = field(default_factory=list)

    def zeroed(self, pin: str) -> bool:
        return self.activities[pin].origin == "user" and self.activities[pin].density == 0.0

    @property
    def pad_zeroed(self) -> bool:
        return self.zeroed("PAD")


def report_power(library: Path, cell: str, load_pf: float, interval_ns: float, slew_ns: float, enabled: bool,
                 executable: str = "sta", timeout: float = TIMEOUT, pins: Pins | None = None) -> Power:
    """Power of one instance of cell with one input toggling once every interval and the others held

    Without pins the cell is a driver, whose A toggles and whose EN is held high or low as enabled says.
    """
    # check the inputs and the tool
    pins = pins or driver_pins(enabled)
    if pins.zeroed == enabled:
        raise StaError(f"an enabled run of {cell} must propagate {pins.output}'s activity, and a disabled one "
                       "must zero it")
    library = Path(library)
    if not library.is_file():
        raise StaError(f"library {library} does not exist")
    if not SCRIPT.is_file():
        raise StaError(f"the power script {SCRIPT} does not exist")
    tool = shutil.which(executable)
    if tool is None:
        raise StaError(f"OpenSTA ({executable}) is not on PATH")

    # run the script in a scratch folder
    with tempfile.TemporaryDirectory(prefix="esso_sta_") as folder:
        environment = dict(os.environ)
        environment.update({
            "ESSO_STA_LIBRARY": str(library.resolve()),
            "ESSO_STA_CELL": cell,
            "ESSO_STA_LOAD_PF": repr(float(load_pf)),
            "ESSO_STA_INTERVAL_NS": repr(float(interval_ns)),
            "ESSO_STA_SLEW_NS": repr(float(slew_ns)),
            "ESSO_STA_ENABLED": "1" if enabled else "0",
            "ESSO_STA_TOGGLE": pins.toggle,
            "ESSO_STA_HELD": " ".join(f"{pin} {level}" for pin, level in pins.held),
            "ESSO_STA_OUTPUT": pins.output,
            "ESSO_STA_NETLIST": str(Path(folder) / "esso_power.v"),
        })
        command = [tool, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)]
        try:
            done = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=folder,
                                  timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise StaError(f"OpenSTA did not finish within {timeout} s on {library} {cell}") from error
        except OSError as error:
            raise StaError(f"OpenSTA cannot be started: {error}") from error

    # refuse any message, failure or stray output
    lines = (done.stdout + done.stderr).splitlines()
    messages = [line.strip() for line in lines if _MESSAGE.match(line)]
    if messages:
        raise StaError(f"OpenSTA reported on {library} {cell}:\n  " + "\n  ".join(messages))
    if done.returncode != 0:
        tail = "\n  ".join(lines[-10:])
        raise StaError(f"OpenSTA exited with {done.returncode} on {library} {cell}:\n  {tail}")
    if done.stderr.strip():
        raise StaError(f"OpenSTA wrote to stderr on {library} {cell}:\n  {done.stderr.strip()}")

    # read the figures and check the activities behind them
    power = parse_report(done.stdout, pins.names)
    check(power, interval_ns, enabled, pins)
    return power


def parse_report(text: str, names: tuple[str, ...] = PINS) -> Power:
    """The figures that power.tcl prints, every line accounted for"""
    # sort every line by its key
    settings, activities, figures, notes = {}, {}, {}, []
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        if words[0] != "esso_power" or len(words) < 2 or ended:
            raise StaError(f"report line {number} cannot be parsed: {line!r}")
        key, values = words[1], words[2:]
        if key == "end" and not values:
            ended = True
        elif key == "note":
            notes.append(" ".join(values))
        elif key == "library" and values and key not in settings:
            settings[key] = " ".join(values)
        elif key in SETTINGS and len(values) == 1 and key not in settings:
            settings[key] = values[0]
        elif key == "activity" and len(values) == 4 and values[0] in names and values[0] not in activities:
            activities[values[0]] = Activity(_number(values[1], line), _number(values[2], line), values[3])
        elif key in FIGURES and len(values) == 1 and key not in figures:
            figures[key] = _number(values[0], line)
        else:
            raise StaError(f"report line {number} cannot be parsed: {line!r}")

    # check that nothing is missing
    missing = [name for name in SETTINGS if name not in settings]
    missing += [f"activity {pin}" for pin in names if pin not in activities]
    missing += [name for name in FIGURES if name not in figures]
    if not ended:
        missing.append("end")
    if missing:
        raise StaError(f"the report has no {', '.join(missing)}")
    return Power(figures["internal_w"], figures["switching_w"], figures["leakage_w"], figures["total_w"],
                 activities, settings, notes)


def _number(text: str, line: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise StaError(f"{text!r} is not a number in report line {line!r}") from None
    if not math.isfinite(value):
        raise StaError(f"{text!r} is not finite in report line {line!r}")
    return value


def check(power: Power, interval_ns: float, enabled: bool, pins: Pins | None = None) -> None:
    """Raise unless OpenSTA used the activities that were asked for"""
    # compare each pin with the density and duty asked for
    pins = pins or driver_pins(enabled)
    density = 1e9 / interval_ns
    wanted = {pins.toggle: (density, 0.5)}
    wanted.update({pin: (0.0, float(level)) for pin, level in pins.held})
    wanted[pins.output] = (0.0 if pins.zeroed else density, None)
    for pin, (expected, duty) in wanted.items():
        used = power.activities[pin]
        # OpenSTA caps a pin's density at one transition per slew of that pin
        if not math.isclose(used.density, expected, rel_tol=ACTIVITY_TOLERANCE, abs_tol=1.0):
            raise StaError(f"OpenSTA used {used.density:.6g} transitions/s on {pin}, not {expected:.6g}; "
                           f"a density above 1/slew of the pin is capped")
        if duty is not None and not math.isclose(used.duty, duty, abs_tol=1e-3):
            raise StaError(f"OpenSTA used duty {used.duty} on {pin}, not {duty}")

    # compare the state and the sum
    if pins.zeroed and not power.zeroed(pins.output):
        raise StaError(f"{pins.output}'s activity was not zeroed in a disabled run: {power.activities[pins.output]}")
    if enabled != (power.settings["enabled"] == "1"):
        raise StaError(f"the report is for enabled {power.settings['enabled']}, not {int(enabled)}")
    total = power.internal + power.switching + power.leakage
    if not math.isclose(total, power.total, rel_tol=1e-6, abs_tol=1e-15):
        raise StaError(f"internal, switching and leakage add to {total:.9e} W, and the total is {power.total:.9e} W")
