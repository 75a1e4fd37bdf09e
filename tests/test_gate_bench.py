"""The signoff bench of a sample cell's driver models, run here with a header written as signoff writes its own."""

import json
import re
from pathlib import Path

import pytest

from ubiety_pi.benches import gate as bench
from ubiety_pi.drivers.gate import LEFT_OUT, pending_key
from ubiety_pi.drivers.review import REVIEW_POINTS
from ubiety_pi.kit import Kit

INVERTER = "INVx8_ASAP7_75t_SL"
ROOT = Path(__file__).parents[1]
MODELS = ROOT / "drivers"
REVIEW = ["--review-points", str(ROOT / REVIEW_POINTS)]


def signoff_environment(monkeypatch, folder, corner="tt"):
    kit = Kit()
    found = kit.corner(corner, INVERTER)
    header = folder / "header.spice"
    header.write_text(f"* {corner}\n.include {found.models}\n.option seed=1\n.temp {found.temperature:g}\n.param vdd={found.vdd:g}\n")
    settings = {
        "SIGNOFF_CORNER": corner,
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(kit.netlist_path(INVERTER)),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_VDD": f"{found.vdd:g}",
        "SIGNOFF_TEMP": f"{found.temperature:g}",
    }
    for name, value in settings.items():
        monkeypatch.setenv(name, value)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["--cell", INVERTER]) == 1
    assert "SIGNOFF_CORNER, SIGNOFF_HEADER" in capsys.readouterr().err


@pytest.mark.spice
def test_cell_with_no_written_arc_prints_no_worst_share(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    arc = {
        "related": "A", "output": "Y", "side": {}, "side_label": "no side inputs", "sense": "negative_unate",
        "status": LEFT_OUT,
        "worst": {"share": 1.2, "figure": "delay", "input_edge": "rise", "output_edge": "fall", "slew": 5.0,
                  "load": 0.72, "model": 9.0, "reference": 7.0, "within": 17, "points": 18},
    }
    cell = {"cell": INVERTER, "corner": "tt", "vdd": 0.7, "temperature": 25.0, "units": {"time": "1ps", "capacitance": "1ff"},
            "tables": [], "arcs": [arc]}
    models = tmp_path / "models"
    models.mkdir()
    (models / "tt.json").write_text(json.dumps({"corner": "tt", "cells": {INVERTER: cell}}))
    pending = tmp_path / "pending"
    pending.write_text(f"{pending_key(INVERTER, 'tt', arc)}    Left out for the test\n")

    status = bench.main(["--cell", INVERTER, "--models", str(models), "--pending", str(pending), *REVIEW])

    printed = capsys.readouterr()
    assert status == 1
    assert "unlisted_arcs = 0" in printed.out and "worst_gate_share" not in printed.out
    assert "no written arc at tt" in printed.err


@pytest.mark.spice
def test_bench_repeats_the_committed_gate(monkeypatch, tmp_path, capsys):
    # the same decks on a header that signoff's form gives; make run's gate is in the corner file
    signoff_environment(monkeypatch, tmp_path)
    committed = json.loads((MODELS / "tt.json").read_text())["cells"][INVERTER]
    (arc,) = committed["arcs"]

    assert bench.main(["--cell", INVERTER, "--models", str(MODELS), "--pending", str(tmp_path / "none"), *REVIEW]) == 1
    assert "cannot be read" in capsys.readouterr().err
    (tmp_path / "none").write_text("")
    assert bench.main(["--cell", INVERTER, "--models", str(MODELS), "--pending", str(tmp_path / "none"), *REVIEW]) == 0

    printed = capsys.readouterr().out
    share = float(re.search(r"^worst_gate_share = (\S+)$", printed, re.M).group(1))
    assert share == pytest.approx(arc["gate"]["share"], abs=1e-4)
    assert "unlisted_arcs = 0" in printed and "# worst gate or review point: A->Y," in printed
    assert "review points" not in printed


@pytest.mark.spice
def test_review_point_worse_than_the_gate_sets_the_worst_share(monkeypatch, tmp_path, capsys):
    # the review point is the committed arc's worst choice point, 0.30 against a gate of 0.19
    signoff_environment(monkeypatch, tmp_path)
    (arc,) = json.loads((MODELS / "tt.json").read_text())["cells"][INVERTER]["arcs"]
    choice = arc["worst"]
    review = tmp_path / "review.yaml"
    review.write_text(
        f"points:\n  - {{cell: {INVERTER}, corner: tt, input_edge: {choice['input_edge']}, slew: {choice['slew']}, "
        f"load: {choice['load']}, found_on: A->Y}}\n"
    )
    (tmp_path / "pending").write_text("")

    status = bench.main(["--cell", INVERTER, "--models", str(MODELS), "--pending", str(tmp_path / "pending"), "--review-points", str(review)])

    printed = capsys.readouterr().out
    assert status == 0 and "A->Y: 1 of 1 review points within" in printed
    share = float(re.search(r"^worst_gate_share = (\S+)$", printed, re.M).group(1))
    assert choice["share"] > arc["gate"]["share"]
    assert share == pytest.approx(choice["share"], abs=1e-4)


def test_garbled_review_list_fails_the_bench(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    (tmp_path / "pending").write_text("")
    (tmp_path / "review.yaml").write_text("points:\n  - {cell: INVx8_ASAP7_75t_SL}\n")

    status = bench.main(["--cell", INVERTER, "--pending", str(tmp_path / "pending"), "--review-points", str(tmp_path / "review.yaml")])

    assert status == 1 and "exactly the keys" in capsys.readouterr().err


def test_model_file_of_another_supply_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    content = json.loads((MODELS / "tt.json").read_text())
    content["cells"][INVERTER]["vdd"] = 0.77
    models = tmp_path / "models"
    models.mkdir()
    (models / "tt.json").write_text(json.dumps(content))
    (tmp_path / "pending").write_text("")

    assert bench.main(["--cell", INVERTER, "--models", str(models), "--pending", str(tmp_path / "pending"), *REVIEW]) == 1
    assert "ours vdd of the model file 0.77" in capsys.readouterr().err
