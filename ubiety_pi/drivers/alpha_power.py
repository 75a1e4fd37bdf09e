"""The modified alpha-power law of the MRTD paper (Section 3.2, Eqs. 12 and 13).

One law serves either device. Its gate and drain voltages are magnitudes from the device's
source rail, so an NMOS takes (Vg, Vd) and a PMOS (VDD - Vg, VDD - Vd). The paper gives the
saturation, linear and cut-off branches without saying where they meet; we take the current as
the smaller of the saturation and linear branches, which meet at the saturation voltage, so the
law is continuous in the drain voltage. Beside the law as printed we keep one addition, a smooth
overdrive n phi_t ln(1 + exp((Vg - Vt) / (n phi_t))) in both branches, so that the current turns
on as it does below threshold instead of at a corner.
"""

from __future__ import annotations

import math
from dataclasses import asdict, dataclass, fields
from numbers import Real

import numpy as np
from scipy.constants import Boltzmann, elementary_charge
from scipy.special import expit

FORMS = ("printed", "smooth")
PARAMETERS = ("saturation_gain", "linear_gain", "threshold", "alpha", "sigma")
SMOOTH_PARAMETERS = ("slope_factor", "temperature")


class LawError(ValueError):
    """A law whose parameters or record cannot describe a device."""


@dataclass(frozen=True)
class AlphaPower:
    """K_s in A/V^alpha, K_l in A/V^(1 + alpha/2), V_t in V, sigma in 1/V.

    The smooth form also takes the slope factor n and the device temperature in K; the printed
    form takes neither.
    """

    saturation_gain: float
    linear_gain: float
    threshold: float
    alpha: float
    sigma: float
    form: str = "printed"
    slope_factor: float | None = None
    temperature: float | None = None

    def __post_init__(self):
        if self.form not in FORMS:
            raise LawError(f"unknown law form {self.form!r}, expected printed or smooth")
        smooth = [getattr(self, name) for name in SMOOTH_PARAMETERS]
        if self.form == "printed" and any(value is not None for value in smooth):
            raise LawError("the printed law takes no slope_factor or temperature")
        if self.form == "smooth" and any(value is None for value in smooth):
            raise LawError("the smooth law needs both slope_factor and temperature")

        for name in PARAMETERS + (SMOOTH_PARAMETERS if self.form == "smooth" else ()):
            value = getattr(self, name)
            if not isinstance(value, Real) or isinstance(value, bool) or not math.isfinite(value):
                raise LawError(f"law parameter {name} must be a finite number, got {value!r}")
        if self.form == "smooth" and min(self.slope_factor, self.temperature) <= 0.0:
            raise LawError(
                f"slope_factor and temperature must be positive, got {self.slope_factor!r} and {self.temperature!r} K"
            )

    @classmethod
    def from_dict(cls, record: dict) -> AlphaPower:
        """The law written by as_dict, refusing a record with a missing or unknown field."""
        if not isinstance(record, dict):
            raise LawError(f"a law record must be a dict, got {type(record).__name__}")
        unknown = sorted(set(record) - {field.name for field in fields(cls)})
        if unknown:
            raise LawError(f"law record has unknown fields {', '.join(unknown)}")
        missing = [name for name in PARAMETERS if name not in record]
        if missing:
            raise LawError(f"law record lacks {', '.join(missing)}")
        return cls(**record)

    @property
    def thermal_voltage(self) -> float:
        """kT/q in V, smooth form only."""
        return Boltzmann * self.temperature / elementary_charge

    def overdrive(self, gate):
        """V_g - V_t, clipped at zero as printed or passed through the softplus in the smooth form."""
        excess = np.asarray(gate, dtype=float) - self.threshold
        if self.form == "printed":
            return np.maximum(excess, 0.0)
        scale = self.slope_factor * self.thermal_voltage
        return scale * np.logaddexp(0.0, excess / scale)

    def current(self, gate, drain):
        overdrive = self.overdrive(gate)
        drain = np.asarray(drain, dtype=float)
        saturation = self.saturation_gain * overdrive**self.alpha * (1.0 + self.sigma * drain)
        linear = self.linear_gain * overdrive ** (self.alpha / 2.0) * drain
        return np.minimum(saturation, linear)

    def slopes(self, gate, drain):
        """Exact dI/dV_g and dI/dV_d in A/V.

        Each is the derivative of the branch that current() takes; where the two branches meet
        it is the saturation branch's, and at V_g = V_t in the printed form it is the one from below.
        """
        gate = np.asarray(gate, dtype=float)
        drain = np.asarray(drain, dtype=float)
        overdrive = self.overdrive(gate)
        if self.form == "printed":
            rising = (gate > self.threshold).astype(float)
        else:
            rising = expit((gate - self.threshold) / (self.slope_factor * self.thermal_voltage))

        # d(overdrive)/dV_g over the overdrive, zero where the overdrive is zero or underflows
        with np.errstate(divide="ignore", invalid="ignore"):
            relative = np.where(overdrive > 0.0, rising / overdrive, 0.0)

        saturation = self.saturation_gain * overdrive**self.alpha * (1.0 + self.sigma * drain)
        linear = self.linear_gain * overdrive ** (self.alpha / 2.0) * drain
        on_saturation = saturation <= linear
        by_gate = np.where(on_saturation, self.alpha * saturation, 0.5 * self.alpha * linear) * relative
        by_drain = np.where(
            on_saturation,
            self.saturation_gain * self.sigma * overdrive**self.alpha,
            self.linear_gain * overdrive ** (self.alpha / 2.0),
        )
        return by_gate, by_drain

    def saturation_voltage(self, gate):
        """Drain voltage where the linear branch meets the saturation branch.

        Where sigma K_s (V_g - V_t)^(alpha/2) reaches K_l the linear branch stays below the
        saturation branch at every drain voltage, and the saturation voltage is infinite.
        """
        root = self.overdrive(gate) ** (self.alpha / 2.0)
        headroom = self.linear_gain - self.saturation_gain * self.sigma * root
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(headroom > 0.0, self.saturation_gain * root / headroom, np.inf)

    def as_dict(self) -> dict:
        """The parameters as floats. The printed form writes its five only, so its records are unchanged."""
        record = {name: float(value) for name, value in asdict(self).items() if name in PARAMETERS}
        if self.form == "smooth":
            record.update(form=self.form, slope_factor=float(self.slope_factor), temperature=float(self.temperature))
        return record


@dataclass(frozen=True)
class StageLaw:
    """A stage's pull-down NMOS and pull-up PMOS between rails at 0 and vdd, in V."""

    nmos: AlphaPower
    pmos: AlphaPower
    vdd: float

    def pull_up(self, gate, output):
        return self.pmos.current(self.vdd - np.asarray(gate), self.vdd - np.asarray(output))

    def pull_down(self, gate, output):
        return self.nmos.current(gate, output)

    def current(self, gate, output):
        """Current into the output node, I_p - I_n of Eq. 14b."""
        return self.pull_up(gate, output) - self.pull_down(gate, output)

    def slopes(self, gate, output):
        """Exact dI/dV_gate and dI/dV_output of current(), in A/V, for an integrator's Jacobian."""
        pmos_gate, pmos_drain = self.pmos.slopes(self.vdd - np.asarray(gate), self.vdd - np.asarray(output))
        nmos_gate, nmos_drain = self.nmos.slopes(gate, output)

        # the PMOS magnitudes fall as the node voltages rise
        return -pmos_gate - nmos_gate, -pmos_drain - nmos_drain


@dataclass(frozen=True)
class Driver(StageLaw):
    """An output stage: its law, with C_m gate to drain and C_d at the drain, in F."""

    miller: float
    drain: float
