"""Pending list"""

import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from essotables.engine.kit import ROOT

PENDING = ROOT / "signoff" / "pending"

# configurations and the signoff checks that judge accuracy
CONFIGURATIONS = ("esso_io_1v8", "esso_io_3v3", "esso_hd_sample")
ACCURACY_CHECKS = ("arcs", "reference")
ACCURACY_SPEC_ROWS = ("interpolation", "waveform", "composite", "arcs", "power", "hidden_power", "playback")

# A signoff check that is wrong for these drivers may stand as a 'tool:' row only when the reason names the
# project's own spec row that stands in for it, and that row is in the configuration.
STAND_IN = re.compile(r"\bstand-in: spec row (?P<row>[A-Za-z0-9_]+)\b")

_ROW = re.compile(r"^(?P<key>[A-Za-z0-9_*.\-]+(:[^\s]+)+)\s+(?P<reason>\S.*)$")


class PendingError(ValueError):
    pass


@dataclass
class Row:
    line: int
    key: str
    reason: str

    @property
    def accuracy(self) -> bool:
        parts = self.key.split(":")
        if parts[0].split("-")[0] not in CONFIGURATIONS and parts[0] != "*":
            return False
        if len(parts) > 1 and parts[1] in ACCURACY_CHECKS + ("*",):
            return True
        if len(parts) > 2 and parts[1] == "spec":
            return parts[2] == "*" or any(parts[2].startswith(name) for name in ACCURACY_SPEC_ROWS)
        return False

    @property
    def tool(self) -> bool:
        return self.reason.startswith("tool:")

    @property
    def stand_in(self) -> str | None:
        found = STAND_IN.search(self.reason)
        return found["row"] if found else None


def spec_rows(configuration: str, folder: Path = ROOT / "signoff") -> set[str]:
    """Names of the [[spec]] rows of a configuration"""
    path = folder / f"{configuration}.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PendingError(f"cannot read the spec rows of {configuration} from {path}: {error}") from error
    return {row.get("name", "") for row in data.get("spec", [])}


def refused(row: Row, folder: Path = ROOT / "signoff") -> str | None:
    """Why an accuracy row may not stand on the list, or None when it may"""
    if not row.accuracy:
        return None
    configuration = row.key.split(":")[0].split("-")[0]
    if not row.tool:
        return f"{row.key} is an accuracy check and may not stand on the list"
    if row.key.split(":")[1] == "spec":
        return f"{row.key} is the project's own accuracy row, which no tool row can excuse"
    if row.stand_in is None:
        return f"{row.key} is a tool row on an accuracy check and names no 'stand-in: spec row NAME'"
    if row.stand_in not in spec_rows(configuration, folder):
        return f"{row.key} names stand-in spec row {row.stand_in}, which {configuration}.toml does not hold"
    return None


def read(path: Path | str = PENDING) -> list[Row]:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(f"cannot read the pending list {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _ROW.match(line.strip())
        if not match:
            raise PendingError(f"{path}:{number}: not a row 'KEY  reason': {line!r}")
        rows.append(Row(number, match["key"], match["reason"]))
    return rows


def main(argv: list[str] | None = None) -> int:
    path = Path(argv[0]) if argv else PENDING
    try:
        rows = read(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    print(f"{path.name}: {len(rows)} open rows")
    for row in rows:
        print(f"  {row.key:44s} {row.reason}")
    folder = path.parent
    try:
        reasons = [(row, refused(row, folder)) for row in rows]
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    failed = [(row, reason) for row, reason in reasons if reason]
    for row, reason in failed:
        print(f"pending: line {row.line}: {reason}", file=sys.stderr)
    standing = [row for row, reason in reasons if row.accuracy and not reason]
    if standing:
        print(f"{len(standing)} tool rows on accuracy checks, each with its own stand-in spec row")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
