from cavmin import CavminError, kit

PG_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB"))
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
              "slew_upper_threshold_pct_fall", "slew_derate_from_library")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def number(value):
    return f"{value:.7g}"


def condition_name(corner):
    volts = f"{corner['vdd']:.2f}".replace(".", "v")
    temp = f"n{-corner['temp']:.0f}C" if corner["temp"] < 0 else f"{corner['temp']:03.0f}C"
    return f"{corner['process']}_{temp}_{volts}"


def library_name(corner):
    return f"cavmin__{condition_name(corner)}"


def row(values, scale):
    return ", ".join(number(value / scale) for value in values)


def table(kind, template, index_1, index_2, values, time, load, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} (\"{template}\") {{",
             f"{pad}    index_1 (\"{row(index_1, time)}\");",
             f"{pad}    index_2 (\"{row(index_2, load)}\");",
             f"{pad}    values ( \\"]
    rows = [f"{pad}        \"{row(line, time)}\"" for line in values]
    lines.append(", \\\n".join(rows) + ");")
    lines.append(f"{pad}}}")
    return lines


def cell_lines(found, header):
    time, load = header["time_unit_si"], header["capacitive_load_unit_si"]
    name, template = found["cell"], f"cavmin_{kit.short_name(found['cell'])}"
    lines = [f"    cell (\"{name}\") {{", f"        area : {number(found['area'])};"]
    for pin, kind, bias in PG_PINS:
        lines += [f"        pg_pin (\"{pin}\") {{", f"            pg_type : \"{kind}\";", f"            voltage_name : \"{pin}\";"]
        lines += [f"            related_bias_pin : \"{bias}\";"] if bias else ["            physical_connection : \"device_layer\";"]
        lines += ["        }"]
    for pin in found["inputs"]:
        caps = found["capacitance"][pin]
        mean = (caps["rise_capacitance"] + caps["fall_capacitance"]) / 2
        lines += [f"        pin (\"{pin}\") {{", "            direction : \"input\";",
                  f"            capacitance : {number(mean / load)};",
                  f"            rise_capacitance : {number(caps['rise_capacitance'] / load)};",
                  f"            fall_capacitance : {number(caps['fall_capacitance'] / load)};",
                  "            related_ground_pin : \"VGND\";", "            related_power_pin : \"VPWR\";", "        }"]
    for output, function in found["functions"].items():
        lines += [f"        pin (\"{output}\") {{", "            direction : \"output\";", f"            function : \"{function}\";",
                  f"            max_capacitance : {number(found['index_2'][-1] / load)};",
                  "            related_ground_pin : \"VGND\";", "            related_power_pin : \"VPWR\";"]
        for group in found["groups"]:
            if group["output"] != output:
                continue
            lines += ["            timing () {", f"                related_pin : \"{group['related_pin']}\";",
                      f"                timing_sense : \"{group['timing_sense']}\";", "                timing_type : \"combinational\";"]
            for kind in TABLES:
                lines += table(kind, template, found["index_1"], found["index_2"], group["tables"][kind], time, load, 16)
            lines += ["            }"]
        lines += ["        }"]
    lines += ["    }"]
    return lines


def write(cells, corner, header, source):
    """The text of one library for one corner; cells are characterisation results of that corner."""
    if not cells:
        raise CavminError(f"no cell to write at corner {corner['name']}")
    for found in cells:
        if found["corner"] != corner:
            raise CavminError(f"{found['cell']} was characterised at {found['corner']['name']}, not {corner['name']}")
    time, load = header["time_unit_si"], header["capacitive_load_unit_si"]
    scale, unit = header["capacitive_load_unit"]
    lines = [f"/* Written by cavmin from {source}; regenerate rather than edit. */",
             f"library (\"{library_name(corner)}\") {{",
             "    technology (\"cmos\");", "    delay_model : \"table_lookup\";"]
    lines += [f"    {key} : \"{header[key]}\";" for key in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")]
    lines += [f"    capacitive_load_unit ({number(scale)}, \"{unit}\");"]
    lines += [f"    {key} : {number(header[key])};" for key in THRESHOLDS]
    lines += ["    nom_process : 1;", f"    nom_temperature : {number(corner['temp'])};", f"    nom_voltage : {number(corner['vdd'])};",
              f"    default_operating_conditions : \"{condition_name(corner)}\";",
              f"    operating_conditions (\"{condition_name(corner)}\") {{", "        process : 1;",
              f"        temperature : {number(corner['temp'])};", f"        voltage : {number(corner['vdd'])};", "    }"]
    lines += [f"    voltage_map (\"{pin}\", {number(corner['vdd'] if pin in ('VPWR', 'VPB') else 0.0)});" for pin, _, _ in PG_PINS]
    for found in sorted(cells, key=lambda item: item["cell"]):
        template = f"cavmin_{kit.short_name(found['cell'])}"
        lines += [f"    lu_table_template (\"{template}\") {{", "        variable_1 : \"input_net_transition\";",
                  "        variable_2 : \"total_output_net_capacitance\";",
                  f"        index_1 (\"{row(found['index_1'], time)}\");", f"        index_2 (\"{row(found['index_2'], load)}\");", "    }"]
    for found in sorted(cells, key=lambda item: item["cell"]):
        lines += cell_lines(found, header)
    lines += ["}"]
    return "\n".join(lines) + "\n"
