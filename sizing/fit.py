"""Log-domain monomial fits of device quantities."""

import itertools
import json

import numpy as np


def features(x, degree):
    """Return the design matrix of a degree-1 or degree-2 polynomial in log x.

    x is an (n, k) array of positive inputs. Columns are the constant, the k
    logs and, for degree 2, every product log x_i log x_j with i <= j.
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 2:
        raise ValueError("inputs must be a 2-D array")
    if degree not in (1, 2):
        raise ValueError(f"degree must be 1 or 2, not {degree}")
    if np.any(~np.isfinite(x)) or np.any(x <= 0):
        raise ValueError("inputs must be positive and finite")
    logs = np.log(x)
    columns = [np.ones(len(x))] + [logs[:, i] for i in range(x.shape[1])]
    if degree == 2:
        for i, j in itertools.combinations_with_replacement(range(x.shape[1]), 2):
            columns.append(logs[:, i] * logs[:, j])
    return np.column_stack(columns)


class MonomialFit:
    """y = exp(P(log x)) with P of degree 1 (plain monomial) or 2 (quadratic monomial)."""

    def __init__(self, coefficients, degree, scale):
        self.coefficients = np.asarray(coefficients, dtype=float)
        self.degree = degree
        self.scale = np.asarray(scale, dtype=float)

    @classmethod
    def fit(cls, x, y, degree, scale=None):
        """Least-squares fit of log y. Inputs are divided by scale first."""
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if y.ndim != 1 or len(y) != len(x):
            raise ValueError("y must be 1-D with one value per input row")
        if np.any(~np.isfinite(y)) or np.any(y <= 0):
            raise ValueError("fitted values must be positive and finite")
        scale = np.ones(x.shape[1]) if scale is None else np.asarray(scale, dtype=float)
        matrix = features(x / scale, degree)
        if len(y) < matrix.shape[1]:
            raise ValueError(f"{len(y)} points cannot fit {matrix.shape[1]} coefficients")
        coefficients, *_ = np.linalg.lstsq(matrix, np.log(y), rcond=None)
        return cls(coefficients, degree, scale)

    def __call__(self, *inputs):
        x = np.column_stack([np.atleast_1d(np.asarray(v, dtype=float)) for v in inputs])
        values = np.exp(features(x / self.scale, self.degree) @ self.coefficients)
        return values if values.size > 1 or np.ndim(inputs[0]) else float(values[0])

    def to_dict(self):
        return dict(degree=self.degree, scale=self.scale.tolist(),
                    coefficients=self.coefficients.tolist())

    @classmethod
    def from_dict(cls, record):
        return cls(record["coefficients"], record["degree"], record["scale"])


def relative_errors(predicted, measured):
    """Return the RMS and maximum of |predicted/measured - 1|."""
    predicted = np.asarray(predicted, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if predicted.shape != measured.shape or predicted.size == 0:
        raise ValueError("predicted and measured must be equal, non-empty arrays")
    if np.any(~np.isfinite(predicted)) or np.any(~np.isfinite(measured)) or np.any(measured == 0):
        raise ValueError("values must be finite and measured values nonzero")
    error = np.abs(predicted / measured - 1)
    return float(np.sqrt(np.mean(error ** 2))), float(np.max(error))


# Inputs are W and L in um, Id in uA and VDS in V, scaled to the middle of the grids
SCALE = (6.0, 0.7, 10.0, 0.4)
QUANTITIES = ("gm", "gmb", "gds", "cgs")


def inputs(samples):
    return np.array([[s["w"], s["l"], s["id"] * 1e6, s["vds"]] for s in samples])


def fit_devices(samples, degree=2):
    """Fit gm, gds and cgs of each device kind on the training samples."""
    models = {}
    for kind in sorted({s["kind"] for s in samples}):
        train = [s for s in samples if s["kind"] == kind and s["set"] == "train"]
        if not train:
            raise ValueError(f"no training samples for {kind}")
        models[kind] = {q: MonomialFit.fit(inputs(train), [s[q] for s in train], degree, SCALE)
                        for q in QUANTITIES}
    return models


def fit_report(samples, models, kind, quantity, group="check"):
    """Return RMS and maximum relative error of one fit on one sample set."""
    chosen = [s for s in samples if s["kind"] == kind and s["set"] == group]
    if not chosen:
        raise ValueError(f"no {group} samples for {kind}")
    x = inputs(chosen)
    predicted = models[kind][quantity](*x.T)
    return relative_errors(predicted, [s[quantity] for s in chosen])


def save_models(path, models):
    record = {kind: {q: m.to_dict() for q, m in fits.items()} for kind, fits in models.items()}
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)


def load_models(path):
    with open(path) as handle:
        record = json.load(handle)
    return {kind: {q: MonomialFit.from_dict(m) for q, m in fits.items()}
            for kind, fits in record.items()}
