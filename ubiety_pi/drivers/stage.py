"""The stages of a cell, traced from its post-layout netlist.

Each `PM_CELL%NET` subcircuit of the kit's netlist is the extracted RC of one net, so all its
ports are taken as that net. A stage is the channel-connected group of devices from a net to the
rails. Under one arc, its gate is the net that toggles on the devices that conduct to its net,
from the switch-level states before and after the input moves, and the arc's chain runs from the
output stage back through the stages that drive each gate until the gate is the input pin.
"""

from __future__ import annotations

import re
from dataclasses import dataclass

from ..kit import Device, KitError, devices

SUPPLY_NETS = ("VDD", "VSS")

# Ports the stage deck adds to the cell: the output stage's own rails, so that its pull-up and
# pull-down currents are read apart from the rest of the cell's supply current
STAGE_RAILS = {"VDD": "VDD_STAGE", "VSS": "VSS_STAGE"}


class StageError(Exception):
    pass


@dataclass(frozen=True)
class Netlist:
    cell: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    nets: dict

    def net(self, node: str) -> str:
        return self.nets.get(node.upper(), node.upper())

    def node_of(self, net: str) -> str:
        """A device gate node on the net, which decks probe or force."""
        for device in self.devices:
            if self.net(device.gate) == net:
                return device.gate
        raise StageError(f"{self.cell}: no device gate on net {net}")


def _cell_statements(text: str, cell: str) -> list[str]:
    inside, found = False, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        if inside:
            found.append(line)
            if words[0].lower() == ".ends":
                return found
    raise KitError(f"no .subckt {cell} in the prepared netlist")


def read_netlist(text: str, cell: str) -> Netlist:
    """The cell's devices and the net of each node, from a prepared netlist."""
    statements = _cell_statements(text, cell)
    nets = {}
    for statement in statements[1:]:
        words = statement.split()
        if words[0][:1] in "Xx" and "%" in words[-1]:
            net = words[-1].split("%", 1)[1].upper()
            for node in words[2:-1]:
                nets[node.upper()] = net
    return Netlist(cell, tuple(statements[0].split()[2:]), tuple(devices(text, cell)), nets)


def output_stage(netlist: Netlist, output: str) -> list[Device]:
    """Devices whose channels join the net, through any chain of channels short of the rails."""
    reached, stage = {netlist.net(output)}, []
    grown = True
    while grown:
        grown = False
        for device in netlist.devices:
            if device in stage:
                continue
            ends = {netlist.net(node) for node in device.channel()}
            if ends & reached:
                stage.append(device)
                reached |= ends - set(SUPPLY_NETS)
                grown = True
    if not stage:
        raise StageError(f"{netlist.cell}: no device drives {output}")
    return stage


def conducting(netlist: Netlist, stage: list[Device], levels: dict[str, int], output: str, rail: str) -> list[Device]:
    """Stage devices that are on and lie on a path of on devices from the output to the rail."""
    on = [device for device in stage if device.conducts(levels[netlist.net(device.gate)])]

    def reach(start: str, blocked: set[str]) -> set[str]:
        found, frontier = {start}, [start]
        while frontier:
            net = frontier.pop()
            for device in on:
                first, second = (netlist.net(node) for node in device.channel())
                if net not in (first, second):
                    continue
                other = second if net == first else first
                if other not in found:
                    found.add(other)
                    if other not in blocked:
                        frontier.append(other)
        return found

    output_net = netlist.net(output)
    other_rail = next(net for net in SUPPLY_NETS if net != rail)
    from_output = reach(output_net, set(SUPPLY_NETS)) - set(SUPPLY_NETS)
    from_rail = reach(rail, {output_net, other_rail}) - {other_rail}
    chosen = []
    for device in on:
        first, second = (netlist.net(node) for node in device.channel())
        if (first in from_output and second in from_rail) or (second in from_output and first in from_rail):
            chosen.append(device)
    return chosen


def choose_gate(
    netlist: Netlist,
    stage: list[Device],
    output: str,
    before: dict[str, int],
    after: dict[str, int],
    output_edge: str,
    inputs: list[str],
) -> str:
    """The gate net of the arc: the net that toggles on the devices that turn on and those that turn off.

    Where both an input pin and an internal net qualify, the internal net is taken, since it
    switches after the pin and so sets the output's timing. Another output of the cell that
    feeds this stage, as CON feeds SN in FAx1_ASAP7_75t_R, counts as internal.
    """
    rising = output_edge == "rise"
    turning_on = conducting(netlist, stage, after, output, "VDD" if rising else "VSS")
    turning_off = conducting(netlist, stage, before, output, "VSS" if rising else "VDD")
    if not turning_on or not turning_off:
        raise StageError(f"{netlist.cell} {output} {output_edge}: the output stage does not switch between the states")
    candidates = {
        netlist.net(device.gate)
        for device in turning_on + turning_off
        if before[netlist.net(device.gate)] != after[netlist.net(device.gate)]
    }
    internal = sorted(candidates - {pin.upper() for pin in inputs})
    if len(internal) > 1:
        raise StageError(f"{netlist.cell} {output} {output_edge}: internal nets {', '.join(internal)} all toggle")
    if internal:
        return internal[0]
    if len(candidates) != 1:
        found = ", ".join(sorted(candidates)) or "none"
        raise StageError(f"{netlist.cell} {output} {output_edge}: no single gate net toggles (found {found})")
    return candidates.pop()


def gate_nets(netlist: Netlist, stage: list[Device]) -> list[str]:
    return sorted({netlist.net(device.gate) for device in stage})


@dataclass(frozen=True)
class ChainStage:
    """One stage of an arc's chain: the net it drives, its gate under the arc and its devices.

    `held` names the stage's other gate nets that toggle under the arc. The model holds them at
    their final level, as A in the output stage of XOR2xp5_ASAP7_75t_L with B low.
    """

    net: str
    gate: str
    devices: tuple[Device, ...]
    held: tuple[str, ...]


def trace_chain(
    netlist: Netlist,
    output: str,
    related: str,
    before: dict[str, int],
    after: dict[str, int],
    output_edge: str,
    inputs: list[str],
) -> list[ChainStage]:
    """The stages of an arc from its input pin to the output, first stage first."""
    net, edge = netlist.net(output), output_edge
    seen = {net}
    chain = []
    for _ in range(len(netlist.devices)):
        devices = output_stage(netlist, net)
        gate = choose_gate(netlist, devices, net, before, after, edge, inputs)
        held = tuple(name for name in gate_nets(netlist, devices) if name != gate and before[name] != after[name])
        chain.append(ChainStage(net, gate, tuple(devices), held))
        if gate == related.upper():
            return chain[::-1]
        if gate in seen:
            path = " <- ".join([stage.net for stage in chain] + [gate])
            raise StageError(f"{netlist.cell} {output}: the chain loops back ({path})")
        if not any(netlist.net(node) == gate for device in netlist.devices for node in device.channel()):
            path = " <- ".join([stage.net for stage in chain] + [gate])
            raise StageError(f"{netlist.cell} {output}: the chain never reaches {related} ({path}, and no device drives {gate})")
        seen.add(gate)
        edge = "rise" if after[gate] > before[gate] else "fall"
        net = gate
    raise StageError(f"{netlist.cell} {output}: the chain never reaches {related} within {len(netlist.devices)} stages")


def _added_ports(netlist: Netlist, stage: list[Device], exposed: list[str]) -> list[str]:
    pins = {port.upper() for port in netlist.ports}
    rails = list(STAGE_RAILS.values()) if stage else []
    return rails + [node for node in exposed if node.upper() not in pins]


def stage_netlist(text: str, netlist: Netlist, stage: list[Device], exposed: list[str]) -> str:
    """The prepared netlist with the stage's rail terminals on their own ports and the exposed nodes as ports.

    With no stage, every device keeps the cell's rails.
    """
    names = {device.name for device in stage}
    extra = _added_ports(netlist, stage, exposed)
    out, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == netlist.cell
            if inside and extra:
                line = f"{line} {' '.join(extra)}"
        elif inside and words and words[0] in names:
            terminals = [STAGE_RAILS.get(word.upper(), word) if position in (1, 3) else word for position, word in enumerate(words)]
            line = " ".join(terminals)
        out.append(line)
    return "\n".join(out)


def stage_ports(netlist: Netlist, stage: list[Device], exposed: list[str]) -> list[str]:
    return [*netlist.ports, *_added_ports(netlist, stage, exposed)]


def probe(node: str) -> str:
    """ngspice's name for a node inside the device under test."""
    if not re.fullmatch(r"[A-Za-z_][\w]*", node):
        raise StageError(f"node {node!r} cannot be probed")
    return f"xdut.{node.lower()}"
