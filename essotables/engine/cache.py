"""Content-keyed result cache"""

import hashlib
import io
import json
import zipfile
from pathlib import Path

import numpy

from essotables.engine.files import write_atomic
from essotables.engine.kit import ROOT

CACHE = ROOT / "build" / "cache"


class CacheError(RuntimeError):
    pass


def key(deck_text: str, point: dict, ngspice_version: str, kit_version: str) -> str:
    record = json.dumps(
        {
            "deck": deck_text,
            "point": point,
            "ngspice": ngspice_version,
            "kit": kit_version,
        },
        sort_keys=True,
    )
    return hashlib.sha256(record.encode()).hexdigest()


class Cache:
    def __init__(self, folder: Path | str = CACHE):
        self.folder = Path(folder)

    def path(self, digest: str) -> Path:
        return self.folder / digest[:2] / f"{digest}.npz"

    def load(self, digest: str) -> dict[str, numpy.ndarray] | None:
        path = self.path(digest)
        if not path.exists():
            return None
        try:
            with numpy.load(path, allow_pickle=False) as entry:
                return {name: entry[name] for name in entry.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise CacheError(f"cache entry {path} is damaged ({error}); delete it and run again") from error

    def store(self, digest: str, vectors: dict[str, numpy.ndarray]) -> Path:
        path = self.path(digest)
        buffer = io.BytesIO()
        numpy.savez(buffer, **vectors)
        write_atomic(path, buffer.getvalue())
        return path
