"""Figures of the model bench"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
from measure import MeasureError, parse_measures  # noqa: E402,F401

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
MODEL_FAILURE = re.compile(r"(fatal|error|warning|syntax)", re.IGNORECASE)


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def threshold_and_delay(slow, fast, direction):
    """Threshold and delay from the drain voltages read at a gate edge on two ramp rates.

    slow and fast are (rate in V/s, drain voltage when the gate crossed half supply). direction is +1 for a drain
    that rises through the threshold and -1 for one that falls. The drain then reads the threshold plus
    direction * rate * delay.
    """
    (rate_slow, drain_slow), (rate_fast, drain_fast) = slow, fast
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, not {direction}")
    if rate_slow <= 0 or rate_fast <= rate_slow:
        raise MeasureError(f"the ramp rates {rate_slow:g} and {rate_fast:g} V/s do not separate a delay")
    delay = (drain_fast - drain_slow) / (direction * (rate_fast - rate_slow))
    if delay <= 0:
        raise MeasureError(f"the gate moved {-delay * 1e6:.3g} us before its drain crossed the threshold")
    return drain_slow - direction * rate_slow * delay, delay


def channel_resistance(drain_v, current_a):
    """On-resistance from a drain voltage and the current that it drives through the channel."""
    if drain_v == 0 or current_a == 0 or (drain_v > 0) != (current_a > 0):
        raise MeasureError(f"{drain_v:g} V and {current_a:g} A give no resistance")
    return drain_v / current_a


def softplus(u):
    return u if u > 40 else math.log1p(math.exp(u))


def inversion(overdrive, threshold, slope):
    return softplus((overdrive - threshold) / (2 * slope)) ** 2


def inversion_slope(overdrive, threshold, slope):
    u = (overdrive - threshold) / (2 * slope)
    return softplus(u) / (1 + math.exp(-u)) / slope


def mos_diode_threshold(resistance, drive, drop, current, slope):
    """Threshold that makes the model's switch, gate at VSS, carry current at the given drop.

    The model scales the channel so that its resistance at the drive voltage is resistance, and a gate at VSS
    then conducts as a MOS diode with the drain drop as its gate voltage.
    """
    if resistance <= 0 or drop <= 0 or current <= 0:
        raise MeasureError(f"no MOS diode from {resistance:g} ohm, {drop:g} V and {current:g} A")

    def carried(threshold):
        gain = 1 / (resistance * inversion_slope(drive, threshold, slope))
        return gain * (inversion(drop, threshold, slope) - inversion(0, threshold, slope))

    # Bisect on the threshold, which lowers the current as it rises
    low, high = -0.5, drive
    if not carried(low) > current > carried(high):
        raise MeasureError(f"no threshold carries {current:g} A at {drop:g} V")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if carried(middle) > current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def parse_spice(text, names):
    """Figures that ngspice printed, refusing a failed run.

    A dynamic gmin stepping that fails is followed by source stepping, which ngspice reports only if it fails too,
    so that one warning is let through.
    """
    kept = [line for line in text.splitlines() if line.strip() != "Warning: Dynamic gmin stepping failed"]
    return parse_measures("\n".join(kept), names)


def parse_model(text, names):
    """Figures that the model printed, refusing any run that reported a failure."""
    for line in text.splitlines():
        if MODEL_FAILURE.search(line):
            raise MeasureError(f"model reported: {line.strip()}")
    return parse_measures(text, names)


def eta_error(model_pct, transistor_pct):
    """Difference of two efficiencies in points."""
    for value in (model_pct, transistor_pct):
        if not 0 < value <= 100:
            raise MeasureError(f"{value:g} % is not an efficiency")
    return abs(model_pct - transistor_pct)
