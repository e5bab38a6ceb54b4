import pytest

from baoweave_model.sequence import STEPS, Routers, Step, decode, expected, step_number


def test_step_5_is_the_two_unit_segment_of_path_1_in_q_plus():
    assert decode(5) == Step(path=1, quadrant=1, segment=1)
    assert decode(5).units == 2
    assert decode(6).units == 4
    assert expected(1, 6) == Routers(r1_q=0b0100, r2_q=0, r1_park=0b1101, r2_park=0b1111, walk_tia=1)


def test_step_16_is_the_first_of_path_2():
    assert decode(15) == Step(path=1, quadrant=3, segment=3)
    assert decode(16) == Step(path=2, quadrant=0, segment=0)
    assert expected(1, 17) == Routers(r1_q=0, r2_q=0, r1_park=0b1111, r2_park=0b1110, walk_tia=1)


def test_last_step_is_the_eight_unit_segment_of_path_2_in_q_minus():
    assert expected(1, 32) == Routers(r1_q=0, r2_q=0b11000000, r1_park=0b1111, r2_park=0b0111, walk_tia=1)


def test_swapped_path_or_quadrant_is_told_apart():
    assert expected(1, 17) != Routers(r1_q=0, r2_q=0, r1_park=0b1110, r2_park=0b1111, walk_tia=1)
    assert expected(1, 6) != Routers(r1_q=0b1000, r2_q=0, r1_park=0b1101, r2_park=0b1111, walk_tia=1)
    assert decode(0b00100) != decode(0b10000)


def test_every_step_releases_exactly_one_segment():
    seen = set()
    for step in range(STEPS):
        routers = expected(1, step + 1, p1_q=0xFF, p2_q=0xFF)
        released = 8 - bin(routers.r1_park).count("1") - bin(routers.r2_park).count("1")
        assert released == 1
        seen.add(decode(step))
        assert step_number(**vars(decode(step))) == step
    assert len(seen) == STEPS


def test_idle_and_done_park_everything():
    parked = Routers(0, 0, 0b1111, 0b1111, 1)
    assert expected(1, 0, p1_q=0x5A, p1_park=0b0011) == parked
    assert expected(1, STEPS + 1) == parked
    assert expected(1, STEPS + 20) == parked


def test_pins_pass_through_out_of_walk_mode():
    assert expected(0, 7, p1_q=0x1B, p2_q=0xE4, p1_park=0b0101, p2_park=0b1010) == \
        Routers(0x1B, 0xE4, 0b0101, 0b1010, 0)


@pytest.mark.parametrize("arguments", [
    dict(walk=2, strobes=0),
    dict(walk=1, strobes=-1),
    dict(walk=1, strobes=1.5),
    dict(walk=1, strobes=0, p1_q=256),
    dict(walk=1, strobes=0, p2_park=16),
    dict(walk=1, strobes=0, p1_park=-1),
])
def test_bad_input_raises(arguments):
    with pytest.raises(ValueError):
        expected(**arguments)


def test_bad_step_raises():
    for step in (-1, STEPS, 3.0, True):
        with pytest.raises(ValueError):
            decode(step)
    with pytest.raises(ValueError):
        step_number(3, 0, 0)
