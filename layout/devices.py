# Runs inside batch KLayout: klayout -zz -r layout/devices.py -rd request=FILE -rd out=FILE
# Each requested PCell variant is made static under the name given, so that gdstk can place it.
import json

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
for name, pcell, params in json.loads(open(request).read()):
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None or variant.bbox().empty():
        raise SystemExit(f"devices: the kit's {pcell} gave nothing for {params}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = name
    layout.delete_cell(variant.cell_index())
layout.write(out)
