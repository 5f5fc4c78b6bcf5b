from . import waveform

# The driver waveform's rows: its shape does not move with the slew, so the ends of the slew indexes carry it.
WAVEFORM_SLEWS_PS = (5.0, 320.0)


def _number(value):
    return f"{value:.6g}"


def _list(values):
    return ", ".join(_number(v) for v in values)


def _table(out, indent, name, template, table):
    pad = " " * indent
    out.append(f"{pad}{name} ({template}) {{")
    out.append(f'{pad}  index_1 ("{_list(table.index_1)}");')
    out.append(f'{pad}  index_2 ("{_list(table.index_2)}");')
    rows = [f'{pad}    "{_list(row)}"' for row in table.values]
    out.append(f"{pad}  values ( \\")
    out.append(", \\\n".join(rows) + " \\")
    out.append(f"{pad}  );")
    out.append(f"{pad}}}")


def _shape(table):
    return f"{len(table.index_1)}x{len(table.index_2)}"


def library_name(kit, flavour, corner):
    return f"itwire_{kit.NAME}_{flavour}_{corner.name}"


def write(path, kit, flavour, corner, cells, note):
    """One Liberty file for one PVT corner, holding the cells given."""
    units = kit.UNITS
    name = library_name(kit, flavour, corner)
    out = [f"/* {note} */", f"library ({name}) {{"]
    out += [
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        f'  time_unit : "{units.time}";',
        f'  voltage_unit : "{units.voltage}";',
        f'  current_unit : "{units.current}";',
        f'  pulling_resistance_unit : "{units.resistance}";',
        f'  leakage_power_unit : "{units.leakage_power}";',
        f"  capacitive_load_unit ({units.capacitance[0]}, {units.capacitance[1]});",
        f"  input_threshold_pct_rise : {_number(kit.DELAY_PCT)};",
        f"  input_threshold_pct_fall : {_number(kit.DELAY_PCT)};",
        f"  output_threshold_pct_rise : {_number(kit.DELAY_PCT)};",
        f"  output_threshold_pct_fall : {_number(kit.DELAY_PCT)};",
        f"  slew_lower_threshold_pct_rise : {_number(kit.SLEW_LOW_PCT)};",
        f"  slew_lower_threshold_pct_fall : {_number(kit.SLEW_LOW_PCT)};",
        f"  slew_upper_threshold_pct_rise : {_number(kit.SLEW_HIGH_PCT)};",
        f"  slew_upper_threshold_pct_fall : {_number(kit.SLEW_HIGH_PCT)};",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_voltage : {_number(corner.vdd)};",
        f"  nom_temperature : {_number(corner.temp)};",
        f"  voltage_map (VDD, {_number(corner.vdd)});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    voltage : {_number(corner.vdd)};",
        f"    temperature : {_number(corner.temp)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        "  default_max_transition : 320;",
    ]
    # ABC reads a table only when its index sizes match its template's, so each table shape has a template.
    shapes = {}
    for cell in cells:
        for data in cell.outputs.values():
            for timing in data["timing"]:
                for table in list(timing.tables.values()) + list(timing.power.values()):
                    shapes.setdefault(_shape(table), table)
    for shape, table in sorted(shapes.items()):
        for kind, name, variable in (("lu_table_template", "delay", "input_net_transition"),
                                     ("power_lut_template", "energy", "input_transition_time")):
            out += [
                f"  {kind} ({name}_template_{shape}) {{",
                f"    variable_1 : {variable};",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{_list(table.index_1)}");',
                f'    index_2 ("{_list(table.index_2)}");',
                "  }",
            ]
    # The input edge of every arc (waveform.py), scaled so that its slew thresholds span the slew; without a
    # driver_waveform name it is the library's default.
    slews, shares, times = waveform.liberty_points(WAVEFORM_SLEWS_PS)
    out += [
        "  lu_table_template (driver_waveform_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : normalized_voltage;",
        f'    index_1 ("{_list(slews)}");',
        f'    index_2 ("{_list(shares)}");',
        "  }",
        "  normalized_driver_waveform (driver_waveform_template) {",
        f'    index_1 ("{_list(slews)}");',
        f'    index_2 ("{_list(shares)}");',
        "    values ( \\",
        ", \\\n".join(f'      "{_list(row)}"' for row in times) + " \\",
        "    );",
        "  }",
    ]
    for cell in cells:
        _cell(out, cell)
    out.append("}")
    text = "\n".join(out) + "\n"
    with open(path, "w") as handle:
        handle.write(text)
    return text


def _cell(out, cell):
    out.append(f"  cell ({cell.name}) {{")
    out.append(f"    area : {_number(cell.area)};")
    out.append(f"    cell_leakage_power : {_number(sum(p for _, p in cell.leakage) / len(cell.leakage))};")
    for when, power in cell.leakage:
        out += ["    leakage_power () {", f'      when : "{when}";', f"      value : {_number(power)};",
                "      related_pg_pin : VDD;", "    }"]
    out += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
            "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
    for pin, data in cell.inputs.items():
        out += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
            f"      capacitance : {_number(data['capacitance'])};",
            f"      rise_capacitance : {_number(data['rise_capacitance'])};",
            f"      fall_capacitance : {_number(data['fall_capacitance'])};",
            f"      rise_capacitance_range ({_number(data['rise_capacitance_range'][0])}, "
            f"{_number(data['rise_capacitance_range'][1])});",
            f"      fall_capacitance_range ({_number(data['fall_capacitance_range'][0])}, "
            f"{_number(data['fall_capacitance_range'][1])});",
            f"      max_transition : {_number(data['max_transition'])};",
            "    }",
        ]
    for pin, data in cell.outputs.items():
        out += [
            f"    pin ({pin}) {{",
            "      direction : output;",
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
            f'      function : "{data["function"]}";',
            f"      max_capacitance : {_number(data['max_capacitance'])};",
        ]
        for timing in data["timing"]:
            out += ["      timing () {", f'        related_pin : "{timing.related_pin}";',
                    f"        timing_sense : {timing.sense};", "        timing_type : combinational;"]
            if timing.when:
                out.append(f'        when : "{timing.when}";')
                out.append(f'        sdf_cond : "{timing.when.replace("!", "~").replace(" & ", " && ")}";')
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if name in timing.tables:
                    _table(out, 8, name, f"delay_template_{_shape(timing.tables[name])}", timing.tables[name])
            out.append("      }")
        for timing in data["timing"]:
            if not timing.power:
                continue
            out += ["      internal_power () {", f'        related_pin : "{timing.related_pin}";',
                    "        related_pg_pin : VDD;"]
            if timing.when:
                out.append(f'        when : "{timing.when}";')
            for name in ("rise_power", "fall_power"):
                if name in timing.power:
                    _table(out, 8, name, f"energy_template_{_shape(timing.power[name])}", timing.power[name])
            out.append("      }")
        out.append("    }")
    out.append("  }")
