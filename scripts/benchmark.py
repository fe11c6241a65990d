"""Characterisation benchmark"""

import argparse
import shutil
import sys
import time

from essotables.characterise import LIBRARIES, characterise
from essotables.engine.cache import Cache
from essotables.engine.kit import ROOT

FOLDER = ROOT / "build" / "benchmark"


def size_of(folder) -> int:
    return sum(path.stat().st_size for path in folder.rglob("*") if path.is_file())


def main() -> int:
    parser = argparse.ArgumentParser(description="characterise every driver library from an empty cache")
    parser.add_argument("--workers", type=int, nargs="+", default=[1, 2])
    arguments = parser.parse_args()
    libraries = list(LIBRARIES)
    cells = sum(len(LIBRARIES[library]) for library in libraries)

    rows = []
    for workers in arguments.workers:
        # start each run from an empty cache of its own
        cache = FOLDER / f"cache-j{workers}"
        shutil.rmtree(cache, ignore_errors=True)
        print(f"running {', '.join(libraries)} ({cells} drivers) with -j {workers}", flush=True)
        start = time.monotonic()
        _, stats = characterise(libraries, workers=workers, cache=Cache(cache),
                                progress=lambda name: print(f"  simulated {name}", flush=True))
        wall = time.monotonic() - start
        size = size_of(cache)
        shutil.rmtree(cache)
        rows.append((workers, stats.loads, stats.runs, wall, size))
        print(f"  -j {workers}: {stats}, {wall:.1f} s, cache {size / 1e6:.1f} MB", flush=True)

    print()
    print("| workers | model-library loads | ngspice runs | wall time (s) | cache (MB) |")
    print("|---|---|---|---|---|")
    for workers, loads, runs, wall, size in rows:
        print(f"| {workers} | {loads} | {runs} | {wall:.1f} | {size / 1e6:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
