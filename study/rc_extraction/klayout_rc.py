# ----------------------------------------------------------------------
# klayout_rc.py   KLayout resistance extraction of a switch pair
# ----------------------------------------------------------------------
#
# Run: klayout -b -r klayout_rc.py -rd gds=GDS -rd view=SPICE -rd out=SPICE
#      [-rd diffusion=square]

import re

import pya

# ---------------------------------------------------------------- kit figures

# Sheet resistance in ohm/sq and contact resistance in ohm per cut, as
# in the extract section of sky130A.tech.
SHEET   = {"sd": 120.0, "li": 12.8, "m1": 0.125, "m2": 0.125}
CUT     = {"licon": 185.0, "mcon": 9.3, "via1": 4.5}
STACK   = [("licon", "sd", "li"), ("mcon", "li", "m1"), ("via1", "m1", "m2")]
GDS     = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
           "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
           "nsdm": (93, 44), "pin": (69, 16), "label": (69, 5)}
SIGNALS = ["d1", "s1", "d2", "s2"]
DEPTH   = 0.005
DIFFUSION = globals().get("diffusion", "tesselation")

# ---------------------------------------------------------------- layout

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
dbu = layout.dbu


def region(name):
    index = layout.find_layer(*GDS[name])
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index))


def labels():
    found = {}
    index = layout.find_layer(*GDS["label"])
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            found[shape.text.string] = shapes.trans() * shape.text.trans.disp.to_p()
        shapes.next()
    return found


raw = {name: region(name) for name in GDS if name != "label"}
gate = (raw["poly"] & raw["diff"]).merged()
layers = {
    "sd": ((raw["diff"] & raw["nsdm"]) - raw["poly"]).merged(),
    "li": raw["li"].merged(),
    "m1": raw["m1"].merged(),
    "m2": raw["m2"].merged(),
    "licon": raw["licon"],
    "mcon": raw["mcon"],
    "via1": raw["via1"],
}
text_at = labels()

# ---------------------------------------------------------------- nets

# Grows one net from its metal2 pin through every cut until it stops
# changing. Poly is no conductor here, so only source and drain nets trace.
def trace(pin):
    net = {name: pya.Region() for name in layers}
    net["m2"] = layers["m2"].interacting(pin)
    while True:
        count = sum(net[name].count() for name in net)
        for cut, bottom, upper in STACK:
            net[cut] = layers[cut].interacting(net[bottom] + net[upper])
            net[bottom] = net[bottom] + layers[bottom].interacting(net[cut])
            net[upper] = net[upper] + layers[upper].interacting(net[cut])
            net[bottom].merge()
            net[upper].merge()
        if sum(net[name].count() for name in net) == count:
            return net


def layer_id(name):
    return list(layers).index(name)


# Cut resistance is given per area, from the size of the first cut.
tech = pya.RExtractorTech()
for name, sheet in SHEET.items():
    conductor = pya.RExtractorTechConductor()
    conductor.layer = layer_id(name)
    conductor.resistance = sheet
    conductor.algorithm = pya.RExtractorTechConductor.Tesselation
    if name == "sd" and DIFFUSION == "square":
        conductor.algorithm = pya.RExtractorTechConductor.SquareCounting
    tech.add_conductor(conductor)
for cut, bottom, upper in STACK:
    first = next(layers[cut].each())
    area = first.area() * dbu * dbu
    via = pya.RExtractorTechVia()
    via.cut_layer = layer_id(cut)
    via.bottom_conductor = layer_id(bottom)
    via.top_conductor = layer_id(upper)
    via.resistance = CUT[cut] * area
    tech.add_via(via)

# ---------------------------------------------------------------- extraction

depth = int(round(DEPTH / dbu))
fingers = list(gate.each())
networks = {}
terminals = {}
for signal in SIGNALS:
    pin = raw["pin"].interacting(pya.Region(pya.Box(text_at[signal], text_at[signal]).enlarged(1, 1)))
    net = trace(pin)

    # A thin strip of diffusion along each gate edge is the terminal, so
    # the channel feeds its strip along the whole finger width.
    strips = []
    for index, finger in enumerate(fingers):
        edge = (pya.Region(finger).sized(depth, 0) - pya.Region(finger)) & net["sd"]
        for part in edge.each():
            strips.append((index, part))
    polygon_ports = {layer_id("sd"): [part for index, part in strips],
                     layer_id("m2"): [next(pin.each())]}
    geometry = {layer_id(name): net[name] for name in layers}
    network = pya.RNetExtractor(dbu).extract(tech, geometry, {}, polygon_ports)
    networks[signal] = network
    terminals[signal] = [index for index, part in strips]

# ---------------------------------------------------------------- reduction

# Eliminates every internal node (exact Kron reduction), leaving a mesh of
# conductances between the ports of one net.
def reduce(network, signal):
    name_of = {}
    graph = {}
    for node in network.each_node():
        key = node.object_id()
        if node.type() == pya.RNodeType.PolygonPort and node.layer() == layer_id("m2"):
            name_of[key] = signal
        elif node.type() == pya.RNodeType.PolygonPort:
            name_of[key] = "%s.f%d" % (signal, terminals[signal][node.port_index()])
        graph.setdefault(key, {})
    for element in network.each_element():
        a, b = element.a().object_id(), element.b().object_id()
        if a == b:
            continue
        # The tesselation can give small negative resistors beside obtuse
        # triangles. They are kept, because only the sum is physical.
        resistance = element.resistance()
        conductance = 1.0 / resistance if resistance != 0.0 else 1e12
        graph[a][b] = graph[a].get(b, 0.0) + conductance
        graph[b][a] = graph[b].get(a, 0.0) + conductance
    internal = [key for key in graph if key not in name_of]
    while internal:
        internal.sort(key=lambda key: len(graph[key]))
        key = internal.pop(0)
        neighbours = graph.pop(key)
        total = sum(neighbours.values())
        for a in neighbours:
            del graph[a][key]
        for a, ga in neighbours.items():
            for b, gb in neighbours.items():
                if a < b:
                    added = ga * gb / total
                    graph[a][b] = graph[a].get(b, 0.0) + added
                    graph[b][a] = graph[b].get(a, 0.0) + added
    mesh = {}
    for a in graph:
        for b, g in graph[a].items():
            if name_of[a] < name_of[b]:
                mesh[(name_of[a], name_of[b])] = g
    return mesh


# Resistance from each finger to the pin with the other fingers open,
# from the inverse of the grounded conductance matrix.
def finger_resistance(mesh, signal):
    nodes = sorted({n for pair in mesh for n in pair} - {signal})
    size = len(nodes)
    matrix = [[0.0] * size for _ in range(size)]
    for (a, b), g in mesh.items():
        for x, y in ((a, b), (b, a)):
            if x != signal:
                i = nodes.index(x)
                matrix[i][i] += g
                if y != signal:
                    matrix[i][nodes.index(y)] -= g
    result = {}
    for column, node in enumerate(nodes):
        rows = [row[:] + [1.0 if r == column else 0.0] for r, row in enumerate(matrix)]
        for pivot in range(size):
            best = max(range(pivot, size), key=lambda r: abs(rows[r][pivot]))
            rows[pivot], rows[best] = rows[best], rows[pivot]
            for r in range(size):
                if r != pivot and rows[r][pivot] != 0.0:
                    factor = rows[r][pivot] / rows[pivot][pivot]
                    rows[r] = [x - factor * y for x, y in zip(rows[r], rows[pivot])]
        result[node] = rows[column][size] / rows[column][column]
    return result

# ---------------------------------------------------------------- netlist

cell = top.name
lines = ["* %s, resistance extracted by KLayout" % cell,
         ".subckt %s d1 g1 s1 d2 g2 s2 b" % cell]
report = []
count = 0
for signal in SIGNALS:
    mesh = reduce(networks[signal], signal)
    for (a, b), g in sorted(mesh.items()):
        count += 1
        lines.append("R%d %s %s %.6g" % (count, a, b, 1.0 / g))
    for node, value in sorted(finger_resistance(mesh, signal).items()):
        report.append("%-8s %8.3f ohm" % (node, value))

# Junction areas as in the cell's SPICE view
junctions = None
for line in open(view):
    found = re.search(r"(AD=\S+ AS=\S+ PD=\S+ PS=\S+)", line, re.I)
    if found:
        junctions = found.group(1)
        break

# Gates and body go straight to their ports. The end dummies, whose
# strips are on b, are left out.
for index, finger in enumerate(fingers):
    nets = [signal for signal in SIGNALS if index in terminals[signal]]
    if len(nets) != 2:
        continue
    device = nets[0][1]
    box = finger.bbox()
    width = box.height() * dbu
    length = box.width() * dbu
    lines.append("XM%d d%s.f%d g%s s%s.f%d b sky130_fd_pr__nfet_01v8 w=%g l=%g %s"
                 % (index, device, index, device, device, index, width, length, junctions))
lines.append(".ends %s" % cell)

with open(out, "w") as handle:
    handle.write("\n".join(lines) + "\n")
print("\n".join(report))
