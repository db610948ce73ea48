# Wiring of named nets per layer: $PYTHON_EXE layout/net_shapes.py GDS NET ...
import sys

import pya

LAYERS = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
          "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)}
LABELS = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}

layout = pya.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
shapes = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}

# Poly over diffusion is a gate and diffusion under poly is a channel, so neither joins a net. A via3
# inside capm lands on the top plate, not on the met3 bottom plate below it.
derived = {"poly_field": shapes["poly"] - shapes["diff"], "diff_sd": shapes["diff"] - shapes["poly"],
           "via3_met3": shapes["via3"] - shapes["capm"]}
for name, region in derived.items():
    l2n.register(region, name)
shapes.update(derived)

stack = ["poly_field", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"]
for name in stack + ["diff_sd", "via3", "via3_met3", "capm", "met4"]:
    l2n.connect(shapes[name])
for lower, upper in zip(stack, stack[1:]):
    l2n.connect(shapes[lower], shapes[upper])
l2n.connect(shapes["licon"], shapes["diff_sd"])
l2n.connect(shapes["met3"], shapes["via3_met3"])
l2n.connect(shapes["via3_met3"], shapes["met4"])
l2n.connect(shapes["capm"], shapes["via3"])
l2n.connect(shapes["via3"], shapes["met4"])
for name, number in LABELS.items():
    l2n.connect(shapes[name], l2n.make_layer(layout.layer(number, 5), name + "_label"))
l2n.extract_netlist()

circuit = l2n.netlist().circuit_by_name(top.name)
for net in circuit.each_net():
    if net.name not in sys.argv[2:]:
        continue
    print(net.name)
    for name in ("poly_field", "diff_sd", "li", "met1", "met2", "met3", "met4", "capm"):
        region = l2n.shapes_of_net(net, shapes[name], True)
        region.merge()
        area = region.area() * layout.dbu ** 2
        if area:
            print("  %-10s %7.2f um2  perimeter %6.1f um" % (name, area, region.perimeter() * layout.dbu))
