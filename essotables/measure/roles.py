"""Transistor roles of a driver netlist"""

import re
from dataclasses import dataclass, field, replace

ROLES = ("pullup", "pulldown", "pullup_driver_p", "pullup_driver_n", "pulldown_driver_p", "pulldown_driver_n")

# ports of every driver, and the two that the metered copy adds
PORTS = ("a", "en", "pad", "vdd", "vss")
METERED_PORTS = ("VDDP", "VSSP")

# rail of each polarity
RAILS = {"p": "vdd", "n": "vss"}

# nodes that ngspice ties to the global ground from inside any subcircuit
GROUNDS = ("0", "gnd")


class RoleError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One transistor instance, its names as written"""
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: str
    polarity: str

    def line(self, drain: str, gate: str, source: str, body: str, name: str | None = None) -> str:
        """The instance line with other nodes (and optionally another name), same model and parameters"""
        return f"{name or self.name} {drain} {gate} {source} {body} {self.model} {self.parameters}".rstrip()

    @property
    def channel(self) -> set[str]:
        return {self.drain.lower(), self.source.lower()}

    @property
    def nodes(self) -> tuple[str, ...]:
        return self.drain, self.gate, self.source, self.body


@dataclass(frozen=True)
class Roles:
    cell: str
    devices: dict[str, Device]
    rest: tuple[Device, ...]
    pullup_gate: str
    pulldown_gate: str
    pullup_input: str
    pulldown_input: str


@dataclass
class _Statement:
    """A logical line and the lines it is written on"""
    text: str
    lines: list[str] = field(default_factory=list)

    @property
    def head(self) -> str:
        words = self.text.split()
        return words[0].lower() if words else ""


def find_roles(text: str, cell: str) -> Roles:
    return _read(text, cell)[2]


def metered_netlist(text: str, cell: str) -> str:
    """The cell as CELL_metered, every device but the six on the rails VDDP and VSSP

    The six devices keep VDD and VSS, so that a bench that ties VDDP to VDD and VSSP to VSS through meters reads
    the current of the pre-driver and gating apart from that of the devices the tables stand for.
    """
    header, body, roles = _read(text, cell)
    for device in (*roles.devices.values(), *roles.rest):
        taken = [node for node in device.nodes if node.upper() in METERED_PORTS]
        if taken:
            raise RoleError(f"{cell}: {device.name} is on node {taken[0]}, which the metered copy adds as a port")
    rest = {device.name.lower(): device for device in roles.rest}
    ports = header.text.split()[2:]
    lines = [f".subckt {cell}_metered {' '.join(ports)} {' '.join(METERED_PORTS)}"]
    for item in body:
        device = rest.get(item.head)
        lines += [_metered(device)] if device else item.lines
    lines.append(f".ends {cell}_metered")
    return "\n".join(lines) + "\n"


def _metered(device: Device) -> str:
    rails = {"vdd": METERED_PORTS[0], "vss": METERED_PORTS[1]}
    drain, source, body = (rails.get(node.lower(), node) for node in (device.drain, device.source, device.body))
    return device.line(drain, device.gate, source, body)


def _read(text: str, cell: str) -> tuple[_Statement, list[_Statement], Roles]:
    header, body = _block(_statements(text), cell)
    devices = [_device(item.text, cell) for item in body if item.text]
    names = [device.name.lower() for device in devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise RoleError(f"{cell}: more than one instance is named {', '.join(repeated)}")
    return header, body, _roles(devices, cell)


def _statements(text: str) -> list[_Statement]:
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            found.append(_Statement("", [line]))
            continue

        # join a continuation to the last logical line
        last = next((item for item in reversed(found) if item.text), None)
        if stripped.startswith("+") and last is not None:
            last.text += " " + stripped[1:]
            last.lines.append(line)
            continue
        found.append(_Statement(stripped, [line]))
    return found


def _block(statements: list[_Statement], cell: str) -> tuple[_Statement, list[_Statement]]:
    """The .subckt line of the cell and the statements up to its .ends"""
    headers = [index for index, item in enumerate(statements)
               if item.head == ".subckt" and item.text.lower().split()[1:2] == [cell.lower()]]
    if len(headers) != 1:
        raise RoleError(f"{cell}: the netlist has {len(headers) or 'no'} .subckt {cell}, one is needed")
    start = headers[0]
    ports = statements[start].text.split()[2:]
    if [port.lower() for port in ports] != list(PORTS):
        raise RoleError(f"{cell}: the ports are {' '.join(ports) or 'none'}, not A EN PAD VDD VSS")
    for end in range(start + 1, len(statements)):
        if statements[end].head == ".ends":
            return statements[start], statements[start + 1:end]
        if statements[end].head == ".subckt":
            raise RoleError(f"{cell}: the subcircuit holds another, {statements[end].text.split()[1]}")
    raise RoleError(f"{cell}: .subckt {cell} has no .ends")


def _device(text: str, cell: str) -> Device:
    """A transistor from its instance line: name, drain, gate, source, body, model, then parameters"""
    words = re.sub(r"\s*=\s*", "=", text).split()
    if not words[0].lower().startswith("x"):
        raise RoleError(f"{cell}: {text!r} is not a transistor instance")

    # take the words before the first parameter as nodes and model
    named = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if named != 6:
        raise RoleError(f"{cell}: {words[0]} gives {' '.join(words[1:named]) or 'nothing'} before its parameters, "
                        f"not drain, gate, source, body and model")
    name, drain, gate, source, body, model = words[:6]
    if "pfet" in model.lower():
        polarity = "p"
    elif "nfet" in model.lower():
        polarity = "n"
    else:
        raise RoleError(f"{cell}: the model {model} of {name} is neither an nfet nor a pfet")
    device = Device(name, drain, gate, source, body, model, " ".join(words[6:]), polarity)
    grounded = [node for node in device.nodes if node.lower() in GROUNDS]
    if grounded:
        raise RoleError(f"{cell}: {name} is on the global ground {grounded[0]}, not on VSS")
    return device


def _roles(devices: list[Device], cell: str) -> Roles:
    # find the output devices
    output = [device for device in devices if "pad" in device.channel]
    found = {
        "pullup": _one([device for device in output if device.polarity == "p" and device.channel == {"pad", "vdd"}],
                       "pullup", "p device from PAD to VDD", cell),
        "pulldown": _one([device for device in output if device.polarity == "n" and device.channel == {"pad", "vss"}],
                         "pulldown", "n device from PAD to VSS", cell),
    }
    strays = [device.name for device in output if device not in found.values()]
    if strays:
        raise RoleError(f"{cell}: PAD is on the channel of {', '.join(strays)} besides the pullup and the pulldown")
    if found["pullup"].gate.lower() == found["pulldown"].gate.lower():
        raise RoleError(f"{cell}: the pullup and the pulldown share the gate {found['pullup'].gate}")

    # find the pair that drives each output gate
    inputs = {}
    for stage in ("pullup", "pulldown"):
        gate = found[stage].gate
        if gate.lower() in PORTS:
            raise RoleError(f"{cell}: the {stage} {found[stage].name} has the port {gate} as its gate")
        drivers = [device for device in devices if gate.lower() in device.channel]
        pair = {
            polarity: [device for device in drivers
                       if device.polarity == polarity and device.channel == {gate.lower(), RAILS[polarity]}]
            for polarity in RAILS
        }
        if len(pair["p"]) != 1 or len(pair["n"]) != 1 or len(drivers) != 2:
            raise RoleError(f"{cell}: the {stage} gate {gate} is driven by "
                            f"{', '.join(device.name for device in drivers) or 'nothing'}, not by one p device "
                            f"from VDD and one n device from VSS")
        p_driver, n_driver = pair["p"][0], pair["n"][0]
        if p_driver.gate.lower() != n_driver.gate.lower():
            raise RoleError(f"{cell}: the drivers of the {stage} gate {gate} have different gates, "
                            f"{p_driver.gate} at {p_driver.name} and {n_driver.gate} at {n_driver.name}")
        found[f"{stage}_driver_p"], found[f"{stage}_driver_n"] = p_driver, n_driver
        inputs[stage] = p_driver.gate

    # put every source on its rail
    roles = {role: _on_rail(found[role], role, cell) for role in ROLES}
    chosen = [device.name for device in found.values()]
    rest = tuple(device for device in devices if device.name not in chosen)
    return Roles(cell, roles, rest, found["pullup"].gate, found["pulldown"].gate, inputs["pullup"],
                 inputs["pulldown"])


def _one(candidates: list[Device], role: str, shape: str, cell: str) -> Device:
    if len(candidates) != 1:
        names = f": {', '.join(device.name for device in candidates)}" if candidates else ""
        raise RoleError(f"{cell}: {len(candidates) or 'no'} {role}s found where one {shape} is needed{names}")
    return candidates[0]


def _on_rail(device: Device, role: str, cell: str) -> Device:
    rail = RAILS[device.polarity]
    if device.drain.lower() == rail:
        device = replace(device, drain=device.source, source=device.drain)
    if device.body.lower() != rail:
        raise RoleError(f"{cell}: the {role} {device.name} has its body on {device.body}, not on {device.source}")
    return device
