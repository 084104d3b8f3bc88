import math

import numpy as np

STEPS_PER_FASTEST = 32  # grid steps per 1/|eigenvalue| of the fastest mode
DECAY_SPAN = 40  # slowest time constants integrated before the tail is dropped
CHUNK = 4096
MAX_STEPS = 20_000_000
POINTS_PER_DECADE = 400
GOLDEN = (math.sqrt(5) - 1) / 2


def _real_array(value, what):
    """A finite real float array from numbers, refusing text, complex and bool."""
    try:
        array = np.asarray(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not numeric") from None
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{what} is not numeric (dtype {array.dtype})")
    array = array.astype(float)
    if array.size == 0:
        raise ValueError(f"{what} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} has a non-finite entry")
    return array


def discrete_peak(h):
    """Bang-bang peak of a discrete-time section from its impulse response: sum |h[k]|."""
    response = _real_array(h, "impulse response")
    if response.ndim != 1:
        raise ValueError(f"impulse response must be 1-D, not shape {response.shape}")
    return float(np.sum(np.abs(response)))


def first_order_response(a, b, count):
    """Impulse response h[k] = -b a^k, k = 0..count-1, of x[n+1] = a x[n] - b u[n+1]."""
    a = _real_array(a, "pole a")
    b = _real_array(b, "gain b")
    if a.size != 1 or b.size != 1:
        raise ValueError("pole a and gain b must be single numbers")
    a, b = float(a.item()), float(b.item())
    if abs(a) >= 1:
        raise ValueError(f"pole a = {a} is not inside the unit circle")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"count {count!r} is not a positive integer")
    return -b * a ** np.arange(count)


def _system(state, gain, output):
    """Check a single-input single-output state-space section; return arrays and eigenvalues."""
    state = _real_array(state, "state matrix")
    if state.ndim != 2 or state.shape[0] != state.shape[1]:
        raise ValueError(f"state matrix is not square (shape {state.shape})")
    size = state.shape[0]

    gain = _real_array(gain, "gain")
    if gain.ndim > 2 or (gain.ndim == 2 and gain.shape[1] != 1) or gain.size != size:
        raise ValueError(f"gain of shape {gain.shape} does not match a {size}x{size} "
                         "state matrix")
    output = _real_array(output, "output")
    if output.ndim > 2 or (output.ndim == 2 and output.shape[0] != 1) or output.size != size:
        raise ValueError(f"output of shape {output.shape} does not match a {size}x{size} "
                         "state matrix")

    # A real part within 1e-10 of the spectral radius counts as zero. Rounding moves
    # a marginal pole a hair off the axis.
    eigenvalues = np.linalg.eigvals(state)
    radius = float(np.max(np.abs(eigenvalues)))
    band = 1e-10 * radius
    worst = float(np.max(eigenvalues.real))
    if worst > band:
        raise ValueError(f"system is unstable (eigenvalue real part {worst:.6g} > 0)")
    if worst >= -band:
        raise ValueError(f"system is marginal (eigenvalue real part {worst:.6g} is zero)")
    return state, gain.reshape(size), output.reshape(size), eigenvalues


def _expm(matrix):
    """Matrix exponential by scaling and squaring with a [6/6] Pade approximant."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, math.ceil(math.log2(norm / 0.5))) if norm > 0.5 else 0
    scaled = matrix / 2.0 ** squarings

    coefficients = [1.0]
    for k in range(1, 7):
        coefficients.append(coefficients[-1] * (6 - k + 1) / ((12 - k + 1) * k))
    power = np.eye(matrix.shape[0])
    even = np.zeros_like(matrix)
    odd = np.zeros_like(matrix)
    for k, coefficient in enumerate(coefficients):
        if k % 2:
            odd = odd + coefficient * power
        else:
            even = even + coefficient * power
        power = power @ scaled
    result = np.linalg.solve(even - odd, even + odd)

    for _ in range(squarings):
        result = result @ result
    return result


def continuous_peak(state, gain, output):
    """Sup over +-1 bang-bang inputs of |y(t)| for dx/dt = state x + gain u, y = output . x.

    This is the integral over t >= 0 of |y(t)|, y(t) = output^T e^(state t) gain. The integral
    Y(t) = output^T state^-1 (e^(state t) - I) gain is exact, so the answer is the sum of
    |Y(c[j+1]) - Y(c[j])| over the zero crossings c of y, with c = 0 first and infinity last.
    A grid finds the crossings and Newton steps place them."""
    state, gain, output, eigenvalues = _system(state, gain, output)
    size = state.shape[0]
    fastest = float(np.max(np.abs(eigenvalues)))
    slowest = float(np.min(-eigenvalues.real))
    step = 1.0 / (STEPS_PER_FASTEST * fastest)
    horizon = (DECAY_SPAN + 4 * size) / slowest
    if horizon / step > MAX_STEPS:
        raise ValueError(f"system is too stiff to grid (time constants span "
                         f"{fastest / slowest:.3g})")

    # integral weights z, Y(t) = z . x(t) - z . gain
    weights = np.linalg.solve(state.T, output)
    offset = weights @ gain

    # row k of each table maps the state at a chunk start to y or Y k steps later
    propagator = _expm(state * step)
    rows = np.empty((CHUNK + 1, size))
    integral_rows = np.empty((CHUNK + 1, size))
    rows[0] = output
    integral_rows[0] = weights
    for k in range(CHUNK):
        rows[k + 1] = rows[k] @ propagator
        integral_rows[k + 1] = integral_rows[k] @ propagator
    chunk_propagator = np.linalg.matrix_power(propagator, CHUNK)

    def crossing(x_start, y_start, y_end):
        """Zero of y in one grid step after x_start; returns Y there."""
        low, high = 0.0, step
        delay = step * y_start / (y_start - y_end)
        for _ in range(60):
            x_guess = _expm(state * delay) @ x_start
            value = output @ x_guess
            if value == 0.0:
                break
            if (value > 0) == (y_start > 0):
                low = delay
            else:
                high = delay

            # Newton inside the bracket, bisection when it leaves
            slope = output @ (state @ x_guess)
            trial = delay - value / slope if slope != 0.0 else -1.0
            if not low < trial < high:
                trial = 0.5 * (low + high)
            if abs(trial - delay) <= 1e-12 * step:
                break
            delay = trial
        return weights @ x_guess - offset

    total = 0.0
    previous = 0.0  # Y at the last crossing
    x = gain.copy()
    peak_state = float(np.linalg.norm(x))
    elapsed = 0.0
    while True:
        samples = rows @ x
        integrals = integral_rows @ x - offset
        sign_change = samples[:-1] * samples[1:] < 0
        zero = samples[:-1] == 0.0
        for k in np.flatnonzero(sign_change | zero):
            if zero[k]:
                value = integrals[k]
            else:
                x_k = np.linalg.matrix_power(propagator, int(k)) @ x
                value = crossing(x_k, samples[k], samples[k + 1])
            total += abs(value - previous)
            previous = value

        x = chunk_propagator @ x
        elapsed += CHUNK * step
        norm = float(np.linalg.norm(x))
        peak_state = max(peak_state, norm)
        if elapsed >= horizon and norm <= 1e-13 * peak_state:
            break

    # last crossing to infinity, where Y = -z . gain
    total += abs(-offset - previous)
    return float(total)


def _magnitude(state, gain, output, frequencies):
    """|H(j w)| = |output^T (j w I - state)^-1 gain| for each w."""
    size = state.shape[0]
    pencils = 1j * frequencies[:, None, None] * np.eye(size) - state
    solutions = np.linalg.solve(pencils, np.broadcast_to(gain, (len(frequencies), size))[..., None])
    return np.abs(solutions[..., 0] @ output)


def sine_peak(state, gain, output):
    """Max over w >= 0 of |H(j w)|, H(s) = output^T (s I - state)^-1 gain.

    A log grid over the poles' range, plus w = 0 and each pole's |imaginary part|,
    brackets every local maximum, and golden-section search refines each one."""
    state, gain, output, eigenvalues = _system(state, gain, output)
    magnitudes = np.abs(eigenvalues)
    low = math.log10(float(np.min(magnitudes))) - 3
    high = math.log10(float(np.max(magnitudes))) + 3
    grid = np.logspace(low, high, int((high - low) * POINTS_PER_DECADE) + 1)
    resonances = np.abs(eigenvalues.imag)
    frequencies = np.unique(np.concatenate(([0.0], grid, resonances[resonances > 0])))
    values = _magnitude(state, gain, output, frequencies)

    best = float(values.max())
    count = len(frequencies)
    for k in range(count):
        before = values[k - 1] if k > 0 else -np.inf
        after = values[k + 1] if k + 1 < count else -np.inf
        if values[k] < before or values[k] <= after:
            continue

        # golden-section search over the neighbouring grid interval
        lower = frequencies[max(k - 1, 0)]
        upper = frequencies[min(k + 1, count - 1)]
        for _ in range(80):
            probes = np.array([upper - GOLDEN * (upper - lower), lower + GOLDEN * (upper - lower)])
            left, right = _magnitude(state, gain, output, probes)
            if left >= right:
                upper = probes[1]
            else:
                lower = probes[0]
        middle = np.array([0.5 * (lower + upper)])
        best = max(best, float(_magnitude(state, gain, output, middle)[0]))
    return best
