import math

import pytest

from tester import measure
from tester.measure import MeasureError

R_MIN, C_MIN = 97, 70


def tilted_valley(r, c):
    along = (r - R_MIN) + (c - C_MIN)
    across = (r - R_MIN) - (c - C_MIN)
    return 0.1 * along**2 + across**2


def counting(function):
    reads = []

    def read(r, c):
        assert 0 <= r < 256 and 0 <= c < 128
        reads.append((r, c))
        return function(r, c)

    return read, reads


def test_valley_premise():
    result = measure.search_codes(tilted_valley)
    stop = result["alternating_stop"]
    assert result["settled"]
    assert max(abs(stop[0] - R_MIN), abs(stop[1] - C_MIN)) == 2
    assert tilted_valley(*stop) > tilted_valley(R_MIN, C_MIN)


def test_polish_reaches_true_minimum():
    read, reads = counting(tilted_valley)
    result = measure.search_codes(read)
    assert (result["r"], result["c"]) == (R_MIN, C_MIN)
    assert result["polish_rounds"] >= 3
    assert len(set(reads)) == len(reads) == result["reads"]


def test_leakage_in_db():
    # balance error as a complex residue in G and C, read in dB like the tester
    def leakage(r, c):
        residue = complex(0.094 * (r - 150.3), 0.19 * (c - 22.6)) + 0.03 * (c - 22.6)
        return 20 * math.log10(abs(residue) + 1e-6)

    result = measure.search_codes(leakage)
    best = min(((r, c) for r in range(256) for c in range(128)), key=lambda code: leakage(*code))
    assert (result["r"], result["c"]) == best


@pytest.mark.parametrize("corner", [(0, 127), (255, 0), (3, 124)])
def test_minimum_near_rails(corner):
    def bowl(r, c):
        return (r - corner[0]) ** 2 + 2 * (c - corner[1]) ** 2

    result = measure.search_codes(bowl)
    assert (result["r"], result["c"]) == corner


def test_nan_read_raises():
    with pytest.raises(MeasureError, match="gave nan"):
        measure.search_codes(lambda r, c: float("nan") if r < 100 else 1.0)


def test_bad_start_raises():
    with pytest.raises(MeasureError):
        measure.search_codes(tilted_valley, r_start=256)


def test_best_code_is_highest_isolation():
    grid = {(10, 5): 41.0, (11, 5): 49.5, (12, 5): 44.0}
    assert measure.best_code(grid) == (11, 5)
    assert measure.best_code(dict(reversed(list(grid.items())))) == (11, 5)
    with pytest.raises(MeasureError):
        measure.best_code({(10, 5): float("nan")})


def steep_r_valley(r, c):
    # one c code moves the valley floor three r codes, so every point on the floor is a 3x3 minimum
    return 10 * (r - 3 * c - 0.4) ** 2 + (c - 40.3) ** 2


def test_narrow_polish_stops_on_a_valley_floor():
    result = measure.search_codes(steep_r_valley)
    assert (result["r"], result["c"]) != (120, 40)


def test_wide_polish_walks_the_valley_to_its_minimum():
    result = measure.search_codes(steep_r_valley, reach=(4, 1))
    assert (result["r"], result["c"]) == (120, 40)


@pytest.mark.parametrize("reach", [(0, 1), (1, 0), (-2, 1)])
def test_polish_reach_must_cover_a_code(reach):
    with pytest.raises(MeasureError, match="reach"):
        measure.search_codes(steep_r_valley, reach=reach)


@pytest.mark.parametrize("move, step", [(0, 4), (3, 4), (4, 8), (-12, 16), (100, 64)])
def test_later_pass_starts_above_its_last_move(move, step):
    assert measure._start_step(move, 4, 64) == step


@pytest.mark.parametrize("steps", [(0, 2), (4, 0), (-1, 2)])
def test_later_steps_must_cover_a_code(steps):
    with pytest.raises(MeasureError, match="later steps"):
        measure.search_codes(tilted_valley, later_steps=steps)


def residue_valley(r_best, c_best, tilt, r_weight):
    # the leakage as a complex residue in G and C, with a C term that also moves the real part
    def leakage(r, c):
        residue = complex(r_weight * (r - r_best), 0.19 * (c - c_best)) + tilt * (c - c_best)
        return 20 * math.log10(abs(residue) + 1e-4)

    return leakage


VALLEYS = [(r, c, tilt, weight) for r, c in ((40.3, 20.6), (150.7, 100.2), (220.4, 60.5))
           for tilt in (-0.1, 0.0, 0.08) for weight in (0.03, 0.094)]


def test_later_passes_save_reads_and_land_on_the_best_code():
    restarted, narrowed = [], []
    for r_best, c_best, tilt, weight in VALLEYS:
        leakage = residue_valley(r_best, c_best, tilt, weight)
        best = min(((r, c) for r in range(256) for c in range(128)), key=lambda code: leakage(*code))
        full = measure.search_codes(leakage, reach=(4, 1), later_steps=(64, 32))
        result = measure.search_codes(leakage, reach=(4, 1))
        assert (result["r"], result["c"]) == (full["r"], full["c"]) == best
        restarted.append(full["reads"])
        narrowed.append(result["reads"])
    assert all(new <= old for new, old in zip(narrowed, restarted))
    assert sum(narrowed) < 0.9 * sum(restarted)
