"""Characterisation benchmark"""

import argparse
import shutil
import sys
import tempfile
import time
from pathlib import Path

from essotables.cache import Cache
from essotables.characterise import characterise


def main() -> int:
    parser = argparse.ArgumentParser(description="characterise esso_io_1v8 at every corner from an empty cache")
    parser.add_argument("--workers", type=int, nargs="+", default=[1, 2])
    arguments = parser.parse_args()

    rows = []
    for workers in arguments.workers:
        # start each run from an empty cache of its own
        folder = Path(tempfile.mkdtemp(prefix="essotables-benchmark-"))
        try:
            print(f"running with -j {workers}", flush=True)
            start = time.monotonic()
            result = characterise("esso_io_1v8", workers=workers, cache=Cache(folder))
            wall = time.monotonic() - start
        finally:
            shutil.rmtree(folder)
        rows.append((workers, result.stats.loads, result.stats.runs, wall))
        print(f"  -j {workers}: {result.stats}, {wall:.1f} s", flush=True)

    print()
    print("| workers | model-library loads | ngspice runs | wall time (s) |")
    print("|---|---|---|---|")
    for workers, loads, runs, wall in rows:
        print(f"| {workers} | {loads} | {runs} | {wall:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
