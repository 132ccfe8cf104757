# ----------------------------------------------------------------------------
# liberty.py  Liberty text in the kit's conventions
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from exsumma import logic

MAX_TRANSITION  = 2.5074
MAX_CAPACITANCE = 0.3
MIN_CAPACITANCE = 0.001


@dataclass
class Table:
    slews:   list
    loads:   list
    values:  list
    related: float = None       # pF on the related output pin, the one point of index_3

    def __post_init__(self):
        if len(self.values) != len(self.slews) or any(len(row) != len(self.loads) for row in self.values):
            raise ValueError("table values do not fit its index")


@dataclass
class Timing:
    pin:            str
    sense:          str
    when:           dict
    tables:         dict
    related_output: str = None


@dataclass
class Power:
    pin:    str
    tables: dict


@dataclass
class OutputPin:
    name:     str
    function: str
    timing:   list
    power:    list


@dataclass
class InputPin:
    name:  str
    rises: list
    falls: list


@dataclass
class CellView:
    name:    str
    area:    float
    inputs:  list
    outputs: list
    leakage: list


def function(tree):
    return logic.liberty(tree)


def number(value):
    return f"{value:.6g}"


def numbers(values):
    return ", ".join(number(value) for value in values)


def when_text(values):
    return "&".join(name if value else f"!{name}" for name, value in values.items())


def sdf_text(values):
    return " && ".join(f"({name} == 1'b{value})" for name, value in values.items())


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def attribute(self, name, value, quoted=False):
        self.line(f'{name} : "{value}";' if quoted else f"{name} : {value};")

    def table(self, name, template, table):
        self.open(f"{name} ({template})")
        self.line(f'index_1 ("{numbers(table.slews)}");')
        self.line(f'index_2 ("{numbers(table.loads)}");')
        if table.related is None:
            rows = [f'  "{numbers(row)}"' for row in table.values]
        else:
            # one row of index_3 for each pair of index_1 and index_2
            self.line(f'index_3 ("{number(table.related)}");')
            rows = [f'  "{number(value)}"' for row in table.values for value in row]
        self.line("values ( \\")
        for index, row in enumerate(rows):
            self.line(row + (", \\" if index + 1 < len(rows) else " \\"))
        self.line(");")
        self.close()


def templates(views):
    shapes = {}
    for view in views:
        for pin in view.outputs:
            for group in pin.timing:
                for table in group.tables.values():
                    shapes.setdefault(shape("delay", table), table)
            for group in pin.power:
                for table in group.tables.values():
                    shapes.setdefault(shape("power", table), table)
    return {key: (f"{key[0]}_template_{key[1]}x{key[2]}" + ("x1" if key[3] else ""), table)
            for key, table in sorted(shapes.items())}


def shape(kind, table):
    return kind, len(table.slews), len(table.loads), table.related is not None


def library(corner, views):
    out = Writer()
    out.lines += [
        "/* ----------------------------------------------------------------------------",
        f" * {corner.library}.lib  Exsumma cells at {corner.name}, written by exsumma.characterise",
        " * ----------------------------------------------------------------------------",
        " * Generated from the netlists of signoff extract; rebuild it, never edit it.",
        " */",
        "",
    ]
    out.open(f"library ({corner.library})")
    for name, value in (("delay_model", "table_lookup"), ("capacitive_load_unit", None),
                        ("current_unit", '"1uA"'), ("leakage_power_unit", '"1pW"'),
                        ("pulling_resistance_unit", '"1kohm"'), ("time_unit", '"1ns"'),
                        ("voltage_unit", '"1V"')):
        if value is None:
            out.line("capacitive_load_unit (1,pf);")
        else:
            out.attribute(name, value)
    for name, value in (("default_cell_leakage_power", "0"), ("default_fanout_load", "1"),
                        ("default_inout_pin_cap", "0.006"), ("default_input_pin_cap", "0.006"),
                        ("default_leakage_power_density", "0"), ("default_max_capacitance", number(MAX_CAPACITANCE)),
                        ("default_max_transition", number(MAX_TRANSITION)), ("default_output_pin_cap", "0"),
                        ("input_threshold_pct_fall", "50"), ("input_threshold_pct_rise", "50"),
                        ("nom_process", "1"), ("nom_temperature", number(corner.temp)),
                        ("nom_voltage", number(corner.vdd)),
                        ("output_threshold_pct_fall", "50"), ("output_threshold_pct_rise", "50"),
                        ("slew_derate_from_library", "1"),
                        ("slew_lower_threshold_pct_fall", "20"), ("slew_lower_threshold_pct_rise", "20"),
                        ("slew_upper_threshold_pct_fall", "80"), ("slew_upper_threshold_pct_rise", "80")):
        out.attribute(name, value)
    out.open(f"operating_conditions ({corner.library})")
    out.attribute("process", "1")
    out.attribute("temperature", number(corner.temp))
    out.attribute("voltage", number(corner.vdd))
    out.close()
    out.attribute("default_operating_conditions", corner.library)

    names = templates(views)
    for (kind, *_), (name, table) in names.items():
        out.open(f"{'lu_table_template' if kind == 'delay' else 'power_lut_template'} ({name})")
        out.attribute("variable_1", "input_net_transition" if kind == "delay" else "input_transition_time")
        out.attribute("variable_2", "total_output_net_capacitance")
        if table.related is not None:
            out.attribute("variable_3", "related_out_total_output_net_capacitance")
        out.line(f'index_1 ("{numbers(table.slews)}");')
        out.line(f'index_2 ("{numbers(table.loads)}");')
        if table.related is not None:
            out.line(f'index_3 ("{number(table.related)}");')
        out.close()

    def template(kind, table):
        return names[shape(kind, table)][0]

    for view in views:
        out.open(f"cell ({view.name})")
        out.attribute("area", number(view.area))
        powers = [power for _, power in view.leakage]
        out.attribute("cell_leakage_power", number(sum(powers) / len(powers)))
        for values, power in view.leakage:
            out.open("leakage_power ()")
            out.attribute("value", number(power))
            out.attribute("when", when_text(values), quoted=True)
            out.close()

        for pin in view.outputs:
            out.open(f"pin ({pin.name})")
            out.attribute("direction", "output", quoted=True)
            out.attribute("function", pin.function, quoted=True)
            out.attribute("min_capacitance", number(MIN_CAPACITANCE))
            out.attribute("max_capacitance", number(MAX_CAPACITANCE))
            for group in pin.timing:
                out.open("timing ()")
                out.attribute("related_pin", group.pin, quoted=True)
                if group.related_output:
                    out.attribute("related_output_pin", group.related_output, quoted=True)
                if group.when:
                    out.attribute("sdf_cond", sdf_text(group.when), quoted=True)
                out.attribute("timing_sense", group.sense)
                out.attribute("timing_type", "combinational")
                if group.when:
                    out.attribute("when", when_text(group.when), quoted=True)
                for name, table in group.tables.items():
                    out.table(name, template("delay", table), table)
                out.close()
            for group in pin.power:
                out.open("internal_power ()")
                out.attribute("related_pin", group.pin, quoted=True)
                for name, table in group.tables.items():
                    out.table(name, template("power", table), table)
                out.close()
            out.close()

        for pin in view.inputs:
            both = pin.rises + pin.falls
            out.open(f"pin ({pin.name})")
            out.attribute("direction", "input", quoted=True)
            out.attribute("max_transition", number(MAX_TRANSITION))
            out.attribute("capacitance", number(sum(both) / len(both)))
            out.attribute("rise_capacitance", number(sum(pin.rises) / len(pin.rises)))
            out.line(f"rise_capacitance_range ({number(min(pin.rises))}, {number(max(pin.rises))});")
            out.attribute("fall_capacitance", number(sum(pin.falls) / len(pin.falls)))
            out.line(f"fall_capacitance_range ({number(min(pin.falls))}, {number(max(pin.falls))});")
            out.close()
        out.close()
    out.close()
    return "\n".join(out.lines) + "\n"
