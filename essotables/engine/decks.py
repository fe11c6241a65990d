"""SPICE deck templates"""

import hashlib
import os
import re
from pathlib import Path

import jinja2

from essotables.engine.kit import ROOT, Corner, Kit

DECKS = ROOT / "decks"
CELLS = ROOT / "cells"

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(DECKS)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)

_INCLUDE = re.compile(r"^\s*\.include\s+(\"[^\"]+\"|'[^']+'|\S+)\s*$", re.IGNORECASE)
_LIB = re.compile(r"^\s*\.lib\s+(\"[^\"]+\"|'[^']+'|\S+)\s+(\S+)\s*$", re.IGNORECASE)
_TABLE_MODEL = re.compile(r"^\.model\s+\S+\s+table[23]d\b", re.IGNORECASE)
_TABLE_FILE = re.compile(r"\bfile\s*=\s*(\"[^\"]*\"|'[^']*'|[^\s()]+)", re.IGNORECASE)


class DeckError(RuntimeError):
    pass


def render(template: str, **values) -> str:
    try:
        return _environment.get_template(template).render(**values)
    except jinja2.TemplateNotFound as error:
        raise DeckError(f"deck template {error.name} not found in {DECKS}") from error
    except jinja2.UndefinedError as error:
        raise DeckError(f"deck template {template}: {error.message}") from error


def project_header(kit: Kit, corner: Corner) -> str:
    return render("header.spice", kit=kit, corner=corner)


def project_netlist(cells: list[str]) -> str:
    lines = []
    for cell in cells:
        path = CELLS / f"{cell}.spice"
        if not path.is_file():
            raise DeckError(f"no netlist for cell {cell}: {path} is missing")
        lines.append(f".include {path}")
    return "\n".join(lines)


def signoff_sources() -> tuple[str, str]:
    """Header and netlist lines of a signoff bench"""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise DeckError(f"{error.args[0]} is not set; a bench runs under 'signoff run'") from error
    for path in (header, netlist):
        if not Path(path).is_file():
            raise DeckError(f"signoff file {path} is missing")
    return f".include {header}", f".include {netlist}"


def group_deck(group: str, corner: Corner, cells: list[str], header: str, netlist: str, shape) -> str:
    return render("group.spice", group=group, corner=corner, cells=cells, header=header, netlist=netlist,
                  shape=shape)


def expand_includes(text: str, depth: int = 0) -> str:
    """Deck text with every included file written in place, but the kit's model files

    A run folder of signoff's may lie outside the checkout whose code runs the deck, as it does for a planted
    fault, so every file is taken by its content wherever it lies. The kit's own files stay include lines,
    because the kit's version stands for them.
    """
    if depth > 20:
        raise DeckError("includes nest more than 20 deep")
    kit = os.environ.get("PDK_ROOT")
    lines = []
    for line in text.splitlines():
        match = _INCLUDE.match(line)
        if match:
            path = Path(match.group(1).strip("\"'")).expanduser()
            resolved = path.resolve()
            if not (kit and resolved.is_relative_to(Path(kit).resolve())):
                try:
                    body = resolved.read_text()
                except OSError as error:
                    # a missing file outside the project is left to ngspice, whose own error names it
                    if not resolved.is_relative_to(ROOT):
                        lines.append(line)
                        continue
                    raise DeckError(f"included file {path} cannot be read: {error}") from error
                lines.append(f"* begin {resolved.name}")
                lines.append(expand_includes(body, depth + 1))
                lines.append(f"* end {resolved.name}")
                continue
        lines.append(line)
    return "\n".join(lines)


def key_text(text: str) -> str:
    """Deck text as the cache keys it: what ngspice reads, and nothing else

    Included files are written in place, but for the kit's, and the kit's library section is resolved into the
    model files that it includes, so that a deck keys the same from any checkout, run folder or header that loads
    the same models.
    The title, comments, blank lines and spacing do not enter the key.
    The data file of an XSPICE table model enters it by the digest of its content, as ngspice reads it at run time.
    """
    lines = _canonical(expand_includes(text).splitlines()[1:], Path.cwd(), 0)
    return "\n".join(_table_files(lines, Path.cwd()))


def _canonical(lines: list[str], folder: Path, depth: int) -> list[str]:
    if depth > 20:
        raise DeckError("library sections nest more than 20 deep")
    found = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        library = _LIB.match(stripped)
        if library:
            found += _section(_absolute(library.group(1), folder), library.group(2), depth)
            continue
        include = _INCLUDE.match(stripped)
        if include:
            found.append(f".include {_absolute(include.group(1), folder)}")
            continue
        found.append(" ".join(stripped.split()))
    return found


def _absolute(name: str, folder: Path) -> Path:
    path = Path(name.strip("\"'")).expanduser()
    return Path(os.path.normpath(path if path.is_absolute() else folder / path))


def _section(path: Path, name: str, depth: int) -> list[str]:
    """The lines of one .lib section, its includes made absolute"""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DeckError(f"library {path} cannot be read: {error}") from error
    start = re.compile(rf"^\s*\.lib\s+{re.escape(name)}\s*$", re.IGNORECASE)
    end = re.compile(rf"^\s*\.endl(\s+{re.escape(name)})?\s*$", re.IGNORECASE)
    for first, line in enumerate(lines):
        if start.match(line):
            break
    else:
        raise DeckError(f"library {path} has no section {name}")
    for last in range(first + 1, len(lines)):
        if end.match(lines[last]):
            return _canonical(lines[first + 1:last], path.parent, depth + 1)
    raise DeckError(f"section {name} of library {path} has no .endl")


def _table_files(lines: list[str], folder: Path) -> list[str]:
    """Lines with each table2d or table3d model card on one line, its file named by the digest of its content"""
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1].append(line)
        else:
            cards.append([line])
    found = []
    for card in cards:
        joined = " ".join([card[0]] + [part[1:].strip() for part in card[1:]])
        if _TABLE_MODEL.match(joined):
            found.append(_TABLE_FILE.sub(lambda match: f"file=sha256:{_digest(match.group(1), folder)}", joined))
        else:
            found += card
    return found


def _digest(name: str, folder: Path) -> str:
    # table2D calls exit() on a file it cannot open, which would end a worker, so a missing table fails here
    path = _absolute(name, folder)
    try:
        return hashlib.sha256(path.read_bytes()).hexdigest()
    except OSError as error:
        raise DeckError(f"table file {path} cannot be read: {error}") from error
