import pytest

from mbatspc import trim


def test_nominal_gain_gives_code_5():
    count = trim.gain_count(10 * 1.7e8, 10, 0.70)
    assert count == pytest.approx(69.63, abs=0.01)
    assert trim.code_for(count) == 5


def test_gain_and_code_move_apart():
    # twice the gain halves the current: (10 + code) near 7.5 is below the range
    assert trim.code_for_gain(2 * 10 * 1.7e8, 10, 0.70) == 0
    assert trim.code_for_gain(0.6 * 10 * 1.7e8, 10, 0.70) == 15
    # 1.2 times nominal: 1044 / (1.2 * 69.63) = 12.5, a tie between 12 and 13
    assert trim.code_for(1044 / 12.5) == 2
    assert trim.code_for_gain(0.8 * 18 * 1.7e8, 18, 0.70) == 9


def test_ratio_scales_the_count():
    assert trim.gain_count(3e9, 18, 0.7) == pytest.approx(trim.gain_count(3e9, 10, 0.7) * 10 / 18)


@pytest.mark.parametrize("args", [(0, 10, 0.7), (-1e9, 10, 0.7), (1e9, 0, 0.7), (1e9, 10, 0)])
def test_bad_input_fails(args):
    with pytest.raises(ValueError):
        trim.gain_count(*args)


def test_zero_count_fails():
    with pytest.raises(ValueError):
        trim.code_for(0)
