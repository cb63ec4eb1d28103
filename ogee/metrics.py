import math
from numbers import Real

# energy at activity 0.25 against the mean of clock energy and energy per transition
ACTIVITY_LIMIT = 0.05


class MetricsError(ValueError):
    pass


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise MetricsError(f"{what} {value!r} is not a finite number")
    return float(value)


def _positive(value, what):
    number = _finite(value, what)
    if not number > 0:
        raise MetricsError(f"{what} {value!r} is not above 0")
    return number


def clock_to_output(rise, fall):
    """The larger of the rising and falling clock-to-output delays."""
    return max(_positive(rise, "rising clock-to-output"), _positive(fall, "falling clock-to-output"))


def setup(rise, fall):
    """The larger of the setup times for a rising and a falling D; either may be below 0."""
    return max(_finite(rise, "setup for a rising D"), _finite(fall, "setup for a falling D"))


def hold(rise, fall):
    """The larger of the hold times for a rising and a falling D; either may be below 0."""
    return max(_finite(rise, "hold for a rising D"), _finite(fall, "hold for a falling D"))


def total_delay(clock_to_output, setup):
    total = _positive(clock_to_output, "clock-to-output") + _finite(setup, "setup")
    if not total > 0:
        raise MetricsError(f"total delay {total!r} of clock-to-output {clock_to_output!r} and setup {setup!r} "
                           "is not above 0")
    return total


def energy_per_transition(rising_cycle, falling_cycle):
    """The mean energy of a clock cycle in which the output rises and one in which it falls."""
    rising = _positive(rising_cycle, "energy of a rising cycle")
    return (rising + _positive(falling_cycle, "energy of a falling cycle")) / 2


def clock_energy(state0, state1):
    """The mean energy of a clock cycle with data held at 0 and one with data held at 1."""
    return (_positive(state0, "clock energy with data 0") + _positive(state1, "clock energy with data 1")) / 2


def activity_check(energy_025, clock_energy, energy_per_transition, limit=ACTIVITY_LIMIT):
    """The relative gap of energy at activity 0.25 from the mean of the other two, refused past the limit."""
    # Activity counts data transitions against the clock's two a cycle, so the
    # pattern 0011 lies halfway between activity 0 and a toggle every cycle.
    measured = _positive(energy_025, "energy at activity 0.25")
    mean = (_positive(clock_energy, "clock energy") + _positive(energy_per_transition, "energy per transition")) / 2
    bound = _positive(limit, "limit")
    if bound >= 1:
        raise MetricsError(f"limit {limit!r} is a share and must be below 1")
    gap = (measured - mean) / mean
    if abs(gap) > bound:
        raise MetricsError(f"energy at activity 0.25 is {measured:.4g}, {gap:+.1%} from {mean:.4g}, the mean of "
                           f"clock energy {clock_energy:.4g} and energy per transition {energy_per_transition:.4g}; "
                           f"the limit is {bound:.0%}")
    return gap
