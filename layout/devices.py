# Kit PCells for the core, one static cell each, written to one GDS that Magic reads read-only.
# The cells keep their text: the kit's DRC deck finds the devices by it.
# Called by core.tcl: klayout -zz -r layout/devices.py -rd out=GDS -rd cells="NAME PCELL KEY=VALUE ...;..."
import os
import sys

import pya


# KLayout swallows SystemExit and exits 0, so a failure leaves by os._exit
def fail(message):
    sys.stderr.write(f"devices.py: {message}\n")
    sys.stderr.flush()
    os._exit(1)


library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    fail("the SG13_dev library is not loaded (KLAYOUT_PATH)")

layout = pya.Layout()
layout.dbu = 0.001

for entry in cells.split(";"):
    words = entry.split()
    if not words:
        continue
    name, pcell = words[0], words[1]
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        fail(f"no PCell {pcell}")

    # integer parameters stay integers, the rest are strings such as '2u'
    defaults = {p.name: p.default for p in declaration.get_parameters()}
    parameters = {}
    for word in words[2:]:
        key, value = word.split("=", 1)
        if key not in defaults:
            fail(f"{pcell} has no parameter {key}")
        parameters[key] = int(value) if isinstance(defaults[key], int) else value

    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None or variant.bbox().empty():
        fail(f"{pcell} {parameters} drew nothing")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)

layout.cleanup()
layout.write(out)
