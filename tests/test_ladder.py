"""The coupled-line ladder: waveform tables in the runner, hand-calculated limits and refinement."""

import dataclasses
import math
import re

import numpy as np
import pytest

from ubiety_pi.lines import ladder
from ubiety_pi.lines.cases import MODES, BusCase
from ubiety_pi.lines.ladder import LadderError, ladder_job, refine
from ubiety_pi.spice import runner
from ubiety_pi.spice.runner import SimulationError, Table, read_table, run


def bus_case(**values) -> BusCase:
    """A bus case, by default two lines coupled so weakly that each is a single line."""
    fields = {
        "name": "weak",
        "about": "",
        "length": 100e-6,
        "resistance": 1e3,
        "self_inductance": 1e-9,
        "mutual_inductance": 1e-12,
        "ground": 500e-12,
        "coupling": 1e-18,
        "driver_resistance": 10e3,
        "vdd": 0.8,
        "transition": 10e-12,
        "start": 10e-12,
        "load": 50e-15,
        "window": 3e-9,
        "mrtd_cells": 100,
        "fdtd_cells": 100,
        "ladder_segments": 10,
        **values,
    }
    return BusCase(**fields)


def lumped_ramp_response(case: BusCase, time: np.ndarray) -> np.ndarray:
    """The source ramp through the driver resistance into the line's and the load's capacitance."""
    tau = case.driver_resistance * (case.ground * case.length + case.load)

    def ramp(elapsed):
        elapsed = np.maximum(elapsed, 0.0)
        return elapsed - tau * (1 - np.exp(-elapsed / tau))

    return case.vdd * (ramp(time - case.start) - ramp(time - case.start - case.transition)) / case.transition


def crossing(time: np.ndarray, wave: np.ndarray, level: float) -> float:
    after = int(np.argmax(wave >= level))
    share = (level - wave[after - 1]) / (wave[after] - wave[after - 1])
    return time[after - 1] + share * (time[after] - time[after - 1])


# runner tables


def test_table_reader_rejects_bad_tables(tmp_path):
    table = Table("table.txt", ("v(out)",), 3)
    path = tmp_path / "table.txt"
    header = " time v(out)\n"
    bad = {
        "missing": None,
        "empty": "",
        "other header": " time v(in)\n 0 0\n 1 1\n 2 2\n",
        "short": header + " 0 0\n 1e-12 0.1\n",
        "garbled": header + " 0 0\n 1e-12 0.1x\n 2e-12 0.2\n",
        "not a number": header + " 0 0\n 1e-12 nan\n 2e-12 0.2\n",
        "ragged": header + " 0 0\n 1e-12\n 2e-12 0.2\n",
    }
    for name, text in bad.items():
        path.unlink(missing_ok=True)
        if text is not None:
            path.write_text(text)
        with pytest.raises(SimulationError, match="table table.txt"):
            read_table(path, table)

    path.write_text(header + " 0 0\n 1e-12 0.1\n 2e-12 0.2\n")
    assert read_table(path, table).tolist() == [[0, 1e-12, 2e-12], [0, 0.1, 0.2]]


@pytest.mark.spice
def test_table_job_returns_waveform_then_comes_from_cache(tmp_path, monkeypatch):
    case = bus_case()
    job = ladder_job(case, "functional", 4)

    figures, table = run(job, tmp_path, None)

    assert figures == {}
    assert table.shape == (5, ladder.TABLE_STEPS + 1)
    assert table[0, 0] == 0 and table[0, -1] == pytest.approx(case.window)
    (folder,) = (tmp_path / "runs").iterdir()
    assert (folder / ".spiceinit").read_text() == "set num_threads=1\n"

    def no_ngspice(*arguments, **options):
        raise AssertionError("ngspice was started for a cached deck")

    monkeypatch.setattr(runner.subprocess, "run", no_ngspice)
    figures, cached = run(job, tmp_path, None)

    assert np.array_equal(cached, table)
    assert len(list((tmp_path / "cache").glob("*.npz"))) == 1


@pytest.mark.spice
def test_table_the_deck_does_not_write_fails(tmp_path):
    job = dataclasses.replace(ladder_job(bus_case(), "functional", 4), table=Table("other.txt", ladder.COLUMNS, 3001))

    with pytest.raises(SimulationError, match="table other.txt was not written"):
        run(job, tmp_path, None)

    assert not (tmp_path / "cache").exists()


# hand-calculated limits


@pytest.mark.spice
def test_short_rc_line_charges_as_one_capacitor(tmp_path):
    # The line's 0.1 ohm delays the far end by R (C/2 + C_load) = 7.5 fs, at most 0.006 mV on
    # the steepest part, and its 0.1 pH is out of reach; the rest of 0.01 mV is for the time steps.
    case = bus_case()

    (_, table), = runner.run_all([ladder_job(case, "functional", 10)], tmp_path, None)

    expected = lumped_ramp_response(case, table[0])
    assert np.abs(table[1] - expected).max() < 0.01e-3
    assert np.abs(table[2]).max() < 1e-6


@pytest.mark.spice
def test_matched_lossless_line_delays_by_length_over_velocity(tmp_path):
    # 400 nH/m and 160 pF/m: 50 ohm and 1.25e8 m/s, so 5 mm takes 40 ps. The driver matches the
    # line, so the near end holds half the swing until the open far end's reflection is back.
    # Segments of 0.4 ps resolve the 20 ps ramp; half as many move the crossing by 0.09 ps and
    # leave 0.2 mV of ringing on the near end.
    case = bus_case(
        length=5e-3, resistance=1e-3, self_inductance=400e-9, mutual_inductance=1e-12, ground=160e-12,
        driver_resistance=50.0, transition=20e-12, load=1e-18, window=150e-12,
    )
    delay = case.length * math.sqrt(case.self_inductance * case.ground)

    (_, table), = runner.run_all([ladder_job(case, "functional", 100)], tmp_path, None)

    time, far, near = table[0], table[1], table[3]
    ramp_middle = case.start + case.transition / 2
    assert delay == pytest.approx(40e-12)
    assert crossing(time, far, case.vdd / 2) == pytest.approx(ramp_middle + delay, abs=0.02e-12)
    held = (time > case.start + case.transition + 5e-12) & (time < case.start + 2 * delay - 5e-12)
    assert np.abs(near[held] - case.vdd / 2).max() < 0.1e-3


# refinement on made-up waveforms


def fake_simulation(monkeypatch, case: BusCase, changes_mv: list[float]):
    """Far ends that move by the given changes between successive segment counts."""
    batches = []

    def simulate(jobs, root, workers=None):
        batches.append([job.params["segments"] for job in jobs])
        tables = []
        for job in jobs:
            doublings = int(math.log2(job.params["segments"] // case.ladder_segments))
            offset = sum(changes_mv[:doublings]) * 1e-3
            time = np.linspace(0, case.window, 4)
            tables.append(np.array([time, time + offset, -time - offset, time, time]))
        return tables

    monkeypatch.setattr(ladder, "simulate", simulate)
    return batches


def test_change_just_past_the_bound_refines_once_more(monkeypatch, tmp_path):
    case = bus_case()
    batches = fake_simulation(monkeypatch, case, [2.0, 0.501, 0.12, 0.03])

    references = refine(case, tmp_path)

    for reference in references.values():
        assert reference.segments == (10, 20, 40, 80)
        assert np.allclose(reference.changes, [2.0e-3, 0.501e-3, 0.12e-3])
        assert reference.richardson == pytest.approx(0.04e-3)
        assert reference.ratio == pytest.approx(0.501 / 0.12)
    assert [len(batch) for batch in batches] == [3 * len(MODES), len(MODES)]


def test_change_just_under_the_bound_stops(monkeypatch, tmp_path):
    case = bus_case()
    fake_simulation(monkeypatch, case, [2.0, 0.499, 0.12])

    references = refine(case, tmp_path)

    assert [reference.segments for reference in references.values()] == [(10, 20, 40)] * len(MODES)


def test_change_under_the_bound_that_grew_refines_once_more(monkeypatch, tmp_path):
    case = bus_case()
    fake_simulation(monkeypatch, case, [0.3, 0.4, 0.1])

    references = refine(case, tmp_path)

    assert references["in_phase"].segments == (10, 20, 40, 80)


def test_no_convergence_within_five_doublings_raises(monkeypatch, tmp_path):
    case = bus_case()
    batches = fake_simulation(monkeypatch, case, [2.0, 1.6, 1.2, 0.9, 0.6, 0.4])

    listed = "20: 2.000 mV, 40: 1.600 mV, 80: 1.200 mV, 160: 0.900 mV, 320: 0.600 mV"
    with pytest.raises(LadderError, match=re.escape(f"after 5 doublings from 10 segments ({listed})") + "$"):
        refine(case, tmp_path)

    assert max(max(batch) for batch in batches) == 320


# order of convergence


@pytest.mark.spice
def test_rc_line_converges_at_second_order(tmp_path):
    # With the inductance out of reach the line diffuses, the ramp's corners are smoothed, and
    # symmetric pi segments show their second order: the change falls by 4 per doubling.
    case = bus_case(
        name="rc", length=1e-3, resistance=2.2e6, self_inductance=1e-9, mutual_inductance=1e-10,
        ground=15.45e-12, coupling=68.23e-12, driver_resistance=3200.0, transition=20e-12, load=2e-15,
        ladder_segments=5,
    )

    references = refine(case, tmp_path)

    for reference in references.values():
        assert reference.segments == (5, 10, 20)
        assert 3.5 < reference.ratio < 4.5
