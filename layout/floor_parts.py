"""Parts for the row floor beyond single MOSFETs, and the block's ports brought to its edge."""

import gdstk

from devices import ESCAPE, MET1, Device, rect, res_high_po


class Fixed:
    """A device whose terminals each go to one net: entries of (terminal key, index, net, side "up" or "down")."""

    def __init__(self, device, entries):
        self.device = device
        self.entries = list(entries)

    def terminals(self, placed):
        for key, index, net, side in self.entries:
            yield placed[key][index], net, side, ESCAPE


def string_ends(count):
    """Side of each free end of a serpentine of count stripes: the first stripe's bottom, then the last's."""
    return "bottom", "top" if count % 2 else "bottom"


def res_string(width, l, count):
    """count poly stripes in series as one serpentine, with one dummy stripe at each end tied to the guard ring.

    Terminals: ends (the two free pads, first stripe's bottom and last stripe's end), b (guard ring sides).
    """
    stripes = res_high_po(width, l, nx=count + 2)
    name = f"{stripes.name}_string{count}"
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(stripes.cell))
    top, bottom, ring = stripes.terminals["top"], stripes.terminals["bottom"], stripes.terminals["b"]

    # serpentine straps, top and bottom by turns
    for index in range(1, count):
        ends = top if index % 2 else bottom
        rect(cell, MET1, ends[index].x0, ends[index].y0, ends[index + 1].x1, ends[index].y1)

    # dummy stripes' pads to the ring beside them
    for pads, side in ((top, ring[0]), (bottom, ring[0])):
        rect(cell, MET1, side.x0, pads[0].y0, pads[0].x1, pads[0].y1)
    for pads, side in ((top, ring[1]), (bottom, ring[1])):
        rect(cell, MET1, pads[-1].x0, pads[-1].y0, side.x1, pads[-1].y1)

    _, last = string_ends(count)
    ends = [bottom[1], (top if last == "top" else bottom)[count]]
    return Device(name, cell, {"ends": ends, "b": ring})


def string_part(device, start, end, body):
    """The serpentine as a floor part: its ends to start and end, the ring to body."""
    last = "up" if device.terminals["ends"][1].yc > 0 else "down"
    return Fixed(device, [("ends", 0, start, "down"), ("ends", 1, end, last), ("b", 0, body, "down"),
                          ("b", 1, body, "down")])


def ports_to_edge(builder, floor, ports):
    """Runs every port's metal3 column down to the block's lower edge and moves its label there.

    Labels of nets that were listed as ports only to get a column, and are not in ports, are removed.
    """
    bottom = builder.box().y0
    for net in ports:
        x = floor.column_x[net]
        builder.rect("m3", x - 0.2, bottom, x + 0.2, min(floor.column_ys[net]))
    for text in list(builder.top.labels):
        if text.text in ports:
            text.origin = (text.origin[0], bottom + 0.2)
        else:
            builder.top.remove(text)
    return bottom
