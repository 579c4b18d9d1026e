"""Liberty text of the characterised cells at one corner, in the kit's conventions."""

import re
from pathlib import Path

from .. import pcells
from ..cell import functions
from ..cell.arcs import condition
from ..characterise import characterise
from ..characterise.settings import load
from ..errors import ViewError

LEF = "lef/{cell}.lef"
LIBRARIES = "mirrorcarry__*.lib"
SUPPLY_PINS = [
    ("VGND", "primary_ground"),
    ("VNB", "pwell"),
    ("VPB", "nwell"),
    ("VPWR", "primary_power"),
]


def _number(value):
    return f"{value:.10f}"


def _list(values):
    return ", ".join(_number(v) for v in values)


def area(cell, root="."):
    path = Path(root) / LEF.format(cell=cell)
    if not path.is_file():
        raise ViewError(f"{cell}: no LEF {path} to read the area from")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.MULTILINE)
    if match is None:
        raise ViewError(f"{cell}: {path} has no SIZE line")
    return float(match.group(1)) * float(match.group(2))


def _table(lines, name, template, slews, loads, values, indent):
    pad = " " * indent
    lines.append(f'{pad}{name} ("{template}") {{')
    lines.append(f'{pad}    index_1 ("{_list(slews)}");')
    lines.append(f'{pad}    index_2 ("{_list(loads)}");')
    rows = [f'"{_list(row)}"' for row in values]
    joint = ", \\\n" + pad + "        "
    lines.append(f"{pad}    values ({joint.join(rows)});")
    lines.append(f"{pad}}}")


def _cell(lines, tables, root):
    cell = tables.cell
    spec = pcells.definition(cell)
    lines.append(f'    cell ("{cell}") {{')
    lines.append(f"        area : {area(cell, root):.4f};")

    # leakage
    states = sorted(tables.leakage)
    if len(states) != 2 ** len(spec.inputs()):
        raise ViewError(f"{cell}: leakage of {len(states)} input states, not {2 ** len(spec.inputs())}")
    mean = sum(tables.leakage.values()) / len(states)
    lines.append(f"        cell_leakage_power : {_number(mean)};")
    for state in states:
        lines.append("        leakage_power () {")
        lines.append(f'            value : {_number(tables.leakage[state])};')
        lines.append(f'            when : "{condition(state)}";')
        lines.append("        }")

    # supplies
    for name, kind in SUPPLY_PINS:
        lines.append(f'        pg_pin ("{name}") {{')
        lines.append(f'            pg_type : "{kind}";')
        lines.append(f'            voltage_name : "{name}";')
        lines.append("        }")

    # inputs
    for pin in spec.inputs():
        rise, fall = tables.capacitance[pin]
        lines.append(f'        pin ("{pin}") {{')
        lines.append('            direction : "input";')
        lines.append(f"            capacitance : {_number((rise + fall) / 2)};")
        lines.append(f"            rise_capacitance : {_number(rise)};")
        lines.append(f"            fall_capacitance : {_number(fall)};")
        lines.append(f"            max_transition : {_number(tables.max_transition)};")
        lines.append('            related_power_pin : "VPWR";')
        lines.append('            related_ground_pin : "VGND";')
        for (name, state), group in sorted(tables.input_power.items()):
            if name != pin:
                continue
            lines.append("            internal_power () {")
            if state:
                lines.append(f'                when : "{condition(state)}";')
            for table in ("rise_power", "fall_power"):
                lines.append(f'                {table} ("power_inputs_1") {{')
                lines.append(f'                    index_1 ("{_list(tables.slews)}");')
                lines.append(f'                    values ("{_list(group[table])}");')
                lines.append("                }")
            lines.append("            }")
        lines.append("        }")

    # outputs
    for function in functions.table(cell, root):
        output = function.output
        loads = tables.loads[output]
        lines.append(f'        pin ("{output}") {{')
        lines.append('            direction : "output";')
        lines.append(f'            function : "{function.text}";')
        lines.append(f"            max_capacitance : {_number(tables.max_capacitance[output])};")
        lines.append(f"            max_transition : {_number(tables.max_transition)};")
        lines.append('            related_power_pin : "VPWR";')
        lines.append('            related_ground_pin : "VGND";')
        for (name, pin, sense), group in tables.timing.items():
            if name != output:
                continue
            lines.append("            timing () {")
            lines.append(f'                related_pin : "{pin}";')
            lines.append(f'                timing_sense : "{sense}";')
            lines.append('                timing_type : "combinational";')
            for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                _table(lines, table, "del_1_7_7", tables.slews, loads, group[table], 16)
            lines.append("            }")
        for (name, pin, state), group in sorted(tables.power.items()):
            if name != output:
                continue
            lines.append("            internal_power () {")
            lines.append(f'                related_pin : "{pin}";')
            if state:
                lines.append(f'                when : "{condition(state)}";')
            for table in ("rise_power", "fall_power"):
                _table(lines, table, "power_outputs_1", tables.slews, loads, group[table], 16)
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")


def text(corner, settings, cell_tables, root="."):
    name = corner.library
    vdd = f"{corner.vdd:.4f}"
    lines = [
        f"/* Generated by mirrorcarrysizer characterise from {settings.models.name} ({corner.process}) "
        f"and the netlists of signoff extract; rebuild it, do not edit */",
        f'library ("{name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1.0000000000, "pf");',
        f"    default_max_transition : {_number(settings.max_transition)};",
        "    default_cell_leakage_power : 0.0000000000;",
        "    default_input_pin_cap : 0.0000000000;",
        "    default_output_pin_cap : 0.0000000000;",
        "    default_inout_pin_cap : 0.0000000000;",
        "    default_fanout_load : 1.0000000000;",
        "    input_threshold_pct_rise : 50.0000000000;",
        "    input_threshold_pct_fall : 50.0000000000;",
        "    output_threshold_pct_rise : 50.0000000000;",
        "    output_threshold_pct_fall : 50.0000000000;",
        "    slew_lower_threshold_pct_rise : 20.0000000000;",
        "    slew_lower_threshold_pct_fall : 20.0000000000;",
        "    slew_upper_threshold_pct_rise : 80.0000000000;",
        "    slew_upper_threshold_pct_fall : 80.0000000000;",
        "    slew_derate_from_library : 1.0000000000;",
        "    nom_process : 1.0000000000;",
        f"    nom_voltage : {vdd};",
        f"    nom_temperature : {corner.temp:.4f};",
        f'    operating_conditions ("{corner.condition}") {{',
        "        process : 1.0000000000;",
        f"        voltage : {vdd};",
        f"        temperature : {corner.temp:.4f};",
        "    }",
        f'    default_operating_conditions : "{corner.condition}";',
        f'    voltage_map ("VPWR", {vdd});',
        f'    voltage_map ("VPB", {vdd});',
        '    voltage_map ("VGND", 0.0000);',
        '    voltage_map ("VNB", 0.0000);',
        '    power_lut_template ("power_inputs_1") {',
        '        variable_1 : "input_transition_time";',
        '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
        "    }",
        '    lu_table_template ("del_1_7_7") {',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
        '        index_2 ("1, 2, 3, 4, 5, 6, 7");',
        "    }",
        '    power_lut_template ("power_outputs_1") {',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
        '        index_2 ("1, 2, 3, 4, 5, 6, 7");',
        "    }",
    ]
    for tables in cell_tables:
        tables.max_transition = settings.max_transition
        _cell(lines, tables, root)
    lines += ["}", ""]
    return "\n".join(lines)


def write(cells, corner_names, jobs=None, root=".", out="build/char", lib_dir="build/lib"):
    """Characterise cells at the named corners and write one Liberty file a corner."""

    # a failed run leaves no Liberty behind, old or partial
    for path in Path(lib_dir).glob(LIBRARIES):
        path.unlink()

    settings = load(root)
    made = characterise(cells, corner_names, jobs, root, out)
    texts = [text(corner, settings, cell_tables, root) for corner, cell_tables in made]
    libraries = [Path(lib_dir) / f"{corner.library}.lib" for corner, _ in made]
    for path, library in zip(libraries, texts):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(library)
    return libraries
