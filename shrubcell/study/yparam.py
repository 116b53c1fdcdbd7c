# ----------------------------------------------------------------------------
# yparam.py      fT, fMAX and Rn from swept Y parameters
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy import constants

from shrubcell import StudyError

# Frequency at which gm, Cgg, Cgd and gds are read
READ_HZ = 100e6


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _finite(name, value):
    if not isinstance(value, (int, float, np.floating, np.integer)) or isinstance(value, bool):
        raise StudyError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise StudyError(f"{name} = {value} is not finite")
    return float(value)


def _axis(name, values, least=2):
    """A one-dimensional, finite, strictly rising real axis."""
    try:
        axis = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise StudyError(f"{name} is not a real array: {error}") from error
    if axis.ndim != 1 or axis.size < least:
        raise StudyError(f"{name} needs at least {least} points in one dimension, "
                         f"not shape {axis.shape}")
    if not np.all(np.isfinite(axis)):
        raise StudyError(f"{name} holds a value that is not finite")
    if not np.all(np.diff(axis) > 0):
        raise StudyError(f"{name} does not rise strictly")
    return axis


def _trace(name, values, size, kind=complex):
    try:
        trace = np.asarray(values, dtype=kind)
    except (TypeError, ValueError) as error:
        raise StudyError(f"{name} is not a numeric array: {error}") from error
    if trace.shape != (size,):
        raise StudyError(f"{name} has shape {trace.shape}, the sweep has {size} points")
    if not np.all(np.isfinite(trace)):
        raise StudyError(f"{name} holds a value that is not finite")
    return trace


def _frequency(values):
    frequency = _axis("frequency", values)
    if frequency[0] <= 0:
        raise StudyError(f"frequency starts at {frequency[0]:g} Hz, not above 0")
    return frequency


def sweep(frequency, y11, y12, y21, y22):
    """The checked sweep: positive rising frequency, four complex traces of its length."""
    frequency = _frequency(frequency)
    size = frequency.size
    return (frequency, _trace("Y11", y11, size), _trace("Y12", y12, size),
            _trace("Y21", y21, size), _trace("Y22", y22, size))


def at(frequency, trace, hz):
    """Value of a complex trace at `hz`, linear in log frequency between points."""
    if not frequency[0] <= hz <= frequency[-1]:
        raise StudyError(f"{hz:g} Hz lies outside the sweep of "
                         f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    where = np.log(frequency)
    return complex(np.interp(math.log(hz), where, trace.real),
                   np.interp(math.log(hz), where, trace.imag))


# ----------------------------------------------------------------------------
# Small-signal figures
# ----------------------------------------------------------------------------

def small_signal(frequency, y11, y12, y21, y22, hz=READ_HZ):
    """gm, Cgg, Cgd and gds in S and F at `hz`."""
    frequency, y11, y12, y21, y22 = sweep(frequency, y11, y12, y21, y22)
    omega = 2 * math.pi * hz
    return {"gm":  at(frequency, y21, hz).real,
            "cgg": at(frequency, y11, hz).imag / omega,
            "cgd": -at(frequency, y12, hz).imag / omega,
            "gds": at(frequency, y22, hz).real}


def ft_eq1(gm, cgg, cgd):
    """Equation (1), gm / (2 pi sqrt(Cgg^2 - Cgd^2)), in Hz."""
    gm, cgg, cgd = _finite("gm", gm), _finite("Cgg", cgg), _finite("Cgd", cgd)
    if gm <= 0:
        raise StudyError(f"gm = {gm:g} S is not positive")
    if cgg <= 0:
        raise StudyError(f"Cgg = {cgg:g} F is not positive")
    if cgd < 0:
        raise StudyError(f"Cgd = {cgd:g} F is negative")
    if cgg ** 2 <= cgd ** 2:
        raise StudyError(f"Cgg = {cgg:g} F does not exceed Cgd = {cgd:g} F")
    return gm / (2 * math.pi * math.sqrt(cgg ** 2 - cgd ** 2))


def ft_unity(frequency, y11, y21):
    """First frequency at which |Y21 / Y11| falls through 1, interpolated on log axes."""
    frequency = _frequency(frequency)
    y11 = _trace("Y11", y11, frequency.size)
    y21 = _trace("Y21", y21, frequency.size)
    if np.any(y11 == 0):
        raise StudyError("Y11 is zero at some frequency")
    gain = np.abs(y21 / y11)
    if np.any(gain == 0):
        raise StudyError("Y21 is zero at some frequency")
    if gain[0] < 1:
        raise StudyError(f"|Y21/Y11| = {gain[0]:.3g} is below 1 already at "
                         f"{frequency[0]:g} Hz, so fT lies below the sweep")
    for k in range(frequency.size - 1):
        if gain[k] >= 1 > gain[k + 1]:
            x0, x1 = math.log(frequency[k]), math.log(frequency[k + 1])
            g0, g1 = math.log(gain[k]), math.log(gain[k + 1])
            return math.exp(x0 - g0 * (x1 - x0) / (g1 - g0))
    raise StudyError(f"|Y21/Y11| = {gain[-1]:.3g} stays at or above 1 up to "
                     f"{frequency[-1]:g} Hz, so fT lies above the sweep")


def ft_error_pct(ft_model, ft_sim):
    """Distance of the modelled fT from the simulated one, in % of the latter."""
    ft_model, ft_sim = _finite("fT by equation (1)", ft_model), _finite("fT", ft_sim)
    if ft_sim <= 0:
        raise StudyError(f"fT = {ft_sim:g} Hz is not positive")
    return 100 * abs(ft_model - ft_sim) / ft_sim


def fmax_eq2(ft, rg, gds, cgd, rs, ri=0.0):
    """Equation (2), fT / (2 sqrt(Rg (gds + 2 pi fT Cgd) + gds (Ri + Rs))), in Hz."""
    ft, rg, gds = _finite("fT", ft), _finite("Rg", rg), _finite("gds", gds)
    cgd, rs, ri = _finite("Cgd", cgd), _finite("Rs", rs), _finite("Ri", ri)
    if ft <= 0:
        raise StudyError(f"fT = {ft:g} Hz is not positive")
    for name, value in (("Rg", rg), ("Rs", rs), ("Ri", ri), ("gds", gds), ("Cgd", cgd)):
        if value < 0:
            raise StudyError(f"{name} = {value:g} is negative")
    loss = rg * (gds + 2 * math.pi * ft * cgd) + gds * (ri + rs)
    if loss <= 0:
        raise StudyError("Rg (gds + 2 pi fT Cgd) + gds (Ri + Rs) is zero, "
                         "so equation (2) has no finite fMAX")
    return ft / (2 * math.sqrt(loss))


# ----------------------------------------------------------------------------
# Noise resistance
# ----------------------------------------------------------------------------

def gamma(s_id, gd0, temp_c):
    """Channel noise factor S_id / (4 k T gd0), with S_id in A^2/Hz."""
    s_id, gd0, temp_c = _finite("S_id", s_id), _finite("gd0", gd0), _finite("temperature", temp_c)
    kelvin = temp_c + constants.zero_Celsius
    if s_id <= 0:
        raise StudyError(f"S_id = {s_id:g} A^2/Hz is not positive")
    if gd0 <= 0:
        raise StudyError(f"gd0 = {gd0:g} S is not positive")
    if kelvin <= 0:
        raise StudyError(f"temperature {temp_c:g} C lies at or below absolute zero")
    return s_id / (4 * constants.k * kelvin * gd0)


def rn_eq5(rg, gamma_value, gd0, gm):
    """Equation (5), Rg + gamma gd0 / gm^2, in ohm."""
    rg, gamma_value = _finite("Rg", rg), _finite("gamma", gamma_value)
    gd0, gm = _finite("gd0", gd0), _finite("gm", gm)
    if rg < 0:
        raise StudyError(f"Rg = {rg:g} ohm is negative")
    if gamma_value <= 0:
        raise StudyError(f"gamma = {gamma_value:g} is not positive")
    if gd0 <= 0:
        raise StudyError(f"gd0 = {gd0:g} S is not positive")
    if gm <= 0:
        raise StudyError(f"gm = {gm:g} S is not positive")
    return rg + gamma_value * gd0 / gm ** 2


# ----------------------------------------------------------------------------
# DC sweeps
# ----------------------------------------------------------------------------

def gm_curve(vgs, id_a):
    """gm = dId/dVGS along a DC sweep, by central differences inside it."""
    vgs = _axis("VGS", vgs, least=3)
    id_a = _trace("Id", id_a, vgs.size, kind=float)
    return vgs, np.gradient(id_a, vgs)


def peak_gm(vgs, id_a):
    """Gate voltage and gm at the largest gm of a DC sweep from 0 to VDD. Where
    gm still rises at VDD the end of the sweep is taken, since the gate is never
    driven above the supply; a peak at the lower end is refused."""
    vgs, gm = gm_curve(vgs, id_a)
    k = int(np.argmax(gm))
    if k == 0:
        raise StudyError(f"gm is largest at the lower sweep end VGS = {vgs[0]:g} V, "
                         "so the device does not turn on")
    if gm[k] <= 0:
        raise StudyError(f"gm peaks at {gm[k]:g} S, which is not positive")
    return float(vgs[k]), float(gm[k])


def slope_at(x, y, x0):
    """dy/dx at the sweep point x0 by the central difference of its neighbours."""
    x = _axis("sweep", x, least=3)
    y = _trace("current", y, x.size, kind=float)
    x0 = _finite("sweep point", x0)
    k = int(np.argmin(np.abs(x - x0)))
    step = np.min(np.diff(x))
    if abs(x[k] - x0) > 1e-6 * step:
        raise StudyError(f"{x0:g} is no point of the sweep")
    if k == 0 or k == x.size - 1:
        raise StudyError(f"{x0:g} is an end of the sweep, so it has no central difference")
    return float((y[k + 1] - y[k - 1]) / (x[k + 1] - x[k - 1]))
