"""Grid step of the device tables"""

import argparse
import sys

from essotables.characterise import LIBRARIES, span_of
from essotables.engine.cache import Cache
from essotables.engine.decks import CELLS, project_header
from essotables.engine.kit import find_kit, read_corners
from essotables.engine.pool import Job, run_jobs
from essotables.measure import devices
from essotables.measure.roles import find_roles

# candidate steps of each library, in V, coarsest first
CANDIDATES = {"esso_io_1v8": (0.06, 0.045, 0.03, 0.02), "esso_io_3v3": (0.1, 0.05, 0.04, 0.03, 0.025)}


def main() -> int:
    parser = argparse.ArgumentParser(description="the worst unseen-point error of the device tables at each step")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    arguments = parser.parse_args()
    kit = find_kit()

    # one device deck of every driver and corner at every candidate step
    jobs, plans = [], []
    for library, cells in LIBRARIES.items():
        corners = read_corners(library)
        for step in CANDIDATES[library]:
            grid = devices.Grid.of(span_of(corners), step)
            for corner in corners:
                for cell in cells:
                    roles = find_roles((CELLS / f"{cell}.spice").read_text(), cell)
                    name = f"device_step.{cell}.{corner.name}.{step * 1e3:g}mV"
                    jobs.append(Job(name, devices.deck(cell, corner, project_header(kit, corner), roles),
                                    devices.points(roles, grid)))
                    plans.append((library, step, cell, corner.name, roles, grid, name))
    print(f"running {len(jobs)} device decks", flush=True)
    results, stats = run_jobs(jobs, workers=arguments.jobs, cache=Cache(), kit_version=kit.version,
                              progress=lambda name: print(f"  simulated {name}", flush=True))
    print(f"  {stats}", flush=True)

    # the worst unseen point of each step over every driver and corner
    worst = {}
    for library, step, cell, corner, roles, grid, name in plans:
        tables = devices.reduce(roles, grid, results[name])
        misses = devices.unseen({role: devices.table_set(table) for role, table in tables.items()}, grid.centres,
                                devices.direct(roles, grid, results[name]))
        miss = max(misses, key=lambda item: item.percent)
        key = (library, step)
        if key not in worst or miss.percent > worst[key][0].percent:
            worst[key] = (miss, cell, corner, grid)
    print(f"| library | step (mV) | grid | worst unseen error | where |")
    print("|---|---|---|---|---|")
    chosen = {}
    for (library, step), (miss, cell, corner, grid) in worst.items():
        print(f"| {library} | {step * 1e3:g} | {grid.gate.size} x {grid.drain.size} | {miss.percent:.3f} % | "
              f"{cell} {corner} {miss.role} {miss.table.replace('_', ' ')} at Vgs {miss.gate:.4g} V, "
              f"Vds {miss.drain:.4g} V |")
        if miss.percent <= devices.UNSEEN_BOUND_PCT and library not in chosen:
            chosen[library] = step
    for library in LIBRARIES:
        if library not in chosen:
            print(f"{library}: no candidate step holds {devices.UNSEEN_BOUND_PCT} %", file=sys.stderr)
            return 1
        print(f"{library}: the coarsest step within {devices.UNSEEN_BOUND_PCT} % is {chosen[library] * 1e3:g} mV "
              f"(essotables.measure.devices.STEPS holds {devices.STEPS[library] * 1e3:g} mV)")
    return 0 if all(devices.STEPS[library] == chosen[library] for library in LIBRARIES) else 1


if __name__ == "__main__":
    raise SystemExit(main())
