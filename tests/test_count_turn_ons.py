"""Tests of the turn-on count that the efficiency, enable-step and dip benches share"""

import re
import subprocess
from pathlib import Path

import pytest

COUNT = Path(__file__).resolve().parent.parent / "benches" / "count_turn_ons.inc"


def pulses(edges):
    """PWL points of a gate between 0 V and 1.5 V, from (time, level) pairs with 1 us edges."""
    points = ["0 0"]
    level = 0.0
    for time, target in edges:
        points.append(f"{time:g} {level:g}")
        points.append(f"{time + 1e-6:g} {target:g}")
        level = target
    return " ".join(points)


def count(tmp_path, gate1, gate2, window=(2.5e-3, 7.5e-3), origin=2.5e-3, cycles=1, source=COUNT):
    deck = tmp_path / "count.sp"
    deck.write_text(f"""* Turn-on count on known gates
vg1 g1 0 pwl({pulses(gate1)})
vg2 g2 0 pwl({pulses(gate2)})
vst st 0 1.5
rg1 g1 0 1meg
rg2 g2 0 1meg
rst st 0 1meg
.tran 1u 12.5m 0 1u
.control
run
let gate1 = v(g1)
let gate2 = v(g2)
let store = v(st)
let window_start = {window[0]:g}
let window_end = {window[1]:g}
let cycle_origin = {origin:g}
let cycles = {cycles}
source {source}
let found = length(ons)
echo "found = $&found"
let slot = 0
while slot < found
  let value = ons[slot]
  echo "ons $&slot = $&value"
  let slot = slot + 1
end
.endc
.end
""")
    print(f"count: running ngspice on {deck}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    values = {int(slot): float(value) for slot, value in re.findall(r"^ons (\d+) = (\S+)", result.stdout, re.M)}
    return [values[slot] for slot in sorted(values)], result


def test_one_and_two_turn_ons(tmp_path):
    ons, _ = count(tmp_path, [(3e-3, 1.5), (4e-3, 0)], [(4.5e-3, 1.5), (5e-3, 0), (6e-3, 1.5), (6.5e-3, 0)])
    assert ons == [1, 2]


def test_switches_are_not_swapped(tmp_path):
    ons, _ = count(tmp_path, [(4.5e-3, 1.5), (5e-3, 0), (6e-3, 1.5), (6.5e-3, 0)], [(3e-3, 1.5), (4e-3, 0)])
    assert ons == [2, 1]


def test_bump_above_half_is_no_new_turn_on(tmp_path):
    # Falls to 0.6 V, a little under half, and is lifted back to 0.8 V before it reaches a quarter
    gate = [(3e-3, 1.5), (4e-3, 0.6), (4.1e-3, 0.8), (4.2e-3, 0)]
    ons, _ = count(tmp_path, gate, [(5e-3, 1.5), (5.5e-3, 0)])
    assert ons == [1, 1]


def test_rise_before_the_window_is_not_counted(tmp_path):
    # MN1 rises before the window and falls inside it, MN2 rises inside and falls after it
    ons, _ = count(tmp_path, [(2e-3, 1.5), (3e-3, 0)], [(7e-3, 1.5), (8e-3, 0)])
    assert ons == [0, 1]


def test_turn_ons_land_in_their_cycles(tmp_path):
    gate1 = [(3e-3, 1.5), (3.5e-3, 0), (8e-3, 1.5), (8.5e-3, 0), (9e-3, 1.5), (9.5e-3, 0)]
    ons, _ = count(tmp_path, gate1, [(5e-3, 1.5), (5.5e-3, 0)], window=(2.5e-3, 12.5e-3), cycles=2)
    assert ons == [1, 2, 1, 0]


def test_missing_count_file_gives_no_count(tmp_path):
    ons, result = count(tmp_path, [(3e-3, 1.5), (4e-3, 0)], [(5e-3, 1.5), (5.5e-3, 0)],
                        source=tmp_path / "missing.inc")
    assert ons == []
    assert re.search(r"^found = \d", result.stdout, re.M) is None


def test_missing_gate_vector_gives_no_count(tmp_path):
    deck_gate = [(3e-3, 1.5), (4e-3, 0)]
    (tmp_path / "broken.inc").write_text(COUNT.read_text().replace("let gate = gate2", "let gate = gate3"))
    ons, result = count(tmp_path, deck_gate, deck_gate, source=tmp_path / "broken.inc")
    assert ons == [1, 0]
    assert "gate3" in result.stdout + result.stderr
