"""One fixture deck for each corner and cell group"""

import pytest

from essotables.characterise import LIBRARIES, corner_jobs, group_points, span_of, SHAPES
from essotables.engine.kit import find_kit, read_corners


@pytest.mark.parametrize("library", sorted(LIBRARIES))
def test_one_deck_per_corner_and_every_point_by_alter(library):
    kit = find_kit()
    corners = read_corners(library)
    jobs = corner_jobs(library, kit, corners)
    cells = LIBRARIES[library]
    print("jobs:", [(job.name, len(job.points)) for job in jobs])
    assert len(jobs) == len(corners) == 3
    assert len({job.deck for job in jobs}) == 3
    span = span_of(corners)
    for job, corner in zip(jobs, corners):
        # three I-V sweeps, four ISSO sweeps, six edges and the three-state ramp, for every cell at once
        assert set(job.points) == set(group_points(cells, corner, span, SHAPES[library]))
        assert len(job.points) == 14
        assert f".lib {kit.model_library} {corner.process}" in job.deck
        assert job.deck.count(".lib ") == 1
        for cell in cells:
            assert job.deck.count(f"x{cell} ") == 1
        # every point sets all ten shared sources, and the fixture resistor and load of each cell
        assert all(len(point.alters) == 10 + 2 * len(cells) for point in job.points.values())


def test_span_is_the_highest_corner():
    corners = read_corners("esso_io_1v8")
    assert span_of(corners) == 1.95
    assert span_of(list(reversed(corners))) == 1.95
    assert span_of(read_corners("esso_io_3v3")) == 3.6
