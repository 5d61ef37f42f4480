# ==============================================================================
# columns.py  long-channel columns and their dummies
# ==============================================================================

import collections
import dataclasses
import math

# devices of this length or more are drawn as columns with a dummy at each end
LONG_UM      = 2.0

# a dummy serves a column end whose gate lies within this distance of its own
NEIGHBOUR_UM = 4.0


@dataclasses.dataclass(frozen=True)
class Device:
    """One gate as extracted: kind nfet or pfet, size and gate box in um, terminal nets."""
    kind: str
    w: float
    l: float
    box: tuple
    s: str
    g: str
    d: str
    b: str

    @property
    def centre(self):
        x0, y0, x1, y1 = self.box
        return ((x0 + x1) / 2, (y0 + y1) / 2)

    @property
    def long(self):
        return self.l >= LONG_UM - 1e-6

    @property
    def dummy(self):
        """Gate, source and drain all on the body's net, which is its rail."""
        return self.s == self.g == self.d == self.b

    @property
    def size(self):
        return (self.kind, round(self.w, 3), round(self.l, 3))

    def describe(self):
        x, y = self.centre
        return f"{self.kind} {self.w:g}/{self.l:g} at ({x:.2f}, {y:.2f}) um"


def gap(first, second):
    """Edge-to-edge distance of two gate boxes in um, 0 where they touch."""
    ax0, ay0, ax1, ay1 = first.box
    bx0, by0, bx1, by1 = second.box
    dx = max(0.0, bx0 - ax1, ax0 - bx1)
    dy = max(0.0, by0 - ay1, ay0 - by1)
    return math.hypot(dx, dy)


def chains(devices):
    """The columns: active long devices joined in series, each as a list of indices from end to end.

    Two devices are in series where one of their source or drain nets carries
    exactly those two terminals and no gate.
    """
    uses, gates = collections.defaultdict(list), collections.Counter()
    for index, device in enumerate(devices):
        uses[device.s].append(index)
        uses[device.d].append(index)
        gates[device.g] += 1

    active = {index for index, device in enumerate(devices) if device.long and not device.dummy}
    links = collections.defaultdict(set)
    for net, users in uses.items():
        if len(users) != 2 or gates[net] or users[0] == users[1]:
            continue
        first, second = users
        if first in active and second in active and devices[first].size == devices[second].size:
            links[first].add(second)
            links[second].add(first)

    found, seen = [], set()
    for start in sorted(active):
        if start in seen or len(links[start]) > 1:
            continue
        chain, previous, current = [], None, start
        while current is not None:
            chain.append(current)
            seen.add(current)
            following = [other for other in links[current] if other != previous]
            previous, current = current, (following[0] if following else None)
        found.append(chain)

    # a closed loop has no end to start from
    for index in sorted(active - seen):
        found.append([index])
        seen.add(index)
    return found


def unserved_ends(devices):
    """Column ends that get no dummy of their own, as device indices.

    Each end of every column must have a dummy of the same size beside it, and
    no dummy serves two ends, so a column of one device needs two. The ends
    are matched to the dummies by augmenting paths, taken in order of their
    place in the layout, so that the answer does not depend on the order in
    which the devices were read.
    """
    ends = []
    for chain in chains(devices):
        ends += [chain[0], chain[-1]]
    ends.sort(key=lambda index: (devices[index].centre, devices[index].box))
    dummies = [index for index, device in enumerate(devices) if device.long and device.dummy]
    beside = {end: [dummy for dummy in dummies if devices[dummy].size == devices[end].size
                    and gap(devices[dummy], devices[end]) <= NEIGHBOUR_UM]
              for end in set(ends)}

    owner = {}

    def claim(slot, visited):
        for dummy in beside[ends[slot]]:
            if dummy in visited:
                continue
            visited.add(dummy)
            if dummy not in owner or claim(owner[dummy], visited):
                owner[dummy] = slot
                return True
        return False

    served = {slot for slot in range(len(ends)) if claim(slot, set())}
    left = {ends[slot] for slot in range(len(ends)) if slot not in served}
    return sorted(left, key=lambda index: (devices[index].centre, devices[index].box))
