import numpy as np
import pytest
import sympy as sp

from contra_mode import cmrr, derivation as dv


@pytest.fixture(scope="module")
def parts():
    return dv.ratio_parts()


def test_differential_gain_is_eq_9():
    assert sp.simplify(dv.differential_gain() - dv.gmi / (dv.epsilon * (dv.gdi + dv.gdl))) == 0


def test_d_carries_the_load(parts):
    d, _ = parts
    assert sp.simplify(d - dv.eq16(with_load=True)) == 0
    assert sp.simplify(d - dv.eq16(with_load=False) + dv.epsilon**2 * dv.gdl * dv.go / (2 * dv.gmi * dv.gml)) == 0


def test_random_term_is_eq_12(parts):
    _, x = parts
    assert sp.simplify(x - dv.eq12_over_adm()) == 0
    assert x.coeff(dv.dgd34) == 0


def test_printed_eq_24_counts_the_pair_threshold_twice(parts):
    _, x = parts
    variance = dv.sigma_x_squared(x)
    extra = 2 * dv.gdi * dv.go * dv.sigma_vt_in**2 / (dv.vov_in**2 * dv.gmi**2)
    assert sp.simplify(dv.eq24_printed() - variance - extra) == 0


def test_core_uses_the_derived_variance(parts):
    _, x = parts
    variance = sp.lambdify(
        [dv.gmi, dv.gdi, dv.go, dv.w_in, dv.l_in, dv.w_load, dv.l_load, dv.vov_in, dv.vov_load,
         dv.sigma_w, dv.sigma_l, dv.sigma_vt_in, dv.sigma_vt_load], dv.sigma_x_squared(x))
    printed = sp.lambdify(
        [dv.gmi, dv.gdi, dv.go, dv.w_in, dv.l_in, dv.w_load, dv.l_load, dv.vov_in, dv.vov_load,
         dv.sigma_w, dv.sigma_l, dv.sigma_vt_in, dv.sigma_vt_load], dv.eq24_printed())
    point = (38e-6, 0.74e-6, 1.31e-6, 6.0, 2.5, 3.0, 4.0, 0.12, 0.21, 0.011, 0.017, 1.9e-3, 2.6e-3)
    assert cmrr.random_sigma(*point)**2 == pytest.approx(variance(*point), rel=1e-12)
    assert cmrr.random_sigma_printed(*point)**2 == pytest.approx(printed(*point), rel=1e-12)


def solve(g):
    """Acm/Adm of the first stage by a numerical solve of its three nodes."""
    gm1, gm2, gm3, gm4, gd1, gd2, gd3, gd4, go = (g[name] for name in
                                                  ("gm1", "gm2", "gm3", "gm4", "gd1", "gd2", "gd3", "gd4", "go"))
    # unknowns: tail, diode, output; right side per unit vin1 and vin2
    a = np.array([[-(gm1 + gd1), gd1 + gm3 + gd3, 0.0],
                  [-(gm2 + gd2), gm4, gd2 + gd4],
                  [-(gm1 + gd1 + gm2 + gd2 + go), gd1, gd2]])
    b = -np.array([[gm1, 0.0], [0.0, gm2], [gm1, gm2]])
    a1, a2 = np.linalg.solve(a, b)[2]
    return (a1 + a2) / ((a1 - a2) / 2)


def conductances(**mismatch):
    gmi, gml, gdi, gdl, go = 40e-6, 30e-6, 4e-9, 2.5e-9, 6e-9
    half = {key: value / 2 for key, value in mismatch.items()}
    return {
        "gm1": gmi * (1 + half.get("gm12", 0)), "gm2": gmi * (1 - half.get("gm12", 0)),
        "gm3": gml * (1 + half.get("gm34", 0)), "gm4": gml * (1 - half.get("gm34", 0)),
        "gd1": gdi * (1 + half.get("gd12", 0)), "gd2": gdi * (1 - half.get("gd12", 0)),
        "gd3": gdl, "gd4": gdl, "go": go,
    }, (gmi, gml, gdi, gdl, go)


def test_d_against_a_numerical_solve():
    g, (gmi, gml, gdi, gdl, go) = conductances()
    assert solve(g) == pytest.approx(cmrr.deterministic_cmrr_inv(gmi, gml, gdi, go, gdl), rel=2e-3)


@pytest.mark.parametrize("name", ["gm12", "gm34", "gd12"])
def test_random_term_against_a_numerical_solve(name):
    step = 1e-6
    plus, values = conductances(**{name: step})
    minus, _ = conductances(**{name: -step})
    gmi, gml, gdi, gdl, go = values
    slope = (solve(plus) - solve(minus)) / (2 * step)
    expected = {"gm12": (go + 2 * gdi) / (2 * gmi), "gm34": -go / (2 * gmi), "gd12": -gdi / gmi}[name]
    assert slope == pytest.approx(expected, rel=5e-3)


def test_summary_states_the_sign():
    text = dv.summary()
    assert "INN" in text and "-d" in text
    assert "minus eq. 12 over eq. 9: 0" in text
