# ==============================================================================
# kit: sky130A corners, device models, cell netlists and headers
# ==============================================================================

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ilex_ager.errors import InputError

PDK_VARIANT = "sky130A"
LIBRARY     = "sky130_fd_sc_hd"


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    section: str
    vdd:     float
    temp:    float
    shipped: str

    @property
    def process(self):
        return self.section


# Only corners that have passed the gates are listed here.
CORNERS = {
    "tt_1v80_25C": Corner("tt_1v80_25C", "tt", 1.80, 25.0, "sky130_fd_sc_hd__tt_025C_1v80.lib"),
}


def corner(name):
    if name not in CORNERS:
        known = ", ".join(sorted(CORNERS))
        raise InputError(f"unknown corner '{name}' (known: {known})")
    return CORNERS[name]


# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    path = Path(root) / PDK_VARIANT
    if not path.is_dir():
        raise InputError(f"PDK_ROOT holds no {PDK_VARIANT}: {path}")
    return path


def device_models():
    path = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise InputError(f"device models not found: {path}")
    return path


def shipped_liberty(corner_info):
    path = pdk_root() / "libs.ref" / LIBRARY / "lib" / corner_info.shipped
    if not path.is_file():
        raise InputError(f"shipped Liberty not found: {path}")
    return path


def cell_spice():
    path = pdk_root() / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
    if not path.is_file():
        raise InputError(f"cell netlists not found: {path}")
    return path


def cell_lef():
    path = pdk_root() / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    if not path.is_file():
        raise InputError(f"cell LEF not found: {path}")
    return path


# ------------------------------------------------------------------------------
# Subcircuits of the kit
# ------------------------------------------------------------------------------

def _subcircuit_body(name, path, kind):
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise InputError(f"unknown {kind} '{name}': no subcircuit in {path.name}")
    return match.group(1)


# ------------------------------------------------------------------------------
# Device model bins
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bin:
    """Length and width range of one model bin, in µm."""

    length_min: float
    length_max: float
    width_min:  float
    width_max:  float

    def holds(self, width, length):
        return self.length_min <= length <= self.length_max and self.width_min <= width <= self.width_max


def device_models_fet():
    path = device_models().parent / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise InputError(f"FET models not found: {path}")
    return path


def _mosfet(device, path):
    """Subcircuit body of one kit device, with the name and model of the MOSFET inside it."""
    body = _subcircuit_body(device, path, "device")
    instance = re.search(r"^(M\S*)(?:\s+\S+){4}\s+(\S+)", body, re.M)
    if not instance:
        raise InputError(f"{device}: no MOSFET instance in its subcircuit in {path.name}")
    return body, instance.group(1), instance.group(2)


def _model_bins(device, path):
    """Name, limits and parameter text of each model bin of one kit device."""
    body, _, model_name = _mosfet(device, path)
    bins = []
    for model in re.finditer(rf"^\.model\s+({re.escape(model_name)}\.\d+)\s+\w+(.*?)(?=^\.model|\Z)",
                             body, re.M | re.S | re.I):
        limits = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            value = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", model.group(2))
            if not value:
                raise InputError(f"{device}: model bin {model.group(1)} has no {key}")
            limits[key] = round(float(value.group(1)) * 1e6, 6)
        bins.append((model.group(1), Bin(limits["lmin"], limits["lmax"], limits["wmin"], limits["wmax"]),
                     model.group(2)))
    if not bins:
        raise InputError(f"{device}: no model bins of {model_name} in {path.name}")
    return bins


@functools.cache
def device_bins(device, path=None):
    """Model bins of one kit device, read from its subcircuit in the FET models."""
    path = Path(path) if path else device_models_fet()
    return tuple(limits for _, limits, _ in _model_bins(device, path))


@functools.cache
def device_toxe(device, width, length, path=None):
    """Electrical oxide thickness toxe in m of the model bin that holds W, L (µm)."""
    path = Path(path) if path else device_models_fet()
    for name, limits, text in _model_bins(device, path):
        if not limits.holds(width, length):
            continue
        toxe = re.search(r"\btoxe\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?=\s|$)", text, re.M)
        if not toxe or not float(toxe.group(1)) > 0:
            raise InputError(f"{device}: model bin {name} has no plain toxe above 0")
        return float(toxe.group(1))
    raise InputError(f"no model bin of {device} holds W = {width:g} um, L = {length:g} um")


@functools.cache
def device_instance(device, path=None):
    """Name of the MOSFET inside one kit device's subcircuit, as ngspice spells it."""
    _, name, _ = _mosfet(device, Path(path) if path else device_models_fet())
    return name.lower()


def device_vector(instance_path, device, quantity):
    """ngspice vector of one BSIM4 quantity (id, gds) of a kit device instance such as xdut.x0."""
    return f"@m.{instance_path.lower()}.{device_instance(device)}[{quantity}]"


# ------------------------------------------------------------------------------
# Cell netlists
# ------------------------------------------------------------------------------

@dataclass
class Device:
    name:  str
    nodes: list
    model: str
    rest:  list

    @property
    def is_pmos(self):
        return "pfet" in self.model


@dataclass
class Subcircuit:
    name:    str
    ports:   list
    devices: list

    def pmos(self):
        return [device for device in self.devices if device.is_pmos]


@functools.cache
def _subcircuit_names(path):
    text = Path(path).read_text()
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def has_cell(cell, path=None):
    return cell.lower() in _subcircuit_names(Path(path) if path else cell_spice())


def read_subcircuit(cell, path=None):
    path = Path(path) if path else cell_spice()
    lines = []
    for line in _subcircuit_body(cell, path, "cell").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    ports = lines[0].split()
    devices = []
    for line in lines[1:]:
        fields = line.split()
        if not fields[0].upper().startswith("X") or len(fields) < 6:
            raise InputError(f"{cell}: unexpected netlist line '{line}'")
        devices.append(Device(fields[0], fields[1:5], fields[5], fields[6:]))
    return Subcircuit(cell, ports, devices)


SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")


def shift_parameter_name(device_name):
    return f"dvth_{device_name}"


def shift_parameter(device):
    return shift_parameter_name(device.name)


def write_subcircuit(subcircuit, shifts=None):
    """Subcircuit text with a gate source and a dvth_<device> parameter per pMOS."""
    shifts = shifts or {}
    unknown = set(shifts) - {device.name for device in subcircuit.pmos()}
    if unknown:
        raise InputError(f"{subcircuit.name}: shifts for unknown devices {sorted(unknown)}")
    parameters = " ".join(f"{shift_parameter(device)}={shifts.get(device.name, 0.0)!r}"
                          for device in subcircuit.pmos())
    lines = [f"* {subcircuit.name}: kit netlist with one gate source per pMOS",
             f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}"]
    if parameters:
        lines.append(f"+ {parameters}")

    # Devices
    sources = []
    for device in subcircuit.devices:
        drain, gate, source, body = device.nodes
        if device.is_pmos:
            inner = f"{gate}_{shift_parameter(device)}"
            sources.append(f"V{shift_parameter(device)} {inner} {gate} dc {{{shift_parameter(device)}}}")
            gate = inner
        lines.append(" ".join([device.name, drain, gate, source, body, device.model, *device.rest]))

    # Gate sources raise the inner gate, so |Vgs| falls by the shift
    lines.extend(sources)
    lines.append(f".ends {subcircuit.name}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Cell area from the LEF
# ------------------------------------------------------------------------------

def cell_area(cell, path=None):
    path = Path(path) if path else cell_lef()
    text = path.read_text()
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$",
                      text, re.M | re.S)
    if not match:
        raise InputError(f"unknown cell '{cell}': no MACRO in {path.name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.M)
    if not size:
        raise InputError(f"{cell}: no SIZE in its LEF macro")
    return round(float(size.group(1)) * float(size.group(2)), 6)
