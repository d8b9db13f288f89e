import dataclasses
import warnings

import numpy as np
from scipy.optimize import brentq

from .parameters import ModelError, RangeWarning

STEPS = 1000                # RK4 steps a period
TOLERANCE = 1e-7            # on every state after one period, relative to the filter current
ITERATIONS = 30
EDGE_SPAN = 10              # grid steps over which the transfer's end slope is taken
FORMS = ("transfer", "law")
MINIMUM_DIVISOR = 1e-15     # stands in for Id = 0 when a fit has no floor
LAG_LIMIT = 3.0             # shortfall in spans K past which the squarer's rise goes on linearly


@dataclasses.dataclass
class Tables:
    """The parameters as arrays, in the shape that the terms use."""

    log_divisors: np.ndarray
    ratios: np.ndarray
    ratio_step: float
    normalised: np.ndarray      # F/Id, one row a divisor
    edge_slope: np.ndarray      # d(F/Id)/d|Iin/Id| at the ends of each row, negative end first
    scale: np.ndarray
    offset: np.ndarray
    log_filter_currents: np.ndarray
    log_time_constants: np.ndarray
    gain_currents: np.ndarray
    output_gain: np.ndarray
    divisor_gain: np.ndarray
    log_output_poles: np.ndarray  # None without an output pole
    floor: float
    lag_time: float             # None without a lag term
    lag_span: float
    lag_top: float              # highest frequency of the lag runs
    lag_bottom: float           # lowest


def tables(parameters):
    """The arrays of a Parameters object. The terms take either, and the integration makes them once."""
    if isinstance(parameters, Tables):
        return parameters
    parameters.check()
    divisors = np.array(parameters.divisors)
    ratios = np.array(parameters.ratios)
    steps = np.diff(ratios)
    if not np.allclose(steps, steps[0], rtol=1e-6):
        raise ModelError("the ratio grid of the transfer must be uniform")
    normalised = np.array(parameters.transfer) / divisors[:, None]
    span = EDGE_SPAN * steps[0]
    edge_slope = np.column_stack(((normalised[:, EDGE_SPAN] - normalised[:, 0]) / -span,
                                  (normalised[:, -1] - normalised[:, -1 - EDGE_SPAN]) / span))
    made = Tables(
        log_divisors=np.log(divisors),
        ratios=ratios,
        ratio_step=float(steps[0]),
        normalised=normalised,
        edge_slope=np.maximum(edge_slope, 0),
        scale=np.array(parameters.scale),
        offset=np.array(parameters.offset),
        log_filter_currents=np.log(parameters.filter_currents),
        log_time_constants=np.log(parameters.time_constants),
        gain_currents=np.array(parameters.gain_currents),
        output_gain=np.array(parameters.output_gain),
        divisor_gain=np.array(parameters.divisor_gain),
        log_output_poles=None if parameters.output_poles is None else np.log(parameters.output_poles),
        floor=float(parameters.floor),
        lag_time=parameters.lag_time,
        lag_span=parameters.lag_span,
        lag_top=max(parameters.lag_frequencies) if parameters.lag_frequencies else None,
        lag_bottom=min(parameters.lag_frequencies) if parameters.lag_frequencies else None,
    )
    return made


# TERMS

def _divisor_position(table, divisor):
    """Row k and weight w of log(Id) between rows k and k + 1, held at the first and last row."""
    position = np.interp(np.log(divisor), table.log_divisors, np.arange(len(table.log_divisors)))
    row = np.minimum(position.astype(int), len(table.log_divisors) - 2)
    return row, position - row


def squarer(parameters, iin, divisor):
    """Squarer/divider output F(Iin, Id) at output scale (16 I(OUT)), in A.

    F = Id * f(Iin/Id, Id), with f = F/Id the measured DC transfer of the sqdiv runs, linear in
    Iin/Id on the ratio grid and linear in log(Id) between the divisors of the runs. Outside them
    the nearest run's f is held. Past the swept ratio (|Iin| = 6 Id) one loop device is cut off and
    the cell is linear: f goes on from the end of the sweep with its slope over the last half Id.
    The output copy cannot sink current the wrong way, so F >= 0.
    """
    table = tables(parameters)
    iin, divisor = np.asarray(iin, float), np.maximum(divisor, MINIMUM_DIVISOR)
    ratio = iin / divisor
    row, weight = _divisor_position(table, divisor)
    last = len(table.ratios) - 1

    # bilinear on the uniform ratio grid
    clipped = np.clip(ratio, table.ratios[0], table.ratios[-1])
    place = (clipped - table.ratios[0]) / table.ratio_step
    column = np.minimum(place.astype(int), last - 1)
    share = place - column
    low = table.normalised[row, column] * (1 - share) + table.normalised[row, column + 1] * share
    high = table.normalised[row + 1, column] * (1 - share) + table.normalised[row + 1, column + 1] * share
    normalised = low * (1 - weight) + high * weight

    # overload
    end = (ratio > 0).astype(int)
    slope = table.edge_slope[row, end] * (1 - weight) + table.edge_slope[row + 1, end] * weight
    normalised = normalised + slope * np.abs(ratio - clipped)
    return np.maximum(divisor * normalised, 0.0)


def square_law(parameters, iin, divisor):
    """Squarer/divider output by its fitted law, F = s(Id) Iin^2/(4 Id) + o(Id), in A.

    s and o are linear in log(Id) between the runs and held outside them. F >= 0 as above. The law
    is fitted over 1 <= |Iin|/Id <= 3 and knows nothing of the overload.
    """
    table = tables(parameters)
    iin, divisor = np.asarray(iin, float), np.maximum(divisor, MINIMUM_DIVISOR)
    row, weight = _divisor_position(table, divisor)
    scale = table.scale[row] * (1 - weight) + table.scale[row + 1] * weight
    offset = table.offset[row] * (1 - weight) + table.offset[row + 1] * weight
    return np.maximum(scale * iin**2 / (4 * divisor) + offset, 0.0)


def divisor(parameters, filter_current):
    """Divisor Id = g_d(If) If + Ifloor, in A, with g_d the lpf's DC divisor-copy gain."""
    table = tables(parameters)
    gain = np.interp(filter_current, table.gain_currents, table.divisor_gain)
    return gain * filter_current + table.floor


def output(parameters, filter_current):
    """Output Iout = g_o(If) If, in A, with g_o the lpf's DC output-mirror gain. If >= 0, so Iout >= 0."""
    table = tables(parameters)
    return np.interp(filter_current, table.gain_currents, table.output_gain) * filter_current


def time_constant(parameters, filter_current):
    """Filter time constant tau(If) = C_F/gm_F(If), in s.

    From the lpf's small-signal corner at each filter current, tau = 1/(2 pi f_3dB), linear in
    log-log between the runs and held outside them.
    """
    table = tables(parameters)
    current = np.log(np.maximum(filter_current, 1e-15))
    return np.exp(np.interp(current, table.log_filter_currents, table.log_time_constants))


def output_pole(parameters, filter_current):
    """Time constant tau_o(If) of the output mirror's own pole, in s, 0 in a fit without one.

    The mirror's gate is GATE through a resistor, so IOUT follows g_o(If) If through
    tau_o dIout/dt = g_o If - Iout, while the divisor copy and the loop see no such pole. tau_o is
    linear in log-log between the lpf runs and held outside them.
    """
    table = tables(parameters)
    if table.log_output_poles is None:
        return np.zeros_like(np.asarray(filter_current, float))
    current = np.log(np.maximum(filter_current, 1e-15))
    return np.exp(np.interp(current, table.log_filter_currents, table.log_output_poles))


def lag(parameters, target, squarer_output, divisor):
    """Squarer output rate, dF/dt = K/tau_q * (exp((F_dc - F)/K) - 1) with K = k * Id, in A/s.

    F_dc is the DC transfer (or law) at the instantaneous Iin and Id, F the output. A shortfall
    drives F up exponentially, while an excess pulls it down at K/tau_q at most, so F stays above
    F_dc where F_dc falls quickly and its mean rises with frequency. Past LAG_LIMIT spans of
    shortfall the rise goes on linearly with its slope there, which bounds the RK4 steps that an
    ideal edge needs. The sine runs of the block reach less than one span.
    """
    table = tables(parameters)
    span = table.lag_span * np.maximum(divisor, MINIMUM_DIVISOR)
    shortfall = (target - squarer_output) / span
    rise = np.expm1(np.minimum(shortfall, LAG_LIMIT))
    rise = rise + np.exp(LAG_LIMIT) * np.maximum(shortfall - LAG_LIMIT, 0.0)
    return span / table.lag_time * rise


def slope(parameters, squarer_output, filter_current):
    """Loop equation, dIf/dt = (F - If) / tau(If), in A/s.

    A single filter node on C_F gives this exactly, because dIf/dt = gm_F/C_F * dV/dt.
    """
    return (squarer_output - filter_current) / time_constant(parameters, filter_current)


# INTEGRATION

def _transfer(form):
    return square_law if form == "law" else squarer


def _loop_rates(table, form):
    """Rates of the loop state, If alone, or If and F when the fit has a lag term."""
    law = _transfer(form)

    def rates(iin, state):
        current = state[..., 0]
        id_ = divisor(table, current)
        target = law(table, iin, id_)
        if table.lag_time is None:
            return slope(table, target, current)[..., None]
        output_ = state[..., 1]
        return np.stack((slope(table, output_, current), lag(table, target, output_, id_)), axis=-1)

    return rates


def _steps(table, frequency, steps):
    """Steps a period, more where the lag term's fastest rise would make RK4 unstable."""
    if table.lag_time is None:
        return steps
    shortest = table.lag_time * np.exp(-LAG_LIMIT)
    return max(steps, int(np.ceil(1 / (frequency * shortest))))


def _inputs(waveform, steps, periods=1):
    """Iin at the nodes and midpoints of the RK4 steps over whole periods, one row a step.

    The last stage takes the input just before the next node, so that a square wave's edge that
    falls on a node counts on its own side.
    """
    phase = np.arange(steps) / steps
    half = 0.5 / steps
    columns = [phase, phase + half, phase + 2 * half * (1 - 1e-9)]
    values = [np.asarray(waveform(column), float) for column in columns]
    for value in values:
        if value.shape != phase.shape or not np.all(np.isfinite(value)):
            raise ModelError("the waveform must give one finite current for each phase")
    return np.tile(np.column_stack(values), (periods, 1))


def _integrate(rates, inputs, start, step):
    """RK4 over the rows of inputs from the start state (last axis the state); the state at every node."""
    state = np.array(start, float)
    path = np.empty((len(inputs) + 1,) + state.shape)
    path[0] = state
    for k, (node, middle, end) in enumerate(inputs):
        k1 = rates(node, state)
        k2 = rates(middle, state + step / 2 * k1)
        k3 = rates(middle, state + step / 2 * k2)
        k4 = rates(end, state + step * k3)
        state = np.maximum(state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4), 0.0)
        path[k + 1] = state
    return path


def _quasi_static(parameters, inputs, form):
    """If that balances the mean of F over a period when If is held constant (the loop without ripple)."""
    law = _transfer(form)
    iin = inputs[:, 0]

    def balance(current):
        return np.mean(law(parameters, iin, divisor(parameters, current))) - current

    low, high = 1e-12, 1e-3
    if balance(low) <= 0:
        return 0.0
    if balance(high) >= 0:
        raise ModelError("the loop has no balance below 1 mA of filter current")
    return brentq(balance, low, high, rtol=1e-10)


def _periodic(rates, inputs, start, step, scale):
    """State at the start of the periodic solution, by Newton's method on the map of one period.

    scale sets the probe and the tolerance of every component.
    """
    state = np.array(start, float)
    size = len(state)
    probe = 1e-4 * scale
    for _ in range(ITERATIONS):
        starts = np.vstack((state, state + probe * np.eye(size)))
        after = _integrate(rates, inputs, starts, step)[-1]
        residue = after[0] - state
        jacobian = (after[1:] - after[0]).T / probe
        if np.max(np.abs(np.linalg.eigvals(jacobian))) >= 1:
            raise ModelError("the period map does not contract, so the loop has no stable periodic solution")
        change = np.linalg.solve(jacobian - np.eye(size), -residue)
        state = np.maximum(state + change, state / 2)
        if np.all(np.abs(change) <= TOLERANCE * scale):
            return state
    raise ModelError(f"the periodic solution did not converge in {ITERATIONS} periods")


def _start(table, iin, current, form):
    """Loop state at If = current, with the squarer's output at its DC value for Iin when there is a lag term."""
    if table.lag_time is None:
        return np.array([current])
    return np.array([current, float(_transfer(form)(table, iin, divisor(table, current)))])


def _range_notes(parameters, iin, filter_current, frequency):
    """Where a run left the ranges of the fit, so that the model held the nearest fit there.

    iin and filter_current are taken at the same nodes.
    """
    table = tables(parameters)
    current = np.asarray(filter_current)
    id_ = divisor(table, current)
    notes = []
    low, high = np.exp(table.log_divisors[[0, -1]])
    if id_.min() < low * (1 - 1e-9) or id_.max() > high * (1 + 1e-9):
        notes.append(f"Id from {id_.min() * 1e6:.4g} to {id_.max() * 1e6:.4g} uA leaves the sqdiv runs' "
                     f"{low * 1e6:.4g} to {high * 1e6:.4g} uA, so the nearest run's transfer is held")
    reach = np.max(np.abs(iin) / np.maximum(id_, MINIMUM_DIVISOR))
    if reach > table.ratios[-1]:
        notes.append(f"|Iin| reaches {reach:.3g} Id, past the swept {table.ratios[-1]:.3g} Id, so the "
                     "overloaded cell is taken as linear from the end of the sweep")
    low, high = np.exp(table.log_filter_currents[[0, -1]])
    if current.min() < low * (1 - 1e-9) or current.max() > high * (1 + 1e-9):
        notes.append(f"If from {current.min() * 1e6:.4g} to {current.max() * 1e6:.4g} uA leaves the lpf runs' "
                     f"{low * 1e6:.4g} to {high * 1e6:.4g} uA, so the nearest time constant is held")
    if table.lag_time is not None and frequency > table.lag_top * (1 + 1e-9):
        notes.append(f"{frequency / 1e6:.4g} MHz is above the squarer lag's runs (up to {table.lag_top / 1e6:.4g} MHz), "
                     "so its fitted lag is carried past them")
    if table.lag_time is not None and frequency < table.lag_bottom * (1 - 1e-9):
        notes.append(f"{frequency / 1e6:.4g} MHz is below the squarer lag's runs (from {table.lag_bottom / 1e6:.4g} MHz), "
                     "so its fitted lag is carried below them")
    return notes


def _periodic_pole(iout, frequency, pole):
    """One period of Iout through a first-order pole, from the samples at the nodes (the last one repeats the first)."""
    if pole <= 0:
        return iout
    count = len(iout) - 1
    harmonics = np.fft.rfft(iout[:-1])
    harmonics /= 1 + 2j * np.pi * frequency * pole * np.arange(len(harmonics))
    filtered = np.fft.irfft(harmonics, count)
    return np.append(filtered, filtered[0])


def _pole_trace(iout, filter_current, step, parameters):
    """Iout through the output pole from rest at its first value, exact for an input held over each step."""
    poles = output_pole(parameters, filter_current)
    if not np.any(poles > 0):
        return iout
    keep = np.exp(-step / np.maximum(poles, 1e-30))
    traced = np.empty_like(iout)
    traced[0] = iout[0]
    for k in range(1, len(iout)):
        traced[k] = keep[k] * traced[k - 1] + (1 - keep[k]) * iout[k]
    return traced


def _band(parameters, band):
    if band is None:
        return parameters
    if isinstance(parameters, Tables):
        raise ModelError("a band can be chosen from a Parameters object only")
    return parameters.in_band(band)


@dataclasses.dataclass
class Steady:
    """One period of the settled loop. Currents in A, time in s from the period's start."""

    mean: float             # mean Iout
    time: np.ndarray
    iout: np.ndarray
    notes: list             # ranges that the fit does not cover


def steady(parameters, waveform, frequency, form="transfer", steps=STEPS, band=None):
    """The periodic solution, from the loop state that one period brings back to itself (Newton's method).

    band picks the lpf tables of that band (model.parameters.BANDS), None those in place. The
    output pole is taken at the mean filter current, and it moves no mean.
    """
    parameters = _band(parameters, band)
    if form not in FORMS:
        raise ModelError(f"form must be one of {', '.join(FORMS)}")
    if not frequency > 0:
        raise ModelError("the frequency must be positive")
    table = tables(parameters)
    steps = _steps(table, frequency, steps)
    inputs = _inputs(waveform, steps)
    step = 1 / (frequency * steps)
    rates = _loop_rates(table, form)

    current = _quasi_static(table, inputs, form)
    start = _start(table, inputs[0, 0], current, form)
    if current > 0:
        # one period at the quasi-static If settles the squarer's output first
        if table.lag_time is not None:
            start[1] = _integrate(rates, inputs, start, step)[-1, 1]
        start = _periodic(rates, inputs, start, step, current)

    path = _integrate(rates, inputs, start, step)
    iout = _periodic_pole(output(table, path[:, 0]), frequency, float(output_pole(table, np.mean(path[:-1, 0]))))
    return Steady(mean=float(np.mean(iout[:-1])), time=np.arange(steps + 1) * step, iout=iout,
                  notes=_range_notes(table, inputs[:, 0], path[:-1, 0], frequency))


def mean_output(parameters, waveform, frequency, form="transfer", band=None):
    """Steady-state mean Iout in A for a periodic input; waveform(phase) gives Iin in A for phase in [0, 1).

    band as in steady(). A RangeWarning is issued for every range of the fit that the solution leaves.
    """
    result = steady(parameters, waveform, frequency, form, band=band)
    for note in result.notes:
        warnings.warn(note, RangeWarning, stacklevel=2)
    return result.mean


def squarer_response(parameters, waveform, frequency, divisor_current, steps=STEPS):
    """One settled period of the squarer alone with Id held, as in the lag runs of the block.

    Returns (time, output, transfer): time in s from the period's start, the lagging output F and
    the DC transfer F_dc at the same nodes, both in A.
    """
    table = tables(parameters)
    if table.lag_time is None:
        raise ModelError("the fit has no squarer lag")
    if not frequency > 0 or not divisor_current > 0:
        raise ModelError("the frequency and the divisor must be positive")
    steps = _steps(table, frequency, steps)
    step = 1 / (frequency * steps)
    targets = squarer(table, _inputs(waveform, steps), divisor_current)

    def rates(target, state):
        return lag(table, target, state, divisor_current)

    scale = max(float(np.mean(targets)), MINIMUM_DIVISOR)
    start = _integrate(rates, targets, [targets[0, 0]], step)[-1]
    path = _integrate(rates, targets, _periodic(rates, targets, start, step, scale), step)
    transfer = np.append(targets[:, 0], targets[0, 0])
    return np.arange(steps + 1) * step, path[:, 0], transfer


def filter_current_for(parameters, iout):
    """If that gives this Iout, the inverse of output()."""
    table = tables(parameters)
    current = float(iout)
    for _ in range(20):
        current = iout / np.interp(current, table.gain_currents, table.output_gain)
    return float(current)


def wake(parameters, waveform, frequency, start_output, stop, form="transfer", steps=STEPS, band=None):
    """Iout against time from Iout = start_output at t = 0, with the input at phase 0, until stop (s).

    The squarer's output and the output pole start at rest at their DC values. band as in
    steady(). Returns (time, iout) in s and A. A RangeWarning is issued for every range of the fit
    that the run leaves.
    """
    parameters = _band(parameters, band)
    if not frequency > 0 or not stop > 0:
        raise ModelError("the frequency and the stop time must be positive")
    if not start_output >= 0:
        raise ModelError("the start output must not be negative")
    table = tables(parameters)
    steps = _steps(table, frequency, steps)
    periods = int(np.ceil(stop * frequency * (1 - 1e-9)))
    step = 1 / (frequency * steps)
    inputs = _inputs(waveform, steps, periods)
    count = int(np.ceil(stop / step * (1 - 1e-9)))
    start = _start(table, inputs[0, 0], filter_current_for(table, start_output), form)
    path = _integrate(_loop_rates(table, form), inputs[:count], start, step)
    for note in _range_notes(table, inputs[:count, 0], path[:-1, 0], frequency):
        warnings.warn(note, RangeWarning, stacklevel=2)
    iout = _pole_trace(output(table, path[:, 0]), path[:, 0], step, table)
    return np.arange(count + 1) * step, iout
