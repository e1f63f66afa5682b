import itertools

import pytest

from qdll import codes


def test_every_code_maps_back():
    for code in range(codes.TOP + 1):
        current = codes.setting(code)
        assert current.tap_e % 2 == 0 and current.tap_o % 2 == 1
        assert codes.code_of(current) == code


def test_fine_weight_rests_on_late_tap():
    even = codes.setting(8 * 4 + 3)
    assert (even.tap_e, even.tap_o) == (4, 5)
    assert even.wsel == (1, 1, 1, 0, 0, 0, 0, 0)
    odd = codes.setting(8 * 5 + 3)
    assert (odd.tap_e, odd.tap_o) == (6, 5)
    assert odd.wsel == (0, 0, 0, 1, 1, 1, 1, 1)


def test_select_bits_are_one_hot():
    for code in range(codes.TOP + 1):
        bits = codes.setting(code).bits()
        assert sum(bits[f"sel_e{j}"] for j in range(12)) == 1
        assert sum(bits[f"sel_o{j}"] for j in range(12)) == 1
    assert list(bits)[:2] == ["sel_e0", "sel_e1"]
    assert list(bits)[-1] == "wsel7"


def test_out_of_range_code():
    with pytest.raises(ValueError):
        codes.setting(codes.TOP + 1)


# LAZY CHAIN MOVE

def test_crossing_up_leaves_idle_chain():
    below = codes.setting(15)
    (boundary,) = codes.step(below, 16)
    assert (boundary.tap_e, boundary.tap_o) == (2, 1)
    assert codes.code_of(boundary) == 16
    (crossed,) = codes.step(codes.setting(7), 8)
    assert (crossed.tap_e, crossed.tap_o) == (0, 1)
    assert crossed.wsel == (1,) * 8


def test_step_past_boundary_moves_chain_without_weight():
    at_boundary = codes.step(codes.setting(7), 8)[-1]
    moved, weighted = codes.step(at_boundary, 9)
    assert (moved.tap_e, moved.tap_o) == (2, 1)
    assert moved.wsel == at_boundary.wsel
    assert codes.code_of(moved) == 8
    assert weighted == codes.setting(9)


def test_reversal_at_boundary_never_moves_chain():
    at_boundary = codes.step(codes.setting(7), 8)[-1]
    (back,) = codes.step(at_boundary, 7)
    assert back == codes.setting(7)


def test_coming_down_moves_chain_back_first():
    up = codes.step(codes.step(codes.setting(7), 8)[-1], 9)[-1]
    (boundary,) = codes.step(up, 8)
    assert (boundary.tap_e, boundary.tap_o) == (2, 1)
    moved, weighted = codes.step(boundary, 7)
    assert (moved.tap_e, moved.tap_o) == (0, 1)
    assert codes.code_of(moved) == 8
    assert weighted == codes.setting(7)


def test_single_steps_never_weight_a_moving_chain():
    current = codes.setting(0)
    path = list(range(1, codes.TOP + 1)) + list(range(codes.TOP - 1, -1, -1))
    path += list(itertools.chain.from_iterable((b - 1, b, b - 1, b, b + 1, b) for b in range(8, codes.TOP, 8)))
    for code in path:
        for following in codes.step(current, code):
            for chain in ("e", "o"):
                old = getattr(current, f"tap_{chain}")
                new = getattr(following, f"tap_{chain}")
                if old != new:
                    weight = following.weight_e() if chain == "e" else following.weight_o()
                    assert weight == 0 and codes.code_of(following) == codes.code_of(current)
            current = following
        assert codes.code_of(current) == code


def test_jump_pulls_weight_off_before_moving():
    settings = codes.step(codes.setting(7), 15)
    assert [codes.code_of(s) for s in settings] == [8, 8, 15]


def test_walk_delays_weight_one_cycle_after_move():
    cycles = list(codes.walk([7, 8, 9, 8, 7]))
    assert [code for code, _ in cycles] == [7, 8, 8, 9, 8, 8, 7]


# SHORT WALKS

def test_boundaries_and_moving_chain():
    assert codes.BOUNDARIES[0] == 8 and codes.BOUNDARIES[-1] == codes.TOP and len(codes.BOUNDARIES) == 23
    assert [codes.moving_chain(b) for b in (8, 16, 24, 176, 184)] == ["e", "o", "e", "o", None]
    for bad in (0, 12, 192):
        with pytest.raises(ValueError):
            codes.moving_chain(bad)


@pytest.mark.parametrize("boundary", codes.BOUNDARIES[:-1])
def test_boundary_walk_moves_its_chain_both_ways(boundary):
    cycles = list(codes.walk(codes.boundary_codes(boundary)))
    assert [code for code, _ in cycles] == [boundary - 1, boundary, boundary, boundary + 1, boundary, boundary,
                                             boundary - 1]
    chain = codes.moving_chain(boundary)
    taps = [getattr(current, f"tap_{chain}") for _, current in cycles]
    low = boundary // 8 - 1
    assert taps == [low, low, low + 2, low + 2, low + 2, low, low]
    other = "o" if chain == "e" else "e"
    assert len({getattr(current, f"tap_{other}") for _, current in cycles}) == 1


def test_last_boundary_only_turns():
    cycles = list(codes.walk(codes.boundary_codes(codes.TOP)))
    assert [code for code, _ in cycles] == [codes.TOP - 1, codes.TOP, codes.TOP - 1]
    assert len({(current.tap_e, current.tap_o) for _, current in cycles}) == 1


def test_walk_boundaries_nearest_each_code():
    assert codes.walk_boundaries([62, 150]) == [8, 64, 152, 184]
    assert codes.walk_boundaries([41.9, 114.5]) == [8, 40, 112, 184]


def test_walk_boundaries_move_both_chains():
    # 24 and 72 both move chain E, as 8 does, so the last code takes 80 instead
    chosen = codes.walk_boundaries([24.4, 73.6])
    assert chosen == [8, 24, 80, 184]
    assert {codes.moving_chain(b) for b in chosen} == {"e", "o", None}
    assert codes.walk_boundaries([58, 155]) == [8, 56, 160, 184]
    assert codes.walk_boundaries([3, 181]) == [8, 176, 184]


def test_walk_boundaries_bad_code():
    with pytest.raises(ValueError):
        codes.walk_boundaries([24, 185])
    with pytest.raises(ValueError):
        codes.walk_boundaries([-1])
