#!/usr/bin/env python3
"""Write the model and corner lines that a standalone deck includes, as signoff does for its own runs."""
import os
import sys

CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "slow_cold": ("ss", 1.08, -40, "wcs"),
    "fast_hot": ("ff", 1.32, 85, "bcs"),
}


def header(corner, vdd=None, temp=None, seed=None, res=None, cap=None):
    process, corner_vdd, corner_temp, passive = CORNERS[corner]
    folder = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    end = "_mismatch" if seed else ""
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_{res or passive}{end}",
                "CAP": f"cap_{cap or passive}{end}", "HBT": f"hbt_{passive}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".option seed={seed or 1} reltol=1e-4 method=gear",
              f".temp {corner_temp if temp is None else temp}",
              f".param vdd={corner_vdd if vdd is None else vdd}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    arguments = dict(argument.split("=", 1) for argument in sys.argv[2:])
    sys.stdout.write(header(sys.argv[1], arguments.get("vdd"), arguments.get("temp"), arguments.get("seed"),
                            arguments.get("res"), arguments.get("cap")))
