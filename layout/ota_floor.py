"""Rows of devices joined by metal2 channels between the rows and metal3 spines beside them."""

import fnmatch

from devices import (COLUMN, COLUMN_PITCH, ESCAPE, TRACK, TRACK_PITCH, Rect, snap)

MARGIN = 0.7
M1_SPACE = 0.14
M2_SPACE = 0.14
M3_SPACE = 0.3


class Part:
    """A device and the nets of its terminals: g, s, d, b for a MOSFET (even stripes are s)."""

    def __init__(self, device, g, s, d, b):
        self.device = device
        self.nets = {"g": g, "s": s, "d": d, "b": b}

    def terminals(self, placed):
        gate_side = "up" if placed["g"][0].yc > placed.box.yc else "down"
        other = "down" if gate_side == "up" else "up"
        for pad in placed["g"]:
            yield pad, self.nets["g"], gate_side, 0.3
        for index, stripe in enumerate(placed["sd"]):
            yield stripe, self.nets["s"] if index % 2 == 0 else self.nets["d"], other, ESCAPE
        for ring in placed["b"]:
            yield ring, self.nets["b"], other, ESCAPE


def dummy(device, net):
    return Part(device, net, net, net, net)


class Floor:
    """Gate pads leave a row on one side, stripes and rings on the other, each by a metal1 escape to its net's
    track. A net in more than one channel, or a port, gets a metal3 column in the left or right spine, and nets
    confined to one channel share track levels where their spans allow."""

    def __init__(self, builder, left, right, ports, order=None, x0=0.5):
        self.b = builder
        self.left = list(left)
        self.right = list(right)
        self.ports = list(ports)
        self.order = order or {}
        self.x0 = x0
        self.rows = []
        self.shapes = {"m1": [], "m2": [], "m3": []}

    def row(self, parts, gap=0.6, well=None):
        self.rows.append({"parts": parts, "gap": gap, "well": well})

    # drawing with a record for the spacing check
    def _rect(self, layer, x0, y0, x1, y1, net):
        self.b.rect(layer, x0, y0, x1, y1)
        if layer in self.shapes:
            self.shapes[layer].append((Rect(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)), net))

    def _via1(self, x, y, net):
        self.b.square("via1", x, y, 0.15)
        self._rect("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16, net)
        self._rect("m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16, net)

    def _via2(self, x, y, net):
        self.b.square("via2", x, y, 0.2)
        self._rect("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
        self._rect("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)

    def build(self):
        b = self.b
        count = len(self.rows)
        x_rows = snap(self.x0 + len(self.left) * COLUMN_PITCH + 1.5)

        # x placement, rows centred on one line
        widths = []
        for row in self.rows:
            parts = row["parts"]
            widths.append(sum(p.device.box.width for p in parts) + row["gap"] * (len(parts) - 1))
        centre = x_rows + max(widths) / 2
        for row, width in zip(self.rows, widths):
            row["x"] = snap(centre - width / 2)
            row["height"] = max(p.device.box.height for p in row["parts"])

        # terminals with their channel, in x only for now
        terminals = []
        for index, row in enumerate(self.rows):
            x = row["x"]
            row["offsets"] = []
            for part in row["parts"]:
                row["offsets"].append(x)
                x += part.device.box.width + row["gap"]
        channel_nets = [dict() for _ in range(count + 1)]
        for index, row in enumerate(self.rows):
            for part, x in zip(row["parts"], row["offsets"]):
                placed = _Shadow(part.device, x, 0.0)
                for rect, net, side, width in part.terminals(placed):
                    channel = index + 1 if side == "up" else index
                    came = "below" if side == "up" else "above"
                    entry = channel_nets[channel].setdefault(net, {"from": set(), "xs": []})
                    entry["from"].add(came)
                    entry["xs"].append(rect.xc)
                    terminals.append((index, part, x))

        appearances = {}
        for channel, nets in enumerate(channel_nets):
            for net in nets:
                appearances.setdefault(net, []).append(channel)
        columns = {net for net, chans in appearances.items() if len(chans) > 1 or net in self.ports}
        unplaced = columns - set(self.left) - set(self.right)
        if unplaced:
            raise RuntimeError(f"nets that need a column but have no spine: {sorted(unplaced)}")

        x_right = snap(x_rows + max(widths) + 1.5)
        column_x = {net: snap(self.x0 + i * COLUMN_PITCH) for i, net in enumerate(self.left)}
        column_x.update({net: snap(x_right + i * COLUMN_PITCH) for i, net in enumerate(self.right)})

        # track levels, top to bottom in each channel
        levels = []
        for channel, nets in enumerate(channel_nets):
            spans = {}
            for net, entry in nets.items():
                xs = list(entry["xs"])
                if net in columns:
                    xs.append(column_x[net])
                spans[net] = (min(xs) - 0.5, max(xs) + 0.5)
            groups = [[pattern] if isinstance(pattern, str) else pattern for pattern in self.order.get(channel, [])]
            assigned = []
            remaining = list(nets)
            for group in groups:
                members = [n for n in remaining if any(fnmatch.fnmatch(n, p) for p in group)]
                remaining = [n for n in remaining if n not in members]
                assigned.append(members)
            rank = {"above": 0, "both": 1, "below": 2}
            for kind in ("above", "both", "below"):
                members = [n for n in remaining
                           if rank[_came(nets[n]["from"])] == rank[kind]]
                members.sort(key=lambda n: (n not in columns, n))
                assigned.append(members)
            channel_levels = []
            for members in assigned:
                packed = []
                for net in members:
                    if net in columns:
                        packed.append([net])
                        continue
                    for level in packed:
                        if all(m not in columns and (spans[net][1] < spans[m][0] or spans[net][0] > spans[m][1])
                               for m in level):
                            level.append(net)
                            break
                    else:
                        packed.append([net])
                channel_levels.extend(packed)
            levels.append(channel_levels)

        # y placement
        y = 0.0
        track_y = [dict() for _ in range(count + 1)]
        for channel in range(count + 1):
            depth = len(levels[channel])
            top = y + MARGIN + max(depth - 1, 0) * TRACK_PITCH
            for k, level in enumerate(levels[channel]):
                for net in level:
                    track_y[channel][net] = snap(top - k * TRACK_PITCH)
            y = top + MARGIN
            if channel < count:
                self.rows[channel]["y"] = snap(y)
                y += self.rows[channel]["height"]
        self.height = y

        # devices
        wells = {}
        for row in self.rows:
            row["placed"] = []
            for part, x in zip(row["parts"], row["offsets"]):
                y0 = row["y"] + (row["height"] - part.device.box.height) / 2
                placed = b.place(part.device, x, y0)
                row["placed"].append((part, placed))
                if row["well"]:
                    wells.setdefault(row["well"], []).append(placed.box)
        for boxes in wells.values():
            b.rect("nwell", min(r.x0 for r in boxes), min(r.y0 for r in boxes),
                   max(r.x1 for r in boxes), max(r.y1 for r in boxes))

        # escapes
        spans = [dict() for _ in range(count + 1)]
        pads = [dict() for _ in range(count + 1)]
        for index, row in enumerate(self.rows):
            for part, placed in row["placed"]:
                for rect, net, side, width in part.terminals(placed):
                    self.shapes["m1"].append((rect, net))
                    channel = index + 1 if side == "up" else index
                    ty = track_y[channel][net]
                    x = snap(rect.xc)
                    half = min(width, rect.width) / 2
                    if side == "down":
                        self._rect("m1", x - half, ty, x + half, rect.y0 + 0.05, net)
                    else:
                        self._rect("m1", x - half, rect.y1 - 0.05, x + half, ty, net)
                    # a second cut this close would break the via rules; the metal1 fill below joins the two
                    cuts = pads[channel].setdefault(net, [])
                    if any(abs(x - other) < 0.45 for other in cuts):
                        self._rect("m1", x - 0.16, ty - 0.16, x + 0.16, ty + 0.16, net)
                    else:
                        self._via1(x, ty, net)
                    spans[channel].setdefault(net, []).append(x)
                    cuts.append(x)

        # columns
        column_ys = {}
        for channel in range(count + 1):
            for net in channel_nets[channel]:
                if net in columns:
                    x = column_x[net]
                    ty = track_y[channel][net]
                    spans[channel][net].append(x)
                    self._via2(x, ty, net)
                    column_ys.setdefault(net, []).append(ty)
        for net, ys in column_ys.items():
            x = column_x[net]
            self._rect("m3", x - COLUMN / 2, min(ys) - 0.4, x + COLUMN / 2, max(ys) + 0.4, net)
        self.column_x = column_x
        self.column_ys = column_ys

        # tracks, and metal1 filled between close pads of one net
        for channel in range(count + 1):
            for net, xs in spans[channel].items():
                ty = track_y[channel][net]
                self._rect("m2", min(xs) - TRACK / 2, ty - TRACK / 2, max(xs) + TRACK / 2, ty + TRACK / 2, net)
                near = sorted(set(pads[channel][net]))
                for left, right in zip(near, near[1:]):
                    if right - left < 0.32 + 0.3:
                        self._rect("m1", left, ty - 0.16, right, ty + 0.16, net)

        for net in self.ports:
            b.label(net, "m3", column_x[net], min(column_ys[net]) - 0.1)

        self.track_y = track_y
        self.check()

    def check(self):
        """Refuses the layout if shapes of two nets on one metal come closer than its spacing."""
        space = {"m1": M1_SPACE, "m2": M2_SPACE, "m3": M3_SPACE}
        faults = []
        for layer, shapes in self.shapes.items():
            bins = {}
            size = 5.0
            for index, (rect, net) in enumerate(shapes):
                for i in range(int((rect.x0 - 1) // size), int((rect.x1 + 1) // size) + 1):
                    for j in range(int((rect.y0 - 1) // size), int((rect.y1 + 1) // size) + 1):
                        bins.setdefault((i, j), []).append(index)
            seen = set()
            for members in bins.values():
                for a in range(len(members)):
                    for c in range(a + 1, len(members)):
                        i, k = members[a], members[c]
                        if (i, k) in seen:
                            continue
                        seen.add((i, k))
                        (r1, n1), (r2, n2) = shapes[i], shapes[k]
                        if n1 == n2:
                            continue
                        gap = space[layer] - 0.001
                        if (r1.x0 < r2.x1 + gap and r2.x0 < r1.x1 + gap
                                and r1.y0 < r2.y1 + gap and r2.y0 < r1.y1 + gap):
                            faults.append(f"{layer}: {n1} {r1} and {n2} {r2}")
        if faults:
            raise RuntimeError("wires of different nets too close:\n" + "\n".join(faults[:20]))


def _came(sides):
    if sides == {"above"}:
        return "above"
    if sides == {"below"}:
        return "below"
    return "both"


class _Shadow:
    """A device's terminals at an x offset, before the rows have their heights."""

    def __init__(self, device, x, y):
        dx = x - device.box.x0
        dy = y - device.box.y0
        self.box = device.box.moved(dx, dy)
        self.terminals = {k: [r.moved(dx, dy) for r in v] for k, v in device.terminals.items()}

    def __getitem__(self, key):
        return self.terminals[key]
