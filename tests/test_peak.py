import math

import numpy as np
import pytest

from nicecap.peak import continuous_peak, discrete_peak, first_order_response, sine_peak

# third-order Chebyshev Gm-C example of "Optimizing Continuous-Time Filters Driven by
# Bang-Bang Signals", section II, matrices (1)-(2): G in uA/V over C = 1 pF gives 1/us
G_UA_PER_V = np.array([[-1.88, 0.0, 0.0],
                       [6.28, -1.88, -5.76],
                       [0.0, 5.76, 0.0]])
C_PF = np.diag([1.0, 1.0, 1.0])
G1_UA_PER_V = 1.72

STATE = np.linalg.solve(C_PF, G_UA_PER_V)
GAIN = np.linalg.solve(C_PF, np.array([G1_UA_PER_V, 0.0, 0.0]))
NODES = np.eye(3)

# paper's (10)-(12) and (6)-(8); its matrices are rounded, so the band is 0.5 %
BANG_BANG = [0.917, 1.213, 1.472]
SINE = [0.916, 0.961, 1.000]
BAND = 5e-3


@pytest.mark.parametrize("node", [0, 1, 2])
def test_paper_bang_bang_peaks(node):
    assert continuous_peak(STATE, GAIN, NODES[node]) == pytest.approx(BANG_BANG[node], rel=BAND)


@pytest.mark.parametrize("node", [0, 1, 2])
def test_paper_sine_peaks(node):
    assert sine_peak(STATE, GAIN, NODES[node]) == pytest.approx(SINE[node], rel=BAND)


def test_paper_bang_bang_exceeds_sine_at_the_output():
    assert continuous_peak(STATE, GAIN, NODES[2]) > 1.4 * sine_peak(STATE, GAIN, NODES[2])


@pytest.mark.parametrize("tau, a, b", [(5, 4 / 5, 8 / 5), (9, 8 / 9, 8 / 9)])
def test_accumulator_peak(tau, a, b):
    assert discrete_peak(first_order_response(a, b, 400)) == pytest.approx(b / (1 - a), abs=1e-9)


def test_first_order_response_terms():
    assert first_order_response(0.5, 2.0, 4) == pytest.approx([-2.0, -1.0, -0.5, -0.25])


@pytest.mark.parametrize("pole", [1e-3, 1.0, 40.0])
def test_one_pole_section(pole):
    assert continuous_peak([[-pole]], [[pole]], [1.0]) == pytest.approx(1.0, rel=1e-9)
    assert sine_peak([[-pole]], [[pole]], [1.0]) == pytest.approx(1.0, rel=1e-9)


def test_damped_sine_against_closed_form():
    # y = e^(-sigma t) sin(omega t), integral of |y| in closed form
    sigma, omega = 0.2, 3.0
    exact = omega / (sigma ** 2 + omega ** 2) / math.tanh(math.pi * sigma / (2 * omega))
    state = [[-sigma, omega], [-omega, -sigma]]
    assert continuous_peak(state, [0.0, 1.0], [1.0, 0.0]) == pytest.approx(exact, rel=1e-9)


def test_repeated_pole_chain():
    # y = t^3 e^(-t) / 6 from a defective state matrix
    state = np.diag([-1.0] * 4) + np.diag([1.0] * 3, 1)
    assert continuous_peak(state, [0, 0, 0, 1], [1, 0, 0, 0]) == pytest.approx(1.0, rel=1e-9)


def test_second_order_resonance():
    zeta, natural = 0.05, 2.0
    state = [[0.0, 1.0], [-natural ** 2, -2 * zeta * natural]]
    exact = 1 / (2 * zeta * math.sqrt(1 - zeta ** 2))
    assert sine_peak(state, [0.0, natural ** 2], [1.0, 0.0]) == pytest.approx(exact, rel=1e-9)


@pytest.mark.parametrize("h", [[], [1.0, float("nan")], [1.0, float("inf")], ["a", "b"],
                               [[1.0, 2.0]], [1 + 2j]])
def test_discrete_peak_garbled(h):
    with pytest.raises(ValueError):
        discrete_peak(h)


@pytest.mark.parametrize("a, b, count", [(1.0, 1.0, 10), (-1.2, 1.0, 10), (float("nan"), 1.0, 10),
                                         (0.5, 1.0, 0), (0.5, 1.0, 2.5), ([], 1.0, 10)])
def test_first_order_response_garbled(a, b, count):
    with pytest.raises(ValueError):
        first_order_response(a, b, count)


GARBLED = [
    ([], [], [], "empty"),
    ([[-1.0, float("nan")], [0.0, -1.0]], [1, 0], [1, 0], "non-finite"),
    ([[-1.0, 0.0, 0.0], [0.0, -1.0, 0.0]], [1, 0], [1, 0], "not square"),
    ([[-1.0, 0.0], [0.0, -1.0]], [1, 0, 0], [1, 0], "does not match"),
    ([[-1.0, 0.0], [0.0, -1.0]], [1, 0], [1], "does not match"),
    ([[-1.0, 0.0], [0.0, 0.5]], [1, 0], [1, 0], "unstable"),
    ([[0.0, 1.0], [-1.0, 0.0]], [1, 0], [1, 0], "marginal"),
    ([[0.0]], [1], [1], "marginal"),
]


@pytest.mark.parametrize("function", [continuous_peak, sine_peak])
@pytest.mark.parametrize("state, gain, output, problem", GARBLED)
def test_continuous_garbled(function, state, gain, output, problem):
    with pytest.raises(ValueError, match=problem):
        function(state, gain, output)
