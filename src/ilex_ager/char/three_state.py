# ==============================================================================
# three_state.py: output stage of three-state cells
# ==============================================================================

from dataclasses import dataclass

from ilex_ager.errors import InputError

RAILS = {"VGND": False, "VPWR": True}


@dataclass(frozen=True)
class Fingers:
    """Output-stage fingers that the enable path drives, on one rail."""

    devices: tuple
    model:   str
    gate:    str
    rail:    str
    width:   float
    length:  float


def _size(device, key):
    """Width or length in µm; the kit writes them in µ units under a 1e-6 scale (w=650000u)."""
    for field in device.rest:
        name, _, value = field.lower().partition("=")
        if name == key and value.endswith("u"):
            try:
                return round(float(value[:-1]) * 1e-6, 6)
            except ValueError:
                break
    raise InputError(f"{device.name}: no {key} in kit units on its netlist line")


def enable_driven(subcircuit, net, pin):
    """True for the enable pin itself and for a net driven only by devices gated by it."""
    if net == pin:
        return True
    drivers = [device for device in subcircuit.devices
               if net in (device.nodes[0], device.nodes[2]) and
               ({device.nodes[0], device.nodes[2]} - {net}) & set(RAILS)]
    return bool(drivers) and all(device.nodes[1] == pin for device in drivers)


def output_stage(subcircuit, output, pin):
    """Enable-driven fingers of the output stage, keyed by the output level that they release."""
    stack = set()
    for device in subcircuit.devices:
        drain, _, source, _ = device.nodes
        if output in (drain, source):
            other = source if drain == output else drain
            if other not in RAILS:
                stack.add(other)

    groups = {}
    for device in subcircuit.devices:
        drain, gate, source, _ = device.nodes
        ends = {drain, source}
        rails = ends & set(RAILS)
        if len(rails) != 1 or not ends & stack or not enable_driven(subcircuit, gate, pin):
            continue
        rail = rails.pop()
        groups.setdefault(rail, []).append(device)

    result = {}
    for rail, level in RAILS.items():
        devices = groups.get(rail, [])
        if not devices:
            raise InputError(f"{subcircuit.name}/{output}: no output-stage finger on {rail} is driven by {pin}")
        models = {device.model for device in devices}
        gates = {device.nodes[1] for device in devices}
        sizes = {(_size(device, "w"), _size(device, "l")) for device in devices}
        if len(models) != 1 or len(gates) != 1 or len(sizes) != 1:
            raise InputError(f"{subcircuit.name}/{output}: the fingers on {rail} differ in model, gate or size")
        width, length = sizes.pop()
        # The fingers on VGND release an output that sat low, those on VPWR one that sat high
        result[level] = Fingers(tuple(device.name for device in devices), models.pop(), gates.pop(), rail,
                                width, length)
    return result
