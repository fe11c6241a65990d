"""Deck load times in one libngspice process"""

import argparse
import sys
import time

from essotables.characterise import corner_jobs
from essotables.engine.kit import find_kit, read_corners
from essotables.engine.ngspice import instance
from essotables.engine.pool import run_point


def main() -> int:
    parser = argparse.ArgumentParser(description="load the tt fixture deck several times in one process")
    parser.add_argument("--loads", type=int, default=3)
    arguments = parser.parse_args()

    job = corner_jobs("esso_io_1v8", find_kit(), read_corners())[0]
    sweeps_only = {name: point for name, point in job.points.items() if not name.startswith(("edge.", "offcap"))}
    ngspice = instance()
    ngspice.command("set num_threads=1")
    for number in range(1, arguments.loads + 1):
        start = time.monotonic()
        ngspice.load(job.deck, f"{job.name}.spice")
        loaded = time.monotonic() - start

        # time the sweeps of the first load only
        sweeps = []
        if number == 1:
            for point in sweeps_only.values():
                start = time.monotonic()
                run_point(ngspice, point, f"{job.name}.spice")
                sweeps.append(time.monotonic() - start)
        print(f"load {number}: {loaded:.1f} s", flush=True)
        if sweeps:
            print(f"  {len(sweeps)} DC sweeps: {min(sweeps):.2f} to {max(sweeps):.2f} s each", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
