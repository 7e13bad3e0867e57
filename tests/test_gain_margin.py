"""gain_margin_db: known answers, the worst of two crossings in both orders,
a sweep with no -180 deg crossing, and bad input."""
import numpy as np
import pytest

from meas.loop import (BadInput, NoPhaseCrossing, UnstableLoop, conditional_gain_margin_db,
                       gain_margin_db)

F = np.logspace(0, 10, 4001)
S = 2j * np.pi * F


def three_equal_poles(a0, fp):
    """a0 / (1 + s/wp)^3: the phase is -180 deg at wp*sqrt(3), where
    |T| = a0/8, so the gain margin is 20 log10(8/a0) exactly."""
    return a0 / (1 + S / (2 * np.pi * fp)) ** 3


def test_three_poles_known_margin():
    # a0 = 2: margin 20 log10(4) = 12.04 dB (a factor of 2 in a0 moves it 6 dB)
    assert gain_margin_db(F, three_equal_poles(2.0, 1e5)) == pytest.approx(12.041, abs=0.02)
    assert gain_margin_db(F, three_equal_poles(4.0, 1e5)) == pytest.approx(6.021, abs=0.02)


F_DENSE = np.logspace(0, 10, 20001)


def three_crossings(zeta):
    """Three poles at 10 kHz, two zeros at 100 kHz and a resonance at 300 kHz:
    the phase passes -180 deg going down (~18 dB below 0 dB), back up after
    the zeros (~35 dB) and down again at the resonance, whose gain there
    depends on its damping. With zeta = 0.05 the first crossing is the worst
    (17.9 dB); with zeta = 0.002 the last one is (12.6 dB). All three lie
    above the unity-gain frequency (about 7 kHz)."""
    s = 2j * np.pi * F_DENSE
    wp, wz, wn = 2 * np.pi * 1e4, 2 * np.pi * 1e5, 2 * np.pi * 3e5
    return 3 * (1 + s / wz) ** 2 / (1 + s / wp) ** 3 / (1 + 2 * zeta * s / wn + (s / wn) ** 2)


def test_smallest_of_three_crossings_in_both_orders():
    def every_margin(t):
        ph = np.degrees(np.unwrap(np.angle(t)))
        db = 20 * np.log10(np.abs(t))
        u = (ph + 180) / 360
        out = []
        for i in range(len(u) - 1):
            if np.floor(u[i]) != np.floor(u[i + 1]):
                m = max(np.floor(u[i]), np.floor(u[i + 1]))
                x = (m - u[i]) / (u[i + 1] - u[i])
                out.append(-(db[i] + x * (db[i + 1] - db[i])))
        return out

    first_worse = every_margin(three_crossings(0.05))
    last_worse = every_margin(three_crossings(0.002))
    assert len(first_worse) == 3 and min(first_worse) == first_worse[0]
    assert len(last_worse) == 3 and min(last_worse) == last_worse[-1]
    assert gain_margin_db(F_DENSE, three_crossings(0.05)) == pytest.approx(17.87, abs=0.05)
    assert gain_margin_db(F_DENSE, three_crossings(0.002)) == pytest.approx(12.64, abs=0.05)


@pytest.mark.parametrize("zeta, margin", [(0.05, 17.87), (0.002, 12.64)])
def test_conditional_gain_margin_is_the_smallest_above_the_ugb(zeta, margin):
    t = three_crossings(zeta)
    assert conditional_gain_margin_db(F_DENSE, t) == pytest.approx(margin, abs=0.05)


def test_no_phase_crossing_is_not_a_margin():
    t = 1e3 / (1 + S / (2 * np.pi * 1e3))  # one pole: phase never reaches -180
    with pytest.raises(NoPhaseCrossing):
        gain_margin_db(F, t)


def test_unstable_loop_raises():
    with pytest.raises(UnstableLoop):
        gain_margin_db(F, three_equal_poles(20.0, 1e5))


@pytest.mark.parametrize("freq, t", [
    (F[:2], three_equal_poles(2.0, 1e5)[:2]),
    (F, three_equal_poles(2.0, 1e5)[:-1]),
    (F, np.where(F > 1e6, np.nan, three_equal_poles(2.0, 1e5))),
])
def test_bad_input_raises(freq, t):
    with pytest.raises(BadInput):
        gain_margin_db(freq, t)
