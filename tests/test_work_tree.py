"""Runs leave the work tree as they found it"""

import subprocess
import sys

from essotables.engine.kit import ROOT, find_kit

LVT_DECK = """* sky130 lvt nfet, whose model check writes a report
.lib {library} tt
vd d 0 1.8
xm d d 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
.end
"""

SCRIPT = """
from essotables.engine.pool import Job, Point, run_jobs
from essotables.engine.ngspice import instance
deck = {deck!r}
run_jobs([Job("work_tree", deck, {{"op": Point((), "op", ("vd#branch",), 1)}})], workers=1, cache=None)
spice = instance()
spice.load(deck, "work_tree.spice")
spice.run("op", 1)
print("ran in a worker and in this process")
"""


def untracked_and_changed() -> list[str]:
    done = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, f"git status failed: {done.stderr}"
    return sorted(done.stdout.splitlines())


def test_a_run_from_the_root_writes_nothing_outside_build():
    before = untracked_and_changed()
    deck = LVT_DECK.format(library=find_kit().model_library)

    # run from the repository's root, as make and signoff do
    done = subprocess.run([sys.executable, "-c", SCRIPT.format(deck=deck)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr[-2000:])
    assert done.returncode == 0
    after = untracked_and_changed()
    print("new entries:", sorted(set(after) - set(before)))
    assert after == before
