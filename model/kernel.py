"""Phase-domain loop kernel."""

import math

import numpy as np
from numba import njit

# state vector
NODES = 4            # zero (C1), vctrl (C2), vtune (varactor wells), gate deviation from its bias
GATE = 3
PHASE = 4            # divided oscillator phase since the last crossing, in fdiv cycles
CROSSINGS = 5        # oscillator crossings so far, each one schedules an fdiv edge
REFERENCES = 6       # reference edges so far
UP, DOWN = 7, 8      # PFD outputs, 0 or 1
UP_RISE, DOWN_RISE = 9, 10
RESET_END = 11       # end of the PFD's reset, negative when not in reset
WIDE_SEEN = 12       # a pulse over the wide threshold ended or is running in this step
PENDING = 13         # fdiv edges not yet reached, as times from the step start, negative when empty
PENDING_SLOTS = 4
STATE_SIZE = PENDING + PENDING_SLOTS

# inputs of one step
IN_CLAMP, IN_PUMP, IN_PUMP_SCALE, IN_RUNNING, IN_TEMPERATURE, IN_BAND, IN_OFFSET_HZ = range(7)
INPUT_SIZE = 7

# outputs of one step
OUT_ERROR, OUT_FREQUENCY, OUT_WIDE, OUT_EDGE_COUNT, OUT_EDGES = 0, 1, 2, 3, 4
EDGE_SLOTS = 4
OUTPUT_SIZE = OUT_EDGES + EDGE_SLOTS

# scalar parameters
(P_PERIOD, P_DIVIDER, P_RESET, P_WIDE, P_DELAY, P_VMID, P_CLAMP_G, P_PULSE_STEP,
 P_VMIN, P_VMAX) = range(10)
SCALAR_SIZE = 10

FOREVER = 1e30
RELINEARISE = 2e-3   # V of tuning voltage


@njit(cache=True)
def tank(coefficients, temperatures, band, u, temperature):
    """Oscillator frequency (Hz) and its slope (Hz/V) at tuning voltage u.

    Each row of coefficients is the fit of (1 GHz / f)^2 at one temperature: offset, four
    band-bit weights, tanh amplitude, tanh centre, tanh width, a linear and a quadratic term. The three
    rows are joined by a quadratic in temperature.
    """
    y, dy = 0.0, 0.0
    for i in range(3):
        weight = 1.0
        for j in range(3):
            if j != i:
                weight *= (temperature - temperatures[j]) / (temperatures[i] - temperatures[j])
        row = coefficients[i]
        value = row[0]
        for bit in range(4):
            if (band >> bit) & 1:
                value += row[1 + bit]
        t = math.tanh((u - row[6]) / row[7])
        value += row[5] * t + row[8] * u + row[9] * u * u
        y += weight * value
        dy += weight * (row[5] * (1.0 - t * t) / row[7] + row[8] + 2.0 * row[9] * u)
    if y <= 0.0:
        return 0.0, 0.0
    f = 1e9 / math.sqrt(y)
    return f, -0.5 * f * dy / y


@njit(cache=True)
def _linearise(coefficients, temperatures, band, u, temperature, scalars, inputs, running):
    """Frequency and slope at u, with the offset, the supply limits and the oscillator's enable."""
    clipped = min(max(u, scalars[P_VMIN]), scalars[P_VMAX])
    f, k = tank(coefficients, temperatures, band, clipped, temperature)
    f = max(f + inputs[IN_OFFSET_HZ], 0.0) if running else 0.0
    if clipped != u or f <= 0:
        k = 0.0
    return f, k


@njit(cache=True)
def _poly(c, v):
    return c[0] + v * (c[1] + v * c[2])


@njit(cache=True)
def _segment(z, lam, g, c, current, tau, f0, k0, u0, out):
    """Exact filter response over tau with a constant input current, in modal coordinates.

    The new state goes to out. Returns the oscillator cycles over tau, with the frequency
    linearised about u0, and the frequency at tau.
    """
    integral, u = 0.0, 0.0
    for j in range(z.size):
        mu = lam[j]
        x = mu * tau
        if abs(x) < 1e-4:
            first = tau * (1.0 + x / 2.0 + x * x / 6.0)
            second = tau * tau * (0.5 + x / 6.0 + x * x / 24.0)
            grow = 1.0 + x * (1.0 + x / 2.0)
        else:
            change = math.expm1(x)
            grow = change + 1.0
            first = change / mu
            second = (first - tau) / mu
        drive = g[j] * current
        start = z[j]
        integral += c[j] * (first * start + second * drive)
        out[j] = grow * start + first * drive
        u += c[j] * out[j]
    return f0 * tau + k0 * (integral - u0 * tau), f0 + k0 * (u - u0)


@njit(cache=True)
def _crossing(z, lam, g, c, current, horizon, total, f0, k0, u0, remaining, out):
    """Time within horizon at which the oscillator has run `remaining` cycles; total is the run over horizon."""
    low, high = 0.0, horizon
    tau = horizon * remaining / total
    for _ in range(40):
        value, frequency = _segment(z, lam, g, c, current, tau, f0, k0, u0, out)
        error = value - remaining
        if error > 0:
            high = tau
        else:
            low = tau
        if abs(error) < 1e-9 or high - low < 1e-16:
            break
        step = tau - error / frequency if frequency > 0 else -1.0
        tau = step if low < step < high else 0.5 * (low + high)
    return tau


@njit(cache=True)
def step(state, inputs, scalars, modes, pump, coefficients, temperatures, output, work):
    """Advance the loop by one reference period, starting at a rising reference edge.

    modes holds two filter decompositions (clamp open, clamp closed), each as a row block
    [lam; g; c; V (4 rows); P (4 rows)] so that x = V z and z = P x. pump holds the up and
    down current polynomials in vctrl.
    """
    period, divider = scalars[P_PERIOD], scalars[P_DIVIDER]
    mode = modes[1] if inputs[IN_CLAMP] > 0.5 else modes[0]
    lam, g, c = mode[0], mode[1], mode[2]
    vmat, pmat = mode[3:7], mode[7:11]
    band = int(inputs[IN_BAND])
    temperature = inputs[IN_TEMPERATURE]
    running = inputs[IN_RUNNING] > 0.5
    pumping = inputs[IN_PUMP] > 0.5
    clamp_current = scalars[P_CLAMP_G] * scalars[P_VMID] if inputs[IN_CLAMP] > 0.5 else 0.0

    # node voltages to modal coordinates
    z = work[:NODES]
    scratch = work[NODES:]
    for j in range(NODES):
        z[j] = 0.0
        for k in range(NODES):
            z[j] += pmat[j, k] * state[k]

    # frequency and error at the reference edge
    u_start = 0.0
    for j in range(NODES):
        u_start += c[j] * z[j]
    f_start, k_start = _linearise(coefficients, temperatures, band, u_start, temperature, scalars, inputs, running)
    u_line, f_line, k_line = u_start, f_start, k_start
    output[OUT_ERROR] = (state[REFERENCES] - state[CROSSINGS] - state[PHASE]) * period + scalars[P_DELAY]
    output[OUT_FREQUENCY] = f_start
    output[OUT_WIDE] = 0.0
    output[OUT_EDGE_COUNT] = 0.0
    state[REFERENCES] += 1.0
    state[WIDE_SEEN] = 0.0

    # reference edge
    if state[RESET_END] < 0:
        if state[UP] < 0.5:
            state[UP] = 1.0
            state[UP_RISE] = 0.0
        if state[DOWN] > 0.5:
            state[RESET_END] = scalars[P_RESET]

    t = 0.0
    for _ in range(200):
        if t >= period:
            break

        # next scheduled event
        next_edge = FOREVER
        slot = -1
        for k in range(PENDING_SLOTS):
            when = state[PENDING + k]
            if when >= 0 and when < next_edge:
                next_edge, slot = when, k
        reset_end = state[RESET_END] if state[RESET_END] >= 0 else FOREVER
        event = min(period, next_edge, reset_end)
        current = clamp_current
        if pumping and (state[UP] > 0.5 or state[DOWN] > 0.5):
            vctrl = 0.0
            for j in range(NODES):
                vctrl += vmat[1, j] * z[j]
            scale = inputs[IN_PUMP_SCALE]
            # the pump's output runs out of headroom at the rails
            if state[UP] > 0.5 and vctrl < scalars[P_VMAX]:
                current += scale * _poly(pump[0], vctrl)
            if state[DOWN] > 0.5 and vctrl > scalars[P_VMIN]:
                current -= scale * _poly(pump[1], vctrl)
            event = min(event, t + scalars[P_PULSE_STEP])
        horizon = max(event - t, 0.0)

        # oscillator over the segment
        u0 = 0.0
        for j in range(NODES):
            u0 += c[j] * z[j]
        # the frequency is linearised again wherever the tuning voltage has moved
        if abs(u0 - u_line) > RELINEARISE:
            f_line, k_line = _linearise(coefficients, temperatures, band, u0, temperature, scalars, inputs, running)
            u_line = u0
        f0 = f_line + k_line * (u0 - u_line)
        k0 = k_line
        remaining = (1.0 - state[PHASE]) * divider
        cycles, _ = _segment(z, lam, g, c, current, horizon, f0, k0, u0, scratch)
        if f0 > 0 and cycles >= remaining:
            crossing = _crossing(z, lam, g, c, current, horizon, cycles, f0, k0, u0, remaining, scratch)
            _segment(z, lam, g, c, current, crossing, f0, k0, u0, z)
            t += crossing
            state[PHASE] = 0.0
            state[CROSSINGS] += 1.0
            for k in range(PENDING_SLOTS):
                if state[PENDING + k] < 0:
                    state[PENDING + k] = t + scalars[P_DELAY]
                    break
            continue
        for j in range(NODES):
            z[j] = scratch[j]
        if f0 > 0:
            state[PHASE] += cycles / divider
        t = event

        # reset of the PFD
        if t >= reset_end:
            if t - state[UP_RISE] > scalars[P_WIDE] or t - state[DOWN_RISE] > scalars[P_WIDE]:
                state[WIDE_SEEN] = 1.0
            state[UP] = 0.0
            state[DOWN] = 0.0
            state[RESET_END] = -1.0

        # fdiv edge
        # an edge that falls on the next reference edge is left to the next step
        if slot >= 0 and next_edge <= t < period:
            state[PENDING + slot] = -1.0
            count = int(output[OUT_EDGE_COUNT])
            if count < EDGE_SLOTS:
                output[OUT_EDGES + count] = t
            output[OUT_EDGE_COUNT] = count + 1
            if state[RESET_END] < 0:
                if state[DOWN] < 0.5:
                    state[DOWN] = 1.0
                    state[DOWN_RISE] = t
                if state[UP] > 0.5:
                    state[RESET_END] = t + scalars[P_RESET]

    # pulses still running count toward the wide flag
    if state[UP] > 0.5 and period - state[UP_RISE] > scalars[P_WIDE]:
        state[WIDE_SEEN] = 1.0
    if state[DOWN] > 0.5 and period - state[DOWN_RISE] > scalars[P_WIDE]:
        state[WIDE_SEEN] = 1.0
    output[OUT_WIDE] = state[WIDE_SEEN]

    # times relative to the next step, back to node voltages
    state[UP_RISE] -= period
    state[DOWN_RISE] -= period
    if state[RESET_END] >= 0:
        state[RESET_END] = max(state[RESET_END] - period, 0.0)
    for k in range(PENDING_SLOTS):
        if state[PENDING + k] >= 0:
            state[PENDING + k] = max(state[PENDING + k] - period, 0.0)
    for k in range(NODES):
        value = 0.0
        for j in range(NODES):
            value += vmat[k, j] * z[j]
        state[k] = value


@njit(cache=True)
def ramp(state, inputs, scalars, modes, pump, coefficients, temperatures, start, stop, rate, cycles):
    """Run cycles steps with the temperature moving from start toward stop at rate (deg C/s).

    Returns the slip count, the largest error magnitude and the cycle where it was seen. A slip is
    a cycle whose phase error has moved more than one reference period from the current
    reference, which then moves by one period.
    """
    output = np.zeros(OUTPUT_SIZE)
    work = np.zeros(2 * NODES)
    period = scalars[P_PERIOD]
    direction = 1.0 if stop > start else -1.0
    slips, worst, worst_cycle, reference = 0, 0.0, 0, 0.0
    for k in range(cycles):
        temperature = start + direction * rate * period * k
        if direction * (temperature - stop) > 0:
            temperature = stop
        inputs[IN_TEMPERATURE] = temperature
        step(state, inputs, scalars, modes, pump, coefficients, temperatures, output, work)
        error = output[OUT_ERROR] - reference
        if abs(error) > period:
            slips += 1
            reference += period if error > 0 else -period
        if abs(output[OUT_ERROR]) > worst:
            worst, worst_cycle = abs(output[OUT_ERROR]), k
    return slips, worst, worst_cycle


@njit(cache=True)
def run(state, inputs, scalars, modes, pump, coefficients, temperatures, cycles):
    """Run cycles steps at fixed inputs and return each step's error and frequency."""
    output = np.zeros(OUTPUT_SIZE)
    work = np.zeros(2 * NODES)
    errors = np.zeros(cycles)
    frequencies = np.zeros(cycles)
    for k in range(cycles):
        step(state, inputs, scalars, modes, pump, coefficients, temperatures, output, work)
        errors[k] = output[OUT_ERROR]
        frequencies[k] = output[OUT_FREQUENCY]
    return errors, frequencies
