import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import netlist, sizing
from . import tech
from .mos import PAD_OFFSET, UNIT_GAP, Block, Unit, split
from .tech import COLUMN, LANDING, nm, snap

TIERS = (("pmos", ("XM3", "XM4", "XM6")), ("pair", ("XM1", "XM2")), ("bias", ("XM5", "XM8", "XM7")))
ROLES = {row[0]: row[1] for row in netlist.CONNECTIONS}
SUPPLIES = ("VDD", "VSS")
LABELLED = ("stage1", "mirror")

TRACK_PITCH = 520
CHANNEL_MARGIN = 320
TAP = 1.0  # um; an ntap1 narrower than this breaks NBL.a
TAP_GAP = 450
COLUMN_CLEARANCE = 500
RESISTOR_GAP = 820  # rppd to rppd: SalBlock reaches 0.2 um beyond the body and needs 0.42 um space
RESISTOR_HEAD = 280  # body end to head centre
BLOCK_GAP = 600
LATCH_UP_REACH = 19500  # active to tap; LU.a and LU.b allow 20 um
LEAST_FINGER = 0.15  # um, the PCell's
LEAST_CAPACITOR = 5.0  # um a side; under about 3.5 um the comp tap and the output feed no longer fit beside each other


@dataclass
class Track:
    net: str
    y: int = 0
    left: int = None
    right: int = None

    def reach(self, x):
        self.left = x if self.left is None else min(self.left, x)
        self.right = x if self.right is None else max(self.right, x)


class LayoutError(RuntimeError):
    pass


def folding(design, name, rows):
    """(width, height) in nm of one transistor folded into rows, estimated from the PCell's pitch."""
    role = ROLES[name]
    transistor = design.transistors[role]
    fingers = split(transistor.ng, rows)
    width = max(fingers) * (nm(transistor.l) + 380) + 300 + 2 * PAD_OFFSET + LANDING
    unit = Unit(None, 1, 0, nm(transistor.w / transistor.ng), [], [])
    unit.profile(transistor.device.endswith("pmos"))
    return width + BLOCK_GAP, len(fingers) * (unit.top - unit.bottom + UNIT_GAP)


def plans(design):
    """Row counts of every transistor: each tier folded to a range of widths, the upper two to a common one."""

    def fold(names, target):
        counts = {name: 1 for name in names}
        while sum(folding(design, name, counts[name])[0] for name in names) > target:
            foldable = [name for name in names if counts[name] < design.transistors[ROLES[name]].ng]
            if not foldable:
                break
            name = max(foldable, key=lambda one: folding(design, one, counts[one])[0])
            counts[name] += 1
        return counts

    widest = max(sum(folding(design, name, 1)[0] for name in names) for _, names in TIERS)
    uppers, lowers = [], []
    for target in range(1000, widest + 1000, 500):
        upper = fold(TIERS[0][1], target) | fold(TIERS[1][1], target)
        lower = fold(TIERS[2][1], target)
        uppers += [upper] if upper not in uppers else []
        lowers += [lower] if lower not in lowers else []
    return [upper | lower for upper in uppers for lower in lowers]


class Amplifier:
    """Three tiers of transistors with routing channels between them, the resistor and the capacitor on the right.

    nested sets the resistor and capacitor beside the upper two tiers only, so that the bottom tier may reach
    under them; turned swaps the capacitor's sides."""

    def __init__(self, design, canvas, rows, nested=False, turned=False):
        self.design, self.canvas, self.rows = design, canvas, rows
        self.nested, self.turned = nested, turned
        self.connections = {row[0]: dict(zip("DGSB", row[2:])) for row in netlist.CONNECTIONS}
        self.kinds = {role: "pmos" if transistor.device.endswith("pmos") else "nmos" for role, transistor in design.transistors.items()}

    def tier_nets(self, instances):
        return {net for name in instances for terminal, net in self.connections[name].items() if terminal != "B"} - set(SUPPLIES)

    # DRAWING

    def draw(self):
        canvas = self.canvas
        self.blocks = {}
        for _, names in TIERS:
            for name in names:
                transistor = self.design.transistors[ROLES[name]]
                block = Block(name, self.kinds[ROLES[name]], transistor.w / transistor.ng, transistor.l,
                              split(transistor.ng, self.rows[name]))
                self.blocks[name] = block.build(canvas)

        pmos_names, pair_names, bias_names = (names for _, names in TIERS)
        self._check_reach(pmos_names, pair_names + bias_names)
        above = self.tier_nets(pmos_names)
        below = self.tier_nets(bias_names)
        upper = [Track(net) for net in self._order(above, self.tier_nets(pair_names))]
        lower = [Track(net) for net in self._order(below, self.tier_nets(pair_names), first=True)]

        # vertical plan, from the bottom
        left_edge = 0
        y = 0
        bottom_rail = y
        y += nm(TAP) + TAP_GAP
        bias_y = y
        bias_height = max(self.blocks[name].height for name in bias_names)
        y += bias_height + CHANNEL_MARGIN
        for track in reversed(lower):
            track.y = y + COLUMN // 2
            y += TRACK_PITCH
        y += CHANNEL_MARGIN - (TRACK_PITCH - COLUMN)
        middle_rail = y
        y += nm(TAP) + TAP_GAP
        pair_y = y
        y += max(self.blocks[name].height for name in pair_names) + CHANNEL_MARGIN
        for track in reversed(upper):
            track.y = y + COLUMN // 2
            y += TRACK_PITCH
        y += CHANNEL_MARGIN - (TRACK_PITCH - COLUMN)
        pmos_y = y
        y += max(self.blocks[name].height for name in pmos_names) + TAP_GAP
        top_rail = y
        top = y + nm(TAP)

        # tiers
        spine = left_edge + 600
        start = spine + COLUMN_CLEARANCE + LANDING
        for names, tier_y in ((pmos_names, pmos_y), (bias_names, bias_y)):
            x = start
            for name in names:
                self.blocks[name].draw(canvas, x, tier_y)
                x += self.blocks[name].width + BLOCK_GAP
        self._place_pair(pair_names, pair_y, start, upper, lower)
        rights = {tier: max(self.blocks[name].x + self.blocks[name].right for name in names) for tier, names in TIERS}
        self.trunk = self._trunk(rights, lower)
        floor = middle_rail + nm(TAP) + TAP_GAP if self.nested else bottom_rail

        # columns to the channels and rails
        rails = {"VDD": top_rail + nm(TAP) // 2, "VSS": bottom_rail + nm(TAP) // 2}
        for tier, names in TIERS:
            for name in names:
                block = self.blocks[name]
                for terminal in "GDS":
                    net = self.connections[name][terminal]
                    x, ys = block.column(terminal)
                    if net in rails:
                        self._column(x, ys, rails[net])
                        canvas.stack("Metal1", "Metal3", x, rails[net])
                        continue
                    track = self._track(tier, net, upper, lower)
                    if track is None:
                        if net not in netlist.PORTS:
                            raise LayoutError(f"{name}: net {net} stays in its tier and would be left unwired")
                        canvas.label("Metal3", net, x, (min(ys) + max(ys)) // 2, port=True)
                        continue
                    self._column(x, ys, track.y)
                    self._cut("Via2", x, track.y)
                    track.reach(x)

        # supply rails
        self._tap("ntap1", left_edge, top_rail, min(rights["pmos"] + 400, self.trunk - COLUMN_CLEARANCE))
        self._tap("ptap1", left_edge, middle_rail, min(rights["pair"] + 400, self.trunk - COLUMN_CLEARANCE))
        self._tap("ptap1", left_edge, bottom_rail, rights["bias"] + 400)
        for rail in (middle_rail, bottom_rail):
            canvas.stack("Metal1", "Metal3", spine, rail + nm(TAP) // 2)
        self._column(spine, [bottom_rail + nm(TAP) // 2], middle_rail + nm(TAP) // 2)
        wells = db.Region(canvas.cell.begin_shapes_rec(canvas.layers["NWell"])).bbox()
        canvas.box("NWell", wells.left, wells.bottom, wells.right, wells.top)
        canvas.label("Metal1", "VDD", left_edge + 600, rails["VDD"], port=True)
        canvas.label("Metal1", "VSS", left_edge + 600, rails["VSS"], port=True)

        # output column, resistor and capacitor
        trunk = self.trunk
        out_ys = [track.y for track in upper + lower if track.net == "OUT"]
        for track in upper + lower:
            if track.net == "OUT":
                track.reach(trunk)
                self._cut("Via2", trunk, track.y)
        stage1 = next(track for track in upper if track.net == "stage1")
        comp_y, resistor_right = self._resistor(trunk + COLUMN_CLEARANCE + 400, stage1, floor)
        out_y = self._capacitor(resistor_right, comp_y, floor)
        self._column(trunk, out_ys, out_y)

        # tracks and their names
        named = set()
        for track in upper + lower:
            if track.left is None:
                continue
            canvas.box("Metal2", track.left - LANDING // 2, track.y - COLUMN // 2, track.right + LANDING // 2, track.y + COLUMN // 2)
            if (track.net in netlist.PORTS or track.net in LABELLED) and track.net not in named:
                canvas.label("Metal2", track.net, track.left, track.y, port=track.net in netlist.PORTS)
                named.add(track.net)

    def _check_reach(self, below_tap, above_tap):
        """Every active within reach of its tier's tap: the PMOS tier hangs from its tap, the NMOS tiers stand on theirs."""
        height = max(self.blocks[name].height for name in below_tap)
        reach = [height + TAP_GAP - self.blocks[name].units[0].y for name in below_tap]
        reach += [unit.y + unit.finger_width + TAP_GAP for name in above_tap for unit in self.blocks[name].units[-1:]]
        if max(reach) > LATCH_UP_REACH:
            raise LayoutError(f"a tier puts transistors {max(reach) / 1000:.1f} um from its tap")

    def _order(self, own, pair, first=False):
        """Tracks of a channel, nearest the pair tier first when first, else last: nets the pair shares sit by it."""
        shared = sorted(own & pair, key=lambda net: (net != "stage1", net))
        alone = sorted(own - pair)
        return shared + alone if first else alone + list(reversed(shared))

    def _place_pair(self, names, y, start, upper, lower):
        """Place the pair with its Metal3 columns clear of those that the other tiers bring into the channels.

        Two columns in a channel touch where they share a track (their vias would crowd) or where the one from the
        far side reaches past the other's track."""
        reaching = {"upper": [], "lower": []}
        for channel, tier in (("upper", TIERS[0][1]), ("lower", TIERS[2][1])):
            for name in tier:
                for terminal in "GD":
                    reaching[channel].append((self.blocks[name].column(terminal)[0], self.connections[name][terminal]))
        heights = {"upper": {track.net: track.y for track in upper}, "lower": {track.net: -track.y for track in lower}}

        def channel_of(net):
            return "upper" if net in heights["upper"] else "lower" if net in heights["lower"] else None

        def touches(x, net):
            channel = channel_of(net)
            if channel is None:
                return False
            level = heights[channel]
            return any(abs(x - other) < COLUMN_CLEARANCE and (other_net == net or level[other_net] < level[net] + TRACK_PITCH)
                       for other, other_net in reaching[channel] if other_net in level)

        x = start
        for name in names:
            block = self.blocks[name]
            middle = block.drain_choices[len(block.drain_choices) // 2]
            choices = sorted(block.drain_choices, key=lambda choice: abs(choice - middle))
            drain_net, source_net = self.connections[name]["D"], self.connections[name]["S"]
            for shift in range(0, 20000, 100):
                offset = x + shift - block.left
                free = [choice for choice in choices if not touches(offset + choice, drain_net)]
                if free and not touches(offset + block.source_x, source_net):
                    break
            else:
                raise LayoutError(f"{name}: no drain column is clear of the columns from the other tiers")
            block.drain_x = free[0]
            block.draw(self.canvas, x + shift, y)
            x += shift + block.width + BLOCK_GAP

    def _trunk(self, rights, lower):
        """x of the output's Metal3 column. Nested, it comes down into the lower channel among the bottom tier's
        columns, so it keeps clear of those that share its track or go up past it."""
        x = snap(max(rights["pmos"], rights["pair"], 0 if self.nested else rights["bias"]) + COLUMN_CLEARANCE + COLUMN)
        heights = {track.net: track.y for track in lower}
        crossing = [self.blocks[name].column(terminal)[0] for name in TIERS[2][1] for terminal in "GD"
                    if heights.get(self.connections[name][terminal], 0) >= heights["OUT"]]
        while any(abs(x - other) < COLUMN_CLEARANCE for other in crossing):
            x += 100
        return x

    def _track(self, tier, net, upper, lower):
        """The channel track that a tier's terminal goes to; none for a net that stays in its tier."""
        if tier == "pmos" or (tier == "pair" and any(track.net == net for track in upper)):
            return next(track for track in upper if track.net == net)
        if tier == "bias" or (tier == "pair" and any(track.net == net for track in lower)):
            return next(track for track in lower if track.net == net)
        return None

    def _column(self, x, ys, target):
        self.canvas.box("Metal3", x - COLUMN // 2, min(ys + [target]) - LANDING // 2, x + COLUMN // 2, max(ys + [target]) + LANDING // 2)

    def _cut(self, layer, x, y):
        self.canvas.centred(layer, x, y, tech.CUT, tech.CUT)

    def _tap(self, name, left, y, right):
        length = (right - left) // 10 * 10
        device = self.canvas.pcell(name, w=tech.microns(TAP), l=tech.microns(length / 1000))
        self.canvas.place(device, left + length, y, rotation=1)

    def _resistor(self, x, stage1, floor):
        """The rppd as equal bars in series, hanging from the stage1 track. Returns the comp end's y and the right edge."""
        resistor = self.design.rz
        width, length = nm(resistor.w), nm(resistor.l)
        room = stage1.y - RESISTOR_HEAD - floor - 1000
        fewest = max(1, math.ceil(length / max(room, 2000)))
        bars = next((count for count in range(fewest, fewest + 50) if length % (10 * count) == 0), 1)
        bar = length // bars
        device = self.canvas.pcell("rppd", w=tech.microns(resistor.w), l=tech.microns(bar / 1000), b=0)
        origin_y = stage1.y - RESISTOR_HEAD - bar
        heads = (origin_y - RESISTOR_HEAD, origin_y + bar + RESISTOR_HEAD)
        pitch = width + RESISTOR_GAP
        for index in range(bars):
            self.canvas.place(device, x + index * pitch, origin_y)
            if index:
                joint = heads[index % 2 == 0]
                self.canvas.box("Metal1", x + (index - 1) * pitch + 20, joint - 150, x + index * pitch + width - 20, joint + 150)
        centre = x + width // 2
        self._cut("Via1", centre, stage1.y)
        stage1.reach(centre)
        end = heads[bars % 2 == 0]
        end_x = x + (bars - 1) * pitch + width // 2
        self._cut("Via1", end_x, end)
        self.comp = (end_x, end)
        return end, x + (bars - 1) * pitch + width + 200

    def _capacitor(self, x, comp_y, floor):
        """The cmim right of the resistor, its top plate tapped at comp_y. Returns the y of the output's Metal4 feed."""
        canvas = self.canvas
        capacitor = self.design.cc
        across, up = (capacitor.l, capacitor.w) if self.turned else (capacitor.w, capacitor.l)
        device = canvas.pcell("cmim", w=tech.microns(across), l=tech.microns(up))
        island = x + 1200
        plate_left = snap(island + 310 + tech.METAL_SPACE + 100)
        mim_x = plate_left + tech.MIM_MARGIN
        height = nm(up)
        half = tech.TOP_METAL_WIDTH // 2
        top_metal = tech.shapes(canvas.layout, device, "TopMetal1")[0]
        low = comp_y - top_metal.top + half + 200
        high = comp_y - top_metal.bottom - half - 200
        if high < low:
            raise LayoutError(f"the capacitor is too small ({capacitor.w} x {capacitor.l} um) for a TopMetal1 tap")
        mim_y = min(max(floor + tech.MIM_MARGIN, low), high)
        canvas.place(device, mim_x, mim_y)

        # comp: resistor end up to the top plate
        end_x, end_y = self.comp
        canvas.box("Metal2", end_x - LANDING // 2, end_y - COLUMN // 2, island + LANDING // 2, end_y + COLUMN // 2)
        canvas.stack("Metal2", "TopMetal1", island, end_y)
        canvas.box("TopMetal1", island - half, end_y - half, mim_x + top_metal.left + half, end_y + half)

        # output: Metal4 from the trunk into the bottom plate's margin
        feeds = [mim_y + height // 2, mim_y + 400, mim_y + height - 400]
        out_y = max(feeds, key=lambda y: min(abs(y - end_y), 2500))
        if abs(out_y - end_y) < 1500:
            raise LayoutError("no room on the capacitor for the output feed beside the comp tap")
        canvas.box("Metal4", self.trunk - LANDING // 2, out_y - 150, plate_left + tech.MIM_MARGIN // 2 + LANDING // 2, out_y + 150)
        canvas.cut("Metal4", plate_left + tech.MIM_MARGIN // 2, out_y)
        canvas.cut("Metal3", self.trunk, out_y)
        return out_y


def draw(design, rows, nested, turned):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("bbamp")
    Amplifier(design, tech.Canvas(layout, top), rows, nested, turned).draw()
    return layout, top


def refuse_undrawable(design):
    """A capacitor or finger under the least that is drawn. The PCell draws a finger under 0.3 um that is off the
    10 nm grid without contacts, and says nothing."""
    if min(design.cc.w, design.cc.l) < LEAST_CAPACITOR:
        raise LayoutError(f"the capacitor's sides ({design.cc.w} x {design.cc.l} um) are under {LEAST_CAPACITOR} um")
    for role, transistor in design.transistors.items():
        finger = nm(transistor.w / transistor.ng)
        if finger < nm(LEAST_FINGER):
            raise LayoutError(f"[{role}]: a finger of {finger} nm is under {LEAST_FINGER} um")
        if finger < 300 and finger % 10:
            raise LayoutError(f"[{role}]: a finger of {finger} nm is under 300 nm and off the 10 nm grid")


def build(sizing_path, gds_path):
    """Writes the smallest layout over the foldings and placements; returns its width and height in um."""
    design = sizing.load(sizing_path)
    refuse_undrawable(design)
    tech.load_library()
    best, problems = None, []
    sides = (False, True) if design.cc.w != design.cc.l else (False,)
    for rows in plans(design):
        for nested in (False, True):
            for turned in sides:
                try:
                    layout, top = draw(design, rows, nested, turned)
                except LayoutError as error:
                    problems.append(str(error))
                    continue
                if best is None or top.dbbox().area() < best[1].dbbox().area():
                    best = (layout, top)
    if best is None:
        raise LayoutError("no placement works: " + "; ".join(dict.fromkeys(problems)))
    layout, top = best
    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    top.write(str(gds_path), options)
    box = top.dbbox()
    return box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m contra_mode.layout.bbamp", description="bbamp layout from a sizing file")
    parser.add_argument("sizing")
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)
    width, height = build(arguments.sizing, arguments.gds)
    print(f"width {width:.3f} um, height {height:.3f} um, area {width * height:.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
