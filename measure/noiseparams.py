"""Noise parameters of a two-port from its noise factor at several source admittances."""

import numpy as np

from wrdata import InputError


# skrf carries noise parameters and computes them for circuits, but does not fit them to noise
# factors measured at several source admittances, so the fit is done here.
def fit(admittance, factor):
    """(F_min, R_n, Y_opt, largest relative residual of F) from the noise factors F (linear) at
    source admittances Y_s, fitting F(Y_s) = F_min + R_n / G_s |Y_s - Y_opt|^2.

    F G_s = R_n |Y_s|^2 + (F_min - 2 R_n G_opt) G_s - 2 R_n B_opt B_s + R_n |Y_opt|^2 is linear in
    its four coefficients, so they come from one least-squares solve (Lane's method)."""
    admittance = np.asarray(admittance, dtype=complex)
    factor = np.asarray(factor, dtype=float)
    if admittance.shape != factor.shape or admittance.ndim != 1:
        raise InputError("one noise factor per source admittance is needed")
    if len(admittance) < 4:
        raise InputError(f"{len(admittance)} source admittances, the fit needs at least 4")
    conductance = admittance.real
    if np.any(conductance <= 0):
        raise InputError("every source conductance must be positive")
    if np.any(~np.isfinite(factor)) or np.any(factor < 1.0):
        raise InputError("a noise factor is below 1 or not finite")

    # rows scaled by 1/G_s so the residual is one of F itself
    columns = np.column_stack([np.abs(admittance) ** 2, conductance, admittance.imag,
                               np.ones_like(conductance)]) / conductance[:, None]
    if np.linalg.matrix_rank(columns, tol=1e-9 * np.abs(columns).max()) < 4:
        raise InputError("the source admittances do not fix four noise parameters")
    scale = np.abs(columns).max(axis=0)
    solution, *_ = np.linalg.lstsq(columns / scale, factor, rcond=None)
    rn, b, c, d = solution / scale
    if not rn > 0:
        raise InputError(f"fitted R_n is {rn:.4g} ohm, not positive")
    b_opt = -c / (2.0 * rn)
    g_square = d / rn - b_opt ** 2
    if not g_square > 0:
        raise InputError("fitted G_opt^2 is not positive: the data are not a noisy two-port")
    g_opt = np.sqrt(g_square)
    f_min = b + 2.0 * rn * g_opt
    if not f_min >= 1.0 - 1e-9:
        raise InputError(f"fitted F_min is {f_min:.6g}, below 1")
    y_opt = g_opt + 1j * b_opt
    residual = np.max(np.abs(factor - factor_at(admittance, f_min, rn, y_opt)) / factor)
    return f_min, rn, y_opt, residual


def factor_at(admittance, f_min, rn, y_opt):
    admittance = np.asarray(admittance, dtype=complex)
    return f_min + rn / admittance.real * np.abs(admittance - y_opt) ** 2


def db(factor):
    return 10.0 * np.log10(factor)
