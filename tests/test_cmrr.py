import math
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, stats

from contra_mode import cmrr, netlist, paper
from conftest import ROOT

T2 = paper.TABLE_2
SIGMA_X = 2.976e-4


def paper_d():
    return cmrr.deterministic_cmrr_inv(T2["gmi"], T2["gml"], T2["gdi"], T2["go"])


def integral(function, low, high, d, sigma_x):
    # split at the peak region in c, where the pdf is narrow when r is large
    edges = [low] + [1 / (abs(d) + k * sigma_x) for k in (8, 4, 2, 1, 0.5)
                     if abs(d) + k * sigma_x > 0 and low < 1 / (abs(d) + k * sigma_x) < high]
    edges = sorted(set(edges)) + [high]
    total = 0.0
    for a, b in zip(edges[:-1], edges[1:]):
        total += integrate.quad(function, a, b, limit=400, epsabs=1e-13, epsrel=1e-11)[0]
    return total


SPREADS = [(sign * r * 1e-4, 1e-4) for r in (0.5, 1.0, 2.2, 5.0) for sign in (-1, 1)] + [(0.0, 1e-4)]


# PAPER VALUES

def test_core_is_the_one_in_this_tree():
    # a fault run patches a copy, whose tests must not import an installed core from elsewhere
    assert Path(cmrr.__file__).resolve().is_relative_to(ROOT)


def test_paper_d_and_deterministic_cmrr():
    d = paper_d()
    assert d == pytest.approx(-6.55e-4, abs=5e-7)
    assert cmrr.db(1 / abs(d)) == pytest.approx(63.7, abs=0.05)


def test_paper_process_cmrr():
    process = cmrr.process_cmrr(paper_d(), SIGMA_X)
    assert cmrr.db(process) == pytest.approx(56.2, abs=0.05), "process CMRR of Table 2 is not 56.2 dB"


def test_process_cmrr_takes_the_size_of_d():
    assert cmrr.process_cmrr(-2e-4, 1e-4) == cmrr.process_cmrr(2e-4, 1e-4) == pytest.approx(1 / 5e-4)
    assert cmrr.process_cmrr(0.0, 1e-4) == pytest.approx(1 / 3e-4)  # eq. 48


def test_load_conductance_adds_to_the_pair():
    printed = cmrr.deterministic_cmrr_inv(40e-6, 40e-6, 1e-6, 1.3e-6)
    assert cmrr.deterministic_cmrr_inv(40e-6, 40e-6, 1e-6, 1.3e-6, gdl=1e-6) == pytest.approx(2 * printed)
    assert printed == pytest.approx(-1.3e-6 * 1e-6 / (2 * 40e-6 * 40e-6))
    assert cmrr.deterministic_cmrr_inv(40e-6, 20e-6, 1e-6, 1.3e-6) == pytest.approx(2 * printed)


def test_sign_of_the_amplifier():
    assert cmrr.amplifier_ratio(-4e-4) == 4e-4
    assert cmrr.paper_d(cmrr.amplifier_ratio(-4e-4)) == -4e-4


def test_diode_gate_is_the_netlists():
    by_instance = {row[0]: row for row in netlist.CONNECTIONS}
    diode = next(row for row in by_instance.values() if row[1] == "mirror" and row[2] == row[3])
    pair = [row for row in by_instance.values() if row[1] == "pair"]
    diode_side = [row for row in pair if row[2] == diode[2]]
    assert len(diode_side) == 1
    assert diode_side[0][3] == cmrr.DIODE_GATE


# EQS. 26, 28, 35, 36

@pytest.mark.parametrize("d,sigma_x", SPREADS)
def test_abs_y_against_numerical_integral(d, sigma_x):
    density = stats.norm(d, sigma_x).pdf
    span = (d - 12 * sigma_x, d + 12 * sigma_x)
    mean = integrate.quad(lambda y: abs(y) * density(y), *span, points=[0.0], limit=200)[0]
    square = integrate.quad(lambda y: y * y * density(y), *span, points=[0.0], limit=200)[0]
    assert cmrr.abs_y_mean(d, sigma_x) == pytest.approx(mean, rel=1e-9)
    assert cmrr.abs_y_sigma(d, sigma_x) == pytest.approx(math.sqrt(square - mean**2), rel=1e-7)


def test_table_3_column_a():
    d = paper_d()
    assert cmrr.abs_y_mean(d, SIGMA_X) == pytest.approx(6.579e-4, abs=1e-6)
    # eq. 28 gives 2.91e-4 where the table prints 2.797e-4; we check the equation
    sigma = cmrr.abs_y_sigma(d, SIGMA_X)
    assert sigma == pytest.approx(2.9116e-4, rel=1e-3)
    assert abs(sigma / 2.797e-4 - 1) > 0.03
    # the table's E{c} and sigma_c follow from its printed sigma |y|
    assert cmrr.delta_mean_c(6.579e-4, 2.797e-4) == pytest.approx(1.795e3, abs=0.5)
    assert cmrr.delta_sigma_c(6.579e-4, 2.797e-4) == pytest.approx(646.2, abs=0.05)


def test_delta_method_by_hand():
    assert cmrr.delta_mean_c(2e-4, 1e-4) == pytest.approx(1.25 / 2e-4)
    assert cmrr.delta_sigma_c(2e-4, 1e-4) == pytest.approx(1e-4 / 4e-8)


# EQS. 32, 46, 37, 40

@pytest.mark.parametrize("d,sigma_x", SPREADS)
def test_pdf_integrates_to_one(d, sigma_x):
    total = integral(lambda c: cmrr.cmrr_pdf(c, d, sigma_x), 0.0, np.inf, d, sigma_x)
    assert total == pytest.approx(1.0, abs=1e-7)


def test_pdf_is_zero_at_and_below_zero():
    assert np.all(cmrr.cmrr_pdf([-1e3, 0.0], -1e-4, 1e-4) == 0)


def test_balanced_pdf_is_eq_32_at_zero():
    c = np.geomspace(100, 1e6, 50)
    assert np.allclose(cmrr.cmrr_pdf(c, 0.0, 1e-4), cmrr.cmrr_pdf_balanced(c, 1e-4), rtol=1e-12, atol=0)


def test_pdf_by_hand():
    # c = 1/|d|: f_y(|d|) + f_y(-|d|) with d = -1e-4, sigma_x = 1e-4, times 1/c^2 = d^2
    expected = (stats.norm.pdf(2.0) + stats.norm.pdf(0.0)) / 1e-4 * 1e-8
    assert cmrr.cmrr_pdf(1e4, -1e-4, 1e-4) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("d,sigma_x", SPREADS)
@pytest.mark.parametrize("where", [0.5, 1.0, 2.0])
def test_tail_against_integral_of_pdf(d, sigma_x, where):
    c_hat = where * cmrr.process_cmrr(d, sigma_x)
    numeric = integral(lambda c: cmrr.cmrr_pdf(c, d, sigma_x), c_hat, np.inf, d, sigma_x)
    assert cmrr.cmrr_tail(c_hat, d, sigma_x) == pytest.approx(numeric, abs=1e-8)


def test_tail_falls_with_c_hat():
    assert cmrr.cmrr_tail(500.0, -2e-4, 1e-4) > cmrr.cmrr_tail(5000.0, -2e-4, 1e-4)


@pytest.mark.parametrize("r", [0.5, 1.0, 2.2, 5.0])
@pytest.mark.parametrize("sign", [-1, 1])
def test_eq_40_against_eq_37(r, sign):
    sigma_x = 1e-4
    d = sign * r * sigma_x
    c_hat = cmrr.process_cmrr(d, sigma_x)
    exact = cmrr.cmrr_tail(c_hat, d, sigma_x)
    approx = cmrr.cmrr_tail_approx(c_hat, d, sigma_x)
    # at the process CMRR the near edge is 3 sigma away and the far one 3 + 2r
    assert approx == pytest.approx(stats.norm.cdf(3.0), abs=1e-12)
    assert -1e-15 <= approx - exact <= stats.norm.sf(3.0 + 2 * r) * (1 + 1e-9) + 1e-15
    assert approx == cmrr.cmrr_tail_approx(c_hat, -d, sigma_x)


def test_eq_40_fails_at_zero_and_eq_47_holds():
    sigma_x = 1e-4
    c_hat = cmrr.process_cmrr(0.0, sigma_x)
    assert cmrr.cmrr_tail(c_hat, 0.0, sigma_x) == pytest.approx(2 * stats.norm.cdf(3.0) - 1, abs=1e-12)
    gap = cmrr.cmrr_tail_approx(c_hat, 0.0, sigma_x) - cmrr.cmrr_tail(c_hat, 0.0, sigma_x)
    assert gap == pytest.approx(stats.norm.sf(3.0), rel=1e-9)


# QUANTILES AND THE MEAN

@pytest.mark.parametrize("d,sigma_x", SPREADS)
def test_quantile_inverts_the_tail(d, sigma_x):
    for p in (0.00135, 0.1, 0.5, 0.9):
        q = cmrr.cmrr_quantile(p, d, sigma_x)
        assert 1 - cmrr.cmrr_tail(q, d, sigma_x) == pytest.approx(p, abs=1e-10)
    assert cmrr.cmrr_median(d, sigma_x) == cmrr.cmrr_quantile(0.5, d, sigma_x)


def test_quantile_at_the_process_definition():
    assert cmrr.cmrr_quantile(2 * stats.norm.sf(3.0), 0.0, 1e-4) == pytest.approx(1 / 3e-4, rel=1e-9)
    process = cmrr.process_cmrr(paper_d(), SIGMA_X)
    p = 1 - cmrr.cmrr_tail(process, paper_d(), SIGMA_X)
    assert cmrr.cmrr_quantile(p, paper_d(), SIGMA_X) == pytest.approx(process, rel=1e-9)


def test_quantiles_rise_with_p():
    assert cmrr.cmrr_quantile(0.1, -2e-4, 1e-4) < cmrr.cmrr_quantile(0.9, -2e-4, 1e-4)


def test_mean_of_c_grows_without_bound():
    d, sigma_x = paper_d(), SIGMA_X
    per_decade = 2 * stats.norm.pdf(0.0, d, sigma_x) * math.log(10)
    step = cmrr.truncated_mean_c(1e7, d, sigma_x) - cmrr.truncated_mean_c(1e6, d, sigma_x)
    assert step == pytest.approx(per_decade, rel=1e-3)
    assert cmrr.truncated_mean_c(1e8, d, sigma_x) > cmrr.truncated_mean_c(1e7, d, sigma_x) + 0.99 * per_decade


def test_truncated_mean_of_a_narrow_peak_far_below_zero_against_its_series():
    # d = -1e-3 lies 20 sigma_x from zero, so the integral is E[1/|y|] over the one peak, whose series in
    # r = sigma_x / |d| is (1 + r^2 + 3 r^4 + 15 r^6 + 105 r^8) / |d| = 1002.51899 for r = 0.05. The split point of the
    # quadrature must lie above the peak for either sign of d.
    d, sigma_x = -1e-3, 5e-5
    r = sigma_x / abs(d)
    series = (1 + r**2 + 3 * r**4 + 15 * r**6 + 105 * r**8) / abs(d)
    assert cmrr.truncated_mean_c(1e5, d, sigma_x) == pytest.approx(series, rel=1e-8)
    assert cmrr.truncated_mean_c(1e5, -d, sigma_x) == pytest.approx(series, rel=1e-8)


def test_truncated_mean_against_integral_of_pdf():
    d, sigma_x = -2e-4, 1e-4
    numeric = integral(lambda c: c * cmrr.cmrr_pdf(c, d, sigma_x), 0.0, 1e5, d, sigma_x)
    assert cmrr.truncated_mean_c(1e5, d, sigma_x) == pytest.approx(numeric, rel=1e-7)


# FIXED-SEED DRAW

def chi_square_band(samples, level=0.999):
    degrees = samples - 1
    low, high = stats.chi2.ppf([(1 - level) / 2, (1 + level) / 2], degrees)
    return math.sqrt(low / degrees), math.sqrt(high / degrees)


@pytest.mark.parametrize("samples", [200, 1_000_000])
@pytest.mark.parametrize("sign", [-1, 1])
def test_draw_matches_eqs_26_and_28(samples, sign):
    # |y| at r = 2.2 is folded below 1.4 % of the time, so the Gaussian 99.9 % bounds hold:
    # 3.29 standard errors on the mean, the chi-square band on the sigmas
    d = sign * abs(paper_d())
    sample = cmrr.draw(d, SIGMA_X, samples, seed=1)
    mean, sigma = cmrr.abs_y_mean(d, SIGMA_X), cmrr.abs_y_sigma(d, SIGMA_X)
    low, high = chi_square_band(samples)
    assert abs(sample.mean_abs_y - mean) <= 3.29 * sigma / math.sqrt(samples)
    assert low <= sample.sigma_abs_y / sigma <= high
    assert low <= sample.sigma_x / SIGMA_X <= high


def test_draw_repeats_with_its_seed():
    assert cmrr.draw(-1e-4, 1e-4, 50, seed=7) == cmrr.draw(-1e-4, 1e-4, 50, seed=7)
    assert cmrr.draw(-1e-4, 1e-4, 50, seed=7) != cmrr.draw(-1e-4, 1e-4, 50, seed=8)


# RANDOM TERM, EQ. 24

def test_threshold_part_by_hand():
    t = T2
    scale = 1 / (math.sqrt(2) * t["gmi"])
    load = t["go"] * t["sigma_vt_load"] / t["vov_load"]
    pair_printed = math.sqrt(t["go"]**2 + 4 * t["gdi"]**2) * t["sigma_vt_in"] / t["vov_in"]
    pair_derived = abs(t["go"] - 2 * t["gdi"]) * t["sigma_vt_in"] / t["vov_in"]
    arguments = (t["gmi"], t["gdi"], t["go"], t["vov_in"], t["vov_load"], t["sigma_vt_in"], t["sigma_vt_load"])
    derived = math.sqrt(sum(cmrr.threshold_variance(*arguments).values()))
    printed = math.sqrt(sum(cmrr.threshold_variance_printed(*arguments).values()))
    assert derived == pytest.approx(scale * math.hypot(load, pair_derived), rel=1e-12)
    assert printed == pytest.approx(scale * math.hypot(load, pair_printed), rel=1e-12)
    assert derived == pytest.approx(8.69e-5, rel=1e-3)
    assert printed == pytest.approx(1.537e-4, rel=1e-3)


def test_geometry_part_by_hand():
    terms = cmrr.geometry_variance(40e-6, 1e-6, 4.0, 2.0, 8.0, 1.0, 0.01, 0.02)
    scale = (1e-6 / 40e-6)**2 / 2
    assert terms["w_in"] == pytest.approx(scale * (0.01 / 4.0)**2)
    assert terms["w_load"] == pytest.approx(scale * (0.01 / 8.0)**2)
    assert terms["l_in"] == pytest.approx(scale * (0.02 / 2.0)**2)
    assert terms["l_load"] == pytest.approx(scale * (0.02 / 1.0)**2)


def test_pelgrom():
    assert cmrr.pelgrom_sigma_vt(0.0236, 4.0, 1.0) == pytest.approx(0.0118)


# BAD INPUTS

BAD_SIGMAS = [-1e-4, 0.0, math.inf, math.nan, None, "1e-4", True]


@pytest.mark.parametrize("sigma", BAD_SIGMAS)
@pytest.mark.parametrize("call", [
    lambda s: cmrr.process_cmrr(-1e-4, s),
    lambda s: cmrr.abs_y_mean(-1e-4, s),
    lambda s: cmrr.abs_y_sigma(-1e-4, s),
    lambda s: cmrr.cmrr_pdf(1e3, -1e-4, s),
    lambda s: cmrr.cmrr_pdf_balanced(1e3, s),
    lambda s: cmrr.cmrr_tail(1e3, -1e-4, s),
    lambda s: cmrr.cmrr_tail_approx(1e3, -1e-4, s),
    lambda s: cmrr.cmrr_quantile(0.5, -1e-4, s),
    lambda s: cmrr.truncated_mean_c(1e5, -1e-4, s),
    lambda s: cmrr.draw(-1e-4, s, 10, 1),
    lambda s: cmrr.delta_mean_c(1e-4, s),
    lambda s: cmrr.random_sigma(40e-6, 1e-6, 1e-6, 4, 2, 4, 2, 0.1, 0.1, s, 0.01, 1e-3, 1e-3),
    lambda s: cmrr.random_sigma(40e-6, 1e-6, 1e-6, 4, 2, 4, 2, 0.1, 0.1, 0.01, 0.01, 1e-3, s),
], ids=["process", "mean", "sigma", "pdf", "balanced", "tail", "approx", "quantile", "truncated", "draw",
        "delta", "sigma_w", "sigma_vt"])
def test_bad_sigma_is_refused(call, sigma):
    with pytest.raises(cmrr.CmrrError):
        call(sigma)


def test_smallest_sigma_is_taken():
    assert cmrr.process_cmrr(0.0, 1e-300) == pytest.approx(1 / 3e-300)


@pytest.mark.parametrize("d", [math.nan, math.inf, None, "0"])
def test_bad_d_is_refused(d):
    with pytest.raises(cmrr.CmrrError, match=r"^d "):
        cmrr.process_cmrr(d, 1e-4)


@pytest.mark.parametrize("name,position", [("gmi", 0), ("gml", 1), ("gdi", 2), ("go", 3), ("gdl", 4)])
def test_negative_conductance_is_refused(name, position):
    arguments = [40e-6, 40e-6, 1e-6, 1e-6, 1e-6]
    arguments[position] = -1e-9
    with pytest.raises(cmrr.CmrrError, match=rf"^{name} "):
        cmrr.deterministic_cmrr_inv(*arguments)


@pytest.mark.parametrize("position", [0, 1])
def test_zero_transconductance_is_refused(position):
    arguments = [40e-6, 40e-6, 1e-6, 1e-6]
    arguments[position] = 0.0
    with pytest.raises(cmrr.CmrrError):
        cmrr.deterministic_cmrr_inv(*arguments)


def test_zero_output_conductance_is_taken():
    assert cmrr.deterministic_cmrr_inv(40e-6, 40e-6, 0.0, 1e-6) == 0.0


def test_negative_conductance_in_the_random_term():
    with pytest.raises(cmrr.CmrrError, match=r"^go "):
        cmrr.random_sigma(40e-6, 1e-6, -1e-6, 4, 2, 4, 2, 0.1, 0.1, 0.01, 0.01, 1e-3, 1e-3)


@pytest.mark.parametrize("call", [
    lambda: cmrr.deterministic_cmrr_inv(40e-6, 40e-6, 1e-6),
    lambda: cmrr.process_cmrr(-1e-4),
    lambda: cmrr.cmrr_pdf(1e3, -1e-4),
    lambda: cmrr.cmrr_tail(1e3, -1e-4),
    lambda: cmrr.random_sigma(40e-6, 1e-6, 1e-6, 4, 2, 4, 2, 0.1, 0.1, 0.01, 0.01, 1e-3),
])
def test_missing_argument_is_refused(call):
    with pytest.raises(TypeError, match="missing"):
        call()


@pytest.mark.parametrize("p", [0.0, 1.0, -0.1, math.nan])
def test_bad_probability_is_refused(p):
    with pytest.raises(cmrr.CmrrError, match=r"^p "):
        cmrr.cmrr_quantile(p, -1e-4, 1e-4)


def test_probability_just_inside_is_taken():
    assert cmrr.cmrr_quantile(1e-9, -1e-4, 1e-4) > 0


@pytest.mark.parametrize("c", [[1e3, math.nan], "many", None])
def test_garbled_c_is_refused(c):
    with pytest.raises(cmrr.CmrrError, match=r"^c "):
        cmrr.cmrr_pdf(c, -1e-4, 1e-4)


@pytest.mark.parametrize("samples,seed", [(1, 1), (2.5, 1), (True, 1), (10, None), (10, 1.5)])
def test_bad_draw_is_refused(samples, seed):
    with pytest.raises(cmrr.CmrrError):
        cmrr.draw(-1e-4, 1e-4, samples, seed)


# PSEUDO WORST CASE (SEC. II)
def test_paper_pseudo_worst_case_from_its_printed_figures():
    # Sec. II: the deterministic CMRR is 63.7 dB and the pseudo worst case random CMRR 51.6 dB, so 3 sum |s| is
    # 10^(-51.6/20) = 2.630e-3, and the total (6.55e-4 + 2.630e-3)^-1 = 304.4 is 49.67 dB, printed as 49.6 dB.
    total = cmrr.pseudo_worst_case(paper_d(), [10 ** (-51.6 / 20) / 3])
    assert cmrr.db(total) == pytest.approx(49.67, abs=0.01)
    assert cmrr.db(total) < cmrr.db(cmrr.process_cmrr(paper_d(), SIGMA_X)) - 6


@pytest.mark.parametrize("s", [(2e-5, -5e-5), (-5e-5, 2e-5)], ids=["small first", "large first"])
@pytest.mark.parametrize("d", [1e-4, -1e-4], ids=["d positive", "d negative"])
def test_pseudo_worst_case_of_two_variables_by_hand(s, d):
    # |d| + 3 (|s1| + |s2|) = 1e-4 + 3 (2e-5 + 5e-5) = 3.1e-4; the process definition's root sum of squares is less
    assert cmrr.pseudo_worst_case(d, s) == pytest.approx(1 / 3.1e-4, rel=1e-12)
    assert cmrr.process_cmrr(d, math.hypot(*s)) == pytest.approx(1 / (1e-4 + 3 * math.hypot(2e-5, 5e-5)), rel=1e-12)
    directions = cmrr.adverse_directions(d, s)
    assert d + sum(3 * k * value for k, value in zip(directions, s)) == pytest.approx(math.copysign(3.1e-4, d), rel=1e-12)
    assert directions == [math.copysign(1, d) * math.copysign(1, value) for value in s]


def test_pseudo_worst_case_at_zero_d_takes_the_positive_directions():
    assert cmrr.adverse_directions(0.0, [2e-5, -5e-5]) == [1.0, -1.0]
    assert cmrr.pseudo_worst_case(0.0, [2e-5, -5e-5]) == pytest.approx(1 / 2.1e-4, rel=1e-12)


@pytest.mark.parametrize("s,words", [([2e-5, 0.0], "sensitivity 1 of 2 is zero"), ([], "one or more"),
                                     ([2e-5, math.nan], "NaN"), ([2e-5, math.inf], "not finite"),
                                     ("many", "must be numbers"), (None, "missing")])
def test_bad_sensitivities_are_refused(s, words):
    for call in (cmrr.pseudo_worst_case, cmrr.adverse_directions):
        with pytest.raises(cmrr.CmrrError, match=words):
            call(1e-4, s)


def test_bad_d_of_the_pseudo_worst_case_is_refused():
    with pytest.raises(cmrr.CmrrError, match=r"^d "):
        cmrr.pseudo_worst_case(None, [1e-5])
