import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize, stats

# The paper drives its pair's diode side with vin1, and vd = vin1 - vin2. In bbamp the diode-side
# gate is INN and the second stage inverts, so the amplifier's Acm/Adm with vd = INP - INN is -d.
DIODE_GATE = "INN"


class CmrrError(ValueError):
    pass


# INPUT CHECKS

def _number(name, value):
    if value is None:
        raise CmrrError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise CmrrError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise CmrrError(f"{name} must be finite, got {value}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise CmrrError(f"{name} must be above zero, got {value}")
    return value


def _conductance(name, value):
    value = _number(name, value)
    if value < 0:
        raise CmrrError(f"{name} is a conductance and can't be negative, got {value}")
    return value


def _values(name, values):
    if values is None:
        raise CmrrError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise CmrrError(f"{name} must be numbers, got {values!r}") from None
    if np.isnan(array).any():
        raise CmrrError(f"{name} holds NaN")
    return array


def _sensitivities(sensitivities):
    values = _values("sensitivities", sensitivities)
    if values.ndim != 1 or values.size == 0:
        raise CmrrError(f"the pseudo worst case needs a list of one or more sensitivities, got {sensitivities!r}")
    if not np.isfinite(values).all():
        raise CmrrError("a sensitivity is not finite")
    zero = np.flatnonzero(values == 0)
    if zero.size:
        raise CmrrError(f"sensitivity {zero[0]} of {values.size} is zero: the step of that variable moved nothing, "
                        "so it was not run or not read")
    return values


def _probability(name, value):
    value = _number(name, value)
    if not 0 < value < 1:
        raise CmrrError(f"{name} must lie between 0 and 1, got {value}")
    return value


# SIGN OF THE AMPLIFIER

def amplifier_ratio(d):
    """Acm/Adm of bbamp with vd = INP - INN, for the paper's d."""
    return -_number("d", d)


def paper_d(ratio):
    """The paper's d for bbamp's Acm/Adm with vd = INP - INN."""
    return -_number("ratio", ratio)


# SEC. II

def deterministic_cmrr_inv(gmi, gml, gdi, go, gdl=0.0):
    """Eq. 16, d = -go (gdi + gdl) / (2 gmi gml). gdl = 0 is the equation as printed."""
    gmi = _positive("gmi", gmi)
    gml = _positive("gml", gml)
    gdi = _conductance("gdi", gdi)
    go = _conductance("go", go)
    gdl = _conductance("gdl", gdl)
    return -go * (gdi + gdl) / (2 * gmi * gml)


def pseudo_worst_case(d, sensitivities):
    """The pseudo worst case CMRR of Sec. II: every random variable at 3 sigma, each in the direction that adds to |d|.

    sensitivities are the changes of x for each variable at +1 sigma; the result is (|d| + 3 sum |s|)^-1."""
    d = _number("d", d)
    values = _sensitivities(sensitivities)
    return 1 / (abs(d) + 3 * float(np.abs(values).sum()))


def adverse_directions(ratio, sensitivities):
    """+1 or -1 for each variable: the sign of the 3-sigma move that adds its change to the ratio's own sign.

    A ratio of exactly zero takes the positive direction, which gives the same magnitude."""
    ratio = _number("ratio", ratio)
    values = _sensitivities(sensitivities)
    sign = -1.0 if ratio < 0 else 1.0
    return [sign * (1.0 if value > 0 else -1.0) for value in values]


def pelgrom_sigma_vt(k, w, l):
    """Eq. 19, the threshold sigma of one device, k in V um and W, L in um."""
    return _positive("k", k) / math.sqrt(_positive("w", w) * _positive("l", l))


def geometry_variance(gmi, go, w_in, l_in, w_load, l_load, sigma_w, sigma_l):
    """The W and L parts of sigma_x^2 (eq. 24), each device's W and L drawn independently."""
    gmi = _positive("gmi", gmi)
    go = _conductance("go", go)
    w_in, l_in = _positive("w_in", w_in), _positive("l_in", l_in)
    w_load, l_load = _positive("w_load", w_load), _positive("l_load", l_load)
    sigma_w, sigma_l = _positive("sigma_w", sigma_w), _positive("sigma_l", sigma_l)
    scale = go**2 / (2 * gmi**2)
    return {
        "w_in": scale * sigma_w**2 / w_in**2,
        "w_load": scale * sigma_w**2 / w_load**2,
        "l_in": scale * sigma_l**2 / l_in**2,
        "l_load": scale * sigma_l**2 / l_load**2,
    }


def threshold_variance(gmi, gdi, go, vov_in, vov_load, sigma_vt_in, sigma_vt_load):
    """The threshold parts of sigma_x^2, derived again from the nodal equations.

    The pair's threshold difference reaches x through gm and through gd at once, with the
    coefficient (2 gdi - go), so its part is (go - 2 gdi)^2 where the printed eq. 24 has
    go^2 + 4 gdi^2. This holds for gd = lambda Id with lambda untouched by mismatch, as in eq. 13.
    """
    gmi = _positive("gmi", gmi)
    gdi = _conductance("gdi", gdi)
    go = _conductance("go", go)
    vov_in, vov_load = _positive("vov_in", vov_in), _positive("vov_load", vov_load)
    sigma_vt_in = _positive("sigma_vt_in", sigma_vt_in)
    sigma_vt_load = _positive("sigma_vt_load", sigma_vt_load)
    scale = 1 / (2 * gmi**2)
    return {
        "vt_in": scale * (go - 2 * gdi)**2 * sigma_vt_in**2 / vov_in**2,
        "vt_load": scale * go**2 * sigma_vt_load**2 / vov_load**2,
    }


def threshold_variance_printed(gmi, gdi, go, vov_in, vov_load, sigma_vt_in, sigma_vt_load):
    """The threshold parts as eq. 24 prints them, the pair's two terms taken as independent.

    Kept for the study. The load's part is divided by the load's overdrive.
    """
    terms = threshold_variance(gmi, gdi, go, vov_in, vov_load, sigma_vt_in, sigma_vt_load)
    terms["vt_in"] = (go**2 + 4 * gdi**2) * sigma_vt_in**2 / vov_in**2 / (2 * gmi**2)
    return terms


def random_variance_terms(gmi, gdi, go, w_in, l_in, w_load, l_load, vov_in, vov_load,
                          sigma_w, sigma_l, sigma_vt_in, sigma_vt_load):
    terms = geometry_variance(gmi, go, w_in, l_in, w_load, l_load, sigma_w, sigma_l)
    terms.update(threshold_variance(gmi, gdi, go, vov_in, vov_load, sigma_vt_in, sigma_vt_load))
    return terms


def random_sigma(gmi, gdi, go, w_in, l_in, w_load, l_load, vov_in, vov_load,
                 sigma_w, sigma_l, sigma_vt_in, sigma_vt_load):
    """sigma_x of eq. 24, derived again."""
    return math.sqrt(sum(random_variance_terms(gmi, gdi, go, w_in, l_in, w_load, l_load, vov_in, vov_load,
                                               sigma_w, sigma_l, sigma_vt_in, sigma_vt_load).values()))


def random_sigma_printed(gmi, gdi, go, w_in, l_in, w_load, l_load, vov_in, vov_load,
                         sigma_w, sigma_l, sigma_vt_in, sigma_vt_load):
    """sigma_x of eq. 24 as printed."""
    terms = geometry_variance(gmi, go, w_in, l_in, w_load, l_load, sigma_w, sigma_l)
    terms.update(threshold_variance_printed(gmi, gdi, go, vov_in, vov_load, sigma_vt_in, sigma_vt_load))
    return math.sqrt(sum(terms.values()))


# SEC. III

def _spread(d, sigma_x):
    return _number("d", d), _positive("sigma_x", sigma_x)


def abs_y_mean(d, sigma_x):
    """Eq. 26, E{|y|} for y ~ N(d, sigma_x^2)."""
    d, sigma_x = _spread(d, sigma_x)
    return (sigma_x * math.sqrt(2 / math.pi) * math.exp(-d**2 / (2 * sigma_x**2))
            + 2 * d * stats.norm.cdf(d / sigma_x) - d)


def abs_y_sigma(d, sigma_x):
    """Eq. 28, the sigma of |y|."""
    d, sigma_x = _spread(d, sigma_x)
    return math.sqrt(sigma_x**2 + d**2 - abs_y_mean(d, sigma_x)**2)


def cmrr_pdf(c, d, sigma_x):
    """Eq. 32, the pdf of c = 1/|y|; zero for c <= 0. At d = 0 it is eq. 46."""
    c = _values("c", c)
    d, sigma_x = _spread(d, sigma_x)
    density = np.zeros_like(c)
    inside = c > 0
    with np.errstate(over="ignore", divide="ignore"):
        u = 1 / c[inside]
        density[inside] = (stats.norm.pdf(u, d, sigma_x) + stats.norm.pdf(-u, d, sigma_x)) * u**2
    return density if density.ndim else float(density)


def cmrr_pdf_balanced(c, sigma_x):
    """Eq. 46, the pdf of c when d = 0."""
    c = _values("c", c)
    sigma_x = _positive("sigma_x", sigma_x)
    density = np.zeros_like(c)
    inside = c > 0
    u = 1 / c[inside]
    density[inside] = 2 / (math.sqrt(2 * math.pi) * sigma_x) * u**2 * np.exp(-u**2 / (2 * sigma_x**2))
    return density if density.ndim else float(density)


def cmrr_tail(c_hat, d, sigma_x):
    """Eq. 37, P(c > c_hat) = P(a) + P(b) - 1."""
    c_hat = _positive("c_hat", c_hat)
    d, sigma_x = _spread(d, sigma_x)
    a = (1 / c_hat - d) / sigma_x
    b = (1 / c_hat + d) / sigma_x
    return float(stats.norm.cdf(a) + stats.norm.cdf(b) - 1)


def cmrr_tail_approx(c_hat, d, sigma_x):
    """Eq. 40 for either sign of d, P((1/c_hat - |d|) / sigma_x)."""
    c_hat = _positive("c_hat", c_hat)
    d, sigma_x = _spread(d, sigma_x)
    return float(stats.norm.cdf((1 / c_hat - abs(d)) / sigma_x))


def cmrr_quantile(p, d, sigma_x):
    """The c below which a fraction p of samples lies."""
    p = _probability("p", p)
    d, sigma_x = _spread(d, sigma_x)

    # P(c <= q) = P(|y| >= 1/q), so solve the folded normal's upper tail for t = 1/q
    def above(t):
        return stats.norm.sf((t - d) / sigma_x) + stats.norm.cdf((-t - d) / sigma_x) - p

    high = abs(d) + 40 * sigma_x
    t = optimize.brentq(above, 0.0, high, xtol=1e-300, rtol=1e-13, maxiter=500)
    return 1 / t


def cmrr_median(d, sigma_x):
    return cmrr_quantile(0.5, d, sigma_x)


def delta_mean_c(mean_abs_y, sigma_abs_y):
    """Eq. 35, the delta-method E{c}. The true mean (eq. 33) does not exist, see truncated_mean_c."""
    mean_abs_y = _positive("mean_abs_y", mean_abs_y)
    sigma_abs_y = _positive("sigma_abs_y", sigma_abs_y)
    return (1 + (sigma_abs_y / mean_abs_y)**2) / mean_abs_y


def delta_sigma_c(mean_abs_y, sigma_abs_y):
    """Eq. 36 read as sigma_c = sigma_|y| / E{|y|}^2, the form that gives Table 3's 646.2."""
    mean_abs_y = _positive("mean_abs_y", mean_abs_y)
    sigma_abs_y = _positive("sigma_abs_y", sigma_abs_y)
    return sigma_abs_y / mean_abs_y**2


def truncated_mean_c(limit, d, sigma_x):
    """The integral of c f_c(c) from 0 to limit.

    For large c the pdf falls as 2 f_y(0) / c^2, so this grows as 2 f_y(0) ln(limit) and
    eq. 33 has no finite value.
    """
    limit = _positive("limit", limit)
    d, sigma_x = _spread(d, sigma_x)

    # with u = 1/c the integrand is (f_y(u) + f_y(-u)) / u from 1/limit upwards
    def integrand(u):
        return (stats.norm.pdf(u, d, sigma_x) + stats.norm.pdf(-u, d, sigma_x)) / u

    low, peak = 1 / limit, abs(d) + 10 * sigma_x
    if low >= peak:
        value, _ = integrate.quad(integrand, low, np.inf, limit=200)
        return value
    pieces = np.geomspace(low, peak, 40)
    value = sum(integrate.quad(integrand, a, b, limit=200)[0] for a, b in zip(pieces[:-1], pieces[1:]))
    return value + integrate.quad(integrand, peak, np.inf, limit=200)[0]


# SEC. IV

def process_cmrr(d, sigma_x):
    """Eq. 45, (3 sigma_x + |d|)^-1; with d = 0 it is eq. 48."""
    d, sigma_x = _spread(d, sigma_x)
    return 1 / (3 * sigma_x + abs(d))


def db(ratio):
    return 20 * math.log10(_positive("ratio", ratio))


# FIXED-SEED DRAW

@dataclass
class Draw:
    samples: int
    seed: int
    sigma_x: float      # sample standard deviation of x
    mean_abs_y: float
    sigma_abs_y: float
    mean_c: float
    sigma_c: float
    median_c: float
    least_c: float


def draw(d, sigma_x, samples, seed):
    """x ~ N(0, sigma_x^2) drawn with a fixed seed, and the sample figures of |y| and c (eqs. 21, 22)."""
    d, sigma_x = _spread(d, sigma_x)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise CmrrError(f"samples must be a whole number of 2 or more, got {samples!r}")
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise CmrrError(f"seed must be a whole number, got {seed!r}")
    x = np.random.default_rng(seed).normal(0.0, sigma_x, samples)
    y = np.abs(x + d)
    c = 1 / y
    return Draw(samples, seed, float(x.std(ddof=1)), float(y.mean()), float(y.std(ddof=1)),
                float(c.mean()), float(c.std(ddof=1)), float(np.median(c)), float(c.min()))
