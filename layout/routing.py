# Grid router for the channel's wires
import heapq

import numpy
import pya

# A net is routed pin to pin on Metal1 to Metal4 over a 0.1 um grid. Every
# shape already drawn on a layer blocks the grid there, grown by the wire's
# half width and the metal spacing, except the shapes of the net itself.
GRID = 0.1
METALS = ["m1", "m2", "m3", "m4"]
NUMBERS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0),
           "via1": (19, 0), "via2": (29, 0), "via3": (49, 0)}
CUTS = ["via1", "via2", "via3"]       # the cut above each metal
CUT_CLEAR = 0.095 + 0.22              # cut half width and cut spacing
SPACING = {"m1": 0.22, "m2": 0.24, "m3": 0.24, "m4": 0.24}    # wide-line spacing: wires are 0.3 um or more
# preferred direction of each layer: 0 along x, 1 along y
PREFERRED = {"m1": None, "m2": 0, "m3": 1, "m4": 0}
VIA_HALF = 0.19       # pad half width at a layer change
VIA_COST = 8
WRONG_WAY = 3
TURN_COST = 4
LAYER_COST = {"m1": 6, "m2": 1, "m3": 1, "m4": 1}


class Router:
    """Routes nets of a flat channel over its placed blocks."""

    def __init__(self, block, extent):
        self.block = block
        self.ly = block.ly
        self.extent = extent                      # DBox of the routing area
        self.nx = int(round(extent.width() / GRID)) + 1
        self.ny = int(round(extent.height() / GRID)) + 1
        self.wires = {name: pya.Region() for name in METALS}   # drawn routes, by layer
        self.owner = {name: [] for name in METALS}              # (net, region) of routes

    def layer_region(self, name):
        """All shapes of one metal in the channel, hierarchy flattened."""
        index = self.ly.layer(*NUMBERS[name])
        region = pya.Region(self.block.top.begin_shapes_rec(index))
        region.merge()
        return region

    def raster(self, region, grow):
        """Grid points whose centre lies within `grow` of the region."""
        blocked = numpy.zeros((self.nx, self.ny), dtype=bool)
        grown = region.sized(int(round(grow / self.ly.dbu)))
        grown.merge()
        for polygon in grown.each():
            for trapezoid in polygon.decompose_trapezoids():
                box = trapezoid.bbox().to_dtype(self.ly.dbu)
                # half-open: the slabs of one polygon share their edges
                x1 = int(numpy.ceil((box.left - self.extent.left) / GRID - 1e-6))
                x2 = int(numpy.ceil((box.right - self.extent.left) / GRID - 1e-6)) - 1
                y1 = int(numpy.ceil((box.bottom - self.extent.bottom) / GRID - 1e-6))
                y2 = int(numpy.ceil((box.top - self.extent.bottom) / GRID - 1e-6)) - 1
                x1, y1 = max(x1, 0), max(y1, 0)
                x2, y2 = min(x2, self.nx - 1), min(y2, self.ny - 1)
                if x1 <= x2 and y1 <= y2:
                    blocked[x1:x2 + 1, y1:y2 + 1] = True
        return blocked

    def point(self, ix, iy):
        return self.extent.left + ix * GRID, self.extent.bottom + iy * GRID

    def index(self, x, y):
        return (int(round((x - self.extent.left) / GRID)), int(round((y - self.extent.bottom) / GRID)))

    def route(self, net, pins, width=0.3, layers=("m1", "m2", "m3", "m4"), keep_out=None):
        """Join the pins of a net: each pin is (layer, x, y) on a drawn shape of the net."""
        half = width / 2
        own = {name: pya.Region() for name in METALS}
        shapes = {name: self.layer_region(name) for name in METALS}
        # the net's own shapes: polygons under its pins, and its routes so far
        for name, x, y in pins:
            probe = pya.Region(pya.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(self.ly.dbu))
            touched = shapes[name].interacting(probe)
            if touched.is_empty():
                raise RuntimeError(f"route {net}: no {name} shape at ({x}, {y})")
            own[name] += touched
        for name in METALS:
            for owner, region in self.owner[name]:
                if owner == net:
                    own[name] += shapes[name].interacting(region)
        free, via_free, target_of = {}, {}, {}
        for name in METALS:
            others = shapes[name] - own[name]
            if keep_out is not None and name in keep_out:
                others += keep_out[name]
            blocked = self.raster(others, half + SPACING[name])
            via_blocked = self.raster(others, VIA_HALF + SPACING[name])
            if name not in layers:
                blocked[:, :] = True
                via_blocked[:, :] = True
            free[name] = ~blocked
            via_free[name] = ~via_blocked
        # cuts of every net keep new cuts at their spacing
        cut_free = [~self.raster(self.layer_region(cut), CUT_CLEAR) for cut in CUTS]
        # start from the first pin's shape, then grow a tree to each other pin
        tree = set()
        paths = []
        first = pins[0]
        starts = self.shape_points(own[first[0]], first, free)
        tree.update(starts)
        for target in pins[1:]:
            goal = self.shape_points(own[target[0]], target, free)
            if goal & tree:
                continue
            path = self.search(tree, goal, free, via_free, cut_free, layers, net)
            paths.append(path)
            tree.update(path)
            # draw at once, so that the next path's cuts keep their spacing to these
            self.draw(net, path, width)
            cut_free = [~self.raster(self.layer_region(cut), CUT_CLEAR) for cut in CUTS]
        length = sum(GRID for path in paths for a, b in zip(path, path[1:]) if a[0] == b[0])
        used = sorted({node[0] for path in paths for node in path}, key=METALS.index)
        print(f"route {net}: {len(pins)} pins, width {width}, {length:.1f} um of wire on {' '.join(used)}")
        return paths

    def close_notches(self, nets):
        """Fill gaps under the wide-line spacing between shapes of one net."""
        grow = int(round(0.13 / self.ly.dbu))
        for name in METALS:
            shapes = self.layer_region(name)
            added = pya.Region()
            for net in nets:
                drawn = pya.Region()
                for owner, region in self.owner[name]:
                    if owner == net:
                        drawn += region
                if drawn.is_empty():
                    continue
                touched = shapes.interacting(drawn)
                closed = touched.sized(grow).sized(-grow)
                added += closed - shapes
            added.merge()
            self.block.top.shapes(self.ly.layer(*NUMBERS[name])).insert(added)
            print(f"route: {added.count()} notch fills on {name}")

    def shape_points(self, own_region, pin, free):
        """Grid points of the pin's own polygon on its layer, free for the wire."""
        name, x, y = pin
        probe = pya.Region(pya.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(self.ly.dbu))
        polygon = own_region.interacting(probe)
        inside = self.raster(polygon, -0.04)
        points = set()
        xs, ys = numpy.nonzero(inside & free[name])
        for ix, iy in zip(xs, ys):
            points.add((name, int(ix), int(iy)))
        if not points:
            # the shape is narrower than the grid: take the grid point nearest the pin
            ix, iy = self.index(x, y)
            points.add((name, ix, iy))
        return points

    def search(self, sources, goal, free, via_free, cut_free, layers, net):
        goal_points = [(METALS.index(name), ix, iy) for name, ix, iy in goal]
        gx = numpy.array([p[1] for p in goal_points])
        gy = numpy.array([p[2] for p in goal_points])
        box = (gx.min(), gx.max(), gy.min(), gy.max())

        def estimate(ix, iy):
            dx = max(box[0] - ix, 0, ix - box[1])
            dy = max(box[2] - iy, 0, iy - box[3])
            return dx + dy

        best = {}
        came = {}
        heap = []
        for name, ix, iy in sources:
            node = (METALS.index(name), ix, iy)
            best[node] = 0
            came[node] = None
            heapq.heappush(heap, (estimate(ix, iy), 0, node, -1))
        goal_set = set(goal_points)
        allowed = [METALS.index(name) for name in layers]
        visited = 0
        while heap:
            visited += 1
            if visited > 3000000:
                break
            _, cost, node, direction = heapq.heappop(heap)
            if cost > best.get(node, 1e18):
                continue
            if node in goal_set:
                path = []
                while node is not None:
                    path.append((METALS[node[0]], node[1], node[2]))
                    node = came[node]
                return path[::-1]
            level, ix, iy = node
            name = METALS[level]
            moves = []
            for step, (dx, dy) in enumerate(((1, 0), (-1, 0), (0, 1), (0, -1))):
                nx_, ny_ = ix + dx, iy + dy
                if 0 <= nx_ < self.nx and 0 <= ny_ < self.ny and free[name][nx_, ny_]:
                    axis = 0 if dx else 1
                    price = LAYER_COST[name]
                    if PREFERRED[name] is not None and PREFERRED[name] != axis:
                        price *= WRONG_WAY
                    if direction >= 0 and direction != axis:
                        price += TURN_COST
                    moves.append(((level, nx_, ny_), price, axis))
            # the cuts of this path so far, within spacing behind the node
            recent = set()
            back, walked = node, 0
            while came.get(back) is not None and walked < 6:
                before = came[back]
                if before[0] != back[0]:
                    recent.add(min(before[0], back[0]))
                else:
                    walked += 1
                back = before
            for other in (level - 1, level + 1):
                if other in allowed and via_free[name][ix, iy] and via_free[METALS[other]][ix, iy] \
                        and cut_free[min(level, other)][ix, iy] and min(level, other) not in recent:
                    moves.append(((other, ix, iy), VIA_COST, -1))
            for new, price, axis in moves:
                total = cost + price
                if total < best.get(new, 1e18):
                    best[new] = total
                    came[new] = node
                    heapq.heappush(heap, (total + estimate(new[1], new[2]), total, new, axis))
        raise RuntimeError(f"route {net}: no path")

    def draw(self, net, path, width):
        """Wires of the path: straight runs as boxes, layer changes as vias."""
        groups = []
        for node in path:
            if groups and groups[-1][-1][0] == node[0]:
                groups[-1].append(node)
            else:
                groups.append([node])
        for number, group in enumerate(groups):
            into, out = number > 0, number + 1 < len(groups)
            half = width / 2 if len(group) > 1 else VIA_HALF
            low, high = 0, len(group) - 1
            if half > VIA_HALF:
                # A wire wider than the pads narrows to pad width over its step
                # into and out of a layer change: the search cleared via points
                # for a pad only.
                if into:
                    self.segment(net, group[0], group[1], VIA_HALF)
                    low = 1
                if out:
                    self.segment(net, group[-2], group[-1], VIA_HALF)
                    high = len(group) - 2
            elif len(group) == 2 and into and out:
                # a one-step run between two layer changes: pad-wide, for the metal's minimum area
                half = VIA_HALF
            run = group[low:high + 1]
            if run:
                start = run[0]
                for k in range(1, len(run)):
                    if k + 1 < len(run) and not self.straight(start, run[k], run[k + 1]):
                        self.segment(net, start, run[k], half)
                        start = run[k]
                self.segment(net, start, run[-1], half)
            if out:
                x, y = self.point(group[-1][1], group[-1][2])
                lower, upper = sorted((group[-1][0], groups[number + 1][0][0]), key=METALS.index)
                self.block.via(x, y, lower, upper)

    def segment(self, net, first, last, half):
        x1, y1 = self.point(first[1], first[2])
        x2, y2 = self.point(last[1], last[2])
        box = (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        self.block.box(first[0], *box)
        self.note(net, first[0], *box)

    @staticmethod
    def straight(start, middle, end):
        return (start[1] == middle[1] == end[1]) or (start[2] == middle[2] == end[2])

    def note(self, net, name, x1, y1, x2, y2):
        region = pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(self.ly.dbu))
        self.owner[name].append((net, region))
