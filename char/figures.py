#!/usr/bin/env python3
"""FO4 delay, area and input capacitance of an inverter, from its Liberty tables, beside the kit's sg13g2_inv_1."""

import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from char import characterise, liberty  # noqa: E402

KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
ROUNDS = 100


def fo4(library, cell, pin="A", output="Y", tolerance=1e-6):
    """(rise delay, fall delay, load) of a stage that drives four copies of itself and is driven by one.

    The slews are the chain's fixed point: a falling input comes from a stage whose output falls under this
    stage's load, and the other way round.
    """
    load = 4 * float(library.find("cell", cell).find("pin", pin).value("capacitance"))
    tables = liberty.arc(library, cell, output, pin)
    rising = falling = tables["rise_transition"].index_1[0]
    for _ in range(ROUNDS):
        falling_next = tables["fall_transition"].at(rising, load)
        rising_next = tables["rise_transition"].at(falling_next, load)
        settled = abs(falling_next - falling) < tolerance and abs(rising_next - rising) < tolerance
        rising, falling = rising_next, falling_next
        if settled:
            return tables["cell_rise"].at(falling, load), tables["cell_fall"].at(rising, load), load
    raise liberty.LibertyError(f"{cell}: FO4 slews did not settle in {ROUNDS} rounds")


def describe(path, cell):
    library = liberty.read(path)
    rise, fall, load = fo4(library, cell)
    group = library.find("cell", cell)
    return {"cell": cell, "library": library.args[0], "fo4_rise_ns": rise, "fo4_fall_ns": fall,
            "fo4_ns": (rise + fall) / 2, "area_um2": float(group.value("area")),
            "input_pf": float(group.find("pin", "A").value("capacitance"))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lib", default="build/lib", help="folder of the Liberty files")
    parser.add_argument("--summary", default="build/char/summary.json", help="the characteriser's FO4 chain runs")
    args = parser.parse_args(argv)
    try:
        if "PDK_ROOT" not in os.environ:
            raise liberty.LibertyError("PDK_ROOT is not set")
        corner = characterise.typical().name
        rows = [describe(Path(args.lib) / f"kahv_{corner}.lib", "kahv_inv_1"),
                describe(Path(os.environ["PDK_ROOT"]) / KIT_LIB, "sg13g2_inv_1")]
        chain = json.loads(Path(args.summary).read_text())["corners"][corner]["fo4"]["kahv_inv_1"]
    except (liberty.LibertyError, characterise.CharError, OSError, KeyError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    print("| Cell | Library | FO4 delay, ps (rise, fall) | Area, um2 | Input capacitance, fF |")
    print("|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['cell']} | {row['library']} | {row['fo4_ns'] * 1e3:.0f} ({row['fo4_rise_ns'] * 1e3:.0f}, "
              f"{row['fo4_fall_ns'] * 1e3:.0f}) | {row['area_um2']:.2f} | {row['input_pf'] * 1e3:.2f} |")
    print(f"kahv_inv_1 FO4 chain in ngspice at {corner}: rise {chain['cell_rise'] * 1e12:.0f} ps, "
          f"fall {chain['cell_fall'] * 1e12:.0f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
