"""Figures read from the sizing bench's ngspice output"""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
FAILURE = re.compile(r"(error|failed|out of interval|not found|timestep too small)", re.IGNORECASE)


class MeasureError(ValueError):
    pass


def parse_measures(text, names):
    """Return the named figures; every one must appear exactly once as a finite number."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise MeasureError(f"simulation reported: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{name} is not a number: {field!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("missing figures: " + ", ".join(missing))
    return found


def delays(figures, step_time, zero_time):
    """Turn-on delay from the input step, turn-off delay from the ramp's zero crossing."""
    turn_on = figures["gate_rise_s"] - step_time
    turn_off = figures["gate_fall_s"] - zero_time
    if figures["gate_fall_s"] <= figures["gate_rise_s"]:
        raise MeasureError("the gate fell before it rose")
    if turn_on <= 0:
        raise MeasureError(f"the gate rose {-turn_on:.3g} s before the input step")
    if turn_off <= -50e-6:
        raise MeasureError(f"the gate fell {-turn_off:.3g} s before the ramp crossed zero")
    return {"turn_on_delay": turn_on, "turn_off_delay": turn_off}


def error_percent(simulated, predicted):
    if predicted <= 0 or simulated <= 0:
        raise MeasureError(f"cannot compare {simulated:.3g} with {predicted:.3g}")
    return abs(simulated / predicted - 1) * 100


def worst_error(simulated, predicted, names):
    """Largest error over the named figures, and the figure it belongs to."""
    errors = {name: error_percent(simulated[name], predicted[name]) for name in names}
    name = max(errors, key=errors.get)
    return errors[name], name
