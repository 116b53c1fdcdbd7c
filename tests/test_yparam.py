# ----------------------------------------------------------------------------
# test_yparam.py      fT, fMAX and Rn on a hand-solved two-port
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import special

from shrubcell import StudyError
from shrubcell.study import yparam

# Ideal transconductance with fixed capacitances
GM  = 20e-3
CGG = 100e-15
CGD = 25e-15
GDS = 2e-3

# |Y21/Y11| = sqrt(gm^2 + w^2 Cgd^2) / (w Cgg) = 1 gives w^2 (Cgg^2 - Cgd^2) = gm^2,
# so fT = gm / (2 pi sqrt(Cgg^2 - Cgd^2)) = 20 mS / (2 pi x 96.825 fF) = 32.875 GHz
FT_HAND = 32.875e9

# Equation (2) with Rg = 10 ohm, Rs = 3 ohm, Ri = 0: 2 pi fT Cgd = gm Cgd / 96.825 fF
# = 5.164 mS, loss = 10 x (2 + 5.164) mS + 2 mS x 3 = 0.07764, so
# fMAX = 32.875 GHz / (2 sqrt(0.07764)) = 58.99 GHz
FMAX_HAND = 58.99e9

# Equation (5) with Rg = 10 ohm, gamma = 0.8, gd0 = 40 mS, gm = 20 mS:
# 10 + 0.8 x 40 mS / (20 mS)^2 = 10 + 80 = 90 ohm
RN_HAND = 90.0


def two_port(frequency=None, gm=GM, cgg=CGG, cgd=CGD, gds=GDS):
    f = np.logspace(7, 12, 101) if frequency is None else np.asarray(frequency, dtype=float)
    jw = 2j * math.pi * f
    return f, jw * cgg, -jw * cgd, gm - jw * cgd, gds + jw * cgd


# ----------------------------------------------------------------------------
# Synthetic two-port
# ----------------------------------------------------------------------------

def test_small_signal_at_100_mhz():
    got = yparam.small_signal(*two_port())
    assert got["gm"] == pytest.approx(GM, rel=1e-9)
    assert got["cgg"] == pytest.approx(CGG, rel=1e-9)
    assert got["cgd"] == pytest.approx(CGD, rel=1e-9)
    assert got["gds"] == pytest.approx(GDS, rel=1e-9)


def test_ft_eq1_recovers_hand_value():
    got = yparam.small_signal(*two_port())
    ft = yparam.ft_eq1(got["gm"], got["cgg"], got["cgd"])
    assert ft == pytest.approx(FT_HAND, rel=0.01)


def test_ft_unity_recovers_hand_value():
    f, y11, _, y21, _ = two_port()
    assert yparam.ft_unity(f, y11, y21) == pytest.approx(FT_HAND, rel=0.01)


def test_ft_unity_on_a_coarse_sweep():
    f, y11, _, y21, _ = two_port(np.logspace(7, 12, 11))
    assert yparam.ft_unity(f, y11, y21) == pytest.approx(FT_HAND, rel=0.01)


def test_swapped_y12_y21_is_caught():
    f, y11, y12, y21, y22 = two_port()
    wrong = yparam.small_signal(f, y11, y21, y12, y22)
    # gm read from Y12 is zero, against 20 mS
    assert abs(wrong["gm"] - GM) > 0.5 * GM
    with pytest.raises(StudyError, match="gm"):
        yparam.ft_eq1(wrong["gm"], wrong["cgg"], wrong["cgd"])
    # |Y12/Y11| = Cgd/Cgg = 0.25 never reaches 1
    with pytest.raises(StudyError, match="below the sweep"):
        yparam.ft_unity(f, y11, y12)


def test_ngspice_current_sign_is_caught():
    # +i(V) in place of -i(V) turns every Y parameter over
    f, y11, y12, y21, y22 = two_port()
    wrong = yparam.small_signal(f, -y11, -y12, -y21, -y22)
    assert wrong["gm"] == pytest.approx(-GM)
    with pytest.raises(StudyError):
        yparam.ft_eq1(wrong["gm"], wrong["cgg"], wrong["cgd"])


def test_no_unity_crossing_raises():
    f, y11, _, y21, _ = two_port(np.logspace(7, 10, 31))
    with pytest.raises(StudyError, match="above the sweep"):
        yparam.ft_unity(f, y11, y21)


def test_fmax_against_hand_value():
    fmax = yparam.fmax_eq2(FT_HAND, 10.0, GDS, CGD, 3.0)
    assert fmax == pytest.approx(FMAX_HAND, rel=1e-3)


def test_fmax_counts_ri_with_rs():
    assert yparam.fmax_eq2(FT_HAND, 10.0, GDS, CGD, 1.0, ri=2.0) == pytest.approx(
        yparam.fmax_eq2(FT_HAND, 10.0, GDS, CGD, 3.0), rel=1e-12)


def test_rn_against_hand_value():
    assert yparam.rn_eq5(10.0, 0.8, 40e-3, 20e-3) == pytest.approx(RN_HAND, rel=1e-12)


def test_gamma_against_hand_value():
    # 4 k T at 27 C is 1.6576e-20 J
    s_id = 1.6576e-20 * 0.8 * 40e-3
    assert yparam.gamma(s_id, 40e-3, 27.0) == pytest.approx(0.8, rel=1e-4)


def test_ft_error_pct():
    assert yparam.ft_error_pct(110e9, 100e9) == pytest.approx(10.0)
    assert yparam.ft_error_pct(90e9, 100e9) == pytest.approx(10.0)


# ----------------------------------------------------------------------------
# Limits of the checks
# ----------------------------------------------------------------------------

def test_non_finite_trace_raises():
    f, y11, y12, y21, y22 = two_port()
    y21 = y21.copy()
    y21[40] = complex(math.nan, 0)
    with pytest.raises(StudyError, match="Y21.*not finite"):
        yparam.small_signal(f, y11, y12, y21, y22)


def test_non_finite_frequency_raises():
    f, y11, y12, y21, y22 = two_port()
    f = f.copy()
    f[-1] = math.inf
    with pytest.raises(StudyError, match="frequency"):
        yparam.small_signal(f, y11, y12, y21, y22)


def test_wrong_length_raises():
    f, y11, y12, y21, y22 = two_port()
    with pytest.raises(StudyError, match="Y22"):
        yparam.small_signal(f, y11, y12, y21, y22[:-1])


def test_unsorted_frequency_raises():
    f, y11, y12, y21, y22 = two_port()
    f = f.copy()
    f[[30, 31]] = f[[31, 30]]
    with pytest.raises(StudyError, match="rise"):
        yparam.small_signal(f, y11, y12, y21, y22)


def test_repeated_frequency_raises():
    f, y11, y12, y21, y22 = two_port()
    f = f.copy()
    f[31] = f[30]
    with pytest.raises(StudyError, match="rise"):
        yparam.small_signal(f, y11, y12, y21, y22)


def test_frequency_from_zero_raises():
    f, y11, y12, y21, y22 = two_port()
    f = f.copy()
    f[0] = 0.0
    with pytest.raises(StudyError, match="not above 0"):
        yparam.small_signal(f, y11, y12, y21, y22)


def test_garbled_trace_raises():
    f, y11, y12, y21, y22 = two_port()
    with pytest.raises(StudyError, match="Y11"):
        yparam.small_signal(f, ["a"] * f.size, y12, y21, y22)
    with pytest.raises(StudyError, match="frequency"):
        yparam.small_signal(np.vstack([f, f]), y11, y12, y21, y22)


def test_read_frequency_at_sweep_start_is_kept():
    got = yparam.small_signal(*two_port(np.logspace(8, 12, 81)))
    assert got["gm"] == pytest.approx(GM)


def test_read_frequency_just_outside_sweep_raises():
    with pytest.raises(StudyError, match="outside the sweep"):
        yparam.small_signal(*two_port(np.logspace(math.log10(100.1e6), 12, 81)))
    with pytest.raises(StudyError, match="outside the sweep"):
        yparam.small_signal(*two_port(np.logspace(6, math.log10(99.9e6), 21)))


def test_cgg_at_cgd_raises():
    with pytest.raises(StudyError, match="does not exceed"):
        yparam.ft_eq1(GM, CGD, CGD)
    assert yparam.ft_eq1(GM, CGD * 1.001, CGD) > 0


def test_gm_at_zero_raises():
    with pytest.raises(StudyError, match="gm"):
        yparam.ft_eq1(0.0, CGG, CGD)
    assert yparam.ft_eq1(1e-9, CGG, CGD) > 0


def test_cgg_at_zero_raises():
    with pytest.raises(StudyError, match="Cgg"):
        yparam.ft_eq1(GM, 0.0, 0.0)


def test_negative_cgd_raises():
    with pytest.raises(StudyError, match="Cgd"):
        yparam.ft_eq1(GM, CGG, -1e-18)
    assert yparam.ft_eq1(GM, CGG, 0.0) == pytest.approx(GM / (2 * math.pi * CGG))


def test_non_finite_scalar_raises():
    with pytest.raises(StudyError, match="not finite"):
        yparam.ft_eq1(math.nan, CGG, CGD)
    with pytest.raises(StudyError, match="not a number"):
        yparam.rn_eq5("10", 0.8, 40e-3, 20e-3)


def test_gain_just_below_one_at_sweep_start_raises():
    f = np.array([1e9, 2e9, 4e9])
    y11 = np.ones(3, dtype=complex)
    with pytest.raises(StudyError, match="below the sweep"):
        yparam.ft_unity(f, y11, np.array([0.999, 0.5, 0.25]))
    assert yparam.ft_unity(f, y11, np.array([1.0, 0.5, 0.25])) == pytest.approx(1e9)


def test_zero_y11_or_y21_raises():
    f = np.array([1e9, 2e9, 4e9])
    with pytest.raises(StudyError, match="Y11 is zero"):
        yparam.ft_unity(f, np.array([1, 0, 1]), np.array([2.0, 1.0, 0.5]))
    with pytest.raises(StudyError, match="Y21 is zero"):
        yparam.ft_unity(f, np.ones(3), np.array([2.0, 0.0, 0.5]))


def test_first_crossing_is_taken():
    f = np.array([1e9, 2e9, 4e9, 8e9])
    y11 = np.ones(4, dtype=complex)
    # crossings between 1 and 2 GHz and again between 4 and 8 GHz
    got = yparam.ft_unity(f, y11, np.array([2.0, 0.5, 2.0, 0.5]))
    assert got == pytest.approx(math.sqrt(2) * 1e9)


def test_fmax_limits():
    with pytest.raises(StudyError, match="no finite fMAX"):
        yparam.fmax_eq2(FT_HAND, 0.0, 0.0, CGD, 3.0)
    assert yparam.fmax_eq2(FT_HAND, 0.0, GDS, CGD, 3.0) > 0
    with pytest.raises(StudyError, match="Rg"):
        yparam.fmax_eq2(FT_HAND, -1e-3, GDS, CGD, 3.0)
    with pytest.raises(StudyError, match="Rs"):
        yparam.fmax_eq2(FT_HAND, 10.0, GDS, CGD, -1e-3)
    with pytest.raises(StudyError, match="fT"):
        yparam.fmax_eq2(0.0, 10.0, GDS, CGD, 3.0)
    with pytest.raises(StudyError, match="Ri"):
        yparam.fmax_eq2(FT_HAND, 10.0, GDS, CGD, 3.0, ri=-1e-3)
    with pytest.raises(StudyError, match="gds"):
        yparam.fmax_eq2(FT_HAND, 10.0, -1e-9, CGD, 3.0)
    with pytest.raises(StudyError, match="Cgd"):
        yparam.fmax_eq2(FT_HAND, 10.0, GDS, -1e-18, 3.0)


def test_ft_error_needs_positive_ft():
    with pytest.raises(StudyError, match="not positive"):
        yparam.ft_error_pct(1e9, 0.0)


def test_rn_limits():
    with pytest.raises(StudyError, match="gm"):
        yparam.rn_eq5(10.0, 0.8, 40e-3, 0.0)
    with pytest.raises(StudyError, match="gd0"):
        yparam.rn_eq5(10.0, 0.8, 0.0, 20e-3)
    with pytest.raises(StudyError, match="gamma"):
        yparam.rn_eq5(10.0, 0.0, 40e-3, 20e-3)
    with pytest.raises(StudyError, match="Rg"):
        yparam.rn_eq5(-1e-3, 0.8, 40e-3, 20e-3)
    assert yparam.rn_eq5(0.0, 0.8, 40e-3, 20e-3) == pytest.approx(80.0)


def test_gamma_limits():
    with pytest.raises(StudyError, match="S_id"):
        yparam.gamma(0.0, 40e-3, 27.0)
    with pytest.raises(StudyError, match="gd0"):
        yparam.gamma(1e-22, 0.0, 27.0)
    with pytest.raises(StudyError, match="absolute zero"):
        yparam.gamma(1e-22, 40e-3, -273.15)


# ----------------------------------------------------------------------------
# DC sweeps
# ----------------------------------------------------------------------------

def two_bumps(first, second):
    """VGS and Id whose gm has a bump of `first` mS at 0.5 V and `second` at 1.2 V."""
    vgs = np.linspace(0, 1.8, 181)
    width = 0.1
    rise = lambda centre: width * math.sqrt(math.pi) / 2 * (special.erf((vgs - centre) / width) + 1)
    return vgs, (first * rise(0.5) + second * rise(1.2)) * 1e-3


def test_peak_gm_either_order():
    assert yparam.peak_gm(*two_bumps(3, 2)) == pytest.approx((0.5, 3e-3), rel=0.01)
    assert yparam.peak_gm(*two_bumps(2, 3)) == pytest.approx((1.2, 3e-3), rel=0.01)


def test_peak_gm_at_vdd_is_taken():
    vgs = np.linspace(0, 1.8, 19)
    vgs_peak, gm = yparam.peak_gm(vgs, vgs ** 2)
    assert vgs_peak == pytest.approx(1.8)
    assert gm == pytest.approx(2 * 1.8 - 0.1, rel=1e-9)


def test_peak_gm_at_zero_raises():
    vgs = np.linspace(0, 1.8, 19)
    with pytest.raises(StudyError, match="lower sweep end"):
        yparam.peak_gm(vgs, np.sqrt(vgs + 0.01))


def test_peak_gm_not_positive_raises():
    vgs = np.linspace(0, 1.8, 19)
    # gm = -(VGS - 0.9)^2 - 0.01 S peaks inside the sweep below zero
    with pytest.raises(StudyError, match="not positive"):
        yparam.peak_gm(vgs, -(vgs - 0.9) ** 3 / 3 - 0.01 * vgs)


def test_peak_gm_garbled_input_raises():
    vgs = np.linspace(0, 1.8, 19)
    with pytest.raises(StudyError, match="Id"):
        yparam.peak_gm(vgs, vgs[:-1])
    with pytest.raises(StudyError, match="VGS"):
        yparam.peak_gm(vgs[::-1], vgs)
    with pytest.raises(StudyError, match="at least 3"):
        yparam.peak_gm(vgs[:2], vgs[:2])


def test_slope_at_zero():
    v = np.array([-0.01, -0.005, 0.0, 0.005, 0.01])
    assert yparam.slope_at(v, 0.05 * v + 3 * v ** 2, 0.0) == pytest.approx(0.05)


def test_slope_off_grid_or_at_end_raises():
    v = np.array([-0.01, -0.005, 0.0, 0.005, 0.01])
    with pytest.raises(StudyError, match="no point"):
        yparam.slope_at(v, v, 0.001)
    with pytest.raises(StudyError, match="end of the sweep"):
        yparam.slope_at(v, v, 0.01)
