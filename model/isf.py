"""Impulse sensitivity of the tank nodes from the zero crossings of charge-pulse runs."""
import dataclasses
import functools

import numpy as np

PULSE_CHARGE_TIME = 3e-12
PULSE_CENTRE = 2e-12

# crossings read after each pulse, once its amplitude disturbance has decayed
READ_DELAY = 5.2e-9
READ_SPAN = 1.9e-9


class IsfError(RuntimeError):
    pass


@dataclasses.dataclass
class PulseTrain:
    """Pulses alternate between tankp (even index) and tankn (odd index)."""
    first: float
    spacing: float
    period: float
    phases: int

    def times(self):
        index = np.arange(2 * self.phases)
        return self.first + index * self.spacing + (index // 2) * self.period / self.phases

    def stop(self):
        return self.times()[-1] + READ_DELAY + READ_SPAN + self.period


def spacing_for(period, target=8e-9):
    """A whole number of periods near the target, so that the next pulse lands at the same phase."""
    return period * max(1, round(target / period))


def zero_crossings(time, value):
    """Times of rising and falling zero crossings, each refined by a cubic through four samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    below = value < 0
    index = np.nonzero(below[:-1] != below[1:])[0]
    rising, falling = [], []
    for i in index:
        t0, t1 = time[i], time[i + 1]
        crossing = t0 - value[i] * (t1 - t0) / (value[i + 1] - value[i])
        if 1 <= i < len(time) - 2:
            window = slice(i - 1, i + 3)
            shift = time[window] - t0
            roots = np.roots(np.polyfit(shift, value[window], 3))
            roots = roots[np.isreal(roots)].real + t0
            roots = roots[(roots >= t0) & (roots <= t1)]
            if len(roots) == 1:
                crossing = roots[0]
        (rising if below[i] else falling).append(crossing)
    return np.array(rising), np.array(falling)


def period_of(time, value, start):
    """Mean period between the first and last rising crossing after start."""
    rising, _ = zero_crossings(time, value)
    rising = rising[rising > start]
    if len(rising) < 3:
        raise IsfError(f"fewer than three rising crossings after {start:.3g} s, so the tank is not oscillating")
    return (rising[-1] - rising[0]) / (len(rising) - 1)


def _matched_shift(plus, minus, start, stop, period):
    """Mean time by which the plus run's crossings in the window trail the minus run's."""
    chosen = plus[(plus >= start) & (plus <= stop)]
    if len(chosen) < 2:
        raise IsfError(f"no crossings between {start:.4g} and {stop:.4g} s")
    nearest = np.abs(minus[None, :] - chosen[:, None]).argmin(axis=1)
    shift = chosen - minus[nearest]
    if np.any(np.abs(shift) > period / 8):
        raise IsfError(f"a crossing near {chosen[np.abs(shift).argmax()]:.4g} s moved by more than T/8 between the runs")
    return shift.mean()


@dataclasses.dataclass
class Isf:
    """Phase response per injected charge (rad/C) at each node, against the phase of v(tankp) - v(tankn)."""
    phase: np.ndarray
    sensitivity_p: np.ndarray
    sensitivity_n: np.ndarray


def extract(train, charge, plus, minus):
    """ISF of both nodes from runs with pulses of +charge and -charge.

    plus and minus are (time, v(tankp) - v(tankn)). Only the odd part of the response is kept,
    so the simulator's own error, which is the same in both runs, cancels.
    """
    rising_plus, falling_plus = zero_crossings(*plus)
    rising_minus, falling_minus = zero_crossings(*minus)
    every_plus = np.sort(np.concatenate([rising_plus, falling_plus]))
    every_minus = np.sort(np.concatenate([rising_minus, falling_minus]))
    times = train.times()
    period = period_of(*minus, times[0] - READ_SPAN)

    starts = np.concatenate([[times[0] - READ_SPAN - 0.3e-9], times + READ_DELAY])
    shifts = np.array([_matched_shift(every_plus, every_minus, start, start + READ_SPAN, period) for start in starts])
    steps = np.diff(shifts) / 2
    response = -2 * np.pi * steps / period / charge

    # The phase of each pulse is read from the rising crossing before it, the mean of both runs.
    nearest = np.abs(rising_minus[None, :] - rising_plus[:, None]).argmin(axis=1)
    rising = (rising_plus + rising_minus[nearest]) / 2
    centre = times + PULSE_CENTRE
    before = np.searchsorted(rising, centre) - 1
    if np.any(before < 0):
        raise IsfError("a pulse comes before the first rising crossing")
    phase = 2 * np.pi * ((centre - rising[before]) / period % 1.0)

    # Each tankn pulse follows its tankp pulse by a whole number of the settled run's periods.
    # Where the tank's period still drifts after that run (in the tuning window the frequency
    # follows the amplitude closely), the tankn pulses land a little off the tankp phases, so
    # tankn's response is read at the tankp phases by interpolation around the cycle.
    phase_p, phase_n = phase[0::2], phase[1::2]
    for node, landed in (("tankp", phase_p), ("tankn", phase_n)):
        gap = largest_gap(landed)
        if gap > 2 * 2 * np.pi / train.phases:
            raise IsfError(f"the {node} pulses leave {gap:.2f} rad of the cycle without a pulse, because the period over "
                           f"the pulses ({period * 1e12:.2f} ps) is {100 * (period / train.period - 1):+.3f} % from the "
                           f"{train.period * 1e12:.2f} ps that placed them")
    order = np.argsort(phase_n)
    sensitivity_n = np.interp(phase_p, phase_n[order], response[1::2][order], period=2 * np.pi)
    return Isf(phase_p, response[0::2], sensitivity_n)


def largest_gap(phase):
    """Widest stretch of the cycle between neighbouring phases."""
    ordered = np.sort(np.asarray(phase) % (2 * np.pi))
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 2 * np.pi]]))))


@functools.lru_cache(maxsize=64)
def _trapezoid_weights(phase_bytes):
    phase = np.frombuffer(phase_bytes)
    order = np.argsort(phase)
    gaps = np.diff(np.concatenate([phase[order], [phase[order][0] + 2 * np.pi]]))
    return order, (gaps + np.roll(gaps, 1)) / 2


def trapezoid_weights(phase):
    """The samples' order round the circle and each one's share of it, in that order."""
    # The model takes hundreds of thousands of means over the same few phase sets, so the
    # weights are kept per set.
    return _trapezoid_weights(np.ascontiguousarray(phase, dtype=float).tobytes())


def circular_mean(phase, value):
    """Mean over one period of samples at uneven phases, by the trapezoid rule on the circle."""
    order, weight = trapezoid_weights(phase)
    return float(np.sum(weight * np.asarray(value)[order]) / (2 * np.pi))
