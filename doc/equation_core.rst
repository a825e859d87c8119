Equation core and the paper's tables
====================================

The equation core (``contra_mode/cmrr.py``) carries the analysis of "Analysis of Random Common-Mode Rejection Ratio in Op-Amps" in numpy and scipy. Beside it, ``contra_mode/derivation.py`` solves the first stage's nodal equations (Sec. II, eq. 4) again with sympy, because the copy of the paper is garbled in eqs. 6, 7, 12, 13, 17, 24, 36 and 46. This note records what the equations and the paper's Tables 2 and 3 agree on and where they do not.

Every figure below comes from ``contra-mode paper --derivation`` (equivalently ``make paper``), run with its defaults: numpy's ``default_rng`` with seed 1, a draw of 200 samples like the paper's and a draw of 1,000,000. The tests named are in ``tests/test_cmrr.py`` and ``tests/test_derivation.py`` and run with ``make test-core``.

Contents of the core
--------------------

.. list-table::
   :header-rows: 1

   * - function
     - paper
     - returns
   * - ``deterministic_cmrr_inv(gmi, gml, gdi, go, gdl=0)``
     - eq. 16, with the load's gdl added
     - d
   * - ``geometry_variance``, ``threshold_variance``, ``random_sigma``
     - eq. 24, derived again
     - parts of sigma_x^2, sigma_x
   * - ``abs_y_mean``, ``abs_y_sigma``
     - eqs. 26, 28
     - E{\|y\|}, sigma of \|y\|
   * - ``cmrr_pdf``, ``cmrr_pdf_balanced``
     - eqs. 32, 46
     - f_c(c)
   * - ``cmrr_tail``, ``cmrr_tail_approx``
     - eqs. 37, 40
     - P(c > c_hat)
   * - ``delta_mean_c``, ``delta_sigma_c``
     - eqs. 35, 36
     - delta-method E{c}, sigma_c
   * - ``cmrr_median``, ``cmrr_quantile``, ``truncated_mean_c``
     - eq. 33
     - median and quantiles of c, the mean of c cut off at a limit
   * - ``process_cmrr``
     - eqs. 45, 48
     - (3 sigma_x + \|d\|)^-1
   * - ``draw``
     - Table 3, column B
     - figures of a fixed-seed Gaussian draw of x

Every function refuses a sigma that is negative, zero, infinite or NaN, a negative conductance and a missing argument with an error.

Sign of d in bbamp
------------------

The paper's vd = vin1 - vin2 is taken at the gate of the device whose drain carries the diode. In bbamp that gate is INN (instance XM1), and the second stage inverts. So bbamp's Acm/Adm with vd = INP - INN is -d. ``cmrr.amplifier_ratio`` and ``cmrr.paper_d`` are the only places where this is done, and a test holds ``cmrr.DIODE_GATE`` to the netlist's connections.

What agrees
-----------

.. list-table::
   :header-rows: 1

   * - figure
     - core
     - paper
   * - d from Table 2 (eq. 16 with gdl = 0)
     - -6.5548e-4
     - -6.55e-4 (Table 3)
   * - deterministic CMRR
     - 63.67 dB
     - 63.7 dB (Sec. II)
   * - process CMRR with sigma_x = 2.976e-4 (eq. 45)
     - 56.20 dB
     - 56.2 dB (Sec. IV)
   * - E{\|y\|} (eq. 26)
     - 6.5836e-4
     - 6.579e-4 (Table 3, A)
   * - P(c > process CMRR), eq. 37 and eq. 40
     - 0.998650 and 0.998650
     - 99.86 % (eq. 39)

The sympy solve gives Adm = gmi / (gdi + gdl) to leading order (eq. 9), and the first-order random part of Acm/Adm is exactly eq. 12 over eq. 9:

    x = [go (dgm12 - dgm34) + 2 gdi (dgm12 - dgd12)] / (2 gmi)

where dgm12 is the relative gm difference of the pair, dgm34 that of the load and dgd12 the relative gd difference of the pair. The load's gd mismatch enters only at second order. A numerical solve of the three nodes agrees with both d and the three coefficients of x (``tests/test_derivation.py``).

The pdf of eq. 32 integrates to one for d < 0, d > 0 and d = 0, at r = \|d\|/sigma_x from 0.5 to 5, and eq. 37 agrees with a numerical integral of it within 1e-8. At the process CMRR, eq. 40 exceeds eq. 37 by at most 1 - P(3 + 2r), which is 3.2e-5 at r = 0.5. The fixed-seed draws lie within the 99.9 % bounds of eqs. 26 and 28 for their sample size, for both signs of d.

Where they do not agree
-----------------------

**Eq. 16 leaves out the load.** The full solution gives d = -go (gdi + gdl) / (2 gmi gml), the common-mode gain 1/(2 gp Ro) of the course notes on Sec. 22.1.3. The printed eq. 16 is the case gdl = 0. With gdl close to gdi it is low by a factor of 2, so the design path always passes gdl. The reproduction of Table 2 calls it with gdl = 0, because Table 2 gives no gdl.

**Table 3's sigma of \|y\| does not follow from eq. 28.** With d = -6.5548e-4 and sigma_x = 2.976e-4, eq. 28 gives 2.9116e-4, where the table prints 2.797e-4, 4 % lower. The draw of 1,000,000 samples gives 2.9066e-4, so eq. 28 holds and the printed figure does not. The table's E{c} and sigma_c follow from the printed value: eqs. 35 and 36 with E{\|y\|} = 6.579e-4 and sigma \|y\| = 2.797e-4 give 1794.7 and 646.2, against 1.795e3 and 6.462e2 in the table. With eq. 28's value they would be 1816 and 671.7. We have not found where 2.797e-4 comes from. The test ``test_table_3_column_a`` checks eq. 28's value and states the gap.

**Eq. 36 is read as sigma_c = sigma \|y\| / E{\|y\|}^2.** The copy prints (sigma \|y\| / E{\|y\|})^2, which has no unit and is 0.18 with the table's values. The delta method gives sigma \|y\| / E{\|y\|}^2, and this is the form that reproduces the table's 646.2.

**The mean of c does not exist.** For large c the pdf of eq. 32 falls as 2 f_y(0) / c^2, so the integral of eq. 33 grows as 2 f_y(0) ln C when it is cut off at C. The paper says in Secs. III and V that the mean is finite.

.. list-table::
   :header-rows: 1

   * - cut-off C
     - integral of c f_c(c) from 0 to C
   * - 1e4
     - 1847
   * - 1e5
     - 2418
   * - 1e6
     - 2964
   * - 1e7
     - 3510

The step per decade is 546, which is 2 f_y(0) ln 10 for the paper's d and sigma_x. Sample means grow with the sample count in the same way: 2097 over 200 samples and 4731 over 1,000,000, with sample sigmas of 3299 and 5.9e5. Table 3's column B (E{c} = 2.017e3, sigma_c = 1.847e3 from 200 numbers) are such sample figures, and eq. 35's 1816 (65.2 dB) is a delta-method figure only. The median of c is stable: 1526 (63.7 dB) from the equations and in both draws. It sits at 1/\|d\| because at r = 2.2 the sum y = x + d changes sign in only 1.4 % of samples. The tool therefore reports the median and the quantile-based process CMRR, never a mean of c.

**Eq. 24 counts the pair's threshold difference twice.** In eq. 17 the pair's threshold difference appears in the go term and again in the 2 gdi term, with opposite signs. Eq. 24 adds their variances as if they were independent, which gives the factor go^2 + 4 gdi^2. Taken together the coefficient is (2 gdi - go), so the derived factor is (go - 2 gdi)^2, and the printed form is high by 4 go gdi sigma_VTi^2 / (2 gmi^2 Vovi^2). This holds when gd follows the drain current (gd = lambda Id with lambda untouched by mismatch), which is what eq. 13 assumes. In Table 2, go = 43.7 uS and 2 gdi = 44 uS, so the pair's threshold part nearly cancels. The threshold part of sigma_x is then 8.69e-5 derived and 1.537e-4 by eq. 24 as printed.

**Table 3's sigma_x can't be recomputed.** Table 2 gives no W or L, so sigma_x = 2.976e-4 is taken as printed. By eq. 24 as printed, its W and L parts would have to supply 2.549e-4. The copy also divides the load's threshold part by the pair's overdrive; we divide it by the load's, which Table 2 lists and nothing else uses. Which threshold sigma belongs to which device is garbled in Table 2, and we read 1.17 mV as the pair's and 1.57 mV as the load's.

**Smaller points.** Eq. 46 as copied puts sigma_x inside the square root. As the d = 0 case of eq. 32 it is 2 / (sqrt(2 pi) sigma_x c^2) exp(-1 / (2 sigma_x^2 c^2)), and a test holds it equal to eq. 32 at d = 0. At d = 0, eq. 40 overstates the tail by 1 - P(3) = 0.00135, which is why eqs. 47 and 48 exist. Sec. III describes the 200 numbers as having "variance d", where sigma_x^2 is meant.

What this means for bbamp
-------------------------

The closed forms describe the paper's stage with its bias held. In bbamp the servo holds the output, so the pair's threshold mismatch becomes offset, and the tail, the sink and the bias diode move Acm/Adm through the first-stage balance (design review finding 1). The tool's process CMRR therefore takes d from the nominal ``cm`` run and sigma_x from a sensitivity run over every device (``contra_mode/process.py``), and keeps the closed forms as the paper's reproduction and a cross-check. ``contra-mode cmrr`` prints it at each corner, with eqs. 16 and 24 and their ratios to the tool's figures beside it. The note "The tool's process CMRR against Monte Carlo" compares it with Monte Carlo samples.
