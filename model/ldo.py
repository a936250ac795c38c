"""Regulator output from block simulations"""

from dataclasses import dataclass

import numpy as np

FULL_SCALE = 1.2
BITS = 5
CODES = 2**BITS
TAPS = 2 * CODES
RESET_CODE = 16
TEMPERATURE_CENTRE = 27.0
TEMPERATURE_SCALE = 100.0
SEARCH_TEMPERATURE = 27.0
SWEEP = np.arange(-40.0, 85.0 + 1e-9, 5.0)


# A missing, garbled or out-of-range input raises this, so a bench or a record fails instead of passing
class ModelError(Exception):
    pass


def tap(code, half):
    return 2 * np.asarray(code) + np.asarray(half)


def scaled(temperature):
    return (np.asarray(temperature, dtype=float) - TEMPERATURE_CENTRE) / TEMPERATURE_SCALE


def polynomial(coefficients, temperature):
    return np.polynomial.polynomial.polyval(scaled(temperature), coefficients)


def lagrange_weights(points, temperature):
    points = np.asarray(points, dtype=float)
    temperature = np.asarray(temperature, dtype=float)[..., None]
    weights = np.ones(temperature.shape[:-1] + points.shape)
    for i, point in enumerate(points):
        for j, other in enumerate(points):
            if i != j:
                weights[..., i] *= (temperature[..., 0] - other) / (point - other)
    return weights


@dataclass
class Parts:
    """Mismatch of each part: relative for the reference and the divider, volts for the offsets."""

    vref: np.ndarray
    amp_offset: np.ndarray
    ratio: np.ndarray
    comparator: np.ndarray

    def __len__(self):
        return len(self.vref)


@dataclass
class Model:
    """VOUT(T, code) = VREF(T) x (1 + e_loop(T)) / ratio(tap(code), T)

    VREF and e_loop are polynomials in (T - 27 C) / 100 C, lowest order first. The ratio is
    tabulated at every tap at three temperatures and interpolated between them. The
    comparator's offset is its trip point (VOUT minus TREF at which its decision changes).
    Each trial keeps a share of its step from the previous trial (settle_rise for a rising
    output, settle_fall for a falling one), because the loop has only half a clock period
    to settle before the comparator decides.
    The output noise is an estimate from .noise, because ngspice has no periodic noise
    analysis for a clocked comparator.
    """

    vref_coefficients: list
    loop_coefficients: list
    ratio_temperatures: list
    ratio_table: list
    offset_mean: float
    offset_sigma: float
    noise_rms: float
    vref_sigma: float
    ratio_sigma: float
    amp_offset_sigma: float
    settle_rise: float
    settle_fall: float

    def __post_init__(self):
        self.check()

    def check(self):
        table = np.asarray(self.ratio_table, dtype=float)
        if table.shape != (TAPS, len(self.ratio_temperatures)) or len(self.ratio_temperatures) != 3:
            raise ModelError(f"the ratio table must hold {TAPS} taps at three temperatures, not {table.shape}")
        if not np.all((table > 0) & (table < 1)):
            raise ModelError("a divider ratio lies outside 0 to 1")
        if len(self.vref_coefficients) < 1 or len(self.loop_coefficients) < 1:
            raise ModelError("a polynomial has no coefficients")
        scalars = [self.offset_mean, self.offset_sigma, self.noise_rms, self.vref_sigma, self.ratio_sigma,
                   self.amp_offset_sigma, self.settle_rise, self.settle_fall]
        values = np.concatenate([table.ravel(), self.vref_coefficients, self.loop_coefficients,
                                 self.ratio_temperatures, scalars]).astype(float)
        if not np.all(np.isfinite(values)):
            raise ModelError("a model parameter is not finite")
        if min(self.offset_sigma, self.noise_rms, self.vref_sigma, self.ratio_sigma, self.amp_offset_sigma) < 0:
            raise ModelError("a sigma is negative")
        if not (abs(self.settle_rise) < 1 and abs(self.settle_fall) < 1):
            raise ModelError("a settling share is not below one step")

    # Equations

    def vref(self, temperature):
        return polynomial(self.vref_coefficients, temperature)

    def loop_error(self, temperature):
        return polynomial(self.loop_coefficients, temperature)

    def ratio(self, tap_index, temperature):
        table = np.asarray(self.ratio_table, dtype=float)
        rows = table[np.asarray(tap_index)]
        return np.sum(rows * lagrange_weights(self.ratio_temperatures, temperature), axis=-1)

    def vout(self, temperature, code, half=1, parts=None):
        reference = self.vref(temperature)
        loop = self.loop_error(temperature)
        ratio = self.ratio(tap(code, half), temperature)
        if parts is None:
            return reference * (1 + loop) / ratio
        feedback = reference * (1 + parts.vref) * (1 + loop) + parts.amp_offset
        return feedback / (ratio * (1 + parts.ratio))

    # Trim

    def search(self, tref=FULL_SCALE, offset=None, noise=None, parts=None):
        if offset is None:
            offset = self.offset_mean if parts is None else parts.comparator
        start = self.vout(SEARCH_TEMPERATURE, RESET_CODE, 1, parts)
        return search(lambda code: self.vout(SEARCH_TEMPERATURE, code, 0, parts), tref, offset, noise,
                      start=start, settling=(self.settle_rise, self.settle_fall))

    def decision_noise(self, count, rng):
        return rng.normal(0.0, self.noise_rms, size=(BITS, count))

    # Figures

    def untrimmed(self):
        return float(self.vout(SEARCH_TEMPERATURE, RESET_CODE, 1))

    def untrimmed_3sigma_pct(self):
        feedback = self.vref(SEARCH_TEMPERATURE) * (1 + self.loop_error(SEARCH_TEMPERATURE))
        relative = np.sqrt(self.vref_sigma**2 + (self.amp_offset_sigma / feedback) ** 2 + self.ratio_sigma**2)
        return float(300 * relative * self.untrimmed() / FULL_SCALE)

    def step_pct(self):
        levels = self.vout(SEARCH_TEMPERATURE, np.arange(CODES), 1)
        return float(np.max(np.abs(np.diff(levels))) / FULL_SCALE * 100)

    def vref_drift_ppm(self):
        levels = self.vref(SWEEP)
        return float((levels.max() - levels.min()) / (levels.mean() * (SWEEP[-1] - SWEEP[0])) * 1e6)

    # Storage

    def to_dict(self):
        return {name: (np.asarray(value).tolist() if isinstance(value, (list, np.ndarray)) else float(value))
                for name, value in self.__dict__.items()}

    @classmethod
    def from_dict(cls, values):
        names = cls.__dataclass_fields__.keys()
        missing = [name for name in names if name not in values]
        if missing:
            raise ModelError(f"model parameters lack {', '.join(missing)}")
        return cls(**{name: values[name] for name in names})


def search(trial_output, tref, offset=0.0, noise=None, start=None, settling=(0.0, 0.0)):
    """Code found by the 5-bit binary search, as the trim logic runs it.

    trial_output(code) is the settled output with HALF low (tap 2 x code). A trial bit is kept
    when the comparator reports the output above TREF, that is when output + noise - TREF is
    at least its offset, so the search ends on the largest code whose trial output passes.
    With start, the output before the first trial, each trial still holds the share
    settling[0] (output rising) or settling[1] (falling) of its step from the trial before.
    """
    shape = np.broadcast(np.asarray(offset), np.asarray(tref),
                         np.asarray(0.0 if noise is None else noise[0])).shape
    code = np.zeros(shape, dtype=int)
    previous = start
    for step, bit in enumerate(reversed(range(BITS))):
        trial = code | (1 << bit)
        settled = trial_output(trial)
        level = settled
        if previous is not None:
            share = np.where(settled > previous, settling[0], settling[1])
            level = settled + share * (previous - settled)
        previous = settled
        if noise is not None:
            level = level + noise[step]
        code = np.where(level - tref >= offset, trial, code)
    return code


def draw_parts(model, count, rng):
    return Parts(vref=rng.normal(0.0, model.vref_sigma, count),
                 amp_offset=rng.normal(0.0, model.amp_offset_sigma, count),
                 ratio=rng.normal(0.0, model.ratio_sigma, count),
                 comparator=rng.normal(model.offset_mean, model.offset_sigma, count))


def three_sigma_pct(values, reference=FULL_SCALE):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ModelError("a spread needs at least two finite values")
    return float(3 * np.std(values, ddof=1) / reference * 100)


def worst_gap_pct(model_curve, transistor_curve, reference=FULL_SCALE):
    model_curve = np.asarray(model_curve, dtype=float)
    transistor_curve = np.asarray(transistor_curve, dtype=float)
    if model_curve.shape != transistor_curve.shape or model_curve.size == 0:
        raise ModelError("the model and transistor curves do not cover the same points")
    if not (np.all(np.isfinite(model_curve)) and np.all(np.isfinite(transistor_curve))):
        raise ModelError("a curve holds a value that is not finite")
    return float(np.max(np.abs(model_curve - transistor_curve)) / reference * 100)
