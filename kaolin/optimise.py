"""Design point optimiser"""

import logging
import math
import warnings

import numpy as np
from scipy.optimize import minimize

from kaolin.model import VARIABLES, Point, predict

# The objective is the area in um2 plus 100 um2 per uA of supply current.
# Area leads, and the supply term, about 1 % of it, breaks ties between points
# of nearly the same area.
SUPPLY_WEIGHT = 100.0
AREA_UNIT = 1e-12
SUPPLY_UNIT = 1e-6

# Search settings
SCIPY_STARTS = 8
SCIPY_MAXITER = 300
OPTUNA_TRIALS = 2000

# Hold the search a little inside each bound, so that rounding never fails a row
SAFETY = 1e-6

# Aim the step towards feasibility 1 % inside every bound, where its penalty is exactly zero
FEASIBILITY_TARGET = 0.01

# Take finite-difference steps of 1e-6 of each log range, well above the root solvers' tolerance
STEP = 1e-6
COST_SCALE = 1e4

# Stand-in for a margin that cannot be computed, such as a missing t_dis
NO_MARGIN = -1e3


class Infeasible(Exception):
    """No point in the ranges meets every constraint; .violations lists those missed at the best point found."""

    def __init__(self, violations, point, prediction):
        self.violations = violations
        self.point = point
        self.prediction = prediction
        parts = []
        for name, corner, value, limit, shortfall in violations:
            row = next(row for row in prediction.rows if row.name == name and row.corner == corner)
            unit = f" {row.unit}" if row.unit else ""
            parts.append(
                f"{name} at {corner} is {value / row.scale:.4g}{unit} against {limit / row.scale:.4g}{unit}, "
                f"short by {shortfall / row.scale:.4g}{unit}"
            )
        super().__init__(f"{len(violations)} rows fail at the best point found: " + "; ".join(parts))


def objective(prediction):
    """Return the objective of a prediction, area in um2 plus a small weighted supply current."""
    area = prediction.value("area")
    supply = prediction.value("supply_current")
    return area / AREA_UNIT + SUPPLY_WEIGHT * supply / SUPPLY_UNIT


class Evaluator:
    """Predicts points given in normalised log coordinates, and counts and remembers each one."""

    def __init__(self, spec):
        self.spec = spec
        self.evaluations = 0
        self.low = np.array([math.log(spec.ranges[name].low) for name in VARIABLES])
        self.span = np.array([math.log(spec.ranges[name].high) for name in VARIABLES]) - self.low
        self.range_low = np.array([spec.ranges[name].low for name in VARIABLES])
        self.range_high = np.array([spec.ranges[name].high for name in VARIABLES])
        self.last_key = None
        self.last = None
        self.best_feasible = None
        self.least_violation = None

    def point(self, unit):
        """Return the design point at normalised coordinates in [0, 1]."""
        unit = np.clip(np.asarray(unit, dtype=float), 0.0, 1.0)
        values = np.exp(self.low + unit * self.span)

        # Clip again after the round trip through the logarithm, which can leave a range by a rounding step
        values = np.clip(values, self.range_low, self.range_high)
        return Point(**dict(zip(VARIABLES, (float(value) for value in values))))

    def evaluate(self, unit):
        """Return the objective, the constraint fractions and the prediction at normalised coordinates."""
        key = np.asarray(unit, dtype=float).tobytes()
        if key == self.last_key:
            return self.last
        point = self.point(unit)
        prediction = predict(self.spec, point)
        self.evaluations += 1
        fractions = np.array([row.fraction for row in prediction.constraints], dtype=float)
        fractions = np.where(np.isfinite(fractions), fractions, NO_MARGIN)
        value = objective(prediction)
        result = (value, fractions, prediction)
        self.last_key, self.last = key, result

        # Keep the best feasible point and the point of least violation
        violation = float(np.sum(np.maximum(-fractions, 0.0)))
        if prediction.passed and (self.best_feasible is None or value < self.best_feasible[0]):
            self.best_feasible = (value, np.array(unit, dtype=float), prediction)
        if self.least_violation is None or violation < self.least_violation[0]:
            self.least_violation = (violation, np.array(unit, dtype=float), prediction)
        return result


def design(spec, optimiser="scipy", trials=None):
    """Return the design point of least area, then least supply, that meets every constraint, with its prediction and stats."""
    evaluator = Evaluator(spec)
    if optimiser == "scipy":
        stats = search_scipy(spec, evaluator)
    elif optimiser == "optuna":
        stats = search_optuna(spec, evaluator, OPTUNA_TRIALS if trials is None else trials)
    else:
        raise ValueError(f"unknown optimiser {optimiser!r}, expected scipy or optuna")

    if evaluator.best_feasible is None:
        _, unit, prediction = evaluator.least_violation
        violations = [
            (row.name, row.corner, row.value, row.limit, -row.margin)
            for row in prediction.violations
        ]
        raise Infeasible(violations, evaluator.point(unit), prediction)

    value, unit, prediction = evaluator.best_feasible
    stats.update({"optimiser": optimiser, "evaluations": evaluator.evaluations, "objective": value})
    return prediction.point, prediction, stats


# Scipy

def search_scipy(spec, evaluator):
    """Run SLSQP from seeded starts in log space, each after a step towards feasibility."""
    rng = np.random.default_rng(spec.seed)
    starts = [np.full(len(VARIABLES), 0.5)] + [rng.random(len(VARIABLES)) for _ in range(SCIPY_STARTS - 1)]
    bounds = [(0.0, 1.0)] * len(VARIABLES)

    def cost(unit):
        return evaluator.evaluate(unit)[0] / COST_SCALE

    def margins(unit):
        return evaluator.evaluate(unit)[1] - SAFETY

    def violation(unit):
        fractions = evaluator.evaluate(unit)[1] - FEASIBILITY_TARGET
        return float(np.sum(np.minimum(fractions, 0.0) ** 2))

    # Step each start into the constraints first, since SLSQP strays from a start far outside them
    for start in starts:
        begin = minimize(violation, start, method="L-BFGS-B", bounds=bounds, options={"maxiter": SCIPY_MAXITER, "eps": STEP})
        minimize(
            cost, begin.x, method="SLSQP", bounds=bounds,
            constraints=[{"type": "ineq", "fun": margins}],
            options={"maxiter": SCIPY_MAXITER, "ftol": 1e-10, "eps": STEP},
        )
    return {"starts": len(starts)}


# Optuna

def search_optuna(spec, evaluator, trials):
    """Run optuna's TPE sampler with each constraint's worst margin set on its trial."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    logging.getLogger("optuna").setLevel(logging.WARNING)

    names = list(dict.fromkeys(row.name for row in evaluator.evaluate(np.full(len(VARIABLES), 0.5))[2].constraints))

    def trial_objective(trial):
        unit = [trial.suggest_float(name, 0.0, 1.0) for name in VARIABLES]
        value, fractions, prediction = evaluator.evaluate(unit)

        # Give the worst margin of each constraint over the corners, negative when met
        worst = {}
        for row, fraction in zip(prediction.constraints, fractions):
            worst[row.name] = min(worst.get(row.name, math.inf), fraction)
        for name in names:
            trial.set_constraint(name, -worst[name])
        return value

    with warnings.catch_warnings():
        warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
        sampler = optuna.samplers.TPESampler(seed=spec.seed, multivariate=True)
        study = optuna.create_study(direction="minimize", sampler=sampler)
        study.optimize(trial_objective, n_trials=trials)
    return {"trials": trials}
