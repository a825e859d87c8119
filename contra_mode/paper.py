import math

from . import cmrr

# "Analysis of Random Common-Mode Rejection Ratio in Op-Amps", Table 2. The copy's labels of the two
# threshold sigmas are garbled; the first is read as the pair's and the second as the load's.
TABLE_2 = {
    "gmi": 1030e-6,
    "gml": 712e-6,
    "go": 43.7e-6,
    "gdi": 22.0e-6,
    "vov_in": 0.393,
    "vov_load": 0.542,
    "sigma_l": 0.014,      # um
    "sigma_w": 0.014,      # um
    "sigma_vt_in": 1.17e-3,
    "sigma_vt_load": 1.57e-3,
}

# Table 3, the printed figures (column A from the equations, column B from 200 generated numbers)
TABLE_3 = {
    "A": {"d": -6.55e-4, "sigma_x": 2.976e-4, "mean_abs_y": 6.579e-4, "sigma_abs_y": 2.797e-4,
          "mean_c": 1.795e3, "sigma_c": 6.462e2},
    "B": {"sigma_x": 2.763e-4, "mean_abs_y": 6.612e-4, "sigma_abs_y": 2.691e-4,
          "mean_c": 2.017e3, "sigma_c": 1.847e3},
}

SEED = 1
SAMPLES = 200
LARGE = 1_000_000


def reproduction(seed=SEED, samples=SAMPLES, large=LARGE):
    t = TABLE_2
    d = cmrr.deterministic_cmrr_inv(t["gmi"], t["gml"], t["gdi"], t["go"])
    sigma_x = TABLE_3["A"]["sigma_x"]
    mean_abs_y = cmrr.abs_y_mean(d, sigma_x)
    sigma_abs_y = cmrr.abs_y_sigma(d, sigma_x)
    printed = TABLE_3["A"]["sigma_abs_y"]
    process = cmrr.process_cmrr(d, sigma_x)
    thresholds = (t["gmi"], t["gdi"], t["go"], t["vov_in"], t["vov_load"], t["sigma_vt_in"], t["sigma_vt_load"])
    derived = cmrr.threshold_variance(*thresholds)
    as_printed = cmrr.threshold_variance_printed(*thresholds)
    return {
        "d": d,
        "sigma_x": sigma_x,
        "r": abs(d) / sigma_x,
        "deterministic_db": cmrr.db(1 / abs(d)),
        "process": process,
        "process_db": cmrr.db(process),
        "balanced_db": cmrr.db(cmrr.process_cmrr(0.0, sigma_x)),
        "tail": cmrr.cmrr_tail(process, d, sigma_x),
        "tail_approx": cmrr.cmrr_tail_approx(process, d, sigma_x),
        "mean_abs_y": mean_abs_y,
        "sigma_abs_y": sigma_abs_y,
        "mean_c": cmrr.delta_mean_c(mean_abs_y, sigma_abs_y),
        "sigma_c": cmrr.delta_sigma_c(mean_abs_y, sigma_abs_y),
        "mean_c_printed": cmrr.delta_mean_c(mean_abs_y, printed),
        "sigma_c_printed": cmrr.delta_sigma_c(mean_abs_y, printed),
        "median_c": cmrr.cmrr_median(d, sigma_x),
        "truncated": {limit: cmrr.truncated_mean_c(limit, d, sigma_x) for limit in (1e4, 1e5, 1e6, 1e7)},
        "threshold_derived": math.sqrt(sum(derived.values())),
        "threshold_printed": math.sqrt(sum(as_printed.values())),
        "geometry_needed": math.sqrt(sigma_x**2 - sum(as_printed.values())),
        "draw": cmrr.draw(d, sigma_x, samples, seed),
        "large": cmrr.draw(d, sigma_x, large, seed),
    }


def report(seed=SEED, samples=SAMPLES, large=LARGE):
    figures = reproduction(seed, samples, large)
    a, b = TABLE_3["A"], TABLE_3["B"]
    small, big = figures["draw"], figures["large"]

    def db(value):
        return f"{cmrr.db(value):.1f} dB"

    rows = [
        ("d (eq. 16, gdl = 0)", f"{figures['d']:.4e}", f"{a['d']:.3e}", "", ""),
        ("sigma_x", f"{figures['sigma_x']:.4e} (taken)", f"{a['sigma_x']:.3e}",
         f"{small.sigma_x:.4e}", f"{big.sigma_x:.4e}"),
        ("E{|y|} (eq. 26)", f"{figures['mean_abs_y']:.4e}", f"{a['mean_abs_y']:.3e}",
         f"{small.mean_abs_y:.4e}", f"{big.mean_abs_y:.4e}"),
        ("sigma |y| (eq. 28)", f"{figures['sigma_abs_y']:.4e}", f"{a['sigma_abs_y']:.3e}",
         f"{small.sigma_abs_y:.4e}", f"{big.sigma_abs_y:.4e}"),
        ("E{c} (eq. 35)", f"{figures['mean_c']:.4g}", f"{a['mean_c']:.4g}", f"{small.mean_c:.4g}", f"{big.mean_c:.4g}"),
        ("sigma_c (eq. 36)", f"{figures['sigma_c']:.4g}", f"{a['sigma_c']:.4g}", f"{small.sigma_c:.4g}",
         f"{big.sigma_c:.4g}"),
        ("median c", f"{figures['median_c']:.4g}", "", f"{small.median_c:.4g}", f"{big.median_c:.4g}"),
    ]
    width = max(len(row[0]) for row in rows)
    heading = (f"{'':{width}}  {'equations':>20}  {'Table 3, A':>11}  "
               f"{f'draw of {samples}':>14}  {f'draw of {large}':>16}")
    lines = [
        '"Analysis of Random Common-Mode Rejection Ratio in Op-Amps", reproduced from Table 2',
        f"gmi {TABLE_2['gmi'] * 1e6:g} uS, gml {TABLE_2['gml'] * 1e6:g} uS, go {TABLE_2['go'] * 1e6:g} uS, "
        f"gdi {TABLE_2['gdi'] * 1e6:g} uS; sigma_x as printed in Table 3 (Table 2 gives no W or L)",
        "",
        f"deterministic CMRR (eq. 16)   {figures['deterministic_db']:.2f} dB",
        f"process CMRR (eq. 45)         {figures['process_db']:.2f} dB, "
        f"P(c > it) = {figures['tail']:.6f} by eq. 37 and {figures['tail_approx']:.6f} by eq. 40",
        f"process CMRR at d = 0 (eq. 48) {figures['balanced_db']:.2f} dB",
        f"r = |d| / sigma_x             {figures['r']:.3f}",
        "",
        heading,
    ]
    lines += [f"{name:{width}}  {ours:>20}  {printed:>11}  {drawn:>14}  {many:>16}" for name, ours, printed, drawn, many in rows]
    lines += [
        f"draws: numpy default_rng, seed {seed}; Table 3, B: sigma_x {b['sigma_x']:.3e}, E{{|y|}} {b['mean_abs_y']:.3e}, "
        f"sigma |y| {b['sigma_abs_y']:.3e}, E{{c}} {b['mean_c']:.4g}, sigma_c {b['sigma_c']:.4g}",
        "",
        f"with Table 3's sigma |y| = {a['sigma_abs_y']:.3e}: E{{c}} {figures['mean_c_printed']:.4g}, "
        f"sigma_c {figures['sigma_c_printed']:.4g}",
        "integral of c f_c(c) from 0 to C (eq. 33 cut off at C):",
    ]
    lines += [f"  C = {limit:.0e}: {value:.4g}" for limit, value in figures["truncated"].items()]
    lines += [
        "",
        f"threshold part of sigma_x from Table 2: {figures['threshold_derived']:.3e} derived, "
        f"{figures['threshold_printed']:.3e} by eq. 24 as printed",
        f"W and L part that eq. 24 as printed needs to reach {figures['sigma_x']:.3e}: {figures['geometry_needed']:.3e}",
        f"medians: median c = {figures['median_c']:.4g} ({db(figures['median_c'])}), 1/|d| = {-1 / figures['d']:.4g}",
    ]
    return "\n".join(lines)
