"""ctypes binding to libngspice"""

import ctypes
import ctypes.util
import os
import re
import threading
from pathlib import Path

import numpy

from essotables.engine.kit import ROOT

# run folders of every process that loads ngspice
RUNS = ROOT / "build" / "runs"

_ERROR = re.compile(
    "|".join([
        r"^\s*(fatal\s+)?error\b",
        r"could not find a valid modelname",
        r"can't find model",
        r"unknown subckt",
        r"is not a valid \S+ instance line",
        r"expression err",
        r"no such command",
        r"no such device",
        r"cannot execute",
        r"cannot recover",
        r"circuit not parsed",
        r"timestep too small",
        r"iteration limit",
        r"operating point could not",
        r"solution failed",
        r"simulation\(s\) aborted",
        r"^\s*\.meas\S*\s.*\bfailed",
    ]),
    re.IGNORECASE,
)
_WARNING = re.compile(r"\bwarning\b", re.IGNORECASE)
_VOLTAGE_TYPE = 3

_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(ctypes.c_double)),
        ("v_length", ctypes.c_int),
    ]


class SimulationError(Exception):
    def __init__(self, message: str, deck_path: str | None = None, lines: list[str] | None = None):
        super().__init__(message, deck_path, lines)
        self.message = message
        self.deck_path = deck_path
        self.lines = list(lines or [])

    def __str__(self) -> str:
        text = [self.message, f"deck: {self.deck_path or '(no path given)'}"]
        tail = self.lines[-40:]
        if tail:
            text.append(f"last {len(tail)} ngspice lines:")
            text.extend(f"  {line}" for line in tail)
        return "\n".join(text)


def is_error_line(line: str) -> bool:
    return bool(_ERROR.search(line))


_instance = None


def instance() -> "NgSpice":
    if _instance is None:
        _enter_run_folder()
        NgSpice()
    return _instance


def _enter_run_folder() -> None:
    # ngspice writes its model-check report (bsim4v5.out) into the working folder, so a process that has not
    # moved into a run folder of its own does so before the library starts
    if Path.cwd().resolve().is_relative_to(RUNS.resolve()):
        return
    folder = RUNS / f"process-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)


class NgSpice:
    _claimed = False

    def __init__(self, library: str | None = None):
        global _instance
        if NgSpice._claimed:
            raise RuntimeError("libngspice is already bound in this process; use essotables.engine.ngspice.instance()")
        path = (library or os.environ.get("ESSOTABLES_LIBNGSPICE") or ctypes.util.find_library("ngspice")
                or "libngspice.so.0")
        self._lib = ctypes.CDLL(path)
        self._declare()

        self.lines: list[str] = []
        self.warnings: list[str] = []
        self._lock = threading.Lock()
        self._deck_path: str | None = None
        self._points = 0
        self._limit = 0
        self._wake = threading.Event()
        self._finished = threading.Event()

        # hold the callbacks for the life of the library
        self._callbacks = (
            _SendChar(self._on_text),
            _SendStat(self._on_status),
            _ControlledExit(self._on_exit),
            _SendData(self._on_data),
            _SendInitData(self._on_init_data),
            _BGThreadRunning(self._on_background),
        )
        NgSpice._claimed = True
        self._lib.ngSpice_Init(*self._callbacks, None)
        _instance = self

    def _declare(self) -> None:
        lib = self._lib
        lib.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, _SendData, _SendInitData,
                                     _BGThreadRunning, ctypes.c_void_p]
        lib.ngSpice_Init.restype = ctypes.c_int
        lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        lib.ngSpice_Command.restype = ctypes.c_int
        lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        lib.ngSpice_Circ.restype = ctypes.c_int
        lib.ngSpice_CurPlot.argtypes = []
        lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        lib.ngSpice_AllPlots.argtypes = []
        lib.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

    # callbacks, some from ngspice's background thread

    def _on_text(self, text: bytes, ident: int, user: int) -> int:
        for line in text.decode("utf-8", "replace").split("\n"):
            # Drop the progress meter: ngspice ends it with a carriage return and repeats it every few
            # hundred milliseconds, so it would crowd the real messages out of an error report.
            if line.endswith("\r"):
                continue
            for stream in ("stdout ", "stderr "):
                if line.startswith(stream):
                    line = line[len(stream):]
                    break
            with self._lock:
                self.lines.append(line)
                if _WARNING.search(line) and not is_error_line(line):
                    self.warnings.append(line)
        return 0

    def _on_status(self, text: bytes, ident: int, user: int) -> int:
        return 0

    def _on_exit(self, status: int, unload: bool, quit_: bool, ident: int, user: int) -> int:
        return 0

    def _on_data(self, values: int, count: int, ident: int, user: int) -> int:
        self._points += 1
        if self._points > self._limit:
            self._wake.set()
        return 0

    def _on_init_data(self, info: int, ident: int, user: int) -> int:
        return 0

    # ngspice 45 passes True when its thread has ended, the reverse of what sharedspice.h says
    def _on_background(self, ended: bool, ident: int, user: int) -> int:
        if ended:
            self._finished.set()
            self._wake.set()
        return 0

    # front end

    def version(self) -> str:
        for line in self.command("version -s"):
            found = re.search(r"\bngspice-[\w.+-]+", line)
            if found:
                return found.group(0)
        raise SimulationError("ngspice printed no version", self._deck_path, self.lines)

    def command(self, text: str) -> list[str]:
        if text.strip().lower().startswith("bg_"):
            raise ValueError(f"{text!r}: background commands go through run()")
        status, printed = self._send(text)
        errors = [line for line in printed if is_error_line(line)]
        if status != 0 or errors:
            reason = errors[0].strip() if errors else f"status {status}"
            raise SimulationError(f"ngspice command {text!r} failed: {reason}", self._deck_path, self.lines)
        return printed

    def load(self, text: str, path: str | None = None) -> None:
        # clear the last circuit and its plots
        self._send("remcirc")
        self._send("destroy all")
        with self._lock:
            self.lines = []
            self.warnings = []
        self._deck_path = path

        # build the card array
        cards = [line.rstrip("\r") for line in text.split("\n")]
        if not any(card.strip().lower() == ".end" for card in cards):
            cards.append(".end")
        encoded = [card.encode("utf-8") for card in cards]
        array = (ctypes.c_char_p * (len(encoded) + 1))(*encoded, None)

        # load and check
        status = self._lib.ngSpice_Circ(array)
        errors = [line for line in self.lines if is_error_line(line)]
        if status != 0 or errors:
            reason = errors[0].strip() if errors else f"ngSpice_Circ returned {status}"
            raise SimulationError(f"ngspice could not load the deck: {reason}", path, self.lines)

    def run(self, analysis: str, max_points: int) -> dict[str, numpy.ndarray]:
        if max_points < 1:
            raise ValueError(f"max_points must be at least 1, not {max_points}")
        before = set(self._plots())
        self._points = 0
        self._limit = max_points
        self._wake.clear()
        self._finished.clear()

        # start the background thread
        first = len(self.lines)
        status, printed = self._send(f"bg_{analysis}")
        refused = [line for line in printed if "cannot execute" in line.lower()]
        if status != 0 or refused:
            reason = refused[0].strip() if refused else f"status {status}"
            raise SimulationError(f"ngspice did not start {analysis!r}: {reason}", self._deck_path, self.lines)

        # wait for the end or the point limit
        try:
            self._wake.wait()
        finally:
            if not self._finished.is_set():
                self._send("bg_halt")
                self._finished.wait()

        # judge the run
        if self._points > max_points:
            raise SimulationError(f"{analysis!r} passed its limit of {max_points} points "
                                  f"(halted at point {self._points})", self._deck_path, self.lines)
        errors = [line for line in self.lines[first:] if is_error_line(line)]
        if errors:
            raise SimulationError(f"{analysis!r} failed: {errors[0].strip()}", self._deck_path, self.lines)
        plot = self._current_plot()
        if plot in before:
            raise SimulationError(f"{analysis!r} made no plot", self._deck_path, self.lines)
        found = self._read_plot(plot)
        if not any(len(values) for values in found.values()):
            raise SimulationError(f"{analysis!r} left plot {plot} empty", self._deck_path, self.lines)
        return self._finish(plot, found, None)

    def vectors(self, names: list[str] | None = None) -> dict[str, numpy.ndarray]:
        plot = self._current_plot()
        return self._finish(plot, self._read_plot(plot), names)

    # plots and vectors

    def _send(self, text: str) -> tuple[int, list[str]]:
        first = len(self.lines)
        status = self._lib.ngSpice_Command(text.encode("utf-8"))
        return status, self.lines[first:]

    def _current_plot(self) -> str:
        name = self._lib.ngSpice_CurPlot()
        return name.decode() if name else ""

    def _plots(self) -> list[str]:
        return _strings(self._lib.ngSpice_AllPlots())

    def _read_plot(self, plot: str) -> dict[str, tuple[int, numpy.ndarray]]:
        found = {}
        for name in _strings(self._lib.ngSpice_AllVecs(plot.encode())):
            info = self._lib.ngGet_Vec_Info(f"{plot}.{name}".encode())
            if not info:
                raise SimulationError(f"ngspice lists vector {name} in plot {plot} but will not give it",
                                      self._deck_path, self.lines)
            vector = info.contents
            length = vector.v_length
            if length == 0:
                values = numpy.empty(0)
            elif vector.v_compdata:
                pairs = numpy.ctypeslib.as_array(vector.v_compdata, shape=(2 * length,))
                values = pairs.view(numpy.complex128).copy()
            else:
                values = numpy.ctypeslib.as_array(vector.v_realdata, shape=(length,)).astype(numpy.float64)
            found[name.lower()] = (vector.v_type, values)
        return found

    def _finish(self, plot: str, found: dict[str, tuple[int, numpy.ndarray]],
                names: list[str] | None) -> dict[str, numpy.ndarray]:
        # Key each node voltage by its bare node name, as ngspice does, and also as v(node), the form
        # the decks and the batch runs use.
        vectors = {name: values for name, (kind, values) in found.items()}
        plain = {name: name for name in vectors}
        for name, (kind, values) in found.items():
            alias = f"v({name})"
            if kind == _VOLTAGE_TYPE and not name.endswith("-sweep") and alias not in vectors:
                vectors[alias] = values
                plain[alias] = name

        # pick the asked ones
        if names is not None:
            missing = [name for name in names if name.lower() not in vectors]
            if missing:
                raise KeyError(f"plot {plot} has no vector {', '.join(missing)}")
            vectors = {name.lower(): vectors[name.lower()] for name in names}

        # refuse NaN and inf
        bad = sorted({plain[name] for name, values in vectors.items() if not numpy.isfinite(values).all()})
        if bad:
            raise SimulationError(f"plot {plot} holds NaN or inf in {', '.join(bad)}", self._deck_path, self.lines)
        return vectors


def _strings(array) -> list[str]:
    found = []
    if not array:
        return found
    index = 0
    while array[index]:
        found.append(array[index].decode())
        index += 1
    return found
