# ==============================================================================
# decks.py: arc and cell decks from the templates
# ==============================================================================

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

def _settle_run(name, edge, ramp, load, window, output, vdd, levels):
    """One edge from DC at one grid corner, measuring the output transition and its lag."""
    start, end = (0.0, vdd) if edge == "first" else (vdd, 0.0)
    return template("arc_settle.sp").substitute(
        name=f"edge_{name}", lag=f"lag_{name}", ramp_end=number(2e-11 + ramp),
        load=number(load), start=number(start), end=number(end), ramp=number(ramp),
        stop=number(2e-11 + ramp + window), step=number(min(STEP_MAX, ramp / STEP_DIVISOR)),
        output=output, edge=levels[edge], slew_from=levels[f"{edge}_from"],
        slew_to=levels[f"{edge}_to"]).rstrip()


def arc_job(name, subcircuit, netlist, inputs, pin, output, states, shift_sets, slews, loads, corner,
            header):
    """One deck for one related pin and output, looping sets, states, slews and loads.

    `states` holds (index, side state) pairs, `slews` and `loads` are in library units,
    and `shift_sets` holds a dict per set, or None for the netlist's own parameter defaults.
    """
    vdd = corner.vdd
    ramp_fraction = (header.slew_upper["rise"] - header.slew_lower["rise"]) / 100
    slews_seconds = [slew * header.time_unit for slew in slews]
    loads_farads = [load * header.capacitance_unit for load in loads]
    ramp_min = min(slews_seconds) / ramp_fraction
    ramp_max = max(slews_seconds) / ramp_fraction
    load_min = min(loads_farads)
    load_max = max(loads_farads)
    sides = "\n".join(f"v{port} {port} 0 dc 0" for port in inputs if port != pin)
    body = []
    for set_index, shifts in enumerate(shift_sets):
        if shifts is not None:
            body.append(f"* ---- gate-source set {set_index}")
            body.append(_set_alters(subcircuit.name, shifts))
        for state_index, state in states:
            levels = thresholds(header, vdd, state.sense)
            corners = (("load", ramp_min, load_max, SETTLE_WINDOW), ("base", ramp_min, load_min, SETTLE_SHORT),
                       ("ramp", ramp_max, load_min, SETTLE_SHORT))
            settle = [_settle_run(f"{name}_{edge}", edge, ramp, load, window, output, vdd, levels)
                      for name, ramp, load, window in corners for edge in ("first", "second")]
            body.append(template("arc_state.sp").substitute(
                label=f"set {set_index}, side state {state_index}: {state.label()}",
                alters=_side_alters(state.others, vdd),
                settle="\n".join(settle),
                key=f"{state_index} {set_index}",
                pin=pin, output=output, vdd=number(vdd),
                load_min=number(load_min), load_max=number(load_max),
                load_span=number(load_max - load_min or 1.0),
                ramp_min=number(ramp_min), ramp_span=number(ramp_max - ramp_min or 1.0),
                settle_factor=number(SETTLE_FACTOR),
                settle_floor=number(SETTLE_FLOOR),
                ramp_fraction=number(ramp_fraction),
                step_max=number(STEP_MAX), step_min=number(STEP_MIN), step_divisor=number(STEP_DIVISOR),
                **levels,
            ).rstrip())

    deck = template("arc.sp").substitute(
        title=f"{subcircuit.name} {pin} to {output}, {corner.name}",
        models=kit.device_models(), section=corner.section, netlist=NETLIST,
        temp=number(corner.temp), vdd=number(vdd), pin=pin, sides=sides,
        ports=_ports(subcircuit), cell=subcircuit.name, output=output,
        slews=" ".join(number(value) for value in slews_seconds),
        loads=" ".join(number(value) for value in loads_farads),
        body="\n".join(body),
    )
    points = len(states) * len(shift_sets) * len(slews_seconds) * len(loads_farads)
    return Job(name, deck, {NETLIST: netlist}, points)


# ------------------------------------------------------------------------------
# Cell deck: function check and pin capacitance
# ------------------------------------------------------------------------------

def cell_job(name, subcircuit, netlist, inputs, outputs, vectors, corner, header):
    vdd = corner.vdd
    ramp = CHARGE_SLEW * header.time_unit / ((header.slew_upper["rise"] - header.slew_lower["rise"]) / 100)
    edge2 = 2e-11 + ramp + CHARGE_WIDTH
    stop = edge2 + ramp + CHARGE_WIDTH

    sources = "\n".join(f"v{pin} {pin} 0 pulse(0 0 2e-11 1e-11 1e-11 1 2)" for pin in inputs)
    loads = "\n".join(f"c{output} {output} 0 {number(CHARGE_LOAD)}" for output in outputs)

    def constant(levels):
        return "\n".join(
            f"alter @v{pin}[pulse] = [ {number(vdd if level else 0.0)} {number(vdd if level else 0.0)}"
            f" 2e-11 1e-11 1e-11 1 2 ]" for pin, level in levels.items())

    body = []
    for index, vector in enumerate(vectors):
        label = " ".join(f"{pin}={int(level)}" for pin, level in vector.items())
        echoes = "\n".join(f'echo "logic {index} {output} = $&v({output})" >> results.txt'
                           for output in outputs)
        body.append(template("cell_vector.sp").substitute(
            index=index, label=label, alters=constant(vector), echoes=echoes).rstrip())

    for pin in inputs:
        for index, vector in enumerate(vectors):
            if vector[pin]:
                continue
            others = {other: level for other, level in vector.items() if other != pin}
            label = " ".join(f"{other}={int(level)}" for other, level in others.items()) or "no side inputs"
            body.append(template("cell_charge.sp").substitute(
                pin=pin, label=label, alters=constant(others), key=f"{pin} {index}",
                vdd=number(vdd), ramp=number(ramp), width=number(CHARGE_WIDTH),
                edge2=number(edge2), stop=number(stop)).rstrip())

    deck = template("cell.sp").substitute(
        title=f"{subcircuit.name} function and pin capacitance, {corner.name}",
        models=kit.device_models(), section=corner.section, netlist=NETLIST,
        temp=number(corner.temp), vdd=number(vdd), inputs=sources, loads=loads,
        ports=_ports(subcircuit), cell=subcircuit.name, body="\n".join(body))
    return Job(name, deck, {NETLIST: netlist})
