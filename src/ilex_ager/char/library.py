# ==============================================================================
# library.py: Liberty header and cell groups from measured tables
# ==============================================================================

from dataclasses import dataclass, field

from ilex_ager.liberty.model import Attribute, Complex, Group, Item

SUPPLIES = (
    ("VGND", "primary_ground", "VNB"),
    ("VNB",  "pwell",          None),
    ("VPB",  "nwell",          None),
    ("VPWR", "primary_power",  "VPB"),
)
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@dataclass
class Arc:
    related_pin: str
    sense:       str
    index_1:     list
    index_2:     list
    tables:      dict
    timing_type: str = "combinational"


@dataclass
class Pin:
    name:      str
    direction: str
    function:  str = ""
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    arcs:      list = field(default_factory=list)
    three_state: str = ""


@dataclass
class Cell:
    name:  str
    area:  float
    pins:  list

    def largest_slew(self):
        """Largest input slew over every timing table of the cell, None without arcs."""
        slews = [slew for pin in self.pins for arc in pin.arcs for slew in arc.index_1]
        return max(slews) if slews else None


def written_capacitance(rise, fall):
    """The `capacitance` attribute of a pin: the mean of rise and fall, to 7 significant digits."""
    return float(f"{(rise + fall) / 2:.7g}")


def library_name(corner_name, variant="fresh"):
    return f"ilex_sky130_fd_sc_hd__{corner_name}_{variant}"


def template_name(table):
    return f"delay_{len(table.index_1)}x{len(table.index_2)}"


def header(name, corner, facts, templates, comment, default_max_transition=None):
    """Library group with units and thresholds of the shipped header and no cells.

    default_max_transition is the largest slew of the cells the library will hold;
    None leaves it out.
    """
    library = Group.new("library", [name])
    add = library.add
    add(Complex.of("technology", Item("cmos", "word")))
    add(Attribute.string("comment", comment))
    add(Attribute.string("delay_model", "table_lookup"))
    add(Attribute.string("time_unit", facts.time_text))
    add(Attribute.string("voltage_unit", facts.voltage_text))
    add(Attribute.string("current_unit", facts.current_text))
    add(Attribute.string("pulling_resistance_unit", facts.resistance_text))
    add(Attribute.string("leakage_power_unit", facts.leakage_text))
    add(Complex("capacitive_load_unit", [Item(facts.capacitance_text[0], "number"),
                                         Item(facts.capacitance_text[1], "string")]))

    # Thresholds
    for direction in ("rise", "fall"):
        add(Attribute.number(f"input_threshold_pct_{direction}", facts.input_threshold[direction]))
        add(Attribute.number(f"output_threshold_pct_{direction}", facts.output_threshold[direction]))
        add(Attribute.number(f"slew_lower_threshold_pct_{direction}", facts.slew_lower[direction]))
        add(Attribute.number(f"slew_upper_threshold_pct_{direction}", facts.slew_upper[direction]))
    add(Attribute.number("slew_derate_from_library", facts.slew_derate))

    # Operating point
    add(Attribute.number("nom_process", 1.0))
    add(Attribute.number("nom_voltage", corner.vdd))
    add(Attribute.number("nom_temperature", corner.temp))
    conditions = Group.new("operating_conditions", [corner.name])
    conditions.add(Attribute.number("process", 1.0))
    conditions.add(Attribute.number("voltage", corner.vdd))
    conditions.add(Attribute.number("temperature", corner.temp))
    add(conditions)
    add(Attribute.string("default_operating_conditions", corner.name))
    if default_max_transition is not None:
        add(Attribute.number("default_max_transition", default_max_transition))
    for supply, _, _ in SUPPLIES:
        level = 0.0 if supply in ("VGND", "VNB") else corner.vdd
        add(Complex.of("voltage_map", supply, level))

    # Table templates
    for template in sorted(templates):
        rows, columns = (int(size) for size in template.split("_")[1].split("x"))
        group = Group.new("lu_table_template", [template])
        group.add(Attribute.word("variable_1", "input_net_transition"))
        group.add(Attribute.word("variable_2", "total_output_net_capacitance"))
        group.add(Complex.table("index_1", [float(index + 1) for index in range(rows)]))
        group.add(Complex.table("index_2", [float(index + 1) for index in range(columns)]))
        add(group)
    return library


def cell_group(cell):
    group = Group.new("cell", [cell.name])
    group.add(Attribute.number("area", cell.area))

    # Supply pins
    for supply, kind, bias in SUPPLIES:
        pin = Group.new("pg_pin", [supply])
        pin.add(Attribute.word("pg_type", kind))
        pin.add(Attribute.word("voltage_name", supply))
        if bias:
            pin.add(Attribute.word("related_bias_pin", bias))
        group.add(pin)

    # Signal pins
    largest_slew = cell.largest_slew()
    for pin in cell.pins:
        pin_group = Group.new("pin", [pin.name])
        pin_group.add(Attribute.word("direction", pin.direction))
        pin_group.add(Attribute.word("related_power_pin", "VPWR"))
        pin_group.add(Attribute.word("related_ground_pin", "VGND"))
        if pin.direction == "input":
            pin_group.add(Attribute.number("capacitance", written_capacitance(pin.rise_capacitance,
                                                                              pin.fall_capacitance)))
            pin_group.add(Attribute.number("rise_capacitance", pin.rise_capacitance))
            pin_group.add(Attribute.number("fall_capacitance", pin.fall_capacitance))
            if largest_slew is not None:
                pin_group.add(Attribute.number("max_transition", largest_slew))
        else:
            pin_group.add(Attribute.string("function", pin.function))
            if pin.three_state:
                # Charge over swing at the pin with the driver off
                pin_group.add(Attribute.string("three_state", pin.three_state))
                pin_group.add(Attribute.number("capacitance", written_capacitance(pin.rise_capacitance,
                                                                                  pin.fall_capacitance)))
            if pin.arcs:
                pin_group.add(Attribute.number("max_capacitance", max(arc.index_2[-1] for arc in pin.arcs)))
        for arc in pin.arcs:
            pin_group.add(timing_group(arc))
        group.add(pin_group)
    return group


def timing_group(arc):
    timing = Group.new("timing")
    timing.add(Attribute.string("related_pin", arc.related_pin))
    timing.add(Attribute.word("timing_sense", arc.sense))
    timing.add(Attribute.word("timing_type", arc.timing_type))
    for name in TABLES:
        if name not in arc.tables:
            # A released output has no transition of its own, as in the kit's disable arcs
            if arc.timing_type != "three_state_disable" or not name.endswith("_transition"):
                raise ValueError(f"{arc.related_pin}: {arc.timing_type} arc without {name}")
            table = Group.new(name, ["scalar"])
            table.add(Complex.table("values", [0.0]))
            timing.add(table)
            continue
        table = Group.new(name, [template_name(arc)])
        table.add(Complex.table("index_1", arc.index_1))
        table.add(Complex.table("index_2", arc.index_2))
        table.add(Complex.table("values", arc.tables[name]))
        timing.add(table)
    return timing
