"""The xtalk bench's worst figures, its refusals, and the committed cell-driven bus cases."""

import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest
import yaml

from ubiety_pi.benches import xtalk as bench
from ubiety_pi.drivers.gate import WRITTEN
from ubiety_pi.drivers.library import read_cell
from ubiety_pi.kit import parse_liberty_file
from ubiety_pi.lines import coupled
from ubiety_pi.lines.buses import CORNERS, SCENARIOS, CaseError, read_bus, read_buses

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "xtalk"
PICO = 1e-12


def record(name, delays=None, peaks=None):
    """A bench record whose MRTD and FDTD errors are given per scenario; the rest are zero."""
    delays, peaks = delays or {}, peaks or {}
    errors = {}
    for scenario in SCENARIOS:
        if scenario.mode == "functional":
            errors[scenario.name] = {"peak_error_v": peaks.get(scenario.name, 0.0), "peak_time_error_s": 0.0}
        else:
            model, reference = delays.get(scenario.name, (1e-12, 1e-12))
            errors[scenario.name] = {
                "delay_error_s": model - reference,
                "delay_share": coupled.bound_share(model, reference),
            }
    return {"case": name, "mrtd": {"errors": errors}, "fdtd": {"errors": errors}}


def cases_named(*names):
    case = read_bus(CASES / "invx8_m2_20um.yaml")
    return [replace(case, name=name) for name in names]


def figure(lines, name):
    for line in lines:
        match = re.fullmatch(rf"{name} = (\S+)", line)
        if match:
            return float(match.group(1))
    raise AssertionError(f"{name} not printed")


@pytest.mark.parametrize("order", [("short", "long"), ("long", "short")])
def test_shares_of_both_cases_pass_in_either_order(order):
    # 1.5 ps off 8.6 ps is 17 % but inside 2 ps; 150 ps off 3.4 ns is 4.4 %
    records = {
        "short": record("short", {"in_phase_rise": (10.1e-12, 8.6e-12)}),
        "long": record("long", {"out_phase_fall": (3.55e-9, 3.4e-9)}),
    }
    lines = bench.summary(cases_named(*order), records, {})

    assert figure(lines, "worst_delay_share") == pytest.approx(150 / 170, abs=1e-4)
    assert "# mrtd worst delay: long out_phase_fall" in lines


@pytest.mark.parametrize("order", [("short", "miss"), ("miss", "short")])
def test_a_case_past_two_ps_sets_the_worst_in_either_order(order):
    records = {
        "short": record("short", {"in_phase_rise": (10.1e-12, 8.6e-12)}),
        "miss": record("miss", {"out_phase_rise": (10.7e-12, 8.6e-12)}),
    }
    lines = bench.summary(cases_named(*order), records, {})

    assert figure(lines, "worst_delay_share") == pytest.approx(1.05, abs=1e-4)
    assert "# mrtd worst delay: miss out_phase_rise" in lines


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_peak_error_is_the_largest_magnitude_in_either_order(order):
    records = {
        "low": record("low", peaks={"functional_rise": 4e-3}),
        "high": record("high", peaks={"functional_fall": -10.5e-3}),
    }
    lines = bench.summary(cases_named(*order), records, {})

    assert figure(lines, "worst_peak_error_mv") == pytest.approx(10.5)
    assert "# mrtd worst peak: high functional_fall" in lines


def test_quiet_aggressor_delays_are_printed_but_not_counted_as_gated():
    records = {"quiet": record("quiet", {"quiet_rise": (20e-12, 10e-12)})}
    lines = bench.summary(cases_named("quiet"), records, {})

    assert figure(lines, "worst_quiet_delay_share") == pytest.approx(5.0)
    assert figure(lines, "worst_delay_share") == 0.0


def test_a_case_missing_from_the_run_fails():
    records = {"first": record("first")}
    with pytest.raises(bench.XtalkError, match="second: missing from the run"):
        bench.summary(cases_named("first", "second"), records, {})


def test_a_case_whose_run_failed_fails():
    records = {"first": record("first")}
    with pytest.raises(bench.XtalkError, match="second: transistor-level run failed"):
        bench.summary(cases_named("first", "second"), records, {"second": "transistor-level run failed: no table"})


def test_no_scenario_to_judge_fails():
    with pytest.raises(bench.XtalkError, match="no delay_share"):
        bench.worst_of([], "mrtd", ("in_phase",), "delay_share")


def test_bench_without_signoff_environment_fails(monkeypatch, capsys):
    for name in bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "not set" in capsys.readouterr().err


# bus cases


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda data: data.pop("line"), "section line is missing"),
        (lambda data: data["driver"].pop("via_ohm"), "via_ohm is missing"),
        (lambda data: data["driver"].update(input_ramp_s="fast"), "is not a number"),
        (lambda data: data["corners"].pop("ss"), "no settings for corner ss"),
        (lambda data: data["corners"]["tt"]["arc"].update(sense="non_unate"), "not unate"),
        (lambda data: data["corners"]["tt"]["arc"]["side"].update(B=2), "0 or 1"),
        (lambda data: data["corners"]["ff"].update(window_s=1e-12), "ends before the input ramp"),
        (lambda data: data["cells"].update(mrtd=0), "not a positive whole number"),
        (lambda data: data["load"].pop("pin"), "pin is missing"),
    ],
)
def test_a_garbled_bus_case_fails_with_its_reason(tmp_path, edit, message):
    data = yaml.safe_load((CASES / "xor2xp5_m2_20um.yaml").read_text())
    edit(data)
    path = tmp_path / "case.yaml"
    path.write_text(yaml.safe_dump(data))

    with pytest.raises(CaseError, match=message):
        read_bus(path)


def test_a_bus_case_that_is_not_yaml_fails(tmp_path):
    path = tmp_path / "case.yaml"
    path.write_text("name: [unclosed\n")
    with pytest.raises(CaseError, match="not valid YAML"):
        read_bus(path)


def test_a_missing_bus_case_fails(tmp_path):
    (tmp_path / "cases.list").write_text("invx8_m2_20um.yaml\n")
    with pytest.raises(CaseError, match="cannot be read"):
        read_buses(tmp_path / "cases.list")


def test_a_list_naming_a_case_twice_fails(tmp_path):
    text = (CASES / "invx8_m2_20um.yaml").read_text()
    (tmp_path / "invx8_m2_20um.yaml").write_text(text)
    (tmp_path / "cases.list").write_text("invx8_m2_20um.yaml\ninvx8_m2_20um.yaml\n")
    with pytest.raises(CaseError, match="twice"):
        read_buses(tmp_path / "cases.list")


def test_committed_list_puts_every_library_cell_on_every_length_it_names():
    cells = tomllib.loads((ROOT / "signoff" / "ubiety.toml").read_text())["library"]["cells"]
    cases = read_buses(CASES / "cases.list")
    found = {(case.cell, round(case.length * 1e6)) for case in cases}
    wanted = {(cell, length) for cell in cells for length in (200, 20)}
    wanted |= {("INVx8_ASAP7_75t_SL", 1000), ("BUFx4_ASAP7_75t_L", 1000)}

    assert found == wanted
    assert len(cases) == len(wanted)


def test_committed_cases_name_written_arcs_and_liberty_loads():
    libraries = {corner: parse_liberty_file(ROOT / "liberty" / f"ubiety_{corner}.lib") for corner in CORNERS}
    for case in read_buses(CASES / "cases.list"):
        for corner in CORNERS:
            setting = case.at(corner)
            found = read_cell(ROOT / "drivers", corner, case.cell)
            arc = next(
                a for a in found["arcs"]
                if (a["related"], a["output"], a["side"]) == (setting.arc.related, setting.arc.output, setting.arc.side)
            )
            assert arc["status"] == WRITTEN, f"{case.name} at {corner}"
            assert arc["sense"] == setting.arc.sense

            cell = libraries[corner].get_group("cell", case.load_cell)
            pin = next(p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == case.load_pin)
            assert setting.load == pytest.approx(float(pin["capacitance"]) * 1e-15, rel=1e-5)

