"""Tests of benches/snm.py on synthetic butterfly curves whose noise margin is known."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import snm  # noqa: E402

VDD = 1.0
X = np.linspace(0.0, VDD, 1001)


def inverter(trip, gain):
    """A smooth inverter VTC on 0..VDD with the given trip point and small-signal gain."""
    return VDD / 2 * (1 - np.tanh(2 * gain / VDD * (X - trip)))


def brute_force(fa, fb):
    """Largest axis-parallel square inside each eye of y = fa(x), x = fb(y), by search."""
    fa_at = lambda x: np.interp(x, X, fa)  # noqa: E731
    fb_at = lambda y: np.interp(y, X, fb)  # noqa: E731
    grid = np.linspace(0, VDD, 121)
    sides = np.linspace(0, VDD / 2, 501)
    best = []
    for eye in ("upper_left", "lower_right"):
        top = 0.0
        for x0 in grid:
            for y0 in grid:
                if eye == "upper_left":
                    ok = (y0 + sides <= fa_at(x0 + sides)) & (x0 >= fb_at(y0))
                else:
                    ok = (y0 >= fa_at(x0)) & (x0 + sides <= fb_at(y0 + sides))
                ok &= (x0 + sides <= VDD) & (y0 + sides <= VDD)
                if ok.any():
                    top = max(top, sides[np.nonzero(ok)[0].max()])
        best.append(top)
    return min(best)


def margin(fa, fb):
    # curve a: S swept, SB = fa(S); curve b: SB swept, S = fb(SB)
    return snm.snm(X, fa, X, fb)


def test_ideal_steps_give_half_supply():
    step = np.where(X < VDD / 2, VDD, 0.0)
    assert margin(step, step) == pytest.approx(VDD / 2, abs=0.01)


@pytest.mark.parametrize("gain", [3.0, 8.0, 30.0])
def test_symmetric_cell_matches_search(gain):
    f = inverter(VDD / 2, gain)
    assert margin(f, f) == pytest.approx(brute_force(f, f), abs=0.006)


def test_skewed_cell_takes_the_smaller_eye():
    fa, fb = inverter(0.40, 10.0), inverter(0.55, 10.0)
    value = margin(fa, fb)
    assert value == pytest.approx(brute_force(fa, fb), abs=0.006)
    assert value < margin(inverter(0.5, 10.0), inverter(0.5, 10.0)) - 0.03


def test_monostable_curves_have_no_eye():
    f = inverter(VDD / 2, 0.6)  # gain below 1: the loop has one state
    assert margin(f, f) == 0.0


def test_one_eye_closed_gives_zero():
    # one inverter's trip far off: the butterfly keeps a single eye
    fa, fb = inverter(0.12, 4.0), inverter(0.88, 4.0)
    assert margin(fa, fb) == pytest.approx(brute_force(fa, fb), abs=0.006)
    assert margin(fa, fb) < 0.02


def test_missing_curve_fails(tmp_path):
    assert snm.main(["snm.py", str(tmp_path)]) == 1
