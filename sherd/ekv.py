"""The EKV model of "Ultra-Low-Voltage IC Design Methods", section 2.1 and 2.2, and its fit to sweeps.

Voltages are source-referenced and positive in the device's own sense, so one set of formulas
serves both devices. W and L are in um, currents in A, and I_spec is the current of one square.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Inversion coefficients that the current fit uses. A window from 0.1 to 10 puts the worst gm/ID
# error of the short NMOS at 16.6 %; reaching down to 0.01 and up to 30 gives 13.1 %.
FIT_WINDOW = (0.01, 30.0)
# Inversion coefficients that the check judges, and its bar for gm/ID and for the current
CHECK_WINDOW = (0.1, 10.0)
CHECK_BAR = 0.15
# Slope factors outside this range are no bulk MOS device, and point to a wrong UT or a failed fit.
N_RANGE = (1.0, 2.0)
# The fit window is chosen from the fitted I_spec, so it is settled by repeating the fit.
FIT_ROUNDS = 30
MIN_FIT_POINTS = 20
MIN_CHECK_POINTS = 10
# The knee is where the weak-inversion current reaches this fraction of its saturated value.
KNEE_FRACTION = 0.98
# Output curves whose log the knee model misses by more than this (RMS) are not weak inversion.
KNEE_MISS = 0.02
KNEE_M_RANGE = (0.3, 3.0)
# Inversion coefficient sought for the weak-inversion output curve
WEAK_IC = 0.01


class FitError(Exception):
    pass


def thermal_voltage(temp):
    """kT/q in V at `temp` in degrees C."""
    return BOLTZMANN * (temp + 273.15) / CHARGE


def inversion(vgs, vth, n, ut):
    """Eq. 1: the inversion coefficient at a gate voltage."""
    return np.logaddexp(0.0, (np.asarray(vgs, dtype=float) - vth) / (2 * n * ut)) ** 2


def current(vgs, vds, vth, n, ispec, ratio, ut):
    """Drain current I_spec W/L (IC_f - IC_r), with IC_r from Eq. 1 at VGS - n VDS."""
    return ispec * ratio * (inversion(vgs, vth, n, ut) - inversion(np.asarray(vgs) - n * np.asarray(vds), vth, n, ut))


def gmid(ic, n, ut):
    """Eq. 2: gm/ID in 1/V at an inversion coefficient."""
    return 1.0 / (n * ut * (0.5 + np.sqrt(0.25 + np.asarray(ic, dtype=float))))


def threshold(vbs, vth0, gamma, phi2f):
    """Eq. 3: the threshold voltage at a bulk-source voltage."""
    return vth0 + gamma * (np.sqrt(phi2f - np.asarray(vbs, dtype=float)) - np.sqrt(phi2f))


def degradation(ic, n, ut, theta, ic_top=FIT_WINDOW[1]):
    """Current factor 1 / (1 + theta (overdrive beyond the fit window)), with the overdrive 2 n UT sqrt(IC).

    `ic` is the net inversion coefficient IC_f - IC_r, the same figure that places a point in the
    fit window, so the factor is 1 on every point that the fit used.
    """
    beyond = 2 * n * ut * (np.sqrt(np.maximum(ic, 0.0)) - np.sqrt(ic_top))
    return 1.0 / (1.0 + theta * np.maximum(beyond, 0.0))


def fit_degradation(curves, n, ispec, ratio, ut, ic_top=FIT_WINDOW[1]):
    """theta of `degradation`, on the relative current error of the points above the fit window.

    `curves` holds (VGS, VDS, ID, VTH) for each transfer curve used, VTH being the one the model
    takes at that drain voltage. Eq. 1 leaves out the mobility's fall at high gate voltage, which
    makes the pull-down's linear current 20 to 25 % high at full gate drive.
    """
    points = []
    for vgs, vds, ids, threshold in curves:
        vgs, ids = _positive(vgs, ids)
        keep = ids / (ispec * ratio) > ic_top
        points += [(g, vds, i, threshold) for g, i in zip(vgs[keep], ids[keep])]
    if len(points) < MIN_FIT_POINTS:
        return 0.0
    vgs, vds, ids, thresholds = (np.array(column, dtype=float) for column in zip(*points))
    plain = current(vgs, vds, thresholds, n, ispec, ratio, ut)

    def residual(p):
        return np.log(plain * degradation(plain / (ispec * ratio), n, ut, p[0], ic_top)) - np.log(ids)

    return float(least_squares(residual, [0.1], bounds=([0.0], [10.0]), xtol=1e-12, ftol=1e-12, gtol=1e-12).x[0])


@dataclass(frozen=True)
class Eq1:
    vth: float
    n: float
    ispec: float
    # RMS of the relative current error over the fit window, and the points in it
    rms: float
    points: int


def _positive(vgs, ids):
    keep = ids > 0
    return np.asarray(vgs)[keep], np.asarray(ids)[keep]


def _first_threshold(vgs, ids, unit):
    """The gate voltage where the current reaches IC = ln(2)^2 of `unit` (I_spec W/L), Eq. 1's VTH."""
    order = np.argsort(ids)
    return float(np.interp(np.log(np.log(2) ** 2 * unit), np.log(ids[order]), vgs[order]))


def fit_current(vgs, vds, ids, ratio, ut, window=FIT_WINDOW):
    """Fits VTH, n and I_spec of Eq. 1 to a transfer curve, on the relative current error."""
    vgs, ids = _positive(vgs, ids)
    if len(vgs) < MIN_FIT_POINTS:
        raise FitError(f"only {len(vgs)} points carry current")

    # start from n = 1.3 and 300 nA
    n, ispec = 1.3, 300e-9
    params = np.array([_first_threshold(vgs, ids, ispec * ratio), n, np.log(ispec)])
    chosen, seen = None, []
    for _ in range(FIT_ROUNDS):
        ic = ids / (np.exp(params[2]) * ratio)
        keep = (ic >= window[0]) & (ic <= window[1])
        # settled, or swapping a point at the window's edge back and forth
        if any(np.array_equal(keep, earlier) for earlier in seen):
            break
        seen.append(keep)
        if keep.sum() < MIN_FIT_POINTS:
            raise FitError(f"only {keep.sum()} points lie between IC = {window[0]:g} and {window[1]:g}")
        chosen = keep

        def residual(p, v=vgs[keep], i=ids[keep]):
            return np.log(current(v, vds, p[0], p[1], np.exp(p[2]), ratio, ut)) - np.log(i)

        params = least_squares(residual, params, bounds=([-1.0, 0.8, np.log(1e-12)], [2.0, 4.0, np.log(1e-2)]),
                               xtol=1e-12, ftol=1e-12, gtol=1e-12).x
    else:
        raise FitError(f"the fit window did not settle in {FIT_ROUNDS} rounds")

    if not N_RANGE[0] <= params[1] <= N_RANGE[1]:
        raise FitError(f"the fitted n = {params[1]:.3f} lies outside {N_RANGE[0]:g} to {N_RANGE[1]:g}")
    error = current(vgs[chosen], vds, params[0], params[1], np.exp(params[2]), ratio, ut) / ids[chosen] - 1
    return Eq1(float(params[0]), float(params[1]), float(np.exp(params[2])),
               float(np.sqrt(np.mean(error ** 2))), int(chosen.sum()))


@dataclass(frozen=True)
class Body:
    gamma: float
    phi2f: float
    # VBS and the VTH fitted there, and the largest miss of Eq. 3 in V
    vbs: tuple
    vth: tuple
    miss: float


def fit_body(vbs, vth):
    """Fits gamma and 2 phiF of Eq. 3 to VTH against VBS, with VTH0 the value at VBS = 0."""
    vbs, vth = np.asarray(vbs, dtype=float), np.asarray(vth, dtype=float)
    if len(vbs) < 3 or not np.any(vbs == 0):
        raise FitError(f"Eq. 3 needs VBS = 0 and two more levels, found {list(vbs)}")
    if np.any(vbs > 0):
        raise FitError("Eq. 3 is fitted on reverse body bias only")
    vth0 = float(vth[vbs == 0][0])
    result = least_squares(lambda p: threshold(vbs, vth0, p[0], p[1]) - vth, [0.3, 0.8],
                           bounds=([0.0, 0.1], [3.0, 3.0]), xtol=1e-12, ftol=1e-12, gtol=1e-12)
    gamma, phi2f = result.x
    order = np.argsort(-vbs)
    return Body(float(gamma), float(phi2f), tuple(float(v) for v in vbs[order]),
                tuple(float(v) for v in vth[order]), float(np.max(np.abs(result.fun))))


def fit_threshold(vgs, vds, ids, n, ispec, ratio, ut, window=FIT_WINDOW):
    """VTH alone, with n and I_spec held, on the points whose forward IC lies in the window."""
    vgs, ids = _positive(vgs, ids)
    ic = ids / (ispec * ratio)
    keep = (ic >= window[0]) & (ic <= window[1])
    if keep.sum() < MIN_FIT_POINTS:
        raise FitError(f"only {keep.sum()} points lie between IC = {window[0]:g} and {window[1]:g}")
    result = least_squares(lambda p: np.log(current(vgs[keep], vds, p[0], n, ispec, ratio, ut)) - np.log(ids[keep]),
                           [_first_threshold(vgs, ids, ispec * ratio)], bounds=([-1.0], [2.0]), xtol=1e-12, ftol=1e-12, gtol=1e-12)
    return float(result.x[0])


def knee(vds, ids, ut, fraction=KNEE_FRACTION):
    """The drain voltage at which the weak-inversion current reaches `fraction` of its saturated value.

    ln ID is fitted with ln(1 - exp(-VDS/(m UT))) plus a cubic in VDS for barrier lowering, and the
    knee is m UT ln(1/(1 - fraction)), which is UT ln 50 for ideal weak inversion. The cubic keeps
    the short devices' upward-curving current from moving the knee.
    """
    vds, ids = np.asarray(vds, dtype=float), np.asarray(ids, dtype=float)
    keep = (vds > 0) & (ids > 0)
    vds, ids = vds[keep], ids[keep]
    if len(vds) < 20 or np.any(np.diff(vds) <= 0):
        raise FitError("the output curve needs twenty or more points with current, in rising VDS")

    def residual(p):
        return (p[1] + np.log(-np.expm1(-vds / (p[0] * ut))) + p[2] * vds + p[3] * vds ** 2 + p[4] * vds ** 3
                - np.log(ids))

    low, high = KNEE_M_RANGE
    result = least_squares(residual, [1.0, np.log(ids[-1]), 0.0, 0.0, 0.0],
                           bounds=([low * 0.5] + [-np.inf] * 4, [high * 2] + [np.inf] * 4),
                           xtol=1e-12, ftol=1e-12, gtol=1e-12)
    m = result.x[0]
    miss = float(np.sqrt(np.mean(result.fun ** 2)))
    if miss > KNEE_MISS or not low <= m <= high:
        raise FitError(f"the output curve does not saturate as weak inversion does "
                       f"(m = {m:.3g}, log miss {miss:.3g})")
    return float(m * ut * np.log(1 / (1 - fraction)))


@dataclass(frozen=True)
class Error:
    # largest relative error over the IC window, the IC where it lies, and the points judged
    worst: float
    ic: float
    points: int


def _window(vgs, ids, n, ispec, ratio, ut, window):
    """The simulated IC, and the points inside the window that have a two-sided derivative."""
    if len(vgs) < 3 or np.any(np.diff(vgs) <= 0):
        raise FitError("the transfer curve needs three or more points in rising VGS")
    if not all(np.isfinite(value) and value > 0 for value in (n, ispec, ratio, ut)):
        raise FitError(f"n = {n}, I_spec = {ispec}, W/L = {ratio} and UT = {ut} must be positive numbers")
    if not N_RANGE[0] <= n <= N_RANGE[1]:
        raise FitError(f"n = {n:.3f} lies outside {N_RANGE[0]:g} to {N_RANGE[1]:g}")
    ic = ids / (ispec * ratio)
    keep = (ic >= window[0]) & (ic <= window[1]) & (ids > 0)
    keep[[0, -1]] = False
    if keep.sum() < MIN_CHECK_POINTS:
        raise FitError(f"only {keep.sum()} points lie between IC = {window[0]:g} and {window[1]:g}")
    return ic, keep


def _largest(error, ic, keep):
    if not np.all(np.isfinite(error)):
        raise FitError("the error is not finite at every point")
    worst = int(np.argmax(error))
    return Error(float(error[worst]), float(ic[keep][worst]), int(keep.sum()))


def gmid_error(vgs, ids, n, ispec, ratio, ut, window=CHECK_WINDOW):
    """Eq. 2 against the simulated dID/dVGS / ID, over the points in the IC window."""
    vgs, ids = np.asarray(vgs, dtype=float), np.asarray(ids, dtype=float)
    ic, keep = _window(vgs, ids, n, ispec, ratio, ut, window)
    simulated = np.gradient(ids, vgs)[keep] / ids[keep]
    return _largest(np.abs(gmid(ic[keep], n, ut) - simulated) / np.abs(simulated), ic, keep)


def current_error(vgs, ids, vds, vth, n, ispec, ratio, ut, window=CHECK_WINDOW):
    """Eq. 1 against the simulated ID, over the points in the IC window."""
    vgs, ids = np.asarray(vgs, dtype=float), np.asarray(ids, dtype=float)
    if not np.isfinite(vth):
        raise FitError(f"VTH = {vth} is not a number")
    ic, keep = _window(vgs, ids, n, ispec, ratio, ut, window)
    return _largest(np.abs(current(vgs[keep], vds, vth, n, ispec, ratio, ut) / ids[keep] - 1), ic, keep)
