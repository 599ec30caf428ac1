"""Channel router."""

import math
from dataclasses import dataclass

import klayout.db as kdb

from allcal import AllcalError
from allcal.kit import DBU, GRID, ROUTING, via_pad
from allcal.kit import RULES as R
from allcal.layout.devices import via1, via2
from allcal.layout.geometry import Rect, snap

# Wires and tracks
# A branch is as wide as the via2 pad on met2, so the met2 pitch is exactly the least
# distance between two branches. A trunk is as tall as the via2 pad on met3.
BRANCH = ROUTING["met2"].pad
BRANCH_PITCH = ROUTING["met2"].pitch
TRUNK = max(R["m3_width"], via_pad(R["via2_size"], R["m3_via2_enclosure"]))
PITCH = ROUTING["met3"].pitch
MARGIN = R["m3_space"] / 2 + TRUNK / 2

# Via pads, half sizes along a branch
VIA1_HALF = R["via_size"] / 2 + max(R["m1_via_enclosure_one"], R["m2_via_enclosure_one"])
VIA2_HALF = R["via2_size"] / 2 + max(R["m2_via_enclosure_one"], R["m3_via2_enclosure"])

SPACE = {"met1": R["m1_space"], "met2": R["m2_space"], "met3": R["m3_space"],
         "via": R["via_space"], "via2": R["via2_space"]}
LAYERS = ("met1", "met2", "met3")
SIDES = ("top", "bottom", "left", "right")
EPS = 1e-6


@dataclass(frozen=True)
class Via:
    kind: str
    x: float
    y: float

    def cut(self):
        half = R["via_size"] / 2 if self.kind == "via1" else R["via2_size"] / 2
        return Rect(self.x - half, self.y - half, self.x + half, self.y + half)

    def layers(self):
        return ("met1", "met2") if self.kind == "via1" else ("met2", "met3")


@dataclass
class RoutedNet:
    """One net of a channel: its trunk, branches, vias and connection graph.

    Nodes are ("pin", i), ("branch", j), ("joint", k) and ("trunk", 0), indexing pins,
    branches and joints. A joint is a met2 piece on the trunk that joins a top branch and
    a bottom branch less than a met2 pitch apart. Track 0 is the top track.
    """
    net: str
    track: int
    y: float
    trunk: Rect
    pins: list
    sides: list
    branches: list
    joints: list
    vias: list
    edges: list


@dataclass
class RoutedChannel:
    name: str
    area: Rect
    tracks: list
    nets: dict
    constraints: list

    @property
    def tracks_used(self):
        return len({routed.track for routed in self.nets.values()})

    @property
    def lowest_track(self):
        return max(routed.track for routed in self.nets.values())


def route(channel, pins, name="channel"):
    """Route every net of a channel on one met3 trunk with met2 branches to its pins."""
    if channel.width <= 0 or channel.height <= 0:
        raise AllcalError(f"{name}: the channel {channel} is empty")
    for value in (channel.x0, channel.y0, channel.x1, channel.y1):
        if abs(snap(value) - value) > EPS:
            raise AllcalError(f"{name}: the channel edge at {value} um is off the {GRID * 1000:.0f} nm grid")

    # Group the pins by net in a fixed order
    nets = {}
    for pin in sorted(pins, key=pin_key):
        if pin.layer not in LAYERS:
            raise AllcalError(f"{name}: pin of net {pin.net} is on {pin.layer}; pins must be on met1, met2 or met3")
        nets.setdefault(pin.net, []).append((pin, side_of(channel, pin, name)))
    single = [net for net, found in nets.items() if len(found) < 2]
    if single:
        verb = "has" if len(single) == 1 else "each have"
        raise AllcalError(f"{name}: {named(single)} {verb} only one pin, and a routed net needs two")

    # Place a branch at every top and bottom pin
    branch_x = {}
    for net, found in nets.items():
        for pin, side in found:
            if side in ("top", "bottom"):
                x = snap(pin.rect.cx)
                if x - BRANCH / 2 < channel.x0 - EPS or x + BRANCH / 2 > channel.x1 + EPS:
                    raise AllcalError(f"{name}: the branch of net {net} at x={x:.3f} um would leave the channel")
                branch_x[pin] = x
    check_branches(nets, branch_x, name)

    # Collect the vertical constraints and refuse a cycle
    constraints = set()
    for above, found in nets.items():
        for pin, side in found:
            if side != "top":
                continue
            for below, others in nets.items():
                for other, other_side in others:
                    if below != above and other_side == "bottom" and \
                            abs(branch_x[pin] - branch_x[other]) < BRANCH_PITCH - EPS:
                        constraints.add((above, below))
    constraints = sorted(constraints)
    cycle = find_cycle(sorted(nets), constraints)
    if cycle:
        raise AllcalError(f"{name}: vertical constraints form a cycle ({' above '.join(cycle)}), "
                          f"so nets {', '.join(sorted(set(cycle)))} cannot be routed without a dogleg")

    # Lay out the tracks, aligned to any side pin
    fixed_y = {}
    for net, found in nets.items():
        ys = sorted({snap(pin.rect.cy) for pin, side in found if side in ("left", "right")})
        if len(ys) > 1:
            raise AllcalError(f"{name}: net {net} leaves the channel at y={ys[0]:.3f} and y={ys[1]:.3f} um, "
                              f"and one trunk cannot reach both")
        if ys:
            fixed_y[net] = ys[0]
    tracks = track_positions(channel, fixed_y, name)

    # Find every trunk's extent
    spans = {net: trunk_span(channel, net, found, branch_x, name) for net, found in nets.items()}

    # Block tracks next to met3 pins
    occupied = [[] for _ in tracks]
    for net, found in nets.items():
        for pin, side in found:
            if pin.layer != "met3":
                continue
            for track, y in enumerate(tracks):
                gap = max(pin.rect.y0 - (y + TRUNK / 2), (y - TRUNK / 2) - pin.rect.y1)
                if gap < R["m3_space"] - EPS:
                    owner = net if side in ("left", "right") else None
                    occupied[track].append((pin.rect.x0, pin.rect.x1, owner, f"a met3 pin of net {net}"))

    # Put the nets with side pins on their own tracks
    placed = {}
    for net, y in sorted(fixed_y.items()):
        track = min(range(len(tracks)), key=lambda index: abs(tracks[index] - y))
        low, high = spans[net]
        clash = blocker(occupied[track], low, high, net)
        if clash:
            raise AllcalError(f"{name}: net {net} is held on track {track} by its side pin, "
                              f"and its trunk would meet {clash} there")
        placed[net] = track
        occupied[track].append((low, high, net, f"the trunk of net {net}"))
    for above, below in constraints:
        if above in placed and below in placed and placed[above] >= placed[below]:
            raise AllcalError(f"{name}: net {above} must lie above net {below}, "
                              f"but their side pins hold them on tracks {placed[above]} and {placed[below]}")

    # Fill the tracks from the top in left-edge order
    above_of = {net: [upper for upper, lower in constraints if lower == net] for net in nets}
    below_of = {net: [lower for upper, lower in constraints if upper == net] for net in nets}
    order = sorted((net for net in nets if net not in placed), key=lambda net: (spans[net][0], net))
    for track in range(len(tracks)):
        for net in order:
            if net in placed:
                continue
            if any(placed.get(upper, len(tracks)) >= track for upper in above_of[net]):
                continue
            if any(placed.get(lower, len(tracks)) <= track for lower in below_of[net]):
                continue
            low, high = spans[net]
            if blocker(occupied[track], low, high, net):
                continue
            placed[net] = track
            occupied[track].append((low, high, net, f"the trunk of net {net}"))

    # Name the nets left over
    left = [net for net in order if net not in placed]
    for net in left:
        held = [lower for lower in below_of[net] if lower in fixed_y]
        if held:
            raise AllcalError(f"{name}: net {net} must lie above net {held[0]}, which its side pin holds on "
                              f"track {placed[held[0]]}, and no track above that is free for it")
    if left:
        raise AllcalError(f"{name}: no track left for {named(left)} "
                          f"({len(tracks)} tracks fit in a channel {channel.height:.3f} um high)")

    # Draw each net's trunk, branches and vias
    routed = {}
    for net, found in nets.items():
        routed[net] = build_net(channel, net, found, branch_x, spans[net], placed[net], tracks[placed[net]], name)
    result = RoutedChannel(name, channel, tracks, routed, constraints)
    check_spacing(result, name)
    return result


def named(nets):
    return ("net " if len(nets) == 1 else "nets ") + ", ".join(nets)


def pin_key(pin):
    rect = pin.rect
    return (pin.net, rect.x0, rect.y0, rect.x1, rect.y1, pin.layer)


def side_of(channel, pin, name):
    """Name the channel edge that a pin reaches."""
    rect = pin.rect
    along_x = rect.x0 < channel.x1 - EPS and rect.x1 > channel.x0 + EPS
    along_y = rect.y0 < channel.y1 - EPS and rect.y1 > channel.y0 + EPS
    reach = {
        "top": along_x and rect.y0 <= channel.y1 + EPS and rect.y1 >= channel.y1 - EPS,
        "bottom": along_x and rect.y0 <= channel.y0 + EPS and rect.y1 >= channel.y0 - EPS,
        "left": along_y and rect.x0 <= channel.x0 + EPS and rect.x1 >= channel.x0 - EPS,
        "right": along_y and rect.x0 <= channel.x1 + EPS and rect.x1 >= channel.x1 - EPS,
    }
    at = f"pin of net {pin.net} at ({rect.cx:.3f}, {rect.cy:.3f})"
    if reach["left"] or reach["right"]:
        if pin.layer != "met3":
            raise AllcalError(f"{name}: {at} reaches a side of the channel on {pin.layer}; side pins must be on met3")
        if reach["left"] and reach["right"]:
            raise AllcalError(f"{name}: {at} spans the channel from side to side")
        return "left" if reach["left"] else "right"
    if reach["top"] and reach["bottom"]:
        raise AllcalError(f"{name}: {at} spans the channel from top to bottom")
    if reach["top"] or reach["bottom"]:
        return "top" if reach["top"] else "bottom"
    raise AllcalError(f"{name}: {at} does not reach an edge of the channel {channel}")


def check_branches(nets, branch_x, name):
    """Refuse two branches on one side of the channel closer than the met2 pitch."""
    for side in ("top", "bottom"):
        found = sorted((branch_x[pin], net) for net, pins in nets.items() for pin, where in pins if where == side)
        for (x, net), (next_x, next_net) in zip(found, found[1:]):
            if next_x - x >= BRANCH_PITCH - EPS:
                continue
            if net == next_net:
                raise AllcalError(f"{name}: net {net} has two {side} pins at x={x:.3f} and {next_x:.3f} um, "
                                  f"closer than the met2 pitch {BRANCH_PITCH} um; join them outside the channel")
            raise AllcalError(f"{name}: the {side} pins of nets {net} and {next_net} at x={x:.3f} and "
                              f"{next_x:.3f} um are closer than the met2 pitch {BRANCH_PITCH} um, "
                              f"so their branches would clash over the whole channel")


def find_cycle(nets, constraints):
    """Return one cycle of the constraint graph as a list of nets that ends where it starts."""
    below = {net: sorted(b for a, b in constraints if a == net) for net in nets}
    state = {}
    trail = []

    def visit(net):
        state[net] = "open"
        trail.append(net)
        for nxt in below[net]:
            if state.get(nxt) == "open":
                return trail[trail.index(nxt):] + [nxt]
            if nxt not in state:
                found = visit(nxt)
                if found:
                    return found
        trail.pop()
        state[net] = "done"
        return None

    for net in nets:
        if net not in state:
            found = visit(net)
            if found:
                return found
    return None


def track_positions(channel, fixed_y, name):
    """Return the y of every track, top first, on the phase of the side pins if there are any."""
    top, bottom = channel.y1 - MARGIN, channel.y0 + MARGIN
    if fixed_y:
        anchor_net, anchor = min(fixed_y.items(), key=lambda item: (item[1], item[0]))
        for net, y in sorted(fixed_y.items()):
            if y > top + EPS or y < bottom - EPS:
                raise AllcalError(f"{name}: the side pin of net {net} at y={y:.3f} um lies closer than "
                                  f"{MARGIN:.3f} um to the top or bottom of the channel")
            steps = (y - anchor) / PITCH
            if abs(steps - round(steps)) > EPS:
                raise AllcalError(f"{name}: the side pins of nets {anchor_net} and {net} at y={anchor:.3f} and "
                                  f"{y:.3f} um are not a whole number of met3 pitches ({PITCH} um) apart")
        first = anchor + math.floor((top - anchor) / PITCH + EPS) * PITCH
    else:
        first = math.floor(round(top / GRID, 6)) * GRID
    count = math.floor((first - bottom) / PITCH + EPS) + 1
    if count < 1:
        raise AllcalError(f"{name}: a channel {channel.height:.3f} um high holds no met3 track")
    return [round(first - k * PITCH, 3) for k in range(count)]


def trunk_span(channel, net, found, branch_x, name):
    """Return the x extent of a net's trunk, long enough for the met3 area rule."""
    xs = [branch_x[pin] for pin, side in found if side in ("top", "bottom")]
    sides = {side for _, side in found}
    low = min(xs) - TRUNK / 2 if xs else None
    high = max(xs) + TRUNK / 2 if xs else None
    if "left" in sides:
        low = channel.x0
        high = high if high is not None else channel.x0
    if "right" in sides:
        high = channel.x1
        low = low if low is not None else channel.x1

    # Lengthen a short trunk about its centre, then keep it inside the channel
    least = math.ceil(round(R["m3_area"] / TRUNK / GRID, 6)) * GRID
    if high - low < least - EPS:
        extra = snap((least - (high - low)) / 2 + GRID / 2)
        low, high = low - extra, high + extra
        shift = max(0.0, channel.x0 - low) - max(0.0, high - channel.x1)
        low, high = low + shift, high + shift
    if low < channel.x0 - EPS or high > channel.x1 + EPS:
        raise AllcalError(f"{name}: the trunk of net {net} does not fit across the channel")
    return round(low, 3), round(high, 3)


def blocker(occupants, low, high, net):
    """Name what keeps a trunk from an interval of a track, or return None."""
    for start, stop, owner, what in occupants:
        if owner == net:
            continue
        if low >= stop + R["m3_space"] - EPS or high <= start - R["m3_space"] + EPS:
            continue
        return what
    return None


def build_net(channel, net, found, branch_x, span, track, y, name):
    trunk = Rect(span[0], round(y - TRUNK / 2, 3), span[1], round(y + TRUNK / 2, 3))
    found = sorted(found, key=lambda item: SIDES.index(item[1]))
    pins = [pin for pin, _ in found]
    sides = [side for _, side in found]
    branches, joints, vias, edges = [], [], [], []

    # Group the top and bottom branches that come within a met2 pitch of each other
    crossing = [index for index, side in enumerate(sides) if side in ("top", "bottom")]
    group = {index: index for index in crossing}
    for first in crossing:
        for second in crossing:
            if sides[first] == "top" and sides[second] == "bottom" and \
                    abs(branch_x[pins[first]] - branch_x[pins[second]]) < BRANCH_PITCH - EPS:
                group[group_root(group, second)] = group_root(group, first)
    members = {}
    for index in crossing:
        members.setdefault(group_root(group, index), []).append(index)

    # Join each such group on the trunk through one met2 joint and one via
    joint_of = {}
    for root, indices in sorted(members.items()):
        if len(indices) < 2:
            continue
        xs = [branch_x[pins[index]] for index in indices]
        joint = Rect(round(min(xs) - BRANCH / 2, 3), round(y - VIA2_HALF, 3),
                     round(max(xs) + BRANCH / 2, 3), round(y + VIA2_HALF, 3))
        for index in indices:
            joint_of[index] = len(joints)
        edges.append((("joint", len(joints)), ("trunk", 0)))
        vias.append(Via("via2", branch_x[pins[root]], y))
        joints.append(joint)

    for index, (pin, side) in enumerate(found):
        node = ("pin", index)
        if side in ("left", "right"):
            edges.append((node, ("trunk", 0)))
            continue

        # Land on the pin, on its own layer or through a via near the channel edge
        x = branch_x[pin]
        rect = pin.rect
        reach = channel.y1 if side == "top" else channel.y0
        if pin.layer != "met2":
            half = VIA1_HALF if pin.layer == "met1" else VIA2_HALF
            if rect.height < 2 * half:
                landing = snap(rect.cy)
            elif side == "top":
                landing = snap(rect.y0 + half)
            else:
                landing = snap(rect.y1 - half)
            vias.append(Via("via1" if pin.layer == "met1" else "via2", x, landing))
            reach = landing + half if side == "top" else landing - half

        # Run the branch to the trunk, or to the near edge of its joint
        joined = index in joint_of
        if side == "top":
            end = y + VIA2_HALF if joined else y - VIA2_HALF
            branch = Rect(round(x - BRANCH / 2, 3), round(end, 3), round(x + BRANCH / 2, 3), round(reach, 3))
        else:
            end = y - VIA2_HALF if joined else y + VIA2_HALF
            branch = Rect(round(x - BRANCH / 2, 3), round(reach, 3), round(x + BRANCH / 2, 3), round(end, 3))
        number = len(branches)
        branches.append(branch)
        edges.append((node, ("branch", number)))
        if joined:
            edges.append((("branch", number), ("joint", joint_of[index])))
        else:
            edges.append((("branch", number), ("trunk", 0)))
            vias.append(Via("via2", x, y))
    edges = sorted(tuple(sorted(edge)) for edge in edges)
    return RoutedNet(net, track, y, trunk, pins, sides, branches, joints, vias, edges)


def group_root(group, index):
    while group[index] != index:
        index = group[index]
    return index


def shapes(routed):
    """Return (layer, rect, drawn) for every shape of a net, pins included."""
    found = [(pin.layer, pin.rect, False) for pin in routed.pins]
    found.append(("met3", routed.trunk, True))
    found += [("met2", rect, True) for rect in routed.branches + routed.joints]
    for via in routed.vias:
        cut = via.cut()
        found.append(("via" if via.kind == "via1" else "via2", cut, True))
        if via.kind == "via1":
            pad = VIA1_HALF
            found.append(("met1", Rect(cut.x0 - R["m1_via_enclosure"], via.y - pad,
                                       cut.x1 + R["m1_via_enclosure"], via.y + pad), True))
        else:
            pad = R["via2_size"] / 2 + R["m3_via2_enclosure"]
            found.append(("met3", Rect(via.x - pad, via.y - pad, via.x + pad, via.y + pad), True))
    return found


def region(rects):
    found = kdb.Region()
    for rect in rects:
        found.insert(kdb.Box(*(round(value / DBU) for value in (rect.x0, rect.y0, rect.x1, rect.y1))))
    found.merge()
    return found


def first_error(errors, drawn):
    """Return the gap and centre of the first error that meets a drawn shape, or None."""
    for pair in errors.each():
        if not drawn.interacting(kdb.Region(pair.bbox().enlarged(1, 1))).is_empty():
            box = pair.bbox()
            return pair.distance() * DBU, box.center().x * DBU, box.center().y * DBU
    return None


def check_spacing(result, name):
    """Refuse a result whose shapes come closer than their layer's space, as a DRC deck measures it."""
    for layer, space in SPACE.items():
        limit = round(space / DBU)
        by_net, drawn = {}, []
        for net, routed in result.nets.items():
            for shape_layer, rect, is_drawn in shapes(routed):
                if shape_layer == layer:
                    by_net.setdefault(net, []).append(rect)
                    if is_drawn:
                        drawn.append(rect)
        if not drawn:
            continue
        drawn = region(drawn)
        regions = {net: region(rects) for net, rects in sorted(by_net.items())}

        # Check each net alone, notches included
        for net, own in regions.items():
            error = first_error(own.space_check(limit), drawn)
            if error:
                raise AllcalError(f"{name}: shapes of net {net} come {error[0]:.3f} um apart on {layer} near "
                                  f"({error[1]:.3f}, {error[2]:.3f}), below the {space} um space")

        # Check every pair of nets
        names = list(regions)
        for k, net in enumerate(names):
            for other in names[k + 1:]:
                touch = regions[net] & regions[other]
                if not touch.is_empty() and not drawn.interacting(touch).is_empty():
                    centre = touch.bbox().center()
                    raise AllcalError(f"{name}: nets {net} and {other} overlap on {layer} near "
                                      f"({centre.x * DBU:.3f}, {centre.y * DBU:.3f})")
                error = first_error(regions[net].separation_check(regions[other], limit), drawn)
                if error:
                    raise AllcalError(f"{name}: nets {net} and {other} come {error[0]:.3f} um apart on {layer} "
                                      f"near ({error[1]:.3f}, {error[2]:.3f}), below the {space} um space")


def draw(canvas, cell, result, nets=None):
    """Draw the trunks, branches and vias of a routed channel into a cell."""
    for net in sorted(nets or result.nets):
        routed = result.nets[net]
        canvas.box(cell, "met3", routed.trunk)
        for rect in routed.branches + routed.joints:
            canvas.box(cell, "met2", rect)
        for via in routed.vias:
            if via.kind == "via1":
                via1(canvas, cell, via.x, via.y, along="y")
            else:
                via2(canvas, cell, via.x, via.y, on_wire=True)


def touching(a, b):
    across = min(a.x1, b.x1) - max(a.x0, b.x0)
    along = min(a.y1, b.y1) - max(a.y0, b.y0)
    return across > -EPS and along > -EPS and (across > EPS or along > EPS)


def overlapping(a, b):
    return min(a.x1, b.x1) - max(a.x0, b.x0) > EPS and min(a.y1, b.y1) - max(a.y0, b.y0) > EPS


def links(result, net):
    """Return the connections of a net found from its shapes, one per contact or via."""
    routed = result.nets[net]
    nodes = [(("pin", index), pin.layer, pin.rect) for index, pin in enumerate(routed.pins)]
    nodes += [(("branch", index), "met2", rect) for index, rect in enumerate(routed.branches)]
    nodes += [(("joint", index), "met2", rect) for index, rect in enumerate(routed.joints)]
    nodes.append((("trunk", 0), "met3", routed.trunk))
    found = []

    # Join shapes that touch on one layer
    for k, (node, layer, rect) in enumerate(nodes):
        for other, other_layer, other_rect in nodes[k + 1:]:
            if layer == other_layer and touching(rect, other_rect):
                found.append(tuple(sorted((node, other))))

    # Join shapes on either side of a via
    for via in routed.vias:
        lower, upper = via.layers()
        cut = via.cut()
        below = [node for node, layer, rect in nodes if layer == lower and overlapping(rect, cut)]
        above = [node for node, layer, rect in nodes if layer == upper and overlapping(rect, cut)]
        if not below or not above:
            found.append((("via", via.kind), ("open", (via.x, via.y))))
        for low in below:
            for high in above:
                found.append(tuple(sorted((low, high))))
    return sorted(found)


def is_tree(result, net):
    """Tell whether a net's shapes form one tree, without a loop, that reaches all its pins."""
    routed = result.nets[net]
    found = links(result, net)
    nodes = [("pin", index) for index in range(len(routed.pins))]
    nodes += [("branch", index) for index in range(len(routed.branches))]
    nodes += [("joint", index) for index in range(len(routed.joints))] + [("trunk", 0)]
    if len(found) != len(nodes) - 1 or any(node not in nodes for link in found for node in link):
        return False
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            node = parent[node]
        return node

    for a, b in found:
        ra, rb = root(a), root(b)
        if ra == rb:
            return False
        parent[ra] = rb
    return len({root(node) for node in nodes}) == 1


def connections(result, net, pin):
    """Count the connections into one pin of a net, found from the shapes."""
    routed = result.nets[net]
    if pin not in routed.pins:
        raise AllcalError(f"{result.name}: net {net} has no pin {pin}")
    node = ("pin", routed.pins.index(pin))
    return sum(1 for link in links(result, net) if node in link)
