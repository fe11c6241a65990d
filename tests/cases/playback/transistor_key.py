"""Cache key of a transistor playback deck, as a bench in this checkout makes it"""

import sys

from essotables.engine.kit import corner_by_name, find_kit
from essotables.engine.pool import job_keys, ngspice_version
from essotables.playback import decks, run


def main(argv: list[str]) -> int:
    cell, corner_name, library, header, netlist = argv
    corner = corner_by_name(corner_name, library)
    job = run.transistor_job(cell, corner, f".include {header}", f".include {netlist}", decks.patterns())
    print(job_keys(job, ngspice_version(), find_kit().version)["run"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
