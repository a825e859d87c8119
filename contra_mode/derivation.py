import functools

import sympy as sp

from .cmrr import DIODE_GATE

gmi, gml, gdi, gdl, go = sp.symbols("g_mi g_ml g_di g_dl g_o", positive=True)
epsilon = sp.Symbol("epsilon", positive=True)
vin1, vin2 = sp.symbols("v_in1 v_in2")
v_tail, v_diode, v_out = sp.symbols("v_1 v_2 v_out")

# relative differences, device 1 minus device 2 (and 3 minus 4) over the nominal value
dgm12, dgm34, dgd12, dgd34 = sp.symbols("delta_gm12 delta_gm34 delta_gd12 delta_gd34", real=True)
MISMATCH = (dgm12, dgm34, dgd12, dgd34)

# device parameters for eq. 24: absolute shifts of W, L and VT of each device
w_in, l_in, w_load, l_load, vov_in, vov_load = sp.symbols("W_i L_i W_l L_l V_ovi V_ovl", positive=True)
sigma_w, sigma_l, sigma_vt_in, sigma_vt_load = sp.symbols(
    "sigma_W sigma_L sigma_VTi sigma_VTl", positive=True)
SHIFTS = {name: sp.symbols(f"{name}_1:5", real=True) for name in ("dW", "dL", "dVT")}


# M1 and M2 are the pair on the tail conductance go, M3 the diode on M1's drain, M4 the mirror on
# M2's drain, which is the output. vin1 drives M1, so the paper's vd = vin1 - vin2 is taken at the
# diode-side gate. Every gd and go carries epsilon, so leading order in gd/gm is the lowest power.
def devices():
    half = sp.Rational(1, 2)
    return {
        "gm1": gmi * (1 + half * dgm12), "gm2": gmi * (1 - half * dgm12),
        "gm3": gml * (1 + half * dgm34), "gm4": gml * (1 - half * dgm34),
        "gd1": epsilon * gdi * (1 + half * dgd12), "gd2": epsilon * gdi * (1 - half * dgd12),
        "gd3": epsilon * gdl * (1 + half * dgd34), "gd4": epsilon * gdl * (1 - half * dgd34),
        "go": epsilon * go,
    }


def nodal_equations():
    """KCL at the diode node, the output and the tail (eq. 4, with gd3 kept)."""
    g = devices()
    drain1 = g["gm1"] * (vin1 - v_tail) + g["gd1"] * (v_diode - v_tail)
    drain2 = g["gm2"] * (vin2 - v_tail) + g["gd2"] * (v_out - v_tail)
    return [
        drain1 + (g["gm3"] + g["gd3"]) * v_diode,
        drain2 + g["gm4"] * v_diode + g["gd4"] * v_out,
        drain1 + drain2 - g["go"] * v_tail,
    ]


@functools.cache
def _numerators():
    """vout = (N1 vin1 + N2 vin2) / D by Cramer's rule, each a polynomial, so nothing needs cancelling."""
    unknowns = [v_tail, v_diode, v_out]
    equations = sp.Matrix(nodal_equations())
    conductance = equations.jacobian(unknowns)
    drive = -equations.jacobian([vin1, vin2])
    numerators = []
    for column in range(2):
        replaced = conductance.copy()
        replaced[:, 2] = drive[:, column]
        numerators.append(sp.expand(replaced.det(method="berkowitz")))
    return tuple(numerators), sp.expand(conductance.det(method="berkowitz"))


def _nominal(expression):
    return expression.subs({symbol: 0 for symbol in MISMATCH})


def leading(numerator, denominator=1):
    """The lowest-order term of numerator / denominator in epsilon."""
    top, bottom = sp.Poly(numerator, epsilon), sp.Poly(denominator, epsilon)
    low_top = min(monomial[0] for monomial in top.monoms())
    low_bottom = min(monomial[0] for monomial in bottom.monoms())
    return sp.factor(top.coeff_monomial(epsilon**low_top) / bottom.coeff_monomial(epsilon**low_bottom)
                     * epsilon**(low_top - low_bottom))


def differential_gain():
    """Adm of the matched stage with vd = vin1 - vin2, to leading order."""
    (first, second), determinant = _numerators()
    return leading(_nominal(sp.expand(first - second)), 2 * _nominal(determinant))


def ratio_parts():
    """d, the matched stage's Acm/Adm with vc = (vin1 + vin2) / 2, to leading order, and x, the part
    of Acm/Adm that is first order in mismatch and first order in epsilon."""
    (first, second), _ = _numerators()
    nominal_first, nominal_second = _nominal(first), _nominal(second)

    # Acm/Adm = 2 (N1 + N2) / (N1 - N2)
    difference = sp.expand(nominal_first - nominal_second)
    d = leading(2 * sp.expand(nominal_first + nominal_second), difference)

    # its derivative in each mismatch is 4 (N1 dN2 - N2 dN1) / (N1 - N2)^2
    x = 0
    square = sp.expand(difference**2)
    for symbol in MISMATCH:
        change = sp.expand(4 * (nominal_first * _nominal(sp.diff(second, symbol))
                                - nominal_second * _nominal(sp.diff(first, symbol))))
        if change == 0:
            continue
        # a term of order zero would break the paper's picture, so it is kept and shows in the comparison
        term = leading(change, square)
        if sp.Poly(term, epsilon).degree() <= 1:
            x += term * symbol
    return d, sp.expand(x)


def eq16(with_load=True):
    return -go * (gdi + (gdl if with_load else 0)) / (2 * gmi * gml) * epsilon**2


def eq12_over_adm():
    """Eq. 12 divided by eq. 9, the paper's random part of Acm/Adm."""
    acm_random = (go * (dgm12 - dgm34) + 2 * gdi * (dgm12 - dgd12)) / (2 * (gdi + gdl))
    adm = gmi / (epsilon * (gdi + gdl))
    return sp.expand(sp.cancel(acm_random / adm))


def device_mismatch():
    """The relative differences in W, L and VT at a fixed gate-source voltage (square law).

    gm = 2 Id / Vov and gd = lambda Id, so a threshold shift moves gm by -dVT/Vov and gd by
    -2 dVT/Vov, while W and L move both alike.
    """
    dw, dl, dvt = SHIFTS["dW"], SHIFTS["dL"], SHIFTS["dVT"]
    geometry12 = (dw[0] - dw[1]) / w_in - (dl[0] - dl[1]) / l_in
    geometry34 = (dw[2] - dw[3]) / w_load - (dl[2] - dl[3]) / l_load
    return {
        dgm12: geometry12 - (dvt[0] - dvt[1]) / vov_in,
        dgd12: geometry12 - 2 * (dvt[0] - dvt[1]) / vov_in,
        dgm34: geometry34 - (dvt[2] - dvt[3]) / vov_load,
        dgd34: geometry34 - 2 * (dvt[2] - dvt[3]) / vov_load,
    }


def sigma_x_squared(x=None):
    """Variance of x over independent shifts of every device (eq. 24 derived again)."""
    if x is None:
        _, x = ratio_parts()
    x = sp.expand((x / epsilon).subs(device_mismatch()))
    sigmas = {}
    for k in range(4):
        sigmas[SHIFTS["dW"][k]] = sigma_w
        sigmas[SHIFTS["dL"][k]] = sigma_l
        sigmas[SHIFTS["dVT"][k]] = sigma_vt_in if k < 2 else sigma_vt_load
    return sp.factor(sum(sp.diff(x, shift)**2 * sigma**2 for shift, sigma in sigmas.items()))


def eq24_printed():
    return (go**2 * sigma_l**2 * (1 / l_in**2 + 1 / l_load**2) + go**2 * sigma_w**2 * (1 / w_in**2 + 1 / w_load**2)
            + sigma_vt_in**2 * (go**2 + 4 * gdi**2) / vov_in**2
            + sigma_vt_load**2 * go**2 / vov_load**2) / (2 * gmi**2)


def summary():
    d, x = ratio_parts()
    variance = sp.expand(sigma_x_squared(x))
    parts = [sigma_w, sigma_l, sigma_vt_in, sigma_vt_load]
    lines = [
        "first stage of Sec. II solved again (epsilon marks each gd and go)",
        f"Adm to leading order: {differential_gain()}",
        f"d to leading order: {d}",
        f"  minus eq. 16 as printed: {sp.factor(d - eq16(False))}",
        f"x to first order: {sp.collect(x, MISMATCH)}",
        f"  minus eq. 12 over eq. 9: {sp.simplify(x - eq12_over_adm())}",
        "sigma_x^2, by part:",
    ]
    for sigma in parts:
        lines.append(f"  {sigma}^2 x {sp.factor(variance.coeff(sigma**2))}")
    lines += [
        f"  printed eq. 24 minus derived: {sp.factor(eq24_printed() - variance)}",
        f"sign: vin1 is the diode-side gate, {DIODE_GATE} in bbamp, and bbamp's Acm/Adm with vd = INP - INN is -d",
    ]
    return "\n".join(lines)
