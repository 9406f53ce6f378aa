#!/usr/bin/env python3
"""Write the Verilog models from the function table and the typical corner's Liberty file."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from char import characterise, functions, liberty  # noqa: E402


def model(cell, library, entry):
    """What the template needs of one cell: ports, assigns and specify paths, or the state of a PFAL cell."""
    view = {"name": cell.name, "kind": cell.kind, "ports": cell.inputs + cell.outputs, "inputs": cell.inputs,
            "outputs": cell.outputs, "assigns": [], "paths": []}
    if cell.kind == "pfal":
        # no Liberty for the power-clocked cells yet, so no specify block either
        view.update(clock=functions.CLOCK, state=functions.write(cell.functions["Y"], "verilog"))
        return view
    view["assigns"] = [(output, functions.write(cell.functions[output], "verilog")) for output in cell.outputs]
    for output in cell.outputs:
        for pin in sorted(functions.pins(cell.functions[output])):
            tables = liberty.arc(library, cell.name, output, pin)
            for name in ("cell_rise", "cell_fall"):
                if entry["slew_ns"] not in tables[name].index_1 or entry["load_pf"] not in tables[name].index_2:
                    raise liberty.LibertyError(f"{cell.name}: the specify entry is not a point of {name}")
            view["paths"].append({
                "pin": pin, "output": output,
                "rise": f"{tables['cell_rise'].at(entry['slew_ns'], entry['load_pf']):.3f}",
                "fall": f"{tables['cell_fall'].at(entry['slew_ns'], entry['load_pf']):.3f}",
            })
    return view


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lib", default="build/lib", help="folder of the Liberty files")
    parser.add_argument("--out", default="build/verilog/kahv.v")
    args = parser.parse_args(argv)
    try:
        corner = characterise.typical()
        name = f"kahv_{corner.name}"
        library = liberty.read(Path(args.lib) / f"{name}.lib")
        entry = characterise.settings()["entry"]
        cells = [model(cell, library, entry) for cell in functions.read().values()]
    except (characterise.CharError, functions.FunctionError, liberty.LibertyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    text = characterise.TEMPLATES.get_template("kahv.v.j2").render(library=name, entry=entry, cells=cells)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
