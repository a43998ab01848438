"""Pelgrom fit of pair mismatch"""

import math

import numpy as np

from .. import numbers

Z95 = 1.96
PASSES = 5
TOLERANCE = 0.15
CONFIDENCE = 0.99

# Fitted squares, in the fit's units: A_beta^2 um^2, A_VT^2 V^2 um^2, sigma_W^2 um^2, sigma_L^2 um^2
SQUARES = ("a_beta2", "a_vt2", "sigma_w2", "sigma_l2")

# Reported constants: key, index in SQUARES, factor from the fit's unit
CONSTANTS = (("a_vt_mv_um", 1, 1e3), ("a_beta_pct_um", 0, 1e2), ("sigma_w_nm", 2, 1e3), ("sigma_l_nm", 3, 1e3))


class PelgromError(Exception):
    """Mismatch figures that cannot be fitted or checked."""


def _positive(value, what):
    value = numbers.finite(value, what, PelgromError)
    if value <= 0:
        raise PelgromError(f"{what} = {value!r} is not positive")
    return value


def _pairs(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 3:
        raise PelgromError(f"{what}: pair count {value!r} is not a whole number of at least 3")
    return value


def pair_statistics(first, second):
    """Variance of dI/I at each bias and its covariance between biases.

    first, second: currents of the two devices of every pair, shape (biases, pairs), A.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 2 or first.shape[0] < 1 or first.shape[1] < 3:
        raise PelgromError(f"pair currents of shapes {first.shape} and {second.shape} are not (biases, pairs >= 3)")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise PelgromError("a pair current is not finite")
    if np.any(first <= 0) or np.any(second <= 0):
        raise PelgromError("a pair current is not positive")

    # dI over the pair mean
    relative = (first - second) / ((first + second) / 2)
    covariance = np.atleast_2d(np.cov(relative, ddof=1))
    return {"var_rel": np.diag(covariance).tolist(), "cov_rel": covariance.tolist()}


def _columns(w_um, l_um, gm_over_id_per_v):
    """Coefficients of the four squares in the pair variance of dI/I."""
    # Pelgrom relation, (1) times 2 with pair constants, plus the kit's absolute W and L variation
    area = w_um * l_um
    return np.array([1 / area, gm_over_id_per_v ** 2 / area, 2 / w_um ** 2, 2 / l_um ** 2])


def _checked(observations):
    """Geometry blocks of the fit: W, L, pairs, gm/I and var_rel per bias, correlation between biases."""
    if not isinstance(observations, (list, tuple)) or not observations:
        raise PelgromError("no observations to fit")
    if not all(isinstance(observation, dict) for observation in observations):
        raise PelgromError("an observation is not a table")
    devices = {observation.get("device") for observation in observations}
    if len(devices) != 1:
        raise PelgromError(f"observations of {len(devices)} device types; fit one at a time")
    blocks = []
    for observation in observations:
        try:
            where = f"W {observation['w_um']} L {observation['l_um']}"
            w_um = _positive(observation["w_um"], f"{where}: w_um")
            l_um = _positive(observation["l_um"], f"{where}: l_um")
            pairs = _pairs(observation["pairs"], where)
            biases = observation["biases"]
            gains = np.array([_positive(bias["gm_over_id_per_v"], f"{where}: gm_over_id_per_v") for bias in biases])
            variances = np.array([_positive(bias["var_rel"], f"{where}: var_rel") for bias in biases])
            covariance = np.array(observation["cov_rel"], dtype=float)
        except (KeyError, TypeError, ValueError) as error:
            raise PelgromError(f"observation lacks or garbles {error}") from error
        if not len(biases):
            raise PelgromError(f"{where}: no biases")
        if covariance.shape != (len(biases), len(biases)) or not np.all(np.isfinite(covariance)):
            raise PelgromError(f"{where}: cov_rel of shape {covariance.shape} does not match {len(biases)} biases")
        scale = np.sqrt(np.diag(covariance))
        if np.any(scale <= 0):
            raise PelgromError(f"{where}: cov_rel has a non-positive variance")
        correlation = covariance / np.outer(scale, scale)
        blocks.append({"w_um": w_um, "l_um": l_um, "pairs": pairs, "gains": gains, "variances": variances,
                       "correlation": correlation})
    return blocks


def _weighted_fit(design, measured, blocks):
    """Weighted least squares of measured variances; unknowns, their covariance and the misfit ratio.

    The variance of a sample variance is 2 s^4/(n-1), and the weights take s^2 from the model of
    the previous pass, because weights from the measured s^2 pull the fit towards the low draws.
    The four biases of one geometry share their devices, so their sample variances are correlated
    as 2 r^2 s_i^2 s_j^2/(n-1). The weights ignore that, since a model a percent off in shape
    would otherwise steer the fit, but the parameter covariance holds it.
    """
    matrix = np.vstack(design)
    values = np.concatenate(measured)
    unknowns = matrix.shape[1]
    dof = len(values) - unknowns
    if dof < 1:
        raise PelgromError(f"{len(values)} points cannot fit {unknowns} unknowns")
    if np.linalg.matrix_rank(matrix / values[:, None]) < unknowns:
        raise PelgromError("the geometries and biases cannot separate the unknowns")
    sizes = [len(block["variances"]) for block in blocks]
    counts = np.repeat([block["pairs"] - 1 for block in blocks], sizes)

    # Reweighting passes
    expected = values
    for _ in range(PASSES):
        weights = counts / (2 * expected ** 2)
        normal = matrix.T @ (weights[:, None] * matrix)
        solution = np.linalg.solve(normal, matrix.T @ (weights * values))
        expected = matrix @ solution
        if np.any(expected <= 0):
            raise PelgromError("the fitted model predicts a non-positive variance")

    # Sampling covariance of the measured variances, block by geometry
    sampling = np.zeros((len(values), len(values)))
    first = 0
    for block, size in zip(blocks, sizes):
        part = slice(first, first + size)
        sampling[part, part] = (2 * block["correlation"] ** 2 * np.outer(expected[part], expected[part])
                                / (block["pairs"] - 1))
        first += size

    # Sandwich covariance of the unknowns
    inverse = np.linalg.inv(normal)
    spread = (weights[:, None] * matrix).T @ sampling @ (weights[:, None] * matrix)
    covariance = inverse @ spread @ inverse

    # Misfit against the weighted residual sum the sampling alone would give
    hat = matrix @ inverse @ (matrix.T * weights)
    rest = np.eye(len(values)) - hat
    residual = values - expected
    misfit = float(residual @ (weights * residual)) / float(np.trace((weights[:, None] * rest) @ sampling @ rest.T))
    return solution, covariance * max(1.0, misfit), misfit, dof


def _report(square, variance, factor, name, unresolved=False):
    """Value and 95 % interval of the root of a fitted square, in reporting units.

    With unresolved, a square fitted below zero but with an interval reaching above it is
    reported as an upper bound only, its value None.
    """
    half = Z95 * math.sqrt(variance)
    if square + half <= 0 or (square <= 0 and not unresolved):
        raise PelgromError(f"fitted square of {name} is {square:.3g} +- {half:.3g}, not positive")
    if square <= 0:
        return {"value": None, "low": 0.0, "high": factor * math.sqrt(square + half), "resolved": False}
    return {"value": factor * math.sqrt(square), "low": factor * math.sqrt(max(square - half, 0.0)),
            "high": factor * math.sqrt(square + half), "resolved": True}


def fit(observations):
    """A_VT, A_beta, sigma_W and sigma_L of one device type over all its geometries and biases."""
    blocks = _checked(observations)
    design = [np.array([_columns(block["w_um"], block["l_um"], gain) for gain in block["gains"]])
              for block in blocks]
    solution, covariance, misfit, dof = _weighted_fit(design, [block["variances"] for block in blocks], blocks)

    result = {"device": observations[0]["device"], "geometries": len(blocks), "points": dof + len(SQUARES),
              "misfit_ratio": misfit}
    for key, index, factor in CONSTANTS:
        result[key] = _report(solution[index], covariance[index, index], factor, key)
    return result


def fit_per_width(observations):
    """Fits at each width with at least three lengths: A_VT, A_beta, sigma_L, and sigma_W from the width term.

    One width separates A_beta^2, sigma_L^2 and the width term only by their 1/L, 1/L^2 and
    constant shapes, so a term too small for the pairs is reported as an upper bound.
    """
    blocks = _checked(observations)
    results = []
    for w_um in sorted({block["w_um"] for block in blocks}):
        chosen = [block for block in blocks if block["w_um"] == w_um]
        if len({block["l_um"] for block in chosen}) < 3:
            continue

        # Unknowns A_beta^2, A_VT^2, sigma_L^2 and the constant 2 sigma_W^2/W^2
        design = []
        for block in chosen:
            rows = [_columns(w_um, block["l_um"], gain) for gain in block["gains"]]
            design.append(np.array([[row[0], row[1], row[3], 1.0] for row in rows]))
        solution, covariance, misfit, _ = _weighted_fit(design, [block["variances"] for block in chosen], chosen)

        # Width term back to sigma_W^2
        squares = np.array([solution[0], solution[1], solution[3] * w_um ** 2 / 2, solution[2]])
        variances = np.array([covariance[0, 0], covariance[1, 1], covariance[3, 3] * (w_um ** 2 / 2) ** 2,
                              covariance[2, 2]])
        entry = {"w_um": w_um, "lengths": len(chosen), "misfit_ratio": misfit}
        for key, index, factor in CONSTANTS:
            entry[key] = _report(squares[index], variances[index], factor, f"{key} at W {w_um}", unresolved=True)
        results.append(entry)
    if not results:
        raise PelgromError("no width has three lengths")
    return results


def _squares(constants, bound):
    """Squares in the fit's units from the reported value, low or high of each constant."""
    try:
        found = {key: numbers.finite(constants[key][bound], f"{key} {bound}", PelgromError) / factor for key, _, factor in CONSTANTS}
    except (KeyError, TypeError) as error:
        raise PelgromError(f"constants lack {error}") from error
    if any(value < 0 for value in found.values()):
        raise PelgromError(f"a {bound} constant is negative")
    ordered = [0.0] * len(SQUARES)
    for key, index, _ in CONSTANTS:
        ordered[index] = found[key] ** 2
    return np.array(ordered)


def var_pair(constants, w_um, l_um, gm_over_id_per_v, bound="value"):
    """Variance of dI/I of a pair of W x L devices at a gm/I, 1/V."""
    w_um = _positive(w_um, "w_um")
    l_um = _positive(l_um, "l_um")
    gain = _positive(gm_over_id_per_v, "gm_over_id_per_v")
    return float(_columns(w_um, l_um, gain) @ _squares(constants, bound))


def sigma_single_rel(constants, w_um, l_um, gm_over_id_per_v):
    """sigma/I of one W x L source, value and the bounds from the constants' 95 % intervals."""
    # One source, (1): half the variance of the pair difference
    return {bound: math.sqrt(var_pair(constants, w_um, l_um, gm_over_id_per_v, bound) / 2)
            for bound in ("value", "low", "high")}


def sigma_unit_rel(constants, half_w_um, l_um, gm_over_id_per_v, halves=2):
    """sigma/I of a unit of parallel halves, each half W/halves x L and its own draw."""
    if isinstance(halves, bool) or not isinstance(halves, int) or halves < 1:
        raise PelgromError(f"halves = {halves!r} is not a whole number of at least 1")
    half = sigma_single_rel(constants, half_w_um, l_um, gm_over_id_per_v)
    return {bound: value / math.sqrt(halves) for bound, value in half.items()}


def avt_check(constants, observations, tolerance=TOLERANCE):
    """A_VT from sigma(dVGS) of diode-connected pairs at constant current, pooled, against the fitted A_VT."""
    if not 0 < tolerance < 1 - 1 / math.sqrt(2):
        raise PelgromError(f"tolerance {tolerance} cannot refuse a factor of sqrt(2)")
    if not isinstance(observations, (list, tuple)) or not observations:
        raise PelgromError("no observations to check")
    a_beta2, _, sigma_w2, sigma_l2 = _squares(constants, "value")

    # Threshold part of each geometry's sigma^2(dVGS)
    geometries, weights, estimates = [], [], []
    for observation in observations:
        try:
            where = f"W {observation['w_um']} L {observation['l_um']}"
            w_um = _positive(observation["w_um"], f"{where}: w_um")
            l_um = _positive(observation["l_um"], f"{where}: l_um")
            vgs = observation["vgs"]
            pairs = _pairs(vgs["pairs"], where)
            variance = _positive(vgs["var_dvgs_v2"], f"{where}: var_dvgs_v2")
            gain = _positive(vgs["gm_over_id_per_v"], f"{where}: gm_over_id_per_v")
        except (KeyError, TypeError) as error:
            raise PelgromError(f"observation lacks or garbles {error}") from error
        area = w_um * l_um
        current_part = (a_beta2 / area + 2 * sigma_w2 / w_um ** 2 + 2 * sigma_l2 / l_um ** 2) / gain ** 2
        estimate = area * (variance - current_part)
        geometries.append({"w_um": w_um, "l_um": l_um, "a_vt2_mv2_um2": estimate * 1e6})
        weights.append(pairs - 1)
        estimates.append(estimate)

    # Pool with weights n-1, since every estimate has about the same relative spread
    pooled = float(np.average(estimates, weights=weights))
    if pooled <= 0:
        raise PelgromError(f"pooled A_VT^2 from dVGS is {pooled:.3g}, not positive")
    check = math.sqrt(pooled) * 1e3
    fitted = _positive(constants["a_vt_mv_um"]["value"], "a_vt_mv_um")
    ratio = check / fitted
    return {"a_vt_check_mv_um": check, "a_vt_fit_mv_um": fitted, "ratio": ratio, "tolerance": tolerance,
            "passed": abs(ratio - 1) <= tolerance, "geometries": geometries}


def _chi_square_cdf(x, dof):
    """Probability that a chi-square variable with dof degrees of freedom lies below x."""
    if x <= 0:
        return 0.0

    # Series of the regularised lower incomplete gamma function P(dof/2, x/2)
    a, y = dof / 2, x / 2
    term = total = 1 / a
    for n in range(1, 100000):
        term *= y / (a + n)
        total += term
        if term < total * 1e-16:
            return min(1.0, total * math.exp(a * math.log(y) - y - math.lgamma(a)))
    raise PelgromError(f"chi-square probability at {x} with {dof} degrees of freedom does not converge")


def chi_square_quantile(probability, dof):
    """Quantile of the chi-square distribution with dof degrees of freedom."""
    if not 0 < probability < 1 or dof < 1:
        raise PelgromError(f"no chi-square quantile at p {probability} with {dof} degrees of freedom")

    # Bisection between zero and a bound far in the upper tail
    low, high = 0.0, dof + 20 * math.sqrt(2 * dof) + 100
    for _ in range(200):
        middle = (low + high) / 2
        if _chi_square_cdf(middle, dof) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def rerun_check(constants, measurement, confidence=CONFIDENCE):
    """A fresh measurement of one geometry against the constants: every bias inside its sampling interval.

    The interval is the chi-square interval of a sample variance with n-1 degrees of freedom around
    the prediction, its ends taken at the low and high ends of the constants' 95 % intervals.
    """
    blocks = _checked([measurement])
    block = blocks[0]
    dof = block["pairs"] - 1
    below = chi_square_quantile((1 - confidence) / 2, dof) / dof
    above = chi_square_quantile((1 + confidence) / 2, dof) / dof

    biases = []
    for gain, variance in zip(block["gains"], block["variances"]):
        low = var_pair(constants, block["w_um"], block["l_um"], gain, "low") * below
        high = var_pair(constants, block["w_um"], block["l_um"], gain, "high") * above
        biases.append({"gm_over_id_per_v": float(gain), "var_rel": float(variance),
                       "predicted_var_rel": var_pair(constants, block["w_um"], block["l_um"], gain),
                       "low_var_rel": low, "high_var_rel": high, "passed": bool(low <= variance <= high)})
    return {"w_um": block["w_um"], "l_um": block["l_um"], "pairs": block["pairs"], "confidence": confidence,
            "passed": all(bias["passed"] for bias in biases), "biases": biases}
