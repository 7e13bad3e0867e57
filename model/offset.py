"""The offset after calibration: the search as the RTL runs it, over a long record of seeds."""
import numpy as np

BITS = 6
MID = 1 << (BITS - 1)


def comp(offset_mv: float, correction_mv: float, lsb_mv: float) -> int:
    """The comparator in calibration: comp = NAND(cr, cal) = 1 once the output stage's
    unloaded copy cr is low (as out would be), i.e. once
    the trial code's correction has pulled the input offset below zero. The half-LSB
    unit, on only during the search, adds lsb/2 to what the comparator sees."""
    return int(offset_mv + correction_mv + 0.5 * lsb_mv < 0.0)


def search(offset_mv: float, correction_mv, lsb_mv: float) -> int:
    """Successive approximation, MSB first: each bit is set on trial and kept while
    comp = 0 (the correction still short), cleared on comp = 1 (rtl/jindamp_cal.sv)."""
    code = 0
    for k in range(BITS - 1, -1, -1):
        trial = code | (1 << k)
        if not comp(offset_mv, correction_mv[trial], lsb_mv):
            code = trial
    return code


def floor_rule(offset_mv: float, lsb_mv: float) -> int:
    """The code that the search reaches with an ideal DAC of correction -(c - 32) lsb:
    the largest code whose offset plus half an LSB stays at or above zero, clipped."""
    c = int(np.floor(offset_mv / lsb_mv + 0.5)) + MID
    return min(max(c, 0), (1 << BITS) - 1)


def calibrate(raw_mv, correction_mv, lsb_mv: float):
    """Each seed's final code and its offset after calibration (half unit off)."""
    codes = np.array([search(r, correction_mv, lsb_mv) for r in raw_mv])
    after = np.asarray(raw_mv) + np.asarray(correction_mv)[codes]
    return codes, after


def lsb_of(correction_mv) -> float:
    """The LSB, input-referred: the slope of the correction over the 64 codes (positive)."""
    c = np.arange(len(correction_mv))
    return float(-np.polyfit(c, np.asarray(correction_mv), 1)[0])


def dnl_lsb(correction_mv, lsb_mv: float):
    """Each step's size against the LSB, less one."""
    return -np.diff(np.asarray(correction_mv)) / lsb_mv - 1.0


def long_record(raw_mean_mv: float, raw_sigma_mv: float, correction_mv, n: int = 10000,
                seed: int = 1, limit_mv: float = 0.6):
    """n seeds of raw offset drawn from the transistor seeds' normal fit, each
    calibrated: the share within +-limit and the largest |offset| after."""
    rng = np.random.default_rng(seed)
    raw = rng.normal(raw_mean_mv, raw_sigma_mv, n)
    lsb = lsb_of(correction_mv)
    codes, after = calibrate(raw, correction_mv, lsb)
    share = float(np.mean(np.abs(after) <= limit_mv))
    return dict(raw=raw, codes=codes, after=after, share=share,
                max_abs_mv=float(np.max(np.abs(after))), lsb_mv=lsb)
