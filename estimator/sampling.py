# Failure search and importance sampling

import dataclasses
import itertools
import math

import numpy as np
from scipy import optimize, special


class EstimatorError(RuntimeError):
    pass


class NoFailure(EstimatorError):
    pass


@dataclasses.dataclass
class Settings:
    max_radius: float = 20.0
    shell_step: float = 2.0
    shell_growth: float = 1.5
    mixture_span: float = 0.5
    mixture_points: int = 4
    radius_tolerance: float = 0.01
    refinements: int = 8
    gradient_step: float = 0.2
    relative_error: float = 0.25
    batch: int = 50
    min_samples: int = 200
    min_failures: int = 20
    max_samples: int = 3000
    seed: int = 1


@dataclasses.dataclass
class Estimate:
    """A failure probability held as its natural logarithm, since far design points underflow a float."""

    log_pfail: float
    relative_error: float
    samples: int
    failures: int
    design_point: np.ndarray
    evaluations: int
    design_points: tuple = ()

    @property
    def pfail(self):
        return math.exp(self.log_pfail) if self.log_pfail > -745 else 0.0

    @property
    def standard_error(self):
        return self.pfail * self.relative_error

    @property
    def interval(self):
        half = 1.959963984540054 * self.standard_error
        return self.pfail - half, self.pfail + half

    @property
    def interval_ratio(self):
        """The larger of upper/estimate and estimate/lower of the 95% interval, free of the scale."""
        half = 1.959963984540054 * self.relative_error
        if half >= 1:
            return math.inf
        return max(1 + half, 1 / (1 - half))

    def pfail_text(self):
        """The estimate in decimal exponent form, exact even where it underflows a float."""
        exponent = math.floor(self.log_pfail / math.log(10))
        mantissa = math.exp(self.log_pfail - exponent * math.log(10))
        return f"{mantissa:.4f}e{exponent:+d}"


class Counted:
    """Wraps a limit function g(points) -> margins; a point fails where its margin is negative."""

    def __init__(self, limit, dimension):
        self.limit = limit
        self.dimension = dimension
        self.evaluations = 0

    def __call__(self, points):
        points = np.atleast_2d(np.asarray(points, dtype=float))
        margins = np.asarray(self.limit(points), dtype=float).reshape(-1)
        if margins.shape != (len(points),):
            raise EstimatorError(f"the limit function returned {margins.size} margins for {len(points)} points")
        if not np.all(np.isfinite(margins)):
            raise EstimatorError("the limit function returned a margin that is not finite")
        self.evaluations += len(points)
        return margins

    def one(self, point):
        return float(self(point)[0])


def shell_directions(dimension):
    """Unit vectors spread evenly over the sphere: the axes and the sign diagonals (the 24-cell in 4 dimensions)."""
    axes = np.vstack([np.eye(dimension), -np.eye(dimension)])
    if dimension > 6:
        return axes
    diagonals = np.array(list(itertools.product((-1.0, 1.0), repeat=dimension))) / math.sqrt(dimension)
    return np.vstack([axes, diagonals])


def boundary_along(limit, direction, low, high, tolerance):
    """Radius of the boundary along a unit direction, bracketed by a passing radius low and a failing radius high."""
    def margin(radius):
        return limit.one(radius * direction)

    return optimize.brentq(margin, low, high, xtol=tolerance, maxiter=60)


def shell_radii(settings):
    """Shell radii: even steps to five steps out, then growing by a fixed ratio, ending at max_radius."""
    radius = settings.shell_step
    while radius < settings.max_radius - 1e-9:
        yield radius
        if radius < 5 * settings.shell_step - 1e-9:
            radius += settings.shell_step
        else:
            radius *= settings.shell_growth
    yield settings.max_radius


def first_failing_shell(limit, settings, report):
    directions = shell_directions(limit.dimension)
    previous = 0.0
    for radius in shell_radii(settings):
        margins = limit(radius * directions)
        failing = np.flatnonzero(margins < 0)
        report(f"shell at {radius:.1f} sigma: {len(failing)} of {len(directions)} directions fail")
        if len(failing):
            order = failing[np.argsort(margins[failing])]
            return previous, radius, directions[order]
        previous = radius
    raise NoFailure(f"no failure within {settings.max_radius:g} sigma")


def refine(limit, point, settings, report):
    """Move a boundary point towards the minimum-norm point by gradient steps, each put back on the boundary."""
    best = current = point
    for step in range(settings.refinements):
        base = limit.one(current)
        probes = current + settings.gradient_step * np.eye(limit.dimension)
        gradient = (limit(probes) - base) / settings.gradient_step
        if not np.any(gradient):
            break

        # Project onto the linearised boundary (the standard design-point iteration)
        guess = (gradient @ current - base) / (gradient @ gradient) * gradient
        norm = np.linalg.norm(guess)
        if norm < 1e-9:
            break
        direction = guess / norm

        # Bracket the boundary along the new direction
        high = min(norm * 1.25, settings.max_radius)
        while limit.one(high * direction) >= 0:
            if high >= settings.max_radius:
                high = None
                break
            high = min(high * 1.25, settings.max_radius)
        if high is None:
            report(f"refinement {step + 1}: no failure along the new direction, kept {np.linalg.norm(best):.3f} sigma")
            break
        candidate = boundary_along(limit, direction, 0.0, high, settings.radius_tolerance) * direction

        moved = np.linalg.norm(candidate - current)
        current = candidate
        if np.linalg.norm(candidate) < np.linalg.norm(best):
            best = candidate
        report(f"refinement {step + 1}: {np.linalg.norm(candidate):.3f} sigma, moved {moved:.3f}")
        if moved < 2 * settings.radius_tolerance:
            break
    return best


def design_points(limit, settings, report=print):
    """Minimum-norm failure points of the separate failure regions that lie near the nearest one.

    Every failing direction of the first failing shell (up to
    settings.mixture_points of them) is taken to the boundary and refined.
    Points that end in the same place are merged, and those within
    settings.mixture_span sigma of the nearest are kept, so that two regions at
    about the same distance are both sampled.
    """
    origin = np.zeros(limit.dimension)
    if limit.one(origin) < 0:
        report("the nominal point fails")
        return [origin]

    # Search shells of growing radius
    low, high, failing = first_failing_shell(limit, settings, report)

    # Find the boundary along each failing direction and refine it
    found = []
    for direction in failing[:settings.mixture_points]:
        radius = boundary_along(limit, direction, low, high, settings.radius_tolerance)
        report(f"boundary at {radius:.3f} sigma along a shell direction")
        found.append(refine(limit, radius * direction, settings, report))

    # Merge points of one region and keep those near the nearest
    found.sort(key=np.linalg.norm)
    nearest = np.linalg.norm(found[0])
    kept = []
    for point in found:
        if np.linalg.norm(point) > nearest + settings.mixture_span:
            continue
        if any(np.linalg.norm(point - other) < max(0.1 * nearest, 10 * settings.radius_tolerance) for other in kept):
            continue
        kept.append(point)
    report(f"{len(kept)} design point(s) kept, nearest at {nearest:.3f} sigma")
    return kept


def design_point(limit, settings, report=print):
    """Minimum-norm failure point within settings.max_radius, or NoFailure."""
    return design_points(limit, settings, report)[0]


# Radius beyond which the sampling mixture gains its tilted half. The unit
# normals alone need about 20 samples per sigma of radius for a relative error
# of 0.25, so they serve well enough nearer in.
TILT_RADIUS = 6.0


def tilted_components(means):
    """Unit directions and rates of the tilted components, for design points beyond TILT_RADIUS."""
    radii = np.linalg.norm(means, axis=1)
    keep = radii >= TILT_RADIUS
    return means[keep] / radii[keep, None], radii[keep]


def log_proposal(points, means):
    """Log density of the sampling mixture at each point.

    Half of it is the equal mixture of unit normals about the design points.
    For each design point beyond TILT_RADIUS, at radius beta, the other half
    holds a Laplace density of rate beta along its direction about the
    boundary, times unit normals across it. Far out, the failing tail beyond a
    near-linear boundary decays as exp(-beta t), so the Laplace half matches
    it and keeps the weights flat, while the normal half bounds every weight
    at twice its own. With no design point that far out, the unit normals
    are the whole mixture.
    """
    means = np.atleast_2d(means)
    dimension = means.shape[1]
    exponents = -0.5 * np.sum((points[:, None, :] - means[None, :, :]) ** 2, axis=2)
    normal = special.logsumexp(exponents, axis=1) - math.log(len(means)) - 0.5 * dimension * math.log(2 * math.pi)
    directions, rates = tilted_components(means)
    if len(rates) == 0:
        return normal
    along = points @ directions.T
    across = np.sum(points ** 2, axis=1)[:, None] - along ** 2
    tilted = (np.log(rates / 2) - rates * np.abs(along - rates)
              - 0.5 * across - 0.5 * (dimension - 1) * math.log(2 * math.pi))
    tilted = special.logsumexp(tilted, axis=1) - math.log(len(rates))
    return np.logaddexp(normal, tilted) - math.log(2)


def draw(generator, means, count):
    """Points from the sampling mixture of log_proposal."""
    means = np.atleast_2d(means)
    dimension = means.shape[1]
    directions, rates = tilted_components(means)
    points = means[generator.integers(len(means), size=count)] + generator.standard_normal((count, dimension))
    if len(rates):
        tilted = generator.random(count) < 0.5
        chosen = generator.integers(len(rates), size=int(tilted.sum()))
        across = generator.standard_normal((len(chosen), dimension))
        across -= np.sum(across * directions[chosen], axis=1)[:, None] * directions[chosen]
        along = rates[chosen] + generator.laplace(0.0, 1.0 / rates[chosen])
        points[tilted] = along[:, None] * directions[chosen] + across
    return points


def log_weights(points, means):
    """Log of the standard normal density over the sampling mixture, at each point."""
    dimension = np.atleast_2d(means).shape[1]
    return (-0.5 * np.sum(points ** 2, axis=1) - 0.5 * dimension * math.log(2 * math.pi)
            - log_proposal(points, means))


def summarise(log_terms, count):
    """Log of the mean of exp(log_terms) padded with zeros to count samples, and its relative standard error."""
    if len(log_terms) == 0:
        return -math.inf, math.inf
    scale = np.max(log_terms)
    terms = np.exp(log_terms - scale)
    mean = terms.sum() / count
    second = (terms ** 2).sum() / count
    variance = max(second - mean ** 2, 0.0) * count / (count - 1)
    return scale + math.log(mean), math.sqrt(variance / count) / mean


def importance_sample(limit, means, settings, report=print):
    means = np.atleast_2d(means)
    generator = np.random.default_rng(settings.seed)
    failed_logs, samples = [], 0
    while True:
        if samples >= settings.max_samples:
            raise EstimatorError(f"relative error still above {settings.relative_error} after {samples} samples")

        # Draw one batch from the mixture about the design points
        points = draw(generator, means, settings.batch)
        margins = limit(points)
        failed_logs.extend(log_weights(points[margins < 0], means))
        samples += len(points)

        # Stop once the relative error is met
        log_pfail, relative = summarise(np.array(failed_logs), samples)
        shown = f"10^{log_pfail / math.log(10):.2f}" if math.isfinite(log_pfail) else "0"
        report(f"{samples} samples, {len(failed_logs)} failures, pfail {shown}, relative error {relative:.3f}")
        enough = samples >= settings.min_samples and len(failed_logs) >= settings.min_failures
        if enough and relative <= settings.relative_error:
            return log_pfail, relative, samples, len(failed_logs)


def estimate(limit, dimension, settings=None, report=print):
    settings = settings or Settings()
    counted = Counted(limit, dimension)
    points = design_points(counted, settings, report)
    for point in points:
        report(f"design point {np.array2string(point, precision=3)} at {np.linalg.norm(point):.3f} sigma")
    log_pfail, relative, samples, failures = importance_sample(counted, np.array(points), settings, report)
    return Estimate(log_pfail, relative, samples, failures, points[0], counted.evaluations, tuple(points))


def tail(beta):
    """Standard normal upper tail, accurate far out."""
    return 0.5 * special.erfc(beta / math.sqrt(2.0))
