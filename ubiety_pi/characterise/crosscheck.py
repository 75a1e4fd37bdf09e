"""Second estimates of pin capacitance, leakage and switching energy.

signoff holds these figures to the kit only loosely, so each one is compared here with a different
simulation or a closed-form value: pin capacitance with the small-signal admittance averaged along
the DC transfer, state leakage with the off current of single devices, and internal energy with
the C VDD^2 that a capacitive load must draw.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..kit import Device, KitError, devices
from ..spice.runner import Job, spelled
from . import logic
from .cell import Context, TransitionStore, _state_key, internal_energy, pin_params
from .tables import RAMP_START

# The output must follow the DC transfer at this frequency, so it sits far below the output pole
# of the driven load. On INVx8 with its smallest table load the mean moves by less than 0.01
# percent between 1 and 100 MHz.
ADMITTANCE_FREQUENCY = 1e6

# A 10 mV step puts several points across the Miller peak at the switching threshold; halving it
# moves the INVx8 mean by less than 0.1 percent.
BIAS_STEP = 0.01

# Charge is a state function of the terminal voltages in BSIM-CMG, so a slow ramp's charge over
# swing and the bias average of C(V) are the same quantity. What separates them is the trapezoid
# sum over the Miller peak, gate leakage charge over the ramp window and a ramp that is not quite
# quasi-static, each well under 1 percent. 5 percent keeps margin and still fails a factor of 2.
PIN_CAPACITANCE_TOLERANCE = 0.05

# The single device sees the same model and bias as in the cell to within microvolts. The largest
# current the estimate leaves out is gate tunnelling of the on devices that VDD feeds, about
# 1 pA each against a few nA of off current.
LEAKAGE_TOLERANCE = 0.02

# Internal energy of a transition into a large pure capacitance, as a share of C VDD^2. Crowbar
# current and internal nodes take a few percent there; half C VDD^2 taken off the rising edge
# leaves about 0.5, and C VDD^2 taken off the falling edge about -1.
INTERNAL_SHARE = 0.2

# figures of pin_admittance.sp and crosscheck_device_leakage.sp
CAPACITANCE = "capacitance"
DEVICE_CURRENTS = ("drain_current", "gate_current", "source_current", "bulk_current")


def bias_points(vdd: float, step: float = BIAS_STEP) -> list[float]:
    count = int(round(vdd / step)) + 1
    return [float(v) for v in np.linspace(0.0, vdd, count)]


def mean_over_bias(biases, values) -> float:
    biases = np.asarray(biases, dtype=float)
    return float(np.trapezoid(np.asarray(values, dtype=float), biases) / (biases[-1] - biases[0]))


def admittance_capacitance(
    context: Context, arcs: list[logic.Arc], load: float, frequency: float = ADMITTANCE_FREQUENCY
) -> dict[str, float]:
    """Small-signal capacitance of each input averaged over DC bias from 0 to VDD, in Liberty units.

    The largest over the pin's sensitising side states is kept, as `pin_capacitance` does.
    """
    biases = bias_points(context.corner.vdd)
    figures = tuple(f"{CAPACITANCE}_{k}" for k in range(len(biases)))
    jobs, pins = [], []

    # one bias sweep per side state
    for pin in context.inputs:
        for side in sorted({arc.side for arc in arcs if arc.related == pin}) or [()]:
            params = {
                **pin_params(context, pin, side, load),
                "biases": biases,
                "frequency": frequency,
                "names": spelled((CAPACITANCE,)),
            }
            jobs.append(Job("pin_admittance.sp", params, figures, label=f"{context.cell}-{pin}-admittance", windowed=False))
            pins.append(pin)
    results = context.run(jobs, "pin admittance")

    # largest over side states
    capacitance: dict[str, float] = {}
    for pin, found in zip(pins, results):
        mean = mean_over_bias(biases, [found[name] for name in figures]) / context.capacitance
        capacitance[pin] = max(capacitance.get(pin, float("-inf")), mean)
    return capacitance


def off_current(context: Context, device: Device) -> float:
    """Current one device takes from VDD with Vgs = 0, |Vds| = VDD and bulk on source, in amperes.

    We count the terminals that sit at VDD other than the gate: the drain of an n device, the
    source and bulk of a p device. In the cell the gate hangs on the input pin, so what flows
    through it is not drawn from VDD.
    """
    vdd = context.corner.vdd
    n_type = device.polarity == "nmos"
    params = {
        "models": str(context.corner.models),
        "temperature": context.corner.temperature,
        "model": device.model,
        "length": device.length,
        "fins": device.fins,
        "drain_level": vdd if n_type else 0.0,
        "source_level": 0.0 if n_type else vdd,
        "names": spelled(DEVICE_CURRENTS),
    }
    job = Job("crosscheck_device_leakage.sp", params, DEVICE_CURRENTS, label=f"{device.model}-off", windowed=False)
    (found,) = context.run([job], f"{device.model} off current")
    drain, _, source, bulk = (found[name] for name in DEVICE_CURRENTS)
    return drain if n_type else source + bulk


def parallel_off_current(context: Context, rail: str) -> tuple[int, float]:
    """Count and single-device off current of the devices whose source is on rail.

    Their product is the state leakage when that whole network is off and alike, as in an inverter.
    """
    chosen = [d for d in devices(context.netlist, context.cell) if d.source.upper() == rail.upper()]
    if not chosen:
        raise KitError(f"{context.cell}: no device has its source on {rail}")
    kinds = sorted({(d.model, d.length, d.fins) for d in chosen})
    if len(kinds) != 1:
        raise KitError(f"{context.cell}: devices on {rail} are not alike ({kinds})")
    return len(chosen), off_current(context, chosen[0])


@dataclass(frozen=True)
class TransitionEnergy:
    """Energies of one simulated transition in joules."""

    output_edge: str
    supply: float
    leakage: float
    load: float
    internal: float

    @property
    def internal_share(self) -> float:
        return self.internal / self.load


def plausible_internal_energy(transition: TransitionEnergy) -> bool:
    """Whether the internal energy is a small share of C VDD^2, and positive where the load charges.

    On the falling output the input's coupling to VDD hands charge back to the supply, so a fast
    input into a large load may leave the internal energy a little below zero.
    """
    share = transition.internal_share
    if transition.output_edge == "rise":
        return 0.0 < share < INTERNAL_SHARE
    return abs(share) < INTERNAL_SHARE


def transition_energy(
    context: Context, arc: logic.Arc, input_edge: str, slew: float, load: float, power: dict
) -> TransitionEnergy:
    """Supply, leakage, load and internal energy of one transition, from the characterisation's own run.

    `power` is the supply power per input state from `static_states`.
    """
    store = TransitionStore(context, [arc])
    store.fill([slew], [load], "transition energy")
    measured = store.values[(arc, input_edge, slew, load)]
    charge, window = measured.charge, measured.window

    # leakage either side of the input crossing
    output_edge = arc.output_edge(input_edge)
    side = dict(arc.side)
    start, end = (0, 1) if input_edge == "rise" else (1, 0)
    before = power[_state_key({**side, arc.related: start})]
    after = power[_state_key({**side, arc.related: end})]
    crossing = (RAMP_START + context.full_ramp(slew) / 2) * context.time

    vdd = context.corner.vdd
    capacitance = load * context.capacitance
    internal = internal_energy(charge, window, crossing, before, after, capacitance, vdd, output_edge)
    return TransitionEnergy(
        output_edge=output_edge,
        supply=vdd * charge,
        leakage=before * crossing + after * (window - crossing),
        load=capacitance * vdd**2,
        internal=float(internal),
    )
