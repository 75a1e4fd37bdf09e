"""Output-stage tracing, gate choice, and the first landing's output-stage decks kept as the baseline."""


import numpy as np
import pytest

from ubiety_pi.characterise import logic
from ubiety_pi.characterise import cell
from ubiety_pi.characterise.cell import open_cell
from ubiety_pi.drivers import DriverError, baseline, stage
from ubiety_pi.kit import Device, Kit
from ubiety_pi.spice.runner import SimulationError, Table, read_table

XOR = "XOR2xp5_ASAP7_75t_L"
BUFFER = "BUFx4_ASAP7_75t_L"
INVERTER = "INVx8_ASAP7_75t_SL"


def netlist_of(cell):
    text = Kit().prepare_netlist(cell)
    return text, stage.read_netlist(text, cell)


def xor_levels(a, b):
    # the XOR2xp5 output stage is gated by A, B and their NOR, net 5 of the netlist
    return {"A": a, "B": b, "5": int(not (a or b))}


@pytest.mark.parametrize("side, expected", [(1, "A"), (0, "5")])
@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_xor_gate_is_a_with_b_high_and_the_internal_net_with_b_low(side, expected, input_edge):
    _, netlist = netlist_of(XOR)
    devices = stage.output_stage(netlist, "Y")
    start, end = (0, 1) if input_edge == "rise" else (1, 0)
    output_edge = input_edge if side == 0 else logic.other(input_edge)

    gate = stage.choose_gate(netlist, devices, "Y", xor_levels(start, side), xor_levels(end, side), output_edge, ["A", "B"])

    assert gate == expected


def test_full_adder_sum_takes_its_carry_output_as_gate_over_the_pin():
    _, netlist = netlist_of("FAx1_ASAP7_75t_R")
    devices = stage.output_stage(netlist, "SN")

    def levels(carry_in):
        carry = int(1 + 0 + carry_in >= 2)
        return {"A": 1, "B": 0, "CI": carry_in, "CON": 1 - carry}

    # CI and CON both toggle on SN's devices; CON follows CI and so sets the timing
    gate = stage.choose_gate(netlist, devices, "SN", levels(0), levels(1), "rise", ["A", "B", "CI"])

    assert gate == "CON"


def nand_of_two_nets():
    devices = (
        Device("NM0", "Y", "X1", "MID", "VSS", "nmos_slvt", "2e-08", "3"),
        Device("NM1", "MID", "X2", "VSS", "VSS", "nmos_slvt", "2e-08", "3"),
        Device("NM2", "Y", "X1", "VDD", "VDD", "pmos_slvt", "2e-08", "3"),
        Device("NM3", "Y", "X2", "VDD", "VDD", "pmos_slvt", "2e-08", "3"),
    )
    return stage.Netlist("NAND", ("VSS", "VDD", "X1", "X2", "Y"), devices, {})


@pytest.mark.parametrize("inputs, message", [([], "internal nets X1, X2 all toggle"), (["X1", "X2"], "found X1, X2")])
def test_two_gates_toggling_together_are_refused(inputs, message):
    netlist = nand_of_two_nets()
    devices = stage.output_stage(netlist, "Y")

    with pytest.raises(stage.StageError, match=message):
        stage.choose_gate(netlist, devices, "Y", {"X1": 0, "X2": 0}, {"X1": 1, "X2": 1}, "fall", inputs)


def test_gate_choice_refuses_states_that_do_not_switch_the_stage():
    _, netlist = netlist_of(XOR)
    devices = stage.output_stage(netlist, "Y")

    with pytest.raises(stage.StageError, match="does not switch"):
        stage.choose_gate(netlist, devices, "Y", xor_levels(0, 0), xor_levels(0, 0), "rise", ["A", "B"])


def test_buffer_output_stage_is_the_second_inverter():
    text, netlist = netlist_of(BUFFER)
    devices = stage.output_stage(netlist, "Y")

    assert sorted(device.name for device in devices) == ["NM1", "NM2", "NM3", "NM4", "NM6", "NM7", "NM8", "NM9"]
    assert stage.gate_nets(netlist, devices) == ["4"]

    # only the stage's own rail terminals move to the stage rails
    node = netlist.node_of("4")
    lines = {line.split()[0]: line.split() for line in stage.stage_netlist(text, netlist, devices, [node]).splitlines() if line.startswith("NM")}
    assert lines["NM1"][3] == "VSS_STAGE" and lines["NM1"][4] == "VSS"
    assert lines["NM6"][3] == "VDD_STAGE" and lines["NM6"][4] == "VDD"
    assert lines["NM0"][1] == "VSS" and lines["NM5"][1] == "VDD"
    assert stage.stage_ports(netlist, devices, [node])[-3:] == ["VDD_STAGE", "VSS_STAGE", node]


def test_probe_refuses_a_node_ngspice_cannot_name():
    with pytest.raises(stage.StageError):
        stage.probe("N_M1_g;x")


def test_capacitance_from_two_ramps_removes_the_stage_current():
    vdd, capacitance, current = 0.7, 1.3e-15, 2e-4
    first, second = baseline.CHARGE_RAMPS

    # charge of a held stage: C VDD plus the DC current over twice the ramp time
    def charges(gate_share):
        return [
            {"gate_charge": gate_share * capacitance * vdd + ramp * 1e-9, "output_charge": capacitance * vdd + 2 * ramp * current}
            for ramp in (first, second)
        ]

    flat = {f"{name}_{k}": value for k in range(baseline.ADMITTANCE_BIASES) for name, value in
            (("gate_capacitance", 0.25 * capacitance), ("output_capacitance", capacitance))}
    found = baseline.capacitances(vdd, charges(0.25) + charges(0.25), [flat, flat])

    assert found["miller"] == pytest.approx(0.25 * capacitance, rel=1e-9)
    assert found["drain"] == pytest.approx(0.75 * capacitance, rel=1e-9)
    assert found["miller_ac"] == pytest.approx(0.25 * capacitance, rel=1e-12)


def test_swing_mean_is_the_trapezoid_over_the_biases():
    # a capacitance rising linearly with bias averages to its middle value
    values = np.linspace(1.0, 3.0, baseline.ADMITTANCE_BIASES)
    assert baseline._swing_mean(values) == pytest.approx(2.0)
    assert baseline._swing_mean([1.0, 3.0, 3.0]) == pytest.approx(2.5)


class _Decks:
    def __init__(self, vdd=0.7, pin=False):
        self.context = type("Context", (), {"corner": type("Corner", (), {"vdd": vdd})(), "cell": "CELL"})()
        arc = logic.Arc("Y", "A", (), "positive_unate")
        self.item = baseline.StageArc(arc, "A" if pin else "4", "A" if pin else "N_M1_g")


def test_gate_that_swings_short_of_ninety_percent_is_rejected():
    inputs = np.linspace(0.0, 0.7, 281)
    just_short = np.clip((inputs - 0.3) * 20, 0.0, 0.9 * 0.7 - 1e-3)
    just_over = np.clip((inputs - 0.3) * 20, 0.0, 0.9 * 0.7 + 1e-3)

    assert "swings" in baseline.gate_transfer(_Decks(), np.array([inputs, just_short]))["rejected"]
    assert "rejected" not in baseline.gate_transfer(_Decks(), np.array([inputs, just_over]))


def test_gate_that_turns_back_is_rejected():
    inputs = np.linspace(0.0, 0.7, 281)
    gate = 0.7 * np.sin(np.pi * inputs / 0.7)

    assert "one way" in baseline.gate_transfer(_Decks(), np.array([inputs, gate]))["rejected"]


def test_inverting_transfer_is_inverted_along_the_gate():
    inputs = np.linspace(0.0, 0.7, 281)
    gate = 0.7 - np.clip((inputs - 0.3) * 10, 0.0, 0.7)

    found = baseline.gate_transfer(_Decks(), np.array([inputs, gate]))

    pairs = np.array(found["pairs"])
    assert np.all(np.diff(pairs[:, 0]) > 0)
    middle = len(pairs) // 2
    assert pairs[middle, 1] == pytest.approx(0.3 + (0.7 - pairs[middle, 0]) / 10, abs=2e-3)


def test_currents_that_do_not_add_up_at_the_output_stop_the_fit():
    shape = (baseline.GATE_POINTS, baseline.DRAIN_POINTS)
    gate, output = np.meshgrid(np.linspace(0, 0.7, shape[0]), np.linspace(0, 0.7, shape[1]), indexing="ij")
    down = 1e-3 * np.clip(gate - 0.2, 0, None) * output
    up = 1e-3 * np.clip(0.5 - gate, 0, None) * (0.7 - output)
    leak = 2 * baseline.SEPARATION_SHARE * down.max()
    values = np.array([np.zeros(gate.size), *(v.ravel() for v in (gate, output, up, down, down - up + leak))])

    with pytest.raises(DriverError, match="outside the traced stage"):
        baseline.fit_stage(_Decks(), values)


def test_sweep_table_of_a_dc_run_restarts_its_scale(tmp_path):
    table = Table("sweep.txt", ("gate",), 4, scale="v-sweep")
    (tmp_path / "sweep.txt").write_text("v-sweep gate\n0 0\n0.5 0\n0 0.5\n0.5 0.5\n")
    assert read_table(tmp_path / "sweep.txt", table).shape == (2, 4)

    as_time = Table("sweep.txt", ("gate",), 4)
    (tmp_path / "sweep.txt").write_text("time gate\n0 0\n0.5 0\n0 0.5\n0.5 0.5\n")
    with pytest.raises(SimulationError, match="do not rise"):
        read_table(tmp_path / "sweep.txt", as_time)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="not written"):
        read_table(tmp_path / "sweep.txt", Table("sweep.txt", baseline.SWEEP_FIGURES, 540, scale="v-sweep"))


@pytest.mark.spice
def test_miller_capacitance_from_charge_agrees_with_ac_admittance(tmp_path):
    context = open_cell(INVERTER, "tt", tmp_path)
    _, netlist = netlist_of(INVERTER)
    devices = {"Y": stage.output_stage(netlist, "Y")}
    item = baseline.StageArc(logic.Arc("Y", "A", (), "negative_unate"), "A", "A")
    decks = baseline.StageDecks(context, netlist, devices, item)
    transfer = {"pairs": [(0.0, 0.0), (0.7, 0.7)]}

    charge = context.run(baseline.charge_jobs(decks, transfer), "charge")
    admittance = context.run(baseline.admittance_jobs(decks, transfer), "admittance")
    found = baseline.capacitances(context.corner.vdd, charge, admittance)

    # both ways agree to 2 %, which a factor of 2 or a lost tail of charge would break
    assert found["miller"] == pytest.approx(found["miller_ac"], rel=0.02)
    assert found["drain"] == pytest.approx(found["drain_ac"], rel=0.05)
    assert 0.5e-15 < found["miller"] < 3e-15


@pytest.mark.spice
@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_gate_ramp_deck_times_an_rc_gate(tmp_path, input_edge):
    context = open_cell(INVERTER, "tt", tmp_path)
    _, netlist = netlist_of(INVERTER)
    devices = {"Y": stage.output_stage(netlist, "Y")}
    item = baseline.StageArc(logic.Arc("Y", "A", (), "negative_unate"), "A", "A")
    decks = baseline.StageDecks(context, netlist, devices, baseline.StageArc(item.arc, "4", "N_M1_g"))

    # a stand-in cell whose gate net is the input through 1 kOhm into 1 fF, the sense of an
    # inverting arc's output-stage gate; on a ramp much slower than RC the gate lags the input
    # by RC = 1 ps and keeps its 10-90 time
    decks.netlist_text = f""".subckt {INVERTER} VSS VDD A Y vdd_stage vss_stage gate
rgate A gate 1k
cgate gate 0 1f
rout Y 0 1meg
.ends"""
    store = cell.TransitionStore(context, [item.arc])
    ((edge, slew, job),) = [entry for entry in baseline.gate_ramp_jobs(decks, store, [40.0], 5.76) if entry[0] == input_edge]

    (figures,) = context.run([job], "gate ramp")

    full = context.full_ramp(40.0) * context.time
    assert figures["delay"] == pytest.approx(1e-12, rel=0.01)
    assert figures["transition"] == pytest.approx(0.8 * full, rel=0.005)


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_internal_gate_waveform_keeps_its_measured_delay_and_transition(tmp_path, input_edge):
    context = open_cell(INVERTER, "tt", tmp_path)
    arc = logic.Arc("Y", "A", (), "negative_unate")
    item = baseline.StageArc(arc, "4", "N_M1_g")
    delay, transition = 3e-12, 12e-12
    ramp = baseline.gate_waveform(context, item, input_edge, 40.0, {input_edge: {"40": {"delay": delay, "transition": transition}}})

    vdd = context.corner.vdd
    crossing = (baseline.RAMP_START + context.full_ramp(40.0) / 2) * context.time + delay
    rising = input_edge == "rise"
    assert ramp.voltage(crossing) == pytest.approx(vdd / 2)
    low, high = ramp.voltage(crossing - 0.4 * transition / 0.8), ramp.voltage(crossing + 0.4 * transition / 0.8)
    assert (low, high) == (pytest.approx(0.1 * vdd if rising else 0.9 * vdd), pytest.approx(0.9 * vdd if rising else 0.1 * vdd))


def test_pin_gate_waveform_is_the_input_ramp(tmp_path):
    context = open_cell(INVERTER, "tt", tmp_path)
    item = baseline.StageArc(logic.Arc("Y", "A", (), "negative_unate"), "A", "A")
    ramp = baseline.gate_waveform(context, item, "fall", 40.0, None)

    corners = cell.ramp_points(context, context.full_ramp(40.0), context.corner.vdd, 0.0)
    assert list(zip(ramp.times, ramp.voltages)) == corners


def test_stage_arc_is_a_value_to_key_on():
    arc = logic.Arc("Y", "A", (("B", 0),), "positive_unate")
    first, second = baseline.StageArc(arc, "5", "N_M3_g"), baseline.StageArc(arc, "5", "N_M3_g")

    assert {first: "fit"}[second] == "fit"
    assert len({first, second, baseline.StageArc(arc, "A", "A")}) == 2
    with pytest.raises(AttributeError):
        first.gate_net = "A"
