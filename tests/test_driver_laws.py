"""The smooth alpha-power law against the printed one, the law's record, and the stage law's current and slopes."""

import json
import math

import numpy as np
import pytest
from scipy.constants import zero_Celsius

from ubiety_pi.drivers.alpha_power import AlphaPower, Driver, LawError, StageLaw

VDD = 0.7
ROOM = zero_Celsius + 25.0

PRINTED = {
    "nmos": AlphaPower(saturation_gain=5e-4, linear_gain=1.6e-3, threshold=0.2, alpha=1.3, sigma=0.3),
    "pmos": AlphaPower(saturation_gain=3.5e-4, linear_gain=1.1e-3, threshold=0.25, alpha=1.6, sigma=0.15),
}
SLOPE_FACTORS = {"nmos": 1.6, "pmos": 1.4}
SMOOTH = {
    name: AlphaPower(**law.as_dict(), form="smooth", slope_factor=SLOPE_FACTORS[name], temperature=ROOM)
    for name, law in PRINTED.items()
}

# Central differences over 1 uV. Away from the knees their truncation error is below 1e-8 of the
# slope and their rounding about 1e-13 A/V, so 1e-6 relative and 1e-12 A/V are generous.
STEP_VOLTS = 1e-6
SLOPE_RELATIVE = 1e-6
SLOPE_ABSOLUTE = 1e-12

# Points this close to a knee (the threshold, or the saturation voltage) are left out of the
# finite-difference check, which needs one branch on both sides of the step.
KNEE_MARGIN = 0.01


def scale(name):
    return SMOOTH[name].slope_factor * SMOOTH[name].thermal_voltage


def test_thermal_voltage_at_room_temperature():
    # k/q is 1.380649e-23 / 1.602176634e-19 = 8.617333262e-5 V/K, exact in SI units
    assert SMOOTH["nmos"].thermal_voltage == pytest.approx(8.617333262e-5 * 298.15, rel=1e-9)


@pytest.mark.parametrize("name", ["nmos", "pmos"])
@pytest.mark.parametrize("drain", [0.05, VDD], ids=["linear", "saturation"])
def test_smooth_meets_printed_well_above_threshold(name, drain):
    # 20 n phi_t above V_t the softplus exceeds the overdrive by n phi_t ln(1 + e^-20), about 1e-10 of it
    gate = PRINTED[name].threshold + 20.0 * scale(name)
    on_linear = drain < PRINTED[name].saturation_voltage(gate)
    assert on_linear == (drain == 0.05)

    assert SMOOTH[name].current(gate, drain) == pytest.approx(PRINTED[name].current(gate, drain), rel=1e-6)
    assert SMOOTH[name].saturation_voltage(gate) == pytest.approx(PRINTED[name].saturation_voltage(gate), rel=1e-6)


@pytest.mark.parametrize("name", ["nmos", "pmos"])
def test_smooth_overdrive_does_not_overflow(name):
    # e^1000 overflows a double, while ln(1 + e^1000) rounds to 1000
    gate = PRINTED[name].threshold + 1000.0 * scale(name)
    with np.errstate(over="raise"):
        smooth = SMOOTH[name].current(gate, VDD)
        slopes = SMOOTH[name].slopes(gate, VDD)

    assert smooth == pytest.approx(PRINTED[name].current(gate, VDD), rel=1e-12)
    np.testing.assert_allclose(slopes, PRINTED[name].slopes(gate, VDD), rtol=1e-12)


@pytest.mark.parametrize("name", ["nmos", "pmos"])
def test_smooth_conducts_below_threshold(name):
    gate = PRINTED[name].threshold - np.linspace(0.0, 0.3, 7)
    smooth = SMOOTH[name].current(gate, VDD)

    assert (PRINTED[name].current(gate, VDD) == 0.0).all()
    assert (smooth > 0.0).all()
    assert (np.diff(smooth) < 0.0).all()


@pytest.mark.parametrize("name", ["nmos", "pmos"])
def test_subthreshold_current_falls_by_e_to_the_alpha_per_n_phi_t(name):
    # Far below threshold the overdrive is n phi_t e^x to within e^x / 2 of itself, and the
    # saturation branch, which varies as the overdrive to the alpha, is the smaller.
    law = SMOOTH[name]
    gate = law.threshold - np.array([10.0, 11.0]) * scale(name)
    assert (VDD > law.saturation_voltage(gate)).all()

    upper, lower = law.current(gate, VDD)
    assert upper / lower == pytest.approx(math.exp(law.alpha), rel=1e-4)


@pytest.mark.parametrize("law", [PRINTED["nmos"], SMOOTH["pmos"]], ids=["printed", "smooth"])
def test_record_round_trips_through_json(law):
    record = json.loads(json.dumps(law.as_dict()))

    assert AlphaPower(**record) == law
    assert AlphaPower.from_dict(record) == law


def test_printed_record_keeps_its_five_fields():
    assert PRINTED["nmos"].as_dict() == {
        "saturation_gain": 5e-4, "linear_gain": 1.6e-3, "threshold": 0.2, "alpha": 1.3, "sigma": 0.3,
    }


@pytest.mark.parametrize(
    "change, message",
    [
        ({"threshold": None}, "lacks threshold"),
        ({"form": "bsim"}, "unknown law form 'bsim'"),
        ({"slope_factor": None}, "needs both slope_factor and temperature"),
        ({"temperature": None}, "needs both slope_factor and temperature"),
        ({"mobility": 1.0}, "unknown fields mobility"),
        ({"alpha": "1.3"}, "alpha must be a finite number"),
        ({"sigma": math.nan}, "sigma must be a finite number"),
        ({"slope_factor": 0.0}, "must be positive"),
        ({"temperature": -1.0}, "must be positive"),
    ],
)
def test_garbled_record_is_refused(change, message):
    record = {**SMOOTH["nmos"].as_dict(), **change}
    record = {name: value for name, value in record.items() if value is not None}

    with pytest.raises(LawError, match=message):
        AlphaPower.from_dict(record)


def test_printed_law_refuses_smooth_parameters():
    with pytest.raises(LawError, match="printed law takes no slope_factor"):
        AlphaPower.from_dict({**PRINTED["nmos"].as_dict(), "slope_factor": 1.5})


def test_smallest_positive_slope_factor_is_taken():
    law = AlphaPower.from_dict({**SMOOTH["nmos"].as_dict(), "slope_factor": 5e-324})

    assert law.slope_factor == 5e-324


def test_record_must_be_a_dict():
    with pytest.raises(LawError, match="must be a dict"):
        AlphaPower.from_dict([5e-4, 1.6e-3, 0.2, 1.3, 0.3])


def grid():
    # off the 50 mV steps, so that no point sits on a threshold, and past both rails
    return np.meshgrid(np.linspace(-0.27, 0.97, 32), np.linspace(-0.29, 0.99, 33), indexing="ij")


@pytest.mark.parametrize("laws", [PRINTED, SMOOTH], ids=["printed", "smooth"])
def test_stage_law_current_is_the_drivers(laws):
    gate, output = grid()
    stage = StageLaw(laws["nmos"], laws["pmos"], VDD)
    driver = Driver(laws["nmos"], laws["pmos"], VDD, 1e-15, 2e-15)
    expected = laws["pmos"].current(VDD - gate, VDD - output) - laws["nmos"].current(gate, output)

    np.testing.assert_array_equal(stage.current(gate, output), expected)
    np.testing.assert_array_equal(driver.current(gate, output), expected)


def away_from_knees(law, gate, drain):
    away = np.abs(drain - law.saturation_voltage(gate)) > KNEE_MARGIN
    if law.form == "printed":
        away &= np.abs(gate - law.threshold) > KNEE_MARGIN
    return away


@pytest.mark.parametrize("laws", [PRINTED, SMOOTH], ids=["printed", "smooth"])
def test_slopes_match_central_differences(laws):
    gate, output = grid()
    stage = StageLaw(laws["nmos"], laws["pmos"], VDD)
    kept = away_from_knees(laws["nmos"], gate, output) & away_from_knees(laws["pmos"], VDD - gate, VDD - output)

    # the check covers both branches of both devices and the gate below either threshold
    devices = ((laws["nmos"], gate, output), (laws["pmos"], VDD - gate, VDD - output))
    for law, gate_magnitude, drain_magnitude in devices:
        saturated = drain_magnitude > law.saturation_voltage(gate_magnitude)
        below = gate_magnitude < law.threshold
        assert (kept & saturated & ~below).any() and (kept & ~saturated & ~below).any() and (kept & below).any()

    by_gate, by_output = stage.slopes(gate, output)
    step = STEP_VOLTS
    gate_difference = (stage.current(gate + step, output) - stage.current(gate - step, output)) / (2 * step)
    output_difference = (stage.current(gate, output + step) - stage.current(gate, output - step)) / (2 * step)

    np.testing.assert_allclose(by_gate[kept], gate_difference[kept], rtol=SLOPE_RELATIVE, atol=SLOPE_ABSOLUTE)
    np.testing.assert_allclose(by_output[kept], output_difference[kept], rtol=SLOPE_RELATIVE, atol=SLOPE_ABSOLUTE)


def test_printed_slope_at_threshold_is_the_one_from_below():
    law = PRINTED["nmos"]
    by_gate, by_drain = law.slopes(law.threshold, 0.4)

    assert by_gate == 0.0 and by_drain == 0.0
