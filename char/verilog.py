#!/usr/bin/env python3
"""Write the Verilog models from the function table and the typical corner's Liberty files."""

import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from char import characterise, functions, liberty  # noqa: E402

POWER_CLOCKED = Path(__file__).resolve().parent / "power_clocked.toml"


def clocked_tables(library, cell, output, kind):
    """{table kind: Table} of the one timing group of that type from PC to output."""
    pin = library.find("cell", cell).find("pin", output)
    found = [group for group in pin.find("timing")
             if group.attributes.get("related_pin") == functions.CLOCK and group.attributes.get("timing_type") == kind]
    if len(found) != 1:
        raise liberty.LibertyError(f"{cell}: {len(found)} {kind} timing groups from {functions.CLOCK} to {output}")
    return {group.kind: liberty.table(library, group) for group in found[0].groups}


def entry_of(table, name, entry, cell):
    if entry["slew_ns"] not in table.index_1 or entry["load_pf"] not in table.index_2:
        raise liberty.LibertyError(f"{cell}: the specify entry is not a point of {name}")
    return f"{table.at(entry['slew_ns'], entry['load_pf']):.3f}"


def model(cell, library, entry, clocked=None, clocked_entry=None):
    """What the template needs of one cell: ports, assigns and specify paths, or the state of a PFAL cell."""
    view = {"name": cell.name, "kind": cell.kind, "ports": cell.inputs + cell.outputs, "inputs": cell.inputs,
            "outputs": cell.outputs, "assigns": [], "paths": []}
    if cell.kind == "pfal":
        view.update(clock=functions.CLOCK, state=functions.write(cell.functions["Y"], "verilog"))
        for output in cell.outputs:
            rising = clocked_tables(clocked, cell.name, output, "rising_edge")["cell_rise"]
            clear = clocked_tables(clocked, cell.name, output, "clear")["cell_fall"]
            view["paths"].append({"pin": functions.CLOCK, "output": output,
                                  "rise": entry_of(rising, "cell_rise", clocked_entry, cell.name),
                                  "fall": entry_of(clear, "cell_fall", clocked_entry, cell.name)})
        return view
    view["assigns"] = [(output, functions.write(cell.functions[output], "verilog")) for output in cell.outputs]
    for output in cell.outputs:
        for pin in sorted(functions.pins(cell.functions[output])):
            tables = liberty.arc(library, cell.name, output, pin)
            view["paths"].append({
                "pin": pin, "output": output,
                "rise": entry_of(tables["cell_rise"], "cell_rise", entry, cell.name),
                "fall": entry_of(tables["cell_fall"], "cell_fall", entry, cell.name),
            })
    return view


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lib", default="build/lib", help="folder of the Liberty files")
    parser.add_argument("--out", default="build/verilog/kahv.v")
    args = parser.parse_args(argv)
    try:
        corner = characterise.typical()
        name, clocked_name = f"kahv_{corner.name}", f"kahv_pc_{corner.name}"
        library = liberty.read(Path(args.lib) / f"{name}.lib")
        entry = characterise.settings()["entry"]
        table = functions.read()
        clocked, clocked_entry = None, None
        if any(cell.kind == "pfal" for cell in table.values()):
            clocked = liberty.read(Path(args.lib) / f"{clocked_name}.lib")
            clocked_entry = tomllib.loads(POWER_CLOCKED.read_text())["entry"]
        cells = [model(cell, library, entry, clocked, clocked_entry) for cell in table.values()]
    except (characterise.CharError, functions.FunctionError, liberty.LibertyError, OSError, KeyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    text = characterise.TEMPLATES.get_template("kahv.v.j2").render(
        library=name, entry=entry, clocked_library=clocked_name, clocked_entry=clocked_entry, cells=cells)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
