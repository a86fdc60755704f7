#!/usr/bin/env python3
"""Comparator sizing by geometric programming"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.special import lambertw

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "sizing" / "sweep_tt.csv"
OUTPUT = ROOT / "sizing" / "comparator_sizes.json"

# Threshold mismatch per device, V um, from the kit's sw_mm_vth0 parameters
MISMATCH_N = 3.356e-3
MISMATCH_P = 5.856e-3


def nfet_mismatch_scale(w, l):
    """Geometry factor that the kit's nfet_01v8 applies to its threshold shift, mismatch included."""
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


# Fixed devices around the sized core (W, L in um)
LOGIC = (0.42, 0.5)
PASS = (0.42, 0.15)
DRIVE_P = (0.84, 0.15)
SWITCH = (3.5, 0.15)
HOLDOFF_INPUT = (0.42, 1.0)
STARVE_FINGERS = 1
MIN_WIDTH = 0.42

# E at which QB crosses VDDC/2 at 1.5 V, from DC sweeps of the set and keep stacks (python3 sizing/stacks.py).
# Both stacks of four NMOS against two PMOS trip well below VDDC/2, at 0.605 V on a rising E and 0.603 V on a
# falling one.
STACK_TRIP = 0.60

# Wiring on D, E and the switch gate, fF, from the extraction of the drawn core (comparator 2)
WIRE_D = 19.7
WIRE_E = 16.4
WIRE_GATE = 23.6


class Infeasible(RuntimeError):
    pass


@dataclass
class Specification:
    supply: float = 1.5
    bias: float = 10e-9
    step: float = 0.020
    ramp: float = 200.0
    # Each edge is designed to 9 us, so that a model error of up to 11 % stays inside the 10 us budget
    delay: float = 9e-6
    sigma: float = 3.5e-3
    systematic: float = 3e-3
    current: float = 60e-9
    headroom: float = 0.85


@dataclass
class Bounds:
    current: tuple = fit.REGION["current"]
    width: tuple = fit.REGION["width"]
    length: tuple = fit.REGION["length"]
    gain_length: tuple = (0.5, 8.0)
    # A short unit keeps the PMOS array, and with it the wiring on D, within the estimate above
    unit_length: tuple = (1.0, 2.0)


NAMES = ["pair_current", "gain_current", "wn", "ln", "wp", "lp", "lgain"]
BIAS_FINGERS = 4


@dataclass
class Comparator:
    models: dict
    spec: Specification = field(default_factory=Specification)

    def n(self, quantity, w, l, i):
        return self.models["nfet"][quantity](w, l, i)

    def p(self, quantity, w, l, i):
        return self.models["pfet"][quantity](w, l, i)

    def finger_current(self):
        return self.spec.bias / BIAS_FINGERS

    def derived(self, x):
        current, gain_current, wn, ln, wp, lp, lgain = x
        finger = self.finger_current()
        return {
            "pair_fingers": current / finger,
            "gain_fingers": gain_current / finger,
            "wgain": wn / ln * gain_current / current * lgain,
        }

    def evaluate(self, x):
        """Every figure of the comparator from the fitted monomials.

        The figures are posynomials of the sizes and currents except the drain lag,
        whose sum in the denominator a GP solver would condense to a monomial about
        the current point, and the gain node's exponential discharge; SLSQP takes
        both as they stand.
        """
        current, gain_current, wn, ln, wp, lp, lgain = x
        spec = self.spec
        d = self.derived(x)
        finger = self.finger_current()
        pair_fingers, gain_fingers = d["pair_fingers"], d["gain_fingers"]
        off = 1e-9

        # Operating point of the pair, with the PMOS sources built from equal fingers
        vgs = self.n("vgs_v", wn, ln, current)
        vsg = self.p("vgs_v", wp, lp, finger)
        gms = self.n("gms_s", wn, ln, current)
        gm_n = self.n("gm_s", wn, ln, current)
        gm_p = pair_fingers * self.p("gm_s", wp, lp, finger)
        gds_n = self.n("gds_s", wn, ln, current)
        gds_p = pair_fingers * self.p("gds_s", wp, lp, finger)
        slope_p = self.p("gds_s", wp, lp, finger) / finger

        # Currents, with each mirror's drain voltage against the diode's
        pair = current * (1 + slope_p * (spec.supply - vgs - vsg))
        gain = gain_current * (1 + slope_p * (spec.supply - vsg))
        idle = spec.bias + pair + gain
        active = spec.bias + 2 * pair + gain

        # Node capacitances, fF. The array draws the PMOS fingers in pairs that share a drain, so a finger
        # brings half a unit drain, which leaves out half of the fingers' gate-drain overlap.
        gain_gate = self.n("cgg_f", d["wgain"], lgain, gain_current)
        gain_gate_on = self.n("cgg_on_f", d["wgain"], lgain, gain_current)
        logic_gate = 0.5 * (self.n("cgg_on_f", *LOGIC, off) + self.p("cgg_on_f", *LOGIC, off))
        drain_d = (self.n("cdb_f", wn, ln, off) + pair_fingers / 2 * self.p("cdb_f", wp, lp, off)
                   + 3 * self.n("cdb_f", *PASS, off) + WIRE_D)
        c_d_fall = drain_d + 0.5 * (gain_gate + gain_gate_on)
        c_d_rise = drain_d + gain_gate
        c_e = (self.n("cdb_f", d["wgain"], lgain, off) + gain_fingers / 2 * self.p("cdb_f", wp, lp, off)
               + 4 * logic_gate + WIRE_E)
        c_gate = (self.n("cgg_on_f", *SWITCH, off) + self.p("cdb_f", *DRIVE_P, off)
                  + 2 * self.n("cdb_f", *PASS, off) + 2 * logic_gate + WIRE_GATE
                  + self.n("cgg_on_f", *HOLDOFF_INPUT, off) + self.p("cgg_on_f", *HOLDOFF_INPUT, off))

        # Turn-on: large-signal step current of the common-gate stage
        step_current = pair * (math.exp(spec.step * gms / current) - 1)
        t_on_d = c_d_fall * 1e-15 * (spec.supply - vgs) / step_current
        t_on_e = c_e * 1e-15 * STACK_TRIP / gain

        # Turn-off: the drain node lags the ramp by C/(gds_n + gds_p), then the gain
        # stage's current grows as exp(t/tau) and empties the gain node, which takes
        # x tau with exp(x) - 1 - x = C_E dV / (I tau)
        lag = c_d_rise * 1e-15 / (gds_n + gds_p)
        slew = spec.ramp * gms / (gds_n + gds_p)
        tau = gain_current / self.n("gm_s", d["wgain"], lgain, gain_current) / slew
        t_off_d = lag
        charge = c_e * 1e-15 * (spec.supply - STACK_TRIP) / (gain * tau)
        t_off_e = tau * float(-lambertw(-math.exp(-1 - charge), -1).real - 1 - charge)
        t_off_gate = c_gate * 1e-15 * spec.supply / 2 / (STARVE_FINGERS * pair)

        # Offset
        sigma = math.sqrt(2 * (MISMATCH_N * nfet_mismatch_scale(wn, ln) * gm_n / gms) ** 2 / (wn * ln)
                          + 2 * (MISMATCH_P * gm_p / gms) ** 2 / (pair_fingers * wp * lp))
        t_off = t_off_d + t_off_e + t_off_gate
        systematic = spec.ramp * t_off

        return {
            "idle_current": idle, "active_current": active,
            "turn_on_delay": t_on_d + t_on_e, "turn_off_delay": t_off,
            "sigma": sigma, "systematic": systematic,
            "vgs": vgs, "vsg": vsg, "gain": gms / (gds_n + gds_p),
            "c_d": c_d_rise, "c_e": c_e, "c_gate": c_gate,
            "t_on_d": t_on_d, "t_on_e": t_on_e, "t_off_d": t_off_d, "t_off_e": t_off_e,
            "t_off_gate": t_off_gate,
        }

    def constraints(self, x):
        """Each figure over its limit; a design is feasible when all are at most 1."""
        spec = self.spec
        figures = self.evaluate(x)
        d = self.derived(x)
        return {
            "turn_on_delay": figures["turn_on_delay"] / spec.delay,
            "turn_off_delay": figures["turn_off_delay"] / spec.delay,
            "sigma": figures["sigma"] / spec.sigma,
            "systematic": figures["systematic"] / spec.systematic,
            "active_current": figures["active_current"] / spec.current,
            "headroom": figures["vsg"] / spec.headroom,
            "pair_fingers": 1 / d["pair_fingers"],
            "gain_fingers": 1 / d["gain_fingers"],
            "gain_width": fit.REGION["width"][0] / d["wgain"],
        }


def solve(models, spec=None, bounds=None, starts=12, seed=1):
    """Minimize the idle current in log space, then settle on whole PMOS fingers.

    Raises Infeasible when no start meets every constraint.
    """
    spec = spec or Specification()
    bounds = bounds or Bounds()
    comparator = Comparator(models, spec)
    limits = [bounds.current, bounds.current, bounds.width, bounds.length,
              bounds.width, bounds.unit_length, bounds.gain_length]
    log_limits = [(math.log(a), math.log(b)) for a, b in limits]
    generator = np.random.default_rng(seed)

    def objective(z):
        return math.log(comparator.evaluate(np.exp(z))["idle_current"] / 1e-9)

    def margins(z):
        # Keep 1 % in hand for rounding the sizes afterwards
        return np.array([-math.log(value / 0.99) for value in comparator.constraints(np.exp(z)).values()])

    def best_of(ranges, count):
        best = None
        for attempt in range(count):
            z0 = np.array([generator.uniform(a, b) for a, b in ranges])
            result = minimize(objective, z0, method="SLSQP", bounds=ranges,
                              constraints=[{"type": "ineq", "fun": margins}],
                              options={"maxiter": 300, "ftol": 1e-10})
            if not np.all(np.isfinite(result.x)) or margins(result.x).min() < -1e-6:
                continue
            if best is None or result.fun < best.fun:
                best = result
        return best

    # Continuous optimum
    best = best_of(log_limits, starts)
    if best is None:
        worst = {}
        for attempt in range(starts):
            z0 = np.array([generator.uniform(a, b) for a, b in log_limits])
            for name, value in comparator.constraints(np.exp(z0)).items():
                worst[name] = min(worst.get(name, math.inf), value)
        hard = sorted(worst, key=worst.get, reverse=True)[:3]
        raise Infeasible("no sizing meets the specification; tightest constraints: " + ", ".join(hard))

    # Whole fingers around it
    finger = comparator.finger_current()
    chosen = None
    for pair in {math.floor(math.exp(best.x[0]) / finger), math.ceil(math.exp(best.x[0]) / finger)}:
        for gain in {math.floor(math.exp(best.x[1]) / finger), math.ceil(math.exp(best.x[1]) / finger)}:
            if pair < 1 or gain < 1:
                continue
            pinned = list(log_limits)
            pinned[0] = (math.log(pair * finger),) * 2
            pinned[1] = (math.log(gain * finger),) * 2
            result = best_of(pinned, max(starts // 2, 2))
            if result is not None and (chosen is None or result.fun < chosen.fun):
                chosen = result
    if chosen is None:
        raise Infeasible("the continuous optimum has no neighbour with whole PMOS fingers")
    return comparator, dict(zip(NAMES, np.exp(chosen.x)))


def round_design(design, spec):
    """Snap the currents to whole PMOS fingers and the sizes to 0.01 um."""
    finger = spec.bias / BIAS_FINGERS
    rounded = {}
    for name, value in design.items():
        if name.endswith("current"):
            rounded[name] = max(round(value / finger), 1) * finger
        else:
            rounded[name] = round(value, 2)
    return rounded


def devices(design, spec):
    """Every sized device of bound_comparator as W, L and fingers."""
    finger = spec.bias / BIAS_FINGERS
    wn, ln, wp, lp = design["wn"], design["ln"], design["wp"], design["lp"]
    pair = round(design["pair_current"] / finger)
    gain = round(design["gain_current"] / finger)
    wgain = max(round(wn / ln * design["gain_current"] / design["pair_current"] * design["lgain"], 2), MIN_WIDTH)
    sizes = {
        "XMPBIAS": (BIAS_FINGERS * wp, lp, BIAS_FINGERS),
        "XMPREF": (pair * wp, lp, pair), "XMPSENSE": (pair * wp, lp, pair),
        "XMNREF": (wn, ln, 1), "XMNSENSE": (wn, ln, 1),
        "XMNSTARVE": (STARVE_FINGERS * wn, ln, STARVE_FINGERS),
        "XMPGAIN": (gain * wp, lp, gain),
        "XMNGAIN": (wgain, design["lgain"], 1),
    }
    # The FREE clearing leg is two pair devices in series, about half the pair current, and the timer leg is two
    # unit fingers in series
    for name, unit in (("XMNFREESTARVE", (wn, ln, 1)), ("XMPTIMER", (wp, lp, 1))):
        for suffix in ("A", "B"):
            sizes[name + suffix] = unit
    for name in ("XMPTRIM0", "XMPTRIM1", "XMPTRIM2", "XMPREADYSRC", "XMPUPA", "XMPUPB"):
        sizes[name] = (wp, lp, 1)
    sizes["XMPPUSH"] = (2 * wp, lp, 2)
    return {name: {"W": round(w, 2), "L": round(l, 2), "nf": nf} for name, (w, l, nf) in sizes.items()}


def significant(value, digits=6):
    """Round every float in a nested result to the digits that it means."""
    if isinstance(value, dict):
        return {key: significant(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [significant(item, digits) for item in value]
    if isinstance(value, float) and value != 0.0 and math.isfinite(value):
        return float(f"{value:.{digits - 1}e}")
    return value


def written(result):
    """Text of the sizes file."""
    return json.dumps(significant(result), indent=2) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size bound_comparator by geometric programming.")
    parser.add_argument("--sweep", default=str(SWEEP))
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--delay", type=float, help="delay limit of each edge, s")
    parser.add_argument("--sigma", type=float, help="offset sigma limit, V")
    parser.add_argument("--current", type=float, help="active current limit, A")
    args = parser.parse_args(argv)

    spec = Specification()
    for name in ("delay", "sigma", "current"):
        if getattr(args, name) is not None:
            setattr(spec, name, getattr(args, name))

    # Fit the devices
    print(f"program: fitting {args.sweep}")
    try:
        models = fit.load_models(args.sweep)
    except fit.SweepError as error:
        print(f"program: bad sweep: {error}", file=sys.stderr)
        return 2
    for device, quantities in models.items():
        for quantity, model in quantities.items():
            print(f"program: {device} {quantity} exponents W {model.exponents[0]:+.3f} "
                  f"L {model.exponents[1]:+.3f} I {model.exponents[2]:+.3f}, worst error {model.worst_error:.1%}")

    # Solve
    print("program: minimizing current")
    try:
        comparator, design = solve(models, spec)
    except Infeasible as error:
        print(f"program: infeasible: {error}", file=sys.stderr)
        return 1
    design = round_design(design, spec)
    x = [design[name] for name in NAMES]
    figures = comparator.evaluate(x)
    constraints = comparator.constraints(x)
    for name, value in figures.items():
        print(f"program: {name} = {value:.4g}")

    # Write the result
    result = {
        "generated_by": "python3 sizing/program.py; do not edit",
        "specification": spec.__dict__,
        "design": design,
        "devices": devices(design, spec),
        "prediction": {name: float(value) for name, value in figures.items()},
        "constraints": {name: float(value) for name, value in constraints.items()},
    }
    # Write six significant digits, because OpenBLAS picks its kernel by CPU and moves the last bits
    Path(args.output).write_text(written(result))
    print(f"program: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
