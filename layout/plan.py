"""Rows of device stacks in guard rings, each row with a met2 channel above it, joined by met4 spines."""

from devices import PITCH, SLOT, STUB, TAP, ring

GAP = 0.9           # between stacks in a section
SECTION_GAP = 1.6   # between sections, for nwell spacing
MARGIN = 0.5        # ring inner edge to devices


class Section:
    """Stacks side by side, ringed by taps of net ring_net (no ring where it is None)."""

    def __init__(self, kind, ring_net, stacks):
        self.kind, self.ring_net, self.stacks = kind, ring_net, stacks
        inner = sum(stack.footprint for stack in stacks) + GAP * (len(stacks) - 1)
        self.edge = TAP + MARGIN if ring_net else 0.3
        self.width = inner + 2 * self.edge + (SLOT if ring_net else 0)


class Plan:
    """The track plan: rows from the bottom up, each with its channel of met2 tracks."""

    def __init__(self, drawing, x0, y0):
        self.d, self.x0, self.y = drawing, x0, y0
        self.tracks = {}        # net: [(channel, y, x_min, x_max)]
        self.right = x0
        self.channels = 0

    def row(self, entries):
        """Draw one row of (x, section) entries and the channel of met2 tracks above it."""
        d = self.d
        bottom = self.y
        sections = [section for _, section in entries]
        edge = max(section.edge for section in sections)
        base = bottom + edge
        height = max(stack.height for section in sections for stack in section.stacks)
        top = base + height + edge
        stubs = []
        for (x, section), (after, _) in zip(entries, entries[1:]):
            assert x + section.width + SECTION_GAP <= after, f"row {self.channels}: section at {x} overlaps the next"
        for x, section in entries:
            sx = x + section.edge
            for stack in section.stacks:
                stubs += stack.draw(d, sx, base + stack.below)
                sx += stack.footprint + GAP
            x1 = x + section.width
            if section.ring_net:
                ring(d, section.kind, x, bottom, x1, top)
                tap_x = x1 - TAP / 2 - SLOT
                d.via1(tap_x, top - TAP / 2)
                d.via2(tap_x, top - TAP / 2)
                stubs.append((section.ring_net, tap_x, top - TAP / 2))
            self.right = max(self.right, x1)

        # CHANNEL
        channel = self.channels
        self.channels += 1
        order = sorted({net for net, _, _ in stubs})
        first = top + 0.6
        levels = {net: first + PITCH * k for k, net in enumerate(order)}
        for net, sx, sy in stubs:
            ty = levels[net]
            high = max(ty, sy + 0.8)
            d.vwire("met3", sx, sy - STUB / 2, high + STUB / 2, STUB)
            d.via2(sx, ty)
        for net in order:
            xs = [sx for n, sx, _ in stubs if n == net]
            self.tracks.setdefault(net, []).append([channel, levels[net], min(xs), max(xs)])
        self.y = first + PITCH * len(order) + 0.4
        return stubs

    def spines(self, groups, extend=None):
        """Met4 spines at 1 um pitch, one a net, for each (nets, x of the first, step) group.

        A net's tracks run out to its spine on either side. Returns {net: x}.
        """
        d, extend = self.d, extend or {}
        where = {}
        for nets, x0, step in groups:
            for k, net in enumerate(nets):
                x = x0 + k * step
                where[net] = x
                ys = []
                for channel, y, low, high in self.tracks.get(net, []):
                    d.hwire("met2", min(low, x) - 0.2, max(high, x) + 0.2, y, 0.30)
                    d.via2(x, y)
                    d.via3(x, y)
                    ys.append(y)
                ys += extend.get(net, [])
                d.vwire("met4", x, min(ys) - 0.2, max(max(ys) + 0.2, min(ys) + 0.6), 0.4)
        for net, tracks in self.tracks.items():
            if net in where:
                continue
            for channel, y, low, high in tracks:
                d.hwire("met2", low - 0.2, high + 0.2, y, 0.30)
        return where
