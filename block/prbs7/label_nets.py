# Label the register nets of the routed block
import sys

import pya

ROUTING = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5"}
TEXT_DATATYPE = 25
NET_PROPERTY = 1    # KLayout's DEF reader puts the net name here (produce-net-names in sg13g2.lyt)

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
wanted = nets.split()

# find the routing shapes of each net in the top cell
found = {}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 0 or info.layer not in ROUTING:
        continue
    for shape in top.shapes(index).each():
        name = shape.property(NET_PROPERTY)
        if name in wanted and (shape.is_box() or shape.is_path() or shape.is_polygon()):
            box = shape.box if shape.is_box() else shape.polygon.decompose_trapezoids()[0].bbox()
            found.setdefault(name, []).append((info.layer, box.left, box.bottom, box))

missing = [name for name in wanted if name not in found]
if missing:
    print(f"label_nets: no routing shape of {', '.join(missing)} in {gds}", file=sys.stderr)
    sys.exit(1)

# label the lowest, leftmost shape of each net
for name in wanted:
    layer, _, _, box = min(found[name], key=lambda item: item[:3])
    top.shapes(layout.layer(layer, TEXT_DATATYPE)).insert(pya.Text(name, pya.Trans(box.center())))
    print(f"label_nets: {name} on {ROUTING[layer]} at {box.center().x * layout.dbu:.3f} "
          f"{box.center().y * layout.dbu:.3f}")
layout.write(gds)
