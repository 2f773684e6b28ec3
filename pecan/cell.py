# ============================================================================
# cell.py        cell sources: Hdl21 module and stick diagram
# ============================================================================

import importlib.util
import io
import re
from dataclasses import dataclass, field
from pathlib import Path

import hdl21 as h


class CellError(Exception):
    pass


MICRONS = 1e6
STATE_KEYS = {"clocked_on", "next_state", "clear"}
EXPRESSION = re.compile(r"^[A-Za-z0-9_ !&|^()]+$")     # characters of a FUNCTION


@dataclass(frozen=True)
class Device:
    name:    str
    kind:    str          # nmos or pmos
    gate:    str
    drain:   str
    source:  str
    bulk:    str
    width:   float        # um, all fingers
    length:  float        # um
    fingers: int

    @property
    def finger_width(self):
        return round(self.width / self.fingers, 6)

    def diffusion(self):
        return {self.drain, self.source}


@dataclass(frozen=True)
class Port:
    name:      str
    direction: str        # input, output, inout


@dataclass
class CellSource:
    name:     str
    module:   object
    devices:  list
    ports:    list
    function: dict
    path:     Path
    flipflop: dict = field(default_factory=dict)   # output -> clocked_on, next_state, clear


# ----------------------------------------------------------------------------
# Module loading
# ----------------------------------------------------------------------------

def load(cells_dir, name):
    path = Path(cells_dir) / f"{name}.py"
    if not path.exists():
        raise CellError(f"{path}: Hdl21 module missing")
    namespace = import_file(path, name)
    module = module_of(namespace, path, name)
    function = getattr(namespace, "FUNCTION", {})
    flipflop = getattr(namespace, "FLIPFLOP", {})
    if not isinstance(function, dict) or not isinstance(flipflop, dict):
        raise CellError(f"{path}: FUNCTION and FLIPFLOP map each output to its behaviour")

    ports = [Port(port_name, direction_of(port)) for port_name, port in module.ports.items()]
    outputs = {port.name for port in ports if port.direction == "output"}
    covered = set(function) | set(flipflop)
    if covered != outputs or set(function) & set(flipflop):
        raise CellError(f"{path}: FUNCTION and FLIPFLOP cover {sorted(covered)}, "
                        f"outputs are {sorted(outputs)}")
    for output, state in flipflop.items():
        if not isinstance(state, dict) or set(state) - STATE_KEYS \
                or not {"clocked_on", "next_state"} <= set(state):
            raise CellError(f"{path}: FLIPFLOP {output} needs clocked_on and next_state, "
                            f"and may add clear")
    return CellSource(name, module, devices(module, path), ports, function, path, flipflop)


def import_file(path, name):
    spec = importlib.util.spec_from_file_location(f"pecan_cells.{name}", path)
    namespace = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(namespace)
    return namespace


def module_of(namespace, path, name):
    module = getattr(namespace, name, None)
    if not isinstance(module, h.Module):
        raise CellError(f"{path}: defines no Hdl21 module named {name}")
    return module


def load_module(path, name):
    """The Hdl21 module of a cell that holds library cells, not devices."""
    return module_of(import_file(path, name), path, name)


def direction_of(port):
    direction = port.direction
    if direction == h.PortDir.INPUT:
        return "input"
    if direction == h.PortDir.OUTPUT:
        return "output"
    return "inout"


def devices(module, path):
    found = []
    for name, instance in module.instances.items():
        params = getattr(instance.of, "params", None)
        if not isinstance(params, h.primitives.MosParams):
            raise CellError(f"{path}: instance {name} is not a MOS device")
        if params.family != h.MosFamily.IO:
            raise CellError(f"{path}: {name} is not a thick-oxide (IO family) device")
        if params.w is None or params.l is None:
            raise CellError(f"{path}: {name} needs w and l")
        kind = "pmos" if params.tp == h.MosType.PMOS else "nmos"
        conns = {port: signal.name for port, signal in instance.conns.items()}
        missing = {"d", "g", "s", "b"} - set(conns)
        if missing:
            raise CellError(f"{path}: {name} leaves {sorted(missing)} unconnected")
        found.append(Device(
            name    = name,
            kind    = kind,
            gate    = conns["g"],
            drain   = conns["d"],
            source  = conns["s"],
            bulk    = conns["b"],
            width   = round(float(params.w) * MICRONS, 6),
            length  = round(float(params.l) * MICRONS, 6),
            fingers = int(params.nf) if params.nf is not None else 1,
        ))
    return found


# ----------------------------------------------------------------------------
# SPICE netlist
# ----------------------------------------------------------------------------

def netlist(source, header):
    import ihp_hdl21

    ihp_hdl21.compile(source.module)
    buffer = io.StringIO()
    h.netlist(source.module, buffer, fmt="spice")
    body = [line for line in buffer.getvalue().splitlines()
            if line.strip() and not line.startswith("*")]
    return "\n".join(header + body) + "\n"
