#!/usr/bin/env python3
"""Write bias_cal's Yosys JSON netlist as XSPICE digital gates behind bridges, with the subcircuit
name and ports of the netlist on transistors, so that a bench may include either."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_netlist import SUPPLIES, TOP, cell_pins, flat, net_names  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
STANDARD_CELLS = KIT / "spice" / "sg13g2_stdcell.spice"
FLOP = "sg13g2_dfrbpq_1"
OUTPUT_BUFFER = "sg13g2_buf_1"
# input slew of every delay lookup in ns, the calibration clock's 100 ps edge
SLEW = 0.0966
# bridges and the reset inverter stand for wires inside the cells, not for cells
WIRE_DELAY = 1e-12


def block(text, start):
    """The text between the brace that opens after start and its partner."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[opening + 1:index]
    raise ValueError("unbalanced braces in the Liberty file")


def table(text, name):
    """A 2-D Liberty table, slew down and load across, in ns and pF."""
    found = re.search(rf"\b{name}\s*\(\w+\)\s*\{{", text)
    if not found:
        return None
    body = block(text, found.start())
    slews = [float(value) for value in re.search(r'index_1\s*\("([^"]*)"', body).group(1).split(",")]
    loads = [float(value) for value in re.search(r'index_2\s*\("([^"]*)"', body).group(1).split(",")]
    rows = re.findall(r'"([^"]*)"', body.partition("values")[2])
    return slews, loads, [[float(value) for value in row.split(",")] for row in rows]


def interpolate(point, points, values):
    """Linear between table points, and along the end segments beyond them."""
    index = max(1, min(len(points) - 1, sum(1 for value in points if value <= point)))
    share = (point - points[index - 1]) / (points[index] - points[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def lookup(entry, load):
    slews, loads, values = entry
    return interpolate(SLEW, slews, [interpolate(load, loads, row) for row in values])


def liberty_cells(path, names):
    """Pins of the named cells: direction, capacitance, function and timing arcs by related pin."""
    text = Path(path).read_text()
    cells = {}
    for name in names:
        found = re.search(rf"\n\s*cell\s*\(\"?{name}\"?\)\s*\{{", text)
        if not found:
            raise ValueError(f"cell {name} is not in {path}")
        body = block(text, found.start())
        pins = {}
        for pin in re.finditer(r"\bpin\s*\((\w+)\)\s*\{", body):
            pin_body = block(body, pin.start())
            direction = re.search(r'direction\s*:\s*"?(\w+)"?', pin_body).group(1)
            capacitance = re.search(r"\n\s*capacitance\s*:\s*([\d.eE+-]+)", pin_body)
            function = re.search(r'function\s*:\s*"([^"]*)"', pin_body)
            arcs = {}
            for timing in re.finditer(r"\btiming\s*\(\s*\)\s*\{", pin_body):
                timing_body = block(pin_body, timing.start())
                related = re.search(r'related_pin\s*:\s*"(\w+)"', timing_body).group(1)
                arcs[related] = {kind: table(timing_body, kind) for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            pins[pin.group(1)] = {"direction": direction, "capacitance": float(capacitance.group(1)) * 1e-12 if capacitance else 0.0,
                                  "function": function.group(1) if function else None, "arcs": arcs}
        cells[name] = pins
    return cells


def truth_table(function, inputs):
    """d_lut's table of a Liberty function, the first input the least significant bit."""
    expression = function.replace("*", "&").replace("+", "|").replace("!", "~")
    if re.search(r"[^\w\s&|^~()]", expression):
        raise ValueError(f"Liberty function {function} has an operator this converter does not know")
    values = []
    for index in range(2 ** len(inputs)):
        bits = {pin: (index >> position) & 1 for position, pin in enumerate(inputs)}
        values.append(str(eval(expression, {"__builtins__": {}}, bits) & 1))
    return "".join(values)


def timing(arcs, load, kinds):
    """Worst delay or transition in seconds over a pin's arcs that have the table."""
    found = [lookup(arc[kind], load) for arc in arcs.values() for kind in kinds if arc.get(kind)]
    if not found:
        raise ValueError(f"no {'/'.join(kinds)} arc")
    return max(found) * 1e-9


def convert(design, library):
    module = design["modules"][TOP]
    names = net_names(module)
    kinds = sorted({cell["type"] for cell in module["cells"].values()} | {OUTPUT_BUFFER})
    cells = liberty_cells(library, kinds)

    inputs, outputs = [], []
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            (inputs if port["direction"] == "input" else outputs).append((flat(name, index, len(port["bits"])), bit))

    # A gate from input ports straight to an output port stays on transistors. pd follows en
    # through one inverter, and a bridge and buffer in its place powered the channel up about
    # 90 ps later, which moved the start-up that stops in arm n's comparator at fast_cold, 900 mV.
    input_bits, output_bits = {bit for _, bit in inputs}, {bit for _, bit in outputs}
    passing = {name for name, cell in module["cells"].items() if cell["type"] != FLOP and all(
        (bits[0] in output_bits) if cell["port_directions"][pin] == "output" else (bits[0] in input_bits)
        for pin, bits in cell["connections"].items())}
    passed_bits = {module["cells"][name]["connections"][pin][0] for name in passing
                   for pin, direction in module["cells"][name]["port_directions"].items() if direction == "output"}
    bridged = [(name, bit) for name, bit in outputs if bit not in passed_bits]

    # what each net drives: the inputs of cells, and the output buffer at a port
    loads = {}
    for cell in (cell for name, cell in module["cells"].items() if name not in passing):
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "input":
                loads[bits[0]] = loads.get(bits[0], 0.0) + cells[cell["type"]][pin]["capacitance"]
    for _, bit in bridged:
        loads[bit] = loads.get(bit, 0.0) + cells[OUTPUT_BUFFER]["A"]["capacitance"]

    def digital(bit):
        return f"d_{names.setdefault(bit, f'net{bit}')}"

    ports = [name for name, _ in inputs + outputs]
    lines = [f".subckt {TOP} {' '.join(ports)} {SUPPLIES['VDD']} {SUPPLIES['VSS']}", ""]

    # input pins of the cells as loads, then the inputs at half of vlogic
    lines.append("* inputs")
    for name, bit in inputs:
        lines.append(f"cload_{name} {name} {SUPPLIES['VSS']} {loads.get(bit, 0.0):.4e}")
    lines.append(f"ainputs [{' '.join(name for name, _ in inputs)}] [{' '.join(digital(bit) for _, bit in inputs)}] bias_cal_input")
    lines.append(f".model bias_cal_input adc_bridge(in_low={{vlogic/2}} in_high={{vlogic/2}} rise_delay={WIRE_DELAY:g} fall_delay={WIRE_DELAY:g})")
    lines.append("")

    lines.append("* cells")
    models, transitions = {}, {}
    pin_orders = cell_pins(STANDARD_CELLS)
    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if cell_name in passing:
            nodes = [SUPPLIES.get(pin) or names[cell["connections"][pin][0]] for pin in pin_orders[kind]]
            lines.append(f"x{number} {' '.join(nodes)} {kind}")
            continue
        if any(cell["connections"][pin][0] in passed_bits for pin in cell["connections"]):
            raise ValueError(f"cell {cell_name} ({kind}) uses a port that a gate on transistors drives")
        pins = cells[kind]
        output_pins = [pin for pin in cell["connections"] if cell["port_directions"][pin] == "output"]
        if len(output_pins) != 1:
            raise ValueError(f"cell {cell_name} ({kind}) has {len(output_pins)} outputs")
        output = output_pins[0]
        output_bit = cell["connections"][output][0]
        load = loads.get(output_bit, 0.0) * 1e12
        arcs = pins[output]["arcs"]
        if pins[output]["function"] not in ("0", "1"):
            transitions[output_bit] = [timing(arcs, load, [kind]) for kind in ("rise_transition", "fall_transition")]
        if kind == FLOP:
            clock = {"CLK": arcs["CLK"]}
            rise, fall = timing(clock, load, ["cell_rise"]), timing(clock, load, ["cell_fall"])
            clear = timing({"RESET_B": arcs["RESET_B"]}, load, ["cell_fall"])
            model = f"d_dff(clk_delay={WIRE_DELAY:g} rise_delay={rise:.4e} fall_delay={fall:.4e} reset_delay={clear:.4e} ic=0)"
            models.setdefault(model, f"bias_cal_flop{len(models)}")
            connect = cell["connections"]
            lines.append(f"a{number}reset {digital(connect['RESET_B'][0])} d_{number}_reset bias_cal_reset")
            lines.append(f"a{number} {digital(connect['D'][0])} {digital(connect['CLK'][0])} null d_{number}_reset "
                         f"{digital(output_bit)} null {models[model]}")
            continue
        function = pins[output]["function"]
        if function in ("0", "1"):
            lines.append(f"a{number} {digital(output_bit)} bias_cal_tie{function}")
            continue
        cell_inputs = [pin for pin in cell["connections"] if cell["port_directions"][pin] == "input"]
        # One delay for both edges. With a rise slower than a fall, a gate whose inputs change twice
        # within its delay delivers the later fall before the earlier rise and keeps a wrong level.
        delay = timing(arcs, load, ["cell_rise", "cell_fall"])
        model = f'd_lut(rise_delay={delay:.4e} fall_delay={delay:.4e} table_values="{truth_table(function, cell_inputs)}")'
        models.setdefault(model, f"bias_cal_gate{len(models)}")
        lines.append(f"a{number} [{' '.join(digital(cell['connections'][pin][0]) for pin in cell_inputs)}] "
                     f"{digital(output_bit)} {models[model]}")
    lines.append("")
    lines += [f".model {name} {model}" for model, name in models.items()]
    lines += [f".model bias_cal_reset d_inverter(rise_delay={WIRE_DELAY:g} fall_delay={WIRE_DELAY:g})",
              ".model bias_cal_tie1 d_pullup", ".model bias_cal_tie0 d_pulldown", ""]

    # outputs at vlogic into the kit's buffer, with the edges of the cell that drives each port
    lines.append("* outputs")
    for name, bit in bridged:
        rise, fall = transitions[bit]
        lines.append(f"a{name}_output [{digital(bit)}] [{name}_logic] bias_cal_{name}_output")
        lines.append(f".model bias_cal_{name}_output dac_bridge(out_low=0 out_high={{vlogic}} t_rise={rise:.4e} t_fall={fall:.4e})")
        lines.append(f"xbuffer_{name} {name} {name}_logic {SUPPLIES['VDD']} {SUPPLIES['VSS']} {OUTPUT_BUFFER}")
    lines.append(f".ends {TOP}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", type=Path, help="Yosys JSON netlist")
    parser.add_argument("spice", type=Path, help="SPICE file to write")
    args = parser.parse_args(argv)
    lines = convert(json.loads(args.json.read_text()), LIBERTY)
    args.spice.write_text("\n".join([f"* Generated by rtl/xspice_netlist.py from {args.json.name}; edit rtl/bias_cal.sv instead"] + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
