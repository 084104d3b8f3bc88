import pytest

from nicecap.geometry import GridError, Rect, nm, on_grid


@pytest.mark.parametrize("um, n", [(0.15, 150), ("0.15", 150), (1, 1000), ("2.005", 2005),
                                   (0.005, 5), ("-0.42", -420)])
def test_nm_on_grid(um, n):
    assert nm(um) == n


@pytest.mark.parametrize("um", [0.152, "0.1523", 0.0001, "0.151", 1.0004])
def test_nm_off_grid_refused(um):
    with pytest.raises(GridError, match="grid|nanometres"):
        nm(um)


@pytest.mark.parametrize("um", ["abc", "", "1e", None, "nan", "inf", True])
def test_nm_garbled_refused(um):
    with pytest.raises(GridError):
        nm(um)


def test_float_noise_does_not_move_a_value():
    # 0.1 + 0.05 is 0.15000000000000002 as a float, which is not a whole number of nm.
    with pytest.raises(GridError):
        nm(0.1 + 0.05)


def test_rect_off_grid_and_empty_refused():
    assert Rect(0, 0, 5, 10).w == 5
    with pytest.raises(GridError):
        Rect(0, 0, 7, 10)
    with pytest.raises(GridError):
        Rect(0, 0, 0, 10)
    with pytest.raises(GridError):
        Rect(10, 0, 5, 10)
    with pytest.raises(GridError):
        on_grid(2.5)
