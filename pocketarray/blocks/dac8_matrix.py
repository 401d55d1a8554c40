import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance

from .. import sequence
from ..cells import channel, clock_buffer, switch_pair
from ..design import BUILD, DesignError
from ..tech.sg13g2.draw import add_pin, rect
from ..tech.sg13g2.technology import VIA_SIZE

NAME = "dac8_matrix"
SECTION = "dac"
LIBRARY = "pocketarray"

# CHANNELS IN THE ORDER OF THE ARRAY'S SOURCE BUSES
CELL_OF = {**{name: "channel_unary" for name in sequence.UNARY},
           "B3": "channel_b3", "B2": "channel_b2", "B1": "channel_b1", "B0": "channel_b0"}
DATA_OF = {**{f"U{k}": f"T{k - 1}" for k in range(1, 16)}, **{name: name for name in sequence.BINARY}}
PORTS = (["CLK"] + [f"T{k}" for k in range(15)] + sequence.BINARY + [f"S{name}" for name in sequence.SOURCES]
         + ["OUTP", "OUTN", "VDDD", "VDDA", "VSS"])

# SUPPLY JOINS OVER THE BUFFER COLUMN
# The channels leave each supply in pieces that meet only along the row. Above the clock buffer
# the VDDA rails and the driver's VSS rail run on across the column: the VDDA pieces meet on a
# Metal2 strap, and the VSS piece joins the buffer's VSS trunk on Metal4, which reaches the lower
# VSS rail inside the buffer. The VDDD pieces meet inside the buffer.
STRAP_X = 750  # centre of the VDDA strap, from the column's left edge
STRAP = 710  # two cuts side by side with their endcaps
CUT_PITCH = VIA_SIZE + 220  # V1.b, V2.b and V3.b
LANDING = (290, 500)  # Metal2 and Metal3 round a stacked via, for the area rules
PIN_LENGTH = 400

# OUTPUT LINES
# OUTP and OUTN carry up to 1.02 mA. Metal2 to Metal5 take 2 mA/um and a cut 0.4 mA (the kit's
# standard-cell LEF), so a bus of theirs is at least 0.51 um wide with three cuts at every via.
# The channels' 1 um Metal3 lines run on over the buffer column to the right edge, where the
# ports are, with no via.
OUTPUT_WIDTH = 510


class MatrixError(ValueError):
    pass


def channels():
    """(source, channel cell, data port, switch-node port) from left to right."""
    row = [(name, CELL_OF[name], DATA_OF[name], f"S{name}") for name in sequence.SOURCES]
    if [name for name, _, _, _ in row] != list(sequence.SOURCES):
        raise MatrixError("the channel order does not follow pocketarray.sequence.SOURCES")
    return row


def variants():
    return list(dict.fromkeys(cell for _, cell, _, _ in channels()))


def read(name, build):
    layout, cell = channel.read_cell(name, build)
    return cell.bbox(), channel.pins(layout, cell, ("Metal1", "Metal2", "Metal3", "Metal4"))


def plan(build=BUILD):
    """The row's cells and x, and the pins of the channels and the buffer as built."""
    row = channels()
    built = {cell: read(cell, build) for cell in variants()}
    boxes = {cell: box for cell, (box, _) in built.items()}
    if len({(box.left, box.bottom, box.right, box.top) for box in boxes.values()}) != 1:
        raise MatrixError(f"the channels differ in their bounding boxes: {boxes}")
    box = next(iter(boxes.values()))
    if (box.left, box.bottom) != (0, 0):
        raise MatrixError(f"the channels start at {box.left}, {box.bottom} nm, not at the origin")
    pitch, height = box.width(), box.height()
    buffer_box, buffer_pins = read(clock_buffer.NAME, build)
    if (buffer_box.left, buffer_box.bottom, buffer_box.width()) != (0, 0, pitch):
        raise MatrixError(f"the clock buffer spans {buffer_box}, not one pitch of {pitch} nm from the origin")
    if buffer_box.top > height:
        raise MatrixError(f"the clock buffer is {buffer_box.top} nm tall, taller than the {height} nm channels")
    return {"pitch": pitch, "height": height, "row": row, "pins": {cell: pins for cell, (_, pins) in built.items()},
            "buffer": {"x": len(row) * pitch, "top": buffer_box.top, "pins": buffer_pins}}


def rails(pins, net, pitch):
    return sorted((box.bottom, box.top) for pin, layer, box in pins
                  if pin == net and layer == "Metal1" and (box.left, box.right) == (0, pitch))


def one(pins, net, layer):
    boxes = [box for pin, found, box in pins if pin == net and found == layer]
    if len(boxes) != 1:
        raise MatrixError(f"expected one {net} pin on {layer}, found {len(boxes)}")
    return boxes[0]


def cuts(design, level, x, y, count, along="y"):
    """A row of via cuts centred on (x, y)."""
    name = {1: "Via1", 2: "Via2", 3: "Via3"}[level]
    half = VIA_SIZE // 2
    for index in range(count):
        offset = (index - (count - 1) / 2) * CUT_PITCH
        cx, cy = (x, y + offset) if along == "y" else (x + offset, y)
        rect(design, name, int(cx) - half, int(cy) - half, int(cx) + half, int(cy) + half)


def generate(section, templates, name=NAME, build=BUILD):
    """Abut the 19 channels and the clock buffer, join the supplies over the buffer column and label
    every port."""
    p = plan(build)
    pitch, x_buffer = p["pitch"], p["buffer"]["x"]
    design = Design(name=name, libname=LIBRARY)

    # THE ROW
    for index, (source, cell, _, _) in enumerate(p["row"]):
        design.append(Instance(xy=np.array([index * pitch, 0]), libname=LIBRARY, cellname=cell, name=f"X{source}"))
    design.append(Instance(xy=np.array([x_buffer, 0]), libname=LIBRARY, cellname=clock_buffer.NAME, name="XBUFFER"))

    # RAILS OVER THE BUFFER COLUMN
    pins = p["pins"][p["row"][0][1]]
    top = p["buffer"]["top"]
    vdda = rails(pins, "VDDA", pitch)
    vss = [span for span in rails(pins, "VSS", pitch) if span[0] > top]
    if not vdda or vdda[0][0] < top + clock_buffer.WIDE_SPACE or len(vss) != 1:
        raise MatrixError(f"the buffer column expects VDDA rails and one VSS rail above the buffer's {top} nm, "
                          f"found {vdda} and {vss}")
    for bottom, upper in vdda + vss:
        rect(design, "Metal1", x_buffer, bottom, x_buffer + pitch, upper)

    # VDDA STRAP
    x = x_buffer + STRAP_X
    rect(design, "Metal2", x - STRAP // 2, vdda[0][0], x + STRAP // 2, vdda[-1][1])
    for bottom, upper in vdda:
        cuts(design, 1, x, (bottom + upper) // 2, 2, along="x")

    # VSS FROM THE BUFFER'S TRUNK DOWN TO THE DRIVERS' RAIL
    trunk = one(p["buffer"]["pins"], "VSS", "Metal4")
    x = (trunk.left + trunk.right) // 2 + x_buffer
    y = sum(vss[0]) // 2
    rect(design, "Metal4", x - trunk.width() // 2, top - PIN_LENGTH, x + trunk.width() // 2, y + LANDING[1] // 2)
    for level in (1, 2, 3):
        cuts(design, level, x, y, 1)
    for layer in ("Metal2", "Metal3"):
        rect(design, layer, x - LANDING[0] // 2, y - LANDING[1] // 2, x + LANDING[0] // 2, y + LANDING[1] // 2)

    # OUTPUT LINES TO THE RIGHT EDGE
    for net in ("OUTP", "OUTN"):
        line = one(pins, net, "Metal3")
        if line.height() < OUTPUT_WIDTH:
            raise MatrixError(f"the {net} line is {line.height()} nm wide, under the {OUTPUT_WIDTH} nm its current needs")
        rect(design, "Metal3", x_buffer, line.bottom, x_buffer + pitch, line.top)
        add_pin(design, net, "Metal3", x_buffer, line.bottom, x_buffer + pitch, line.top)

    # PORTS
    clk = one(p["buffer"]["pins"], "CLK", "Metal2")
    add_pin(design, "CLK", "Metal2", x_buffer + clk.left, clk.bottom, x_buffer + clk.right, clk.top)
    for index, (source, cell, data, node) in enumerate(p["row"]):
        offset = index * pitch
        for port, pin in ((data, "D"), (node, "SW")):
            box = one(p["pins"][cell], pin, "Metal2")
            add_pin(design, port, "Metal2", offset + box.left, box.bottom, offset + box.right, box.top)
    for net, span in (("VSS", rails(pins, "VSS", pitch)[0]), ("VDDD", rails(pins, "VDDD", pitch)[0]),
                      ("VDDA", vdda[0])):
        add_pin(design, net, "Metal1", x_buffer, span[0], x_buffer + pitch, span[1])
    return design


def devices(section):
    return {}


def merged(build):
    return [build / "gds" / f"{cell}.gds" for cell in variants() + [clock_buffer.NAME]]


def context(params):
    """Channels in row order and the switch pair of every channel variant, for the schematic."""
    row = [{"source": source, "cell": cell, "data": data, "node": node} for source, cell, data, node in channels()]
    cells = []
    for cell in variants():
        switch, units = channel.VARIANTS[cell]
        cells.append({"cell": cell, "units": units, "switch_cell": switch_pair.context(params, switch)})
    if "clock_buffer" not in params:
        raise DesignError("designs/dac8.toml has no [clock_buffer] section")
    return {"channels": row, "variants": cells, "ports": PORTS}
