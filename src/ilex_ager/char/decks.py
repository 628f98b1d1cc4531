# ==============================================================================
# decks.py: arc and cell decks from the templates
# ==============================================================================

from dataclasses import dataclass

from ilex_ager import kit
from ilex_ager.spice import Job, number, template

NETLIST = "cell.sp"

# Settle window: a long run at the largest load sets the time each edge is given
SETTLE_WINDOW = 40e-9
SETTLE_SHORT  = 5e-9
SETTLE_FACTOR = 6.0
SETTLE_FLOOR  = 3e-10

# Transient step: a tenth of the output edge expected at the point, 0.1 to 5 ps
STEP_MAX     = 5e-12
STEP_MIN     = 1e-13
STEP_DIVISOR = 10

# Pin capacitance stimulus
CHARGE_SLEW  = 0.1
CHARGE_WIDTH = 2e-9
CHARGE_LOAD  = 1e-15

# A disabled three-state output settles at mid-rail through this, an enabled one stays at its rail
FLOAT_OHM    = 1e7

# Which table each measured edge fills
EDGES = {
    "negative_unate": {"first": "fall", "second": "rise"},
    "positive_unate": {"first": "rise", "second": "fall"},
}


def _ports(subcircuit):
    return " ".join(subcircuit.ports)


def _side_alters(levels, vdd, prefix="v"):
    return "\n".join(f"alter {prefix}{name} dc = {number(vdd if level else 0.0)}"
                     for name, level in levels)


def _set_alters(cell, shifts):
    lines = [f"alterparam {cell} {kit.shift_parameter_name(device)} = {number(value)}"
             for device, value in sorted(shifts.items())]
    return "\n".join(lines + ["reset"])


def thresholds(header, vdd, sense):
    """Deck voltages of the delay and slew thresholds for one output sense."""
    first = EDGES[sense]["first"]
    second = EDGES[sense]["second"]

    def edge(direction):
        lower = vdd * header.slew_lower[direction] / 100
        upper = vdd * header.slew_upper[direction] / 100
        crossing = vdd * header.output_threshold[direction] / 100
        if direction == "rise":
            return crossing, lower, upper
        return crossing, upper, lower

    out_first, first_from, first_to = edge(first)
    out_second, second_from, second_to = edge(second)
    return {
        "first": first, "second": second,
        "in_rise": number(vdd * header.input_threshold["rise"] / 100),
        "in_fall": number(vdd * header.input_threshold["fall"] / 100),
        "out_first": number(out_first), "first_from": number(first_from), "first_to": number(first_to),
        "out_second": number(out_second), "second_from": number(second_from),
        "second_to": number(second_to),
    }


# ------------------------------------------------------------------------------
# Arc deck
# ------------------------------------------------------------------------------

def _settle_run(name, edge, ramp, load, window, output, vdd, levels, start=None):
    """One edge from DC at one grid corner, measuring the output transition and its lag.

    The input ramps from `start` to the other rail; by default it rises for the first edge.
    """
    if start is None:
        start = 0.0 if edge == "first" else vdd
    end = vdd - start
    return template("arc_settle.sp").substitute(
        name=f"edge_{name}", lag=f"lag_{name}", ramp_end=number(2e-11 + ramp),
        load=number(load), start=number(start), end=number(end), ramp=number(ramp),
        stop=number(2e-11 + ramp + window), step=number(min(STEP_MAX, ramp / STEP_DIVISOR)),
        output=output, edge=levels[edge], slew_from=levels[f"{edge}_from"],
        slew_to=levels[f"{edge}_to"]).rstrip()


@dataclass(frozen=True)
class Span:
    """Slews and loads of one deck in seconds and farads, with the ramps of their ends."""

    ramp_fraction: float
    slews:         list
    loads:         list

    @classmethod
    def of(cls, header, slews, loads):
        return cls((header.slew_upper["rise"] - header.slew_lower["rise"]) / 100,
                   [slew * header.time_unit for slew in slews], [load * header.capacitance_unit for load in loads])

    @property
    def ramp_min(self):
        return min(self.slews) / self.ramp_fraction

    @property
    def ramp_max(self):
        return max(self.slews) / self.ramp_fraction

    def corners(self):
        """Settle runs: the fastest slew at the largest and smallest load, the slowest at the smallest."""
        return (("load", self.ramp_min, max(self.loads), SETTLE_WINDOW),
                ("base", self.ramp_min, min(self.loads), SETTLE_SHORT),
                ("ramp", self.ramp_max, min(self.loads), SETTLE_SHORT))

    def fields(self):
        """Placeholders of the state templates that the span and the step rule set."""
        load_min, load_max = min(self.loads), max(self.loads)
        return dict(load_min=number(load_min), load_max=number(load_max),
                    load_span=number(load_max - load_min or 1.0),
                    ramp_min=number(self.ramp_min), ramp_span=number(self.ramp_max - self.ramp_min or 1.0),
                    ramp_fraction=number(self.ramp_fraction),
                    settle_factor=number(SETTLE_FACTOR), settle_floor=number(SETTLE_FLOOR),
                    step_max=number(STEP_MAX), step_min=number(STEP_MIN), step_divisor=number(STEP_DIVISOR))

    def vectors(self):
        return dict(slews=" ".join(number(value) for value in self.slews),
                    loads=" ".join(number(value) for value in self.loads))

    def points(self, states, sets):
        return states * sets * len(self.slews) * len(self.loads)


def arc_job(name, subcircuit, netlist, inputs, pin, output, states, shift_sets, slews, loads, corner,
            header):
    """One deck for one related pin and output, looping sets, states, slews and loads.

    `states` holds (index, side state) pairs, `slews` and `loads` are in library units,
    and `shift_sets` holds a dict per set, or None for the netlist's own parameter defaults.
    """
    vdd = corner.vdd
    span = Span.of(header, slews, loads)
    sides = "\n".join(f"v{port} {port} 0 dc 0" for port in inputs if port != pin)
    body = []
    for set_index, shifts in enumerate(shift_sets):
        if shifts is not None:
            body.append(f"* ---- gate-source set {set_index}")
            body.append(_set_alters(subcircuit.name, shifts))
        for state_index, state in states:
            levels = thresholds(header, vdd, state.sense)
            corners = span.corners()
            settle = [_settle_run(f"{name}_{edge}", edge, ramp, load, window, output, vdd, levels)
                      for name, ramp, load, window in corners for edge in ("first", "second")]
            body.append(template("arc_state.sp").substitute(
                label=f"set {set_index}, side state {state_index}: {state.label()}",
                alters=_side_alters(state.others, vdd),
                settle="\n".join(settle),
                key=f"{state_index} {set_index}",
                pin=pin, output=output, vdd=number(vdd),
                **span.fields(),
                **levels,
            ).rstrip())

    deck = template("arc.sp").substitute(
        title=f"{subcircuit.name} {pin} to {output}, {corner.name}",
        models=kit.device_models(), section=corner.section, netlist=NETLIST,
        temp=number(corner.temp), vdd=number(vdd), pin=pin, sides=sides,
        ports=_ports(subcircuit), cell=subcircuit.name, output=output, fixtures="",
        **span.vectors(),
        body="\n".join(body),
    )
    points = span.points(len(states), len(shift_sets))
    return Job(name, deck, {NETLIST: netlist}, points)


# ------------------------------------------------------------------------------
# Cell deck: function check and pin capacitance
# ------------------------------------------------------------------------------

def _charge_ramp(header):
    return CHARGE_SLEW * header.time_unit / ((header.slew_upper["rise"] - header.slew_lower["rise"]) / 100)


def _constant(levels, vdd):
    return "\n".join(
        f"alter @v{pin}[pulse] = [ {number(vdd if level else 0.0)} {number(vdd if level else 0.0)}"
        f" 2e-11 1e-11 1e-11 1 2 ]" for pin, level in levels.items())


def cell_job(name, subcircuit, netlist, inputs, outputs, vectors, corner, header, floating=()):
    """Function check and input pin capacitance; `floating` names the three-state outputs."""
    vdd = corner.vdd
    ramp = _charge_ramp(header)
    edge2 = 2e-11 + ramp + CHARGE_WIDTH
    stop = edge2 + ramp + CHARGE_WIDTH

    sources = "\n".join(f"v{pin} {pin} 0 pulse(0 0 2e-11 1e-11 1e-11 1 2)" for pin in inputs)
    loads = "\n".join(f"c{output} {output} 0 {number(CHARGE_LOAD)}" for output in outputs)
    if floating:
        loads += f"\nvmid mid 0 {number(vdd / 2)}\n"
        loads += "\n".join(f"rfloat{output} {output} mid {number(FLOAT_OHM)}" for output in floating)

    body = []
    for index, vector in enumerate(vectors):
        label = " ".join(f"{pin}={int(level)}" for pin, level in vector.items())
        echoes = "\n".join(f'echo "logic {index} {output} = $&v({output})" >> results.txt'
                           for output in outputs)
        body.append(template("cell_vector.sp").substitute(
            index=index, label=label, alters=_constant(vector, vdd), echoes=echoes).rstrip())

    for pin in inputs:
        for index, vector in enumerate(vectors):
            if vector[pin]:
                continue
            others = {other: level for other, level in vector.items() if other != pin}
            label = " ".join(f"{other}={int(level)}" for other, level in others.items()) or "no side inputs"
            body.append(template("cell_charge.sp").substitute(
                pin=pin, label=label, alters=_constant(others, vdd), key=f"{pin} {index}",
                vdd=number(vdd), ramp=number(ramp), width=number(CHARGE_WIDTH),
                edge2=number(edge2), stop=number(stop)).rstrip())

    deck = template("cell.sp").substitute(
        title=f"{subcircuit.name} function and pin capacitance, {corner.name}",
        models=kit.device_models(), section=corner.section, netlist=NETLIST,
        temp=number(corner.temp), vdd=number(vdd), inputs=sources, loads=loads,
        ports=_ports(subcircuit), cell=subcircuit.name, body="\n".join(body))
    return Job(name, deck, {NETLIST: netlist})


def output_job(name, subcircuit, netlist, inputs, output, vectors, corner, header):
    """Charge over swing at a three-state output driven by a ramp, in each of `vectors` (index, levels)."""
    vdd = corner.vdd
    ramp = _charge_ramp(header)
    edge2 = 2e-11 + ramp + CHARGE_WIDTH
    stop = edge2 + ramp + CHARGE_WIDTH
    sources = "\n".join(f"v{pin} {pin} 0 pulse(0 0 2e-11 1e-11 1e-11 1 2)" for pin in (*inputs, output))
    body = []
    for index, vector in vectors:
        label = " ".join(f"{pin}={int(level)}" for pin, level in vector.items())
        body.append(template("cell_charge.sp").substitute(
            pin=output, label=label, alters=_constant(vector, vdd), key=f"{output} {index}",
            vdd=number(vdd), ramp=number(ramp), width=number(CHARGE_WIDTH),
            edge2=number(edge2), stop=number(stop)).rstrip())
    deck = template("cell.sp").substitute(
        title=f"{subcircuit.name} {output} capacitance with the driver off, {corner.name}",
        models=kit.device_models(), section=corner.section, netlist=NETLIST,
        temp=number(corner.temp), vdd=number(vdd), inputs=sources, loads="",
        ports=_ports(subcircuit), cell=subcircuit.name, body="\n".join(body))
    return Job(name, deck, {NETLIST: netlist})


# ------------------------------------------------------------------------------
# Three-state deck: enable and disable edges of one enable pin
# ------------------------------------------------------------------------------

# Enable edges start from the output held at the other rail, released before the edge
HOLD_CONDUCTANCE = 1e-3
RELEASE          = 1e-11

# Disable edges: a weak DC pull to the other rail; a strong one moved the head's conductance
# event by 36 ps at 1.5 ns (300 kOhm), because its current raised the fingers' Vds
PULL_OHM         = 3e6
PULL_OFF         = 1e15
EVENT_FRACTION   = 0.1
DISABLE_WINDOW   = 5e-10
DISABLE_STEP_MAX = 2e-12
DISABLE_DIVISOR  = 50


def _fixtures(output, stages, pin):
    conductances = [kit.device_vector(f"xdut.{device}", fingers.model, "gds")
                    for fingers in stages.values() for device in fingers.devices]
    return "\n".join([
        "* Hold of the disabled output and pull of the enabled one",
        "vholdrail holdrail 0 dc 0",
        f"vholdgate holdgate 0 pulse(0 0 {number(RELEASE)} 1e-12 1e-12 1 2)",
        f"bhold {output} 0 i = (v({output}) - v(holdrail)) * v(holdgate) * {number(HOLD_CONDUCTANCE)}",
        "vpullrail pullrail 0 dc 0",
        f"rpull {output} pullrail {number(PULL_OFF)}",
        f".save v({pin}) v({output}) {' '.join(conductances)}",
    ])


def three_state_job(name, subcircuit, netlist, inputs, pin, output, states, stages, shift_sets, slews, loads,
                    corner, header, pull=PULL_OHM):
    """One deck for one enable pin: per side state, the enable edge and the disable edge.

    `stages` maps the output level that a disable releases to its enable-driven fingers.
    """
    vdd = corner.vdd
    span = Span.of(header, slews, loads)
    sides = "\n".join(f"v{port} {port} 0 dc 0" for port in inputs if port != pin)

    body = []
    for set_index, shifts in enumerate(shift_sets):
        if shifts is not None:
            body.append(f"* ---- gate-source set {set_index}")
            body.append(_set_alters(subcircuit.name, shifts))
        for state_index, state in states:
            edge = "rise" if state.level else "fall"
            lower = vdd * header.slew_lower[edge] / 100
            upper = vdd * header.slew_upper[edge] / 100
            slew_from, slew_to = (lower, upper) if edge == "rise" else (upper, lower)
            enabled = vdd if state.enable == "rise" else 0.0
            levels = {"first": edge, "first_from": number(slew_from), "first_to": number(slew_to)}
            corners = span.corners()
            settle = [_settle_run(f"{name}_first", "first", ramp, load, window, output, vdd, levels,
                                  start=vdd - enabled)
                      for name, ramp, load, window in corners]
            fingers = stages[state.level]
            channel = " + ".join(kit.device_vector(f"xdut.{device}", fingers.model, "gds")
                                 for device in fingers.devices)
            body.append(template("arc_three_state.sp").substitute(
                label=f"set {set_index}, side state {state_index}: {state.label()}, output {int(state.level)} "
                      f"once enabled, disable read at {' '.join(fingers.devices)}",
                alters=_side_alters(state.others, vdd),
                settle="\n".join(settle),
                key=f"{state_index} {set_index}",
                pin=pin, output=output,
                hold_rail=number(0.0 if state.level else vdd),
                pull_rail=number(0.0 if state.level else vdd),
                release=number(RELEASE), pull=number(pull), pull_off=number(PULL_OFF),
                enabled=number(enabled), disabled=number(vdd - enabled),
                enable=state.enable, disable=state.disable, edge=edge,
                in_enable=number(vdd * header.input_threshold[state.enable] / 100),
                in_disable=number(vdd * header.input_threshold[state.disable] / 100),
                out_level=number(vdd * header.output_threshold[edge] / 100),
                slew_from=number(slew_from), slew_to=number(slew_to),
                channel=channel, event_fraction=number(EVENT_FRACTION),
                disable_window=number(DISABLE_WINDOW), disable_divisor=number(DISABLE_DIVISOR),
                disable_step_max=number(DISABLE_STEP_MAX),
                **span.fields(),
            ).rstrip())

    deck = template("arc.sp").substitute(
        title=f"{subcircuit.name} {pin} to {output} enable and disable, {corner.name}",
        models=kit.device_models(), section=corner.section, netlist=NETLIST,
        temp=number(corner.temp), vdd=number(vdd), pin=pin, sides=sides,
        ports=_ports(subcircuit), cell=subcircuit.name, output=output,
        fixtures=_fixtures(output, stages, pin),
        **span.vectors(),
        body="\n".join(body),
    )
    points = span.points(len(states), len(shift_sets))
    return Job(name, deck, {NETLIST: netlist}, points)
