# Liberty functions and writer

import re
from dataclasses import dataclass, field

from .netlist import UtfoldError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()01]))")

# Verilog's precedence, which library.toml functions follow: ! over & over ^ over |
BINARY = [("|", "or"), ("^", "xor"), ("&", "and")]


def _tokens(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise UtfoldError(f"can't read function '{text}' at '{text[position:]}'")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    return tokens


def parse_function(text, pins):
    """A library.toml function as a tree of tuples: ("pin", A), ("const", 1), ("not", x), (op, x, y)."""
    tokens = _tokens(text)
    if not tokens:
        raise UtfoldError("empty function")
    position = 0

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def peek():
        return tokens[position] if position < len(tokens) else None

    def level(depth):
        if depth == len(BINARY):
            return unary()
        symbol, name = BINARY[depth]
        tree = level(depth + 1)
        while peek() == symbol:
            take()
            tree = (name, tree, level(depth + 1))
        return tree

    def unary():
        token = peek()
        if token is None:
            raise UtfoldError(f"function '{text}' ends early")
        take()
        if token == "!":
            return ("not", unary())
        if token == "(":
            tree = level(0)
            if peek() != ")":
                raise UtfoldError(f"function '{text}' has an unclosed parenthesis")
            take()
            return tree
        if token in ("0", "1"):
            return ("const", int(token))
        if token in pins:
            return ("pin", token)
        raise UtfoldError(f"function '{text}' names {token}, which is no input pin")

    tree = level(0)
    if position != len(tokens):
        raise UtfoldError(f"function '{text}' has '{tokens[position]}' left over")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def liberty_function(tree):
    """Liberty text of a function, each binary operation in parentheses."""
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return str(tree[1])
    if kind == "not":
        return "!" + liberty_function(tree[1])
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({liberty_function(tree[1])}{symbol}{liberty_function(tree[2])})"


def condition(state):
    """A when string for pin levels, in the order given: {"A": 1, "B": 0} gives A&!B."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def sdf_condition(when):
    """An SDF condition for a when of pin levels: !SE&SI gives SE == 1'b0 && SI == 1'b1."""
    terms = []
    for term in when.split("&"):
        pin = term.strip().lstrip("!")
        terms.append(f"{pin} == 1'b{0 if term.strip().startswith('!') else 1}")
    return " && ".join(terms)


def greatest(values):
    """The largest of the values, the first of equal ones."""
    best = None
    for value in values:
        if best is None or value > best:
            best = value
    if best is None:
        raise UtfoldError("no value to choose from")
    return best


# data that the characteriser hands over

@dataclass
class Arc:
    related: str
    output: str
    sense: str
    when: str | None
    cell_rise: list | None
    cell_fall: list | None
    rise_transition: list | None
    fall_transition: list | None
    rise_energy: list | None
    fall_energy: list | None
    timing_type: str = "combinational"


@dataclass
class Constraint:
    pin: str
    related: str
    kind: str
    rise: list | None
    fall: list | None
    when: str | None = None


@dataclass
class PinPower:
    pin: str
    when: str | None
    rise: list
    fall: list


@dataclass
class Sequential:
    state: str
    next_state: str
    clocked_on: str
    clear: str | None
    clock: str
    constraints: list
    pulse_widths: dict
    pin_power: list
    clock_slews: tuple | None = None
    clock_limit: float | None = None


@dataclass
class CellData:
    name: str
    area: str
    inputs: dict
    outputs: dict
    arcs: list
    leakage: list
    notes: list = field(default_factory=list)
    sequential: Sequential | None = None


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


UNITS = {"time": 1e-9, "capacitance": 1e-12, "energy": 1e-12, "power": 1e-9}
SUPPLY_PINS = [("VPWR", "primary_power", "VPWR"), ("VGND", "primary_ground", "VGND"),
               ("VPB", "nwell", "VPWR"), ("VNB", "pwell", "VGND")]


def number(value, unit=1.0):
    scaled = value / unit
    text = f"{scaled:.6g}"
    return "0" if text == "-0" else text


def _row(values, unit):
    return ", ".join(number(value, unit) for value in values)


def _table(kind, template, rows, unit, indent):
    pad = " " * indent
    body = f", \\\n{pad}         ".join(f'"{_row(row, unit)}"' for row in rows)
    return [f"{pad}{kind} ({template}) {{", f"{pad}  values ({body});", f"{pad}}}"]


def operating_name(corner):
    voltage = f"{corner.vdd:.2f}".replace(".", "p")
    return f"{corner.process}_{voltage}v_{corner.temp:g}c"


def template_names(slews, loads, grid):
    """Template names of a slew axis; an axis other than the grid's is named by its last slew."""
    suffix = "" if tuple(slews) == tuple(grid) else \
        "_to_" + number(max(slews), UNITS["time"]).replace(".", "p")
    return {"delay": f"delay_template_{len(slews)}x{len(loads)}{suffix}",
            "energy": f"energy_template_{len(slews)}x{len(loads)}{suffix}",
            "constraint": f"constraint_template_{len(slews)}{suffix}",
            "pin_energy": f"pin_energy_template_{len(slews)}{suffix}"}


def _templates(slews, loads, names, sequential):
    index_1 = _row(slews, UNITS["time"])
    index_2 = _row(loads, UNITS["capacitance"])

    # power tables take input_transition_time, which OpenSTA needs to report power
    lines = []
    for template, kind, slew in ((names["delay"], "lu_table_template", "input_net_transition"),
                                 (names["energy"], "power_lut_template", "input_transition_time")):
        lines += [f"  {kind} ({template}) {{",
                  f"    variable_1 : {slew};",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{index_1}");',
                  f'    index_2 ("{index_2}");',
                  "  }"]
    if sequential:
        for template, kind, variable in (
                (names["constraint"], "lu_table_template", "related_pin_transition"),
                (names["pin_energy"], "power_lut_template", "input_transition_time")):
            lines += [f"  {kind} ({template}) {{",
                      f"    variable_1 : {variable};",
                      f'    index_1 ("{index_1}");',
                      "  }"]
    return lines


def write_library(corner, slews, loads, cells, header, notes=()):
    """The text of one corner's Liberty file; slews and loads in seconds and farads.

    A flop whose clock has its own slew axis gets templates of that axis for its clock's tables.
    """
    vdd = number(corner.vdd)
    conditions = operating_name(corner)
    lines = [f"/* {line} */" for line in header]
    lines += [f"library (utfold_{corner.name}) {{"]
    for note in notes:
        lines.append(f"  /* {note} */")
    lines += [
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_voltage : {vdd};",
        f"  nom_temperature : {number(corner.temp)};",
        f"  operating_conditions ({conditions}) {{",
        "    process : 1;",
        f"    voltage : {vdd};",
        f"    temperature : {number(corner.temp)};",
        "  }",
        f"  default_operating_conditions : {conditions};",
        f"  voltage_map (VPWR, {vdd});",
        "  voltage_map (VGND, 0);",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        f"  default_max_transition : {number(max(slews), UNITS['time'])};",
    ]
    templates = template_names(slews, loads, slews)
    lines += _templates(slews, loads, templates, any(cell.sequential for cell in cells))
    axes = {tuple(slews)}
    for cell in cells:
        axis = cell.sequential and cell.sequential.clock_slews
        if axis and tuple(axis) not in axes:
            axes.add(tuple(axis))
            lines += _templates(axis, loads, template_names(axis, loads, slews), True)
    for cell in cells:
        axis = cell.sequential and cell.sequential.clock_slews
        clocked = template_names(axis, loads, slews) if axis else templates
        lines += _cell(cell, loads, templates, clocked)
    lines += ["}", ""]
    return "\n".join(lines)


def _input_pin(cell, pin, rise, fall, templates, clocked):
    sequential = cell.sequential
    lines = [f"    pin ({pin}) {{",
             "      direction : input;",
             "      related_power_pin : VPWR;",
             "      related_ground_pin : VGND;"]
    if sequential and pin == sequential.clock:
        lines.append("      clock : true;")
        if sequential.clock_limit:
            lines.append(f"      max_transition : "
                         f"{number(sequential.clock_limit, UNITS['time'])};")
    lines += [f"      capacitance : {number(max(rise, fall), UNITS['capacitance'])};",
              f"      rise_capacitance : {number(rise, UNITS['capacitance'])};",
              f"      fall_capacitance : {number(fall, UNITS['capacitance'])};"]
    if not sequential:
        return lines + ["    }"]
    for (name, level), width in sorted(sequential.pulse_widths.items()):
        if name == pin:
            lines.append(f"      min_pulse_width_{level} : {number(width, UNITS['time'])};")
    for constraint in sequential.constraints:
        if constraint.pin != pin:
            continue
        lines += ["      timing () {",
                  f'        related_pin : "{constraint.related}";',
                  f"        timing_type : {constraint.kind};"]
        if constraint.when:
            lines += [f'        when : "{constraint.when}";',
                      f'        sdf_cond : "{sdf_condition(constraint.when)}";']
        for kind, values in (("rise_constraint", constraint.rise),
                             ("fall_constraint", constraint.fall)):
            if values is not None:
                lines += _table(kind, clocked["constraint"], [values], UNITS["time"], 8)
        lines.append("      }")
    for power in sequential.pin_power:
        if power.pin != pin:
            continue
        lines.append("      internal_power () {")
        if power.when:
            lines.append(f'        when : "{power.when}";')
        chosen = clocked if pin == sequential.clock else templates
        lines += _table("rise_power", chosen["pin_energy"], [power.rise], UNITS["energy"], 8)
        lines += _table("fall_power", chosen["pin_energy"], [power.fall], UNITS["energy"], 8)
        lines.append("      }")
    return lines + ["    }"]


def _cell(cell, loads, templates, clocked):
    lines = [f"  cell ({cell.name}) {{"]
    for note in cell.notes:
        lines.append(f"    /* {note} */")
    lines.append(f"    area : {cell.area};")
    values = [value for _, value in cell.leakage]
    lines.append(f"    cell_leakage_power : {number(sum(values) / len(values), UNITS['power'])};")
    for when, value in cell.leakage:
        lines.append("    leakage_power () {")
        if when:
            lines.append(f'      when : "{when}";')
        lines += [f"      value : {number(value, UNITS['power'])};", "    }"]
    for pin, kind, voltage in SUPPLY_PINS:
        lines += [f"    pg_pin ({pin}) {{", f"      pg_type : {kind};",
                  f"      voltage_name : {voltage};", "    }"]
    sequential = cell.sequential
    if sequential:
        lines += [f"    ff ({sequential.state}, {sequential.state}N) {{",
                  f'      next_state : "{sequential.next_state}";',
                  f'      clocked_on : "{sequential.clocked_on}";']
        if sequential.clear:
            lines.append(f'      clear : "{sequential.clear}";')
        lines.append("    }")
    for pin, (rise, fall) in cell.inputs.items():
        lines += _input_pin(cell, pin, rise, fall, templates, clocked)
    for pin, function in cell.outputs.items():
        arcs = [arc for arc in cell.arcs if arc.output == pin]
        lines += [f"    pin ({pin}) {{",
                  "      direction : output;",
                  "      related_power_pin : VPWR;",
                  "      related_ground_pin : VGND;",
                  f'      function : "{function}";']
        if arcs:
            lines.append(f"      max_capacitance : {number(max(loads), UNITS['capacitance'])};")
        for arc in arcs:
            chosen = clocked if sequential and arc.related == sequential.clock else templates
            lines += ["      timing () {",
                      f'        related_pin : "{arc.related}";',
                      f"        timing_sense : {arc.sense};",
                      f"        timing_type : {arc.timing_type};"]
            if arc.when:
                lines.append(f'        when : "{arc.when}";')
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if getattr(arc, kind) is not None:
                    lines += _table(kind, chosen["delay"], getattr(arc, kind), UNITS["time"], 8)
            lines.append("      }")
        for arc in arcs:
            chosen = clocked if sequential and arc.related == sequential.clock else templates
            lines += ["      internal_power () {",
                      f'        related_pin : "{arc.related}";']
            if arc.when:
                lines.append(f'        when : "{arc.when}";')
            for kind, values in (("rise_power", arc.rise_energy), ("fall_power", arc.fall_energy)):
                if values is not None:
                    lines += _table(kind, chosen["energy"], values, UNITS["energy"], 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines
