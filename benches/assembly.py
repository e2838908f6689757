#!/usr/bin/env python3
"""SAHEL assembly bench"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sahel import assembly, blocks  # noqa: E402

RTL = ROOT / "rtl" / "sahel_ctrl.sv"
NETLIST = ROOT / "circuits" / "sahel.sp"
DATASHEET = ROOT / "doc" / "datasheet.rst"


def main():
    # Read both sides and the datasheet's tables
    print(f"logic {RTL.relative_to(ROOT)} (sahel_ctrl), macro {NETLIST.relative_to(ROOT)} "
          f"(sahel), pins and macro ports from {DATASHEET.relative_to(ROOT)}", flush=True)
    result = assembly.assemble_files(RTL, "sahel_ctrl", NETLIST, "sahel", DATASHEET)

    # List every net with what it joins
    print("nets:", flush=True)
    for net, members in sorted(result.nets.items()):
        joined = ", ".join(f"{side} {port} ({direction})" for side, port, direction in members)
        print(f"  {net}: {joined}", flush=True)
    for text in result.undriven:
        print(f"undriven: {text}", flush=True)
    for text in result.faults:
        print(f"fault: {text}", flush=True)

    blocks.figure("undriven_inputs", len(result.undriven))
    blocks.figure("wiring_faults", len(result.faults))
    blocks.figure("cpu_s", blocks.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except assembly.AssemblyError as error:
        print(f"assembly bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
