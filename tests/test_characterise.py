"""One fixture deck for each corner"""

from essotables.characterise import LIBRARIES, cell_points, corner_jobs, span_of
from essotables.kit import find_kit, read_corners


def test_one_deck_per_corner_and_every_point_by_alter():
    kit = find_kit()
    corners = read_corners("esso_io_1v8")
    jobs = corner_jobs("esso_io_1v8", kit, corners)
    print("jobs:", [(job.name, len(job.points)) for job in jobs])
    assert len(jobs) == len(corners) == 3
    assert len({job.deck for job in jobs}) == 3
    span = span_of(corners)
    for job, corner in zip(jobs, corners):
        expected = sum(len(cell_points(cell, corner, span)) for cell in LIBRARIES["esso_io_1v8"])
        assert len(job.points) == expected == 7
        assert f".lib {kit.model_library} {corner.process}" in job.deck
        assert job.deck.count(".lib ") == 1
        # every point sets all five fixture sources of the cell
        assert all(len(point.alters) == 5 for point in job.points)


def test_span_is_the_highest_corner():
    corners = read_corners("esso_io_1v8")
    assert span_of(corners) == 1.95
    assert span_of(list(reversed(corners))) == 1.95
