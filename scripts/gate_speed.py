"""Deck times of the three models of one driver"""

import argparse
import statistics

from essotables import bench
from essotables.characterise import library_of
from essotables.engine.decks import project_header, project_netlist
from essotables.engine.kit import corner_by_name, find_kit
from essotables.engine.pool import run_jobs
from essotables.playback import decks, gate
from essotables.playback import run as playback_run


def main() -> int:
    parser = argparse.ArgumentParser(description="time the transistor, IBIS 5.0 and gate-driven decks side by side")
    parser.add_argument("--cell", default="esso_driver_3v3")
    parser.add_argument("--corner", default="tt_025C_3v30")
    parser.add_argument("--repeats", type=int, default=3, help="runs of each deck")
    arguments = parser.parse_args()
    if arguments.repeats < 1:
        parser.error("--repeats must be at least 1")

    # the three decks of one driver and corner, every setup of a behavioural model in a deck of its own
    kit = find_kit()
    corner = corner_by_name(arguments.corner, library_of(arguments.cell))
    found = decks.patterns()
    left = bench.left_out()
    driver = playback_run.driver_model(bench.measured_file(left), arguments.cell, corner)
    path = bench.gate_file(arguments.cell, corner, left)
    kinds = {
        "transistor": [playback_run.transistor_job(arguments.cell, corner, project_header(kit, corner),
                                                   project_netlist([arguments.cell]), found)],
        "IBIS 5.0": [playback_run.behavioural_job(driver, corner, "ibis", found, setup=setup) for setup in decks.SETUPS],
        "gate-driven": [playback_run.gate_job(arguments.cell, corner, path, gate.name_of(arguments.cell, corner.name),
                                              found, setup=setup) for setup in decks.SETUPS],
    }

    # every deck run afresh, one at a time, each timed from its load to its last vector in its own worker
    print(f"timing {arguments.cell} at {corner.name}, {arguments.repeats} runs of each deck, one at a time", flush=True)
    totals = {kind: [] for kind in kinds}
    points = {}
    for repeat in range(arguments.repeats):
        for kind, jobs in kinds.items():
            seconds = 0.0
            for job in jobs:
                results, stats = run_jobs([job], workers=1, cache=None, kit_version=kit.version)
                seconds += stats.seconds[job.name]
                points[job.name] = len(results[job.name]["run"]["time"])
            totals[kind].append(seconds)
            print(f"  run {repeat + 1}: {kind} {len(jobs)} decks, {seconds:.1f} s", flush=True)

    # medians, time points and the ratios
    print("| model | decks | runs | time points | median (s) | against the transistor deck |")
    print("|---|---|---|---|---|---|")
    reference = statistics.median(totals["transistor"])
    for kind, jobs in kinds.items():
        median = statistics.median(totals[kind])
        count = sum(points[job.name] for job in jobs)
        print(f"| {kind} | {len(jobs)} | {arguments.repeats * len(jobs)} | {count} | {median:.1f} | "
              f"{median / reference:.2f} |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
