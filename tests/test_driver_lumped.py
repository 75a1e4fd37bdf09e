"""The driver into a lumped load against hand calculations: RC discharge, constant current, Miller divider."""

import math

import numpy as np
import pytest

from ubiety_pi.drivers.alpha_power import AlphaPower, Driver
from ubiety_pi.drivers.lumped import LumpedError, Ramp, Waveform, crossing, delay_and_slew, respond

VDD = 0.7
STEP_AT = 10e-12
LOAD = 10e-15

# A ramp cannot hold a true step. This one is over within 1e-18 s, which moves a crossing
# picoseconds later by far less than the 0.1 % the tests allow.
STEP_TIME = 1e-18

# threshold above the supply, so no current at any gate or output voltage
OFF = AlphaPower(1e-3, 1e-3, 2 * VDD, 1.3, 0.0)

# K_s so large that min() always takes the linear branch, a conductance at a full gate
RESISTOR = AlphaPower(1e3, 1.6e-3, 0.2, 1.3, 0.0)
CONDUCTANCE = 1.6e-3 * (VDD - 0.2) ** 0.65

# K_l so large that the linear branch wins only within a microvolt of the rail
CURRENT_SOURCE = AlphaPower(5e-4, 1e3, 0.2, 1.3, 0.0)
SATURATION_CURRENT = 5e-4 * (VDD - 0.2) ** 1.3

INVERTER = Driver(
    AlphaPower(5e-4, 1.6e-3, 0.2, 1.3, 0.3), AlphaPower(4e-4, 1.3e-3, 0.2, 1.3, 0.3), VDD, 1e-15, 2e-15
)


def rising_step() -> Ramp:
    return Ramp.linear(STEP_AT, STEP_TIME, 0.0, VDD)


def falling_step() -> Ramp:
    return Ramp.linear(STEP_AT, STEP_TIME, VDD, 0.0)


@pytest.mark.parametrize("load, drain", [(LOAD, 0.0), (0.6 * LOAD, 0.4 * LOAD)])
def test_conductance_discharges_exponentially(load, drain):
    tau = LOAD / CONDUCTANCE
    driver = Driver(RESISTOR, OFF, VDD, 0.0, drain)

    delay, slew = delay_and_slew(
        driver, rising_step(), load, STEP_AT + 5 * tau, STEP_AT,
        0.5 * VDD, 0.2 * VDD, 0.8 * VDD, "fall", start=VDD,
    )

    assert delay == pytest.approx(math.log(2) * tau, rel=1e-3)
    assert slew == pytest.approx(math.log(4) * tau, rel=1e-3)


def test_saturated_device_falls_linearly():
    driver = Driver(CURRENT_SOURCE, OFF, VDD, 0.0, 0.0)
    full_swing = LOAD * VDD / SATURATION_CURRENT

    delay, slew = delay_and_slew(
        driver, rising_step(), LOAD, STEP_AT + 1.2 * full_swing, STEP_AT,
        0.5 * VDD, 0.2 * VDD, 0.8 * VDD, "fall", start=VDD,
    )

    assert delay == pytest.approx(0.5 * full_swing, rel=1e-3)
    assert slew == pytest.approx(0.6 * full_swing, rel=1e-3)


@pytest.mark.parametrize("start", [None, 0.3])
def test_miller_capacitance_divides_the_gate_swing(start):
    driver = Driver(OFF, OFF, VDD, 1e-15, 2e-15)
    load = 5e-15
    share = driver.miller / (load + driver.miller + driver.drain)

    waveform = respond(driver, Ramp.linear(STEP_AT, 20e-12, 0.0, VDD), load, 50e-12, start)

    base = 0.0 if start is None else start
    assert waveform.voltage[0] == pytest.approx(base, abs=1e-12)
    assert waveform.at(STEP_AT + 10e-12) == pytest.approx(base + 0.5 * share * VDD, abs=1e-6)
    assert waveform.voltage[-1] == pytest.approx(base + share * VDD, abs=1e-6)


def test_rising_output_mirrors_falling_output():
    # Uneven thresholds, mirrored about half the supply, catch a swapped edge or slew pair.
    tau = LOAD / CONDUCTANCE
    stop = STEP_AT + 5 * tau

    fall = delay_and_slew(
        Driver(RESISTOR, OFF, VDD, 0.0, 0.0), rising_step(), LOAD, stop, STEP_AT,
        0.4 * VDD, 0.1 * VDD, 0.7 * VDD, "fall", start=VDD,
    )
    rise = delay_and_slew(
        Driver(OFF, RESISTOR, VDD, 0.0, 0.0), falling_step(), LOAD, stop, STEP_AT,
        0.6 * VDD, 0.3 * VDD, 0.9 * VDD, "rise", start=0.0,
    )

    assert rise == pytest.approx(fall, rel=1e-6)
    assert rise[0] == pytest.approx(math.log(2.5) * tau, rel=1e-3)
    assert rise[1] == pytest.approx(math.log(7) * tau, rel=1e-3)


def test_dense_response_crosses_to_a_femtosecond():
    tau = LOAD / CONDUCTANCE
    driver = Driver(RESISTOR, OFF, VDD, 0.0, 0.0)
    waveform = respond(driver, Ramp((0.0,), (VDD,)), LOAD, 5 * tau, start=VDD)

    for fraction in (0.9, 0.5, 0.123, 0.02):
        time = crossing(waveform, fraction * VDD, "fall")
        assert time not in waveform.time
        assert time == pytest.approx(tau * math.log(1 / fraction), abs=1e-15)


def test_crossing_root_finds_between_coarse_samples():
    tau = 10e-12
    time = np.array([0.0, 10e-12, 20e-12])
    waveform = Waveform(time, VDD * np.exp(-time / tau), lambda t: VDD * np.exp(-np.asarray(t) / tau))

    assert crossing(waveform, 0.5 * VDD, "fall") == pytest.approx(math.log(2) * tau, abs=1e-18)
    with pytest.raises(LumpedError, match="never falls"):
        crossing(waveform, 0.01, "fall")
    with pytest.raises(LumpedError, match="never rises"):
        crossing(waveform, 0.5 * VDD, "rise")
    with pytest.raises(LumpedError, match="edge"):
        crossing(waveform, 0.5 * VDD, "up")


def test_start_defaults_to_the_resting_output():
    assert respond(INVERTER, Ramp((0.0,), (0.0,)), LOAD, 1e-12).voltage[0] == VDD
    assert respond(INVERTER, Ramp((0.0,), (VDD,)), LOAD, 1e-12).voltage[0] == 0.0

    waveform = respond(INVERTER, Ramp((0.0,), (0.5 * VDD,)), LOAD, 100e-12)
    assert abs(INVERTER.current(0.5 * VDD, waveform.voltage[0])) < 1e-12
    assert waveform.voltage[-1] == pytest.approx(waveform.voltage[0], abs=1e-6)


def test_inverter_delay_and_slew_are_positive():
    gate = Ramp.linear(STEP_AT, 20e-12, 0.0, VDD)
    delay, slew = delay_and_slew(
        INVERTER, gate, LOAD, 200e-12, 20e-12, 0.5 * VDD, 0.2 * VDD, 0.8 * VDD, "fall"
    )

    assert 0 < delay < 100e-12
    assert 0 < slew < 100e-12


def test_short_run_and_bad_arguments_raise():
    gate = rising_step()
    driver = Driver(RESISTOR, OFF, VDD, 0.0, 0.0)
    thresholds = (STEP_AT, 0.5 * VDD, 0.2 * VDD, 0.8 * VDD, "fall")

    with pytest.raises(LumpedError, match="never falls"):
        delay_and_slew(driver, gate, LOAD, STEP_AT + 0.5 * LOAD / CONDUCTANCE, *thresholds, start=VDD)
    with pytest.raises(LumpedError, match="positive"):
        delay_and_slew(driver, gate, 0.0, 100e-12, *thresholds)
    with pytest.raises(LumpedError, match="positive"):
        respond(driver, gate, LOAD, -1e-12)
    with pytest.raises(LumpedError, match="below"):
        delay_and_slew(driver, gate, LOAD, 100e-12, STEP_AT, 0.5 * VDD, 0.8 * VDD, 0.2 * VDD, "fall")


def test_ramp_voltage_and_slope():
    ramp = Ramp((10e-12, 30e-12, 40e-12), (0.0, 0.7, 0.2))

    assert ramp.voltage(20e-12) == pytest.approx(0.35)
    assert ramp.slope(20e-12) == pytest.approx(0.7 / 20e-12)
    assert ramp.voltage(35e-12) == pytest.approx(0.45)
    assert ramp.slope(35e-12) == pytest.approx(-0.5 / 10e-12)

    assert ramp.voltage(30e-12) == pytest.approx(0.7)
    assert ramp.slope(10e-12) == pytest.approx(0.7 / 20e-12)
    assert ramp.slope(30e-12) == pytest.approx(-0.5 / 10e-12)

    assert ramp.voltage(0.0) == 0.0
    assert ramp.slope(0.0) == 0.0
    assert ramp.voltage(1e-9) == pytest.approx(0.2)
    assert ramp.slope(40e-12) == 0.0
    assert ramp.slope(1e-9) == 0.0

    assert Ramp.linear(1e-12, 2e-12, VDD, 0.0) == Ramp((1e-12, 3e-12), (VDD, 0.0))


@pytest.mark.parametrize(
    "times, voltages",
    [((), ()), ((1e-12, 2e-12), (0.0,)), ((1e-12, 1e-12), (0.0, VDD)), ((2e-12, 1e-12), (0.0, VDD))],
)
def test_bad_ramp_raises(times, voltages):
    with pytest.raises(LumpedError):
        Ramp(times, voltages)


def test_ramp_of_no_duration_raises():
    with pytest.raises(LumpedError, match="rise"):
        Ramp.linear(1e-12, 0.0, 0.0, VDD)
