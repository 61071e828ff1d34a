"""Pelgrom fits."""

import itertools
import math

from llasize.characterise.plan import CharacteriseError

LINE_TOLERANCE = 0.2
MIN_ON_LINE = 4


def inverse_root_area(w, l):
    return 1 / math.sqrt(w * l)


def slope_through_origin(points):
    """Least-squares slope of y against x through the origin."""
    return sum(x * y for x, y in points) / sum(x * x for x, _ in points)


def fit_line(geometries, sigmas, what, tolerance=LINE_TOLERANCE, min_on_line=MIN_ON_LINE):
    """Pelgrom coefficient over the largest set of geometries that lie on one line through the origin.

    A set lies on one line when every member's sigma is within tolerance of the set's own fit. Of the
    largest such sets the one with the least sum of squared relative deviations is taken, so that a
    cluster of narrow devices above the line cannot set the slope. Returns the coefficient and, per
    geometry, whether it lies on the line and its deviation from the fit.

    Where fewer than min_on_line geometries lie on any one line, the coefficient is the fit over every
    geometry and no geometry is on the line, so that a reader takes each geometry's own sigma.
    """
    if len(geometries) != len(sigmas):
        raise CharacteriseError(f"{what}: {len(geometries)} geometries but {len(sigmas)} sigmas")
    points = []
    for (w, l), sigma in zip(geometries, sigmas):
        if not (isinstance(sigma, (int, float)) and math.isfinite(sigma) and sigma > 0):
            raise CharacteriseError(f"{what}: geometry W {w:g} L {l:g} has sigma {sigma!r}, a positive number is needed")
        points.append((inverse_root_area(w, l), sigma))
    if len(points) < min_on_line:
        raise CharacteriseError(f"{what}: {len(points)} geometries, a fit needs at least {min_on_line}")

    # Search from the whole set down, keeping the first size at which some set lies on one line
    for size in range(len(points), min_on_line - 1, -1):
        best = None
        for members in itertools.combinations(range(len(points)), size):
            slope = slope_through_origin([points[index] for index in members])
            deviations = [points[index][1] / (slope * points[index][0]) - 1 for index in members]
            if max(abs(deviation) for deviation in deviations) > tolerance:
                continue
            spread = sum(deviation * deviation for deviation in deviations)
            if best is None or spread < best[0]:
                best = (spread, slope, set(members))
        if best is not None:
            _, slope, members = best
            deviations = [y / (slope * x) - 1 for x, y in points]
            return slope, [index in members for index in range(len(points))], deviations
    slope = slope_through_origin(points)
    return slope, [False] * len(points), [y / (slope * x) - 1 for x, y in points]


def check_complete(planned, measured, what):
    """Fail unless every planned geometry has a measurement, and nothing else does."""
    missing = [geometry for geometry in planned if geometry not in measured]
    if missing:
        listed = ", ".join(f"W {w:g} L {l:g}" for w, l in missing)
        raise CharacteriseError(f"{what}: no measurement of geometry {listed}, so no fit is made")
    extra = [geometry for geometry in measured if geometry not in planned]
    if extra:
        listed = ", ".join(f"W {w:g} L {l:g}" for w, l in extra)
        raise CharacteriseError(f"{what}: measurement of a geometry outside the plan ({listed})")


def nearest_geometry(rows, w, l):
    """Measured row nearest to W x L in log W and log L, the earlier row on a tie."""
    if not rows:
        raise CharacteriseError("no measured geometry to read")
    distance = [math.hypot(math.log(row["w_um"] / w), math.log(row["l_um"] / l)) for row in rows]
    return rows[min(range(len(rows)), key=lambda index: (distance[index], index))]


def sigma_at(table, w, l, quantity):
    """Sigma of a pair of W x L from the fit, or the nearest measured geometry's own where the fit is off there.

    quantity is "dvt" (mV) or "dbeta" (percent). Returns the sigma and where it came from.
    """
    columns = {"dvt": ("sigma_dvt_mv", "on_vt_line", "avt_mv_um"), "dbeta": ("sigma_dbeta_pct", "on_beta_line", "abeta_pct_um")}
    if quantity not in columns:
        raise CharacteriseError(f"no Pelgrom quantity {quantity}")
    sigma_column, line_column, coefficient = columns[quantity]
    nearest = nearest_geometry(table["rows"], w, l)
    if not nearest[line_column]:
        return nearest[sigma_column], f"geometry W {nearest['w_um']:g} L {nearest['l_um']:g}"
    return table["coefficients"][coefficient] * inverse_root_area(w, l), "fit"
