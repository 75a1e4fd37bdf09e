"""Driver models of one cell at one corner: each arc's chain of stages, from our own ngspice runs.

Every stage of an arc's chain is swept past both rails, and its net current is kept as a
bicubic table, the current-source form we write. The modified alpha-power law, as printed and
with a smooth turn-on, is fitted to the same sweeps beside it. The capacitance matrix of the
chain's nets comes from charge runs held to an AC run. Each model is then run into lumped loads
against the transistor-level cell, beside the first landing's output-stage model.
"""

from __future__ import annotations

import itertools
import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.constants import zero_Celsius

from ..characterise import logic
from ..characterise.cell import EDGES, TransitionStore, delay_threshold, open_cell, slew_levels, static_states
from ..characterise.tables import BOUND_PERCENT, BOUND_PS, allowed_error
from ..kit import Kit
from ..spice.runner import Job, spelled
from . import DriverError, baseline, library
from . import decks as chain_decks
from . import stage as stages
from .alpha_power import FORMS, Driver
from .baseline import STAGE_SHUNT
from .chain import delay_and_slew as chain_delay_and_slew
from .decks import ChainArc, StageSweep
from .fit import FitError, fit_device, held_lines
from .gate import WRITTEN, WRITTEN_FORM, choose, gate_grid, reviewed, worst_point
from .lumped import LumpedError
from .lumped import delay_and_slew as lumped_delay_and_slew
from .table import TableError, coarsest

# Forms run into the lumped loads: the first landing's output-stage model and each chain form
CHECKED_FORMS = ("first_landing", *library.FORMS)

# A swept level counts as on a rail within this, since ngspice's sweep lands a rounding error off it
RAIL_SLACK = 1e-6


def _levels(context, netlist, nets: list[str]) -> list[dict[str, int]]:
    """Logic level of each net in each input vector, in the order of logic.vectors."""
    vectors = logic.vectors(context.inputs)
    nodes = [stages.probe(netlist.node_of(net)) if net not in context.inputs else net for net in nets]
    params = {
        **context.base_params(),
        "inputs": context.inputs,
        "states": [{"index": k, **{p: context.level(v[p]) for p in context.inputs}} for k, v in enumerate(vectors)],
        "nodes": nodes,
        "stage_shunt": STAGE_SHUNT,
        "names": spelled(("level",)),
    }
    figures = tuple(f"level_{j}_{k}" for k in range(len(vectors)) for j in range(len(nets)))
    (result,) = context.run([Job("stage_levels.sp", params, figures, label=f"{context.cell}-stage-levels", windowed=False)], "stage levels")
    vdd = context.corner.vdd
    return [{net: logic.logic_level(result[f"level_{j}_{k}"], vdd) for j, net in enumerate(nets)} for k in range(len(vectors))]


def chain_arcs(context, netlist: stages.Netlist) -> list[ChainArc]:
    """Every arc with its chain, which must be the same for both input edges."""
    nets = sorted({netlist.net(device.gate) for device in netlist.devices})
    levels = _levels(context, netlist, nets)
    by_vector = {tuple(sorted(v.items())): levels[k] for k, v in enumerate(logic.vectors(context.inputs))}
    table, _ = static_states(context)
    functions = context.kit.function(context.cell, context.corner.name)
    for output in context.outputs:
        logic.check_function(table[output], functions[output], output)
        for vector, level in table[output]:
            by_vector[tuple(sorted(vector.items()))][output.upper()] = level

    found = []
    for arc in logic.arcs(table, context.inputs):
        low = by_vector[tuple(sorted({**dict(arc.side), arc.related: 0}.items()))]
        high = by_vector[tuple(sorted({**dict(arc.side), arc.related: 1}.items()))]
        traced = {}
        for input_edge in EDGES:
            before, after = (low, high) if input_edge == "rise" else (high, low)
            chain = stages.trace_chain(netlist, arc.output, arc.related, before, after, arc.output_edge(input_edge), context.inputs)
            traced[input_edge] = tuple((stage.net, stage.gate) for stage in chain), chain
        if traced["rise"][0] != traced["fall"][0]:
            raise DriverError(
                f"{context.cell} {arc.related}->{arc.output} {arc.side_label}: the edges switch through "
                f"{traced['rise'][0]} and {traced['fall'][0]}"
            )
        chain = traced["rise"][1]
        nets_of_chain = [arc.related.upper(), *(stage.net for stage in chain)]
        held = sorted({net for stage in chain for net in stage.held})
        found.append(
            ChainArc(
                arc=arc,
                stages=tuple(chain),
                before=tuple(low[net] for net in nets_of_chain),
                after=tuple(high[net] for net in nets_of_chain),
                held=tuple((net, low[net], high[net]) for net in held),
            )
        )
    return found


def _run_grouped(context, groups: dict, title: str) -> dict:
    """Run every group's jobs on one pool and give each group back its own results."""
    results = iter(context.run([job for jobs in groups.values() for job in jobs], title))
    return {key: [next(results) for _ in jobs] for key, jobs in groups.items()}


def _ends(values: list[float]) -> list[float]:
    """First, middle and last of an index."""
    return [values[0], values[len(values) // 2], values[-1]]


def fit_laws(sweep: StageSweep, vdd: float, kelvin: float) -> dict:
    """Both forms of the law per device, fitted within the rails with the table's held-back lines held back.

    The PMOS sees its gate and drain from VDD, so both of its axes are turned to rise.
    """
    held = held_lines(sweep.current.shape)
    rows = (sweep.gate >= -RAIL_SLACK) & (sweep.gate <= vdd + RAIL_SLACK)
    gate, output = np.meshgrid(sweep.gate[rows], sweep.output, indexing="ij")
    devices = {
        "nmos": (gate, output, sweep.pull_down[rows], held[rows]),
        "pmos": tuple(np.flip(values) for values in (vdd - gate, vdd - output, sweep.pull_up[rows], held[rows])),
    }
    laws = {}
    for form in FORMS:
        temperature = kelvin if form == "smooth" else None
        laws[form] = {
            device: fit_device(gate_levels, drain_levels, current, vdd, form=form, temperature=temperature, held=mask, drain_range=(0.0, vdd))
            for device, (gate_levels, drain_levels, current, mask) in devices.items()
        }
    return laws


def stage_record(name: str, sweep: StageSweep, vdd: float, kelvin: float) -> dict:
    """One swept stage: its coarse table, the table's interpolation error and both laws with their held-back errors."""
    try:
        coarse = coarsest(sweep.gate, sweep.output, sweep.current, sweep.on_current)
        laws = fit_laws(sweep, vdd, kelvin)
    except (TableError, FitError) as error:
        raise DriverError(f"{name}: {error}") from error
    return {
        "fine": [int(sweep.gate.size), int(sweep.output.size)],
        "coarse": [len(coarse.table.gate), len(coarse.table.output)],
        "on_current": sweep.on_current,
        "separation": sweep.separation,
        "interpolation_error_pct": 100.0 * coarse.error_share,
        "current": coarse.table.as_dict(),
        "laws": {form: {device: fit.as_dict() for device, fit in fits.items()} for form, fits in laws.items()},
    }


def _measure_levels(context, output_edge: str) -> tuple[float, float, float]:
    low, high = sorted(slew_levels(context, output_edge))
    return delay_threshold(context, output_edge, "output"), low, high


def chain_runs(context, arc_record: dict, tables: list[dict], form: str):
    """A builder of the lumped-load runs of one arc's chain in one form."""
    found = {"cell": context.cell, "corner": context.corner.name, "vdd": context.corner.vdd, "tables": tables}
    models = {edge: library.chain(found, arc_record, edge, form) for edge in EDGES}
    arc = logic.Arc(arc_record["output"], arc_record["related"], tuple(arc_record["side"].items()), arc_record["sense"])

    def build(input_edge, slew, load, window):
        output_edge = arc.output_edge(input_edge)
        return (
            "chain", models[input_edge], baseline.input_ramp(context, input_edge, slew), load * context.capacitance, window,
            baseline.input_crossing(context, input_edge, slew), *_measure_levels(context, output_edge), output_edge,
        )

    return build


def first_landing_runs(context, item: baseline.StageArc, driver: Driver, gate_ramp: dict | None):
    """A builder of the lumped-load runs of the first landing's model of one arc."""

    def build(input_edge, slew, load, window):
        output_edge = item.arc.output_edge(input_edge)
        return (
            "output stage", driver, baseline.gate_waveform(context, item, input_edge, slew, gate_ramp),
            load * context.capacitance, window, baseline.input_crossing(context, input_edge, slew),
            *_measure_levels(context, output_edge), output_edge,
        )

    return build


def _solve(run: tuple):
    kind, model, *arguments = run
    try:
        return (chain_delay_and_slew if kind == "chain" else lumped_delay_and_slew)(model, *arguments)
    except LumpedError as error:
        return error


def grid_points(slews, loads) -> list[tuple[str, float, float]]:
    """(input edge, slew, load) of every pair of the two lists on both edges."""
    return list(itertools.product(EDGES, slews, loads))


def lumped_checks(store: TransitionStore, checks: dict, points: list[tuple[str, float, float]]) -> dict:
    """Each model into a capacitor against the transistor-level cell into the same capacitor.

    checks maps a key to the arc and a builder of the model's run at (input edge, slew, load,
    window), and points are the (input edge, slew, load) to run. The runs of every model go to
    one process pool, since each is a short integration.
    """
    context = store.context
    order = []
    for key, (arc, build) in checks.items():
        for input_edge, slew, load in points:
            reference = store.values[(arc, input_edge, slew, load)]
            order.append((key, arc, input_edge, slew, load, reference, build(input_edge, slew, load, reference.window)))
    runs = [entry[-1] for entry in order]
    workers = min(context.workers or len(os.sched_getaffinity(0)), len(runs))
    if workers > 1:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(_solve, runs, chunksize=max(1, len(runs) // (4 * workers))))
    else:
        results = [_solve(run) for run in runs]

    found: dict = {key: [] for key in checks}
    for (key, arc, input_edge, slew, load, reference, _), result in zip(order, results):
        if isinstance(result, LumpedError):
            raise DriverError(
                f"{context.cell} {arc.related}->{arc.output} {arc.side_label} {input_edge} at {slew:g}, {load:g}: {result}"
            ) from result
        delay, transition = (value / context.time for value in result)
        found[key].append(
            {
                "input_edge": input_edge,
                "output_edge": arc.output_edge(input_edge),
                "slew": slew,
                "load": load,
                "delay": delay,
                "delay_reference": reference.delay,
                "transition": transition,
                "transition_reference": reference.slew,
                "delay_share": abs(delay - reference.delay) / allowed_error(reference.delay, BOUND_PERCENT, BOUND_PS),
                "transition_share": abs(transition - reference.slew) / allowed_error(reference.slew, BOUND_PERCENT, BOUND_PS),
            }
        )
    return found


def _first_landing(context, netlist, chains: list[ChainArc]) -> tuple[dict, list[dict]]:
    """The first landing's model of every arc: the printed law on the output stage, its gate a measured ramp."""
    items = {}
    for chain in chains:
        gate = chain.stages[-1].gate
        node = chain.arc.related if gate == chain.arc.related.upper() else netlist.node_of(gate)
        items[chain] = baseline.StageArc(chain.arc, gate, node)
    stage_of = {chain.arc.output: list(chain.stages[-1].devices) for chain in chains}
    decks = {chain: baseline.StageDecks(context, netlist, stage_of, items[chain]) for chain in chains}

    # DC transfer of each output-stage gate
    transfers = context.run([baseline.transfer_job(decks[chain]) for chain in chains], "gate transfer")
    transfer = {chain: baseline.gate_transfer(decks[chain], values) for chain, (_, values) in zip(chains, transfers)}
    rejected = [
        {"arc": chain.name, "gate_net": items[chain].gate_net, "reason": transfer[chain]["rejected"]}
        for chain in chains
        if "rejected" in transfer[chain]
    ]
    kept = [chain for chain in chains if "rejected" not in transfer[chain]]

    # I-V sweeps, fits, charge and AC runs of the output stage
    sweeps = context.run([baseline.sweep_job(decks[chain], transfer[chain]) for chain in kept], "output-stage sweeps")
    fits = {chain: baseline.fit_stage(decks[chain], values) for chain, (_, values) in zip(kept, sweeps)}
    charge = _run_grouped(context, {chain: baseline.charge_jobs(decks[chain], transfer[chain]) for chain in kept}, "output-stage charge")
    admittance = _run_grouped(
        context, {chain: baseline.admittance_jobs(decks[chain], transfer[chain]) for chain in kept}, "output-stage admittance"
    )
    vdd = context.corner.vdd
    capacitance = {chain: baseline.capacitances(vdd, charge[chain], admittance[chain]) for chain in kept}

    # internal gate waveforms at the middle load
    slews, loads = context.kit.grid(context.cell, context.corner.name)
    store = TransitionStore(context, [chain.arc for chain in kept])
    ramp_jobs = [
        (chain, edge, slew, job)
        for chain in kept
        if not items[chain].gate_is_pin
        for edge, slew, job in baseline.gate_ramp_jobs(decks[chain], store, slews, _ends(loads)[1])
    ]
    ramp_results = context.run([job for *_, job in ramp_jobs], "gate ramps") if ramp_jobs else []
    gate_ramps: dict = {}
    for (chain, edge, slew, _), figures in zip(ramp_jobs, ramp_results):
        gate_ramps.setdefault(chain, {}).setdefault(edge, {})[f"{slew:g}"] = {name: figures[name] for name in baseline.RAMP_FIGURES}

    models = {}
    for chain in kept:
        driver = Driver(fits[chain]["nmos"].model, fits[chain]["pmos"].model, vdd, capacitance[chain]["miller"], capacitance[chain]["drain"])
        models[chain] = {
            "item": items[chain],
            "driver": driver,
            "gate_ramp": gate_ramps.get(chain),
            "record": {
                "gate": {
                    "net": items[chain].gate_net,
                    "node": items[chain].gate_node,
                    "pin": items[chain].gate_is_pin,
                    "low": transfer[chain]["low"],
                    "high": transfer[chain]["high"],
                },
                "nmos": fits[chain]["nmos"].as_dict(),
                "pmos": fits[chain]["pmos"].as_dict(),
                "separation": fits[chain]["separation"],
                "capacitance": capacitance[chain],
                "gate_ramp": gate_ramps.get(chain),
            },
        }
    return models, rejected


def _chain_tables(context, netlist, chains: list[ChainArc]) -> tuple[list[dict], dict]:
    """Every stage of every chain swept once per deck text, and where each arc's stages find their table."""
    decks = {chain: chain_decks.ChainDecks(context, netlist, chain) for chain in chains}
    jobs, where, order = {}, {}, []
    for chain in chains:
        for index, _ in enumerate(chain.stages):
            for input_edge in EDGES:
                swept_edge = input_edge if input_edge in chain_decks.sweep_edges(chain, index) else "rise"
                job = decks[chain].table_job(index, swept_edge)
                text = job.deck()
                if text not in jobs:
                    jobs[text] = (job, chain, index, swept_edge)
                    order.append(text)
                where[(chain, index, input_edge)] = order.index(text)
    results = context.run([jobs[text][0] for text in order], "stage tables")
    vdd = context.corner.vdd
    kelvin = context.corner.temperature + zero_Celsius
    records = []
    for text, (_, values) in zip(order, results):
        _, chain, index, swept_edge = jobs[text]
        stage = chain.stages[index]
        name = f"{context.cell} {chain.name} stage {stage.net}"
        gate_levels, output_levels = decks[chain].axes(index)
        sweep = chain_decks.stage_sweep(name, gate_levels, output_levels, values)
        held = {net: chain.final(net, swept_edge) for net in stage.held}
        records.append({"net": stage.net, "gate": stage.gate, "held": held, **stage_record(name, sweep, vdd, kelvin)})
    return records, where


def chain_records(context, netlist, chains: list[ChainArc]) -> tuple[list[dict], dict]:
    """The swept stage tables, and each arc's chain with its capacitance matrix and AC check."""
    vdd = context.corner.vdd
    tables, where = _chain_tables(context, netlist, chains)
    decks = {chain: chain_decks.ChainDecks(context, netlist, chain) for chain in chains}
    charge = _run_grouped(context, {chain: decks[chain].charge_jobs() for chain in chains}, "chain charge")
    admittance = _run_grouped(context, {chain: decks[chain].admittance_jobs() for chain in chains}, "chain admittance")

    outputs = {output.upper() for output in context.outputs}
    records = {}
    for chain in chains:
        arc = chain.arc
        matrix = chain_decks.capacitance_matrix(chain, charge[chain], vdd)
        records[chain] = {
            "related": arc.related,
            "output": arc.output,
            "side": dict(arc.side),
            "side_label": arc.side_label,
            "sense": arc.sense,
            "chain": [
                {
                    "net": stage.net,
                    "gate": stage.gate,
                    "held": list(stage.held),
                    "tables": {edge: where[(chain, index, edge)] for edge in EDGES},
                    # an output pin inside the chain, as CON under the SN arcs it gates, carries
                    # the load the transistor-level reference gives it, which is none
                    **({"pin_load": 0.0} if stage.net in outputs and stage.net != arc.output.upper() else {}),
                }
                for index, stage in enumerate(chain.stages)
            ],
            "capacitance": {
                **matrix,
                "ac": chain_decks.admittance_matrix(chain, admittance[chain]),
                "ground": chain_decks.ground_capacitance(matrix["matrix"]),
            },
        }
    return tables, records


def written_points(context, tables: list[dict], arcs: list[dict], points: list[tuple[str, float, float]], title: str) -> dict:
    """The written form of each arc at the points, against the transistor-level cell into the same capacitor.

    tables are the cell's stage tables that the arcs' chains name, and the references run on the
    context's own header and netlist. The result maps each arc's position in arcs to its points.
    """
    logic_arcs = [logic.Arc(arc["output"], arc["related"], tuple(arc["side"].items()), arc["sense"]) for arc in arcs]
    store = TransitionStore(context, logic_arcs)
    store.fill_points(points, title)
    checks = {index: (logic_arcs[index], chain_runs(context, arc, tables, WRITTEN_FORM)) for index, arc in enumerate(arcs)}
    return lumped_checks(store, checks, points)


def gate_points(context, tables: list[dict], arcs: list[dict]) -> dict:
    """Each arc at the gate's eight points, which neither the fit nor the choice saw."""
    slews, loads = gate_grid(*context.kit.grid(context.cell, context.corner.name))
    return written_points(context, tables, arcs, grid_points(slews, loads), "gate references")


def characterise_drivers(
    cell: str, corner_name: str, root: Path, workers: int | None = None, kit: Kit | None = None, forms=CHECKED_FORMS,
    review: tuple[tuple[str, float, float], ...] = (),
) -> dict:
    """Every arc's chain of one cell at one corner, checked in each of forms and gated if written.

    review holds the (input edge, slew, load) of the cell's review points at the corner. They join
    the choice points of every arc that the 18 points write.
    """
    unknown = sorted(set(forms) - set(CHECKED_FORMS))
    if unknown or WRITTEN_FORM not in forms:
        raise DriverError(f"forms {list(forms)}: the check runs {', '.join(CHECKED_FORMS)} and needs {WRITTEN_FORM}")
    started = time.time()
    context = open_cell(cell, corner_name, root, workers, kit)
    netlist = stages.read_netlist(context.netlist, cell)
    chains = chain_arcs(context, netlist)

    first, rejected = _first_landing(context, netlist, chains) if "first_landing" in forms else ({}, [])
    tables, records = chain_records(context, netlist, chains)

    # transistor-level references
    slews, loads = context.kit.grid(cell, corner_name)
    slews, loads = _ends(slews), _ends(loads)
    store = TransitionStore(context, [chain.arc for chain in chains])
    store.fill(slews, loads, "lumped-load references")

    checks = {}
    for chain in chains:
        if chain in first:
            model = first[chain]
            records[chain]["first_landing"] = model["record"]
            checks[(chain, "first_landing")] = (chain.arc, first_landing_runs(context, model["item"], model["driver"], model["gate_ramp"]))
        for form in library.FORMS:
            if form in forms:
                checks[(chain, form)] = (chain.arc, chain_runs(context, records[chain], tables, form))
    lumped = lumped_checks(store, checks, grid_points(slews, loads))

    arcs = []
    for chain in chains:
        records[chain]["lumped"] = {form: lumped[(chain, form)] for form in forms if (chain, form) in lumped}
        records[chain].update(choose(lumped[(chain, WRITTEN_FORM)]))
        arcs.append(records[chain])

    # review points of the arcs the choice writes
    chosen = [arc for arc in arcs if arc["status"] == WRITTEN]
    if chosen and review:
        for index, points in written_points(context, tables, chosen, list(review), "review references").items():
            chosen[index].update(reviewed(chosen[index]["lumped"][WRITTEN_FORM], points))

    # the gate on the written arcs
    written = [arc for arc in arcs if arc["status"] == WRITTEN]
    if written:
        for index, points in gate_points(context, tables, written).items():
            written[index]["gate"] = {"points": points, "worst": worst_point(points)}
    return {
        "cell": cell,
        "corner": corner_name,
        "vdd": context.corner.vdd,
        "temperature": context.corner.temperature,
        "units": {"time": context.conventions.time_unit, "capacitance": context.conventions.capacitance_unit},
        "forms": list(forms),
        "review": [list(point) for point in review],
        "tables": tables,
        "arcs": arcs,
        "rejected": rejected,
        "seconds": time.time() - started,
    }
