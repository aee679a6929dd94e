"""Track router for the pixel's wiring on Metal2 to Metal4.

Wires run on a grid of tracks plus the coordinates of every pin. Each step and each via is
checked against the metal already drawn for other nets, including the copies of the tile that
sit around it in the array. A line enters at one edge and leaves at the opposite edge on the same
track, so that tiles join by abutment, and its pins hang off it.
"""
import heapq

import klayout.db as db

LAYERS = ["Metal2", "Metal3", "Metal4"]
VIAS = {("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3"}
WIDTH = 0.2
SPACE = 0.22
PAD = 0.29              # via landing, 0.05 um around a 0.19 um via
VIA = 0.19
VIA_SPACE = 0.3
EDGE_CLEAR = 0.8        # no via this close to the tile edge, so that edge stubs keep their area
PREFERRED = {"Metal2": "x", "Metal3": "y", "Metal4": "x"}
STEP_COST, WRONG_WAY, VIA_COST = 1.0, 2.5, 4.0


def um(value):
    return int(round(value * 200)) * 5


class RouteError(RuntimeError):
    pass


class Router:
    def __init__(self, pitch, metal, cuts, track=0.46):
        """metal: layer -> net -> Region of drawn metal ('' for shapes of no known net);
        cuts: via layer -> Region of drawn vias."""
        self.pitch = pitch
        self.metal = metal
        self.cuts = {name: cuts.get(name, db.Region()).dup() for name in VIAS.values()}
        self.tracks = [round(0.23 + track * k, 3) for k in range(int((pitch - 0.23) / track) + 1)]
        self.drawn = []         # (layer, net, Region) of every route, for the caller

    def _others(self, name, net):
        shapes = db.Region()
        for other, region in self.metal[name].items():
            if other != net:
                shapes += region
        around = shapes.dup()
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            around += shapes.moved(um(dx * self.pitch), um(dy * self.pitch))
        return around.merged()

    def _grid(self, net, xs, ys, keep_out):
        """Legal steps and vias for one net on the grid xs by ys."""
        legal, via_ok = {}, {}
        via_room = {}
        for name in LAYERS:
            obstacle = self._others(name, net) + keep_out.get(name, db.Region())
            forbidden = obstacle.sized(um(SPACE + WIDTH / 2) - 1)
            via_room[name] = obstacle.sized(um(SPACE + PAD / 2) - 1)
            segments = []
            for j, y in enumerate(ys):
                for i in range(len(xs) - 1):
                    segments.append(((name, "x", i, j), db.Edge(um(xs[i]), um(y), um(xs[i + 1]), um(y))))
            for i, x in enumerate(xs):
                for j in range(len(ys) - 1):
                    segments.append(((name, "y", i, j), db.Edge(um(x), um(ys[j]), um(x), um(ys[j + 1]))))
            edges = db.Edges([edge for _, edge in segments])
            edges.merged_semantics = False
            bad = {(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in edges.interacting(forbidden).each()}
            for key, edge in segments:
                _, kind, i, j = key
                on_border = ys[j] in (0.0, self.pitch) if kind == "x" else xs[i] in (0.0, self.pitch)
                legal[key] = not on_border and (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) not in bad
        for (lower, upper), cut in VIAS.items():
            room = self.cuts[cut].sized(um(VIA_SPACE + VIA / 2) - 1)
            spots = db.Region()
            spots.merged_semantics = False
            for i, x in enumerate(xs):
                for j, y in enumerate(ys):
                    spots.insert(db.Box(um(x) - 1, um(y) - 1, um(x) + 1, um(y) + 1))
            bad = spots.interacting(via_room[lower]) + spots.interacting(via_room[upper]) + spots.interacting(room)
            bad = {(p.bbox().center().x, p.bbox().center().y) for p in bad.each()}
            for i, x in enumerate(xs):
                for j, y in enumerate(ys):
                    inside = min(x, y, self.pitch - x, self.pitch - y) >= EDGE_CLEAR
                    via_ok[(lower, i, j)] = inside and (um(x), um(y)) not in bad
        return legal, via_ok

    def _search(self, xs, ys, legal, via_ok, sources, goals, along=None):
        """Cheapest path from any source node to any goal node, nodes as (layer, i, j)."""
        def neighbours(state):
            name, i, j, by_via = state
            for di, dj, kind in ((1, 0, "x"), (-1, 0, "x"), (0, 1, "y"), (0, -1, "y")):
                ni, nj = i + di, j + dj
                if not (0 <= ni < len(xs) and 0 <= nj < len(ys)):
                    continue
                if along is not None and (nj if along[0] == "x" else ni) != along[1]:
                    continue
                key = (name, kind, min(i, ni), j) if kind == "x" else (name, kind, i, min(j, nj))
                if legal.get(key):
                    length = abs(xs[ni] - xs[i]) + abs(ys[nj] - ys[j])
                    yield (name, ni, nj, False), length * (STEP_COST if PREFERRED[name] == kind else WRONG_WAY)
            if by_via:
                return      # no stacked vias: each layer of a via keeps a wire, for its area
            position = LAYERS.index(name)
            if position + 1 < len(LAYERS) and via_ok.get((name, i, j)):
                yield (LAYERS[position + 1], i, j, True), VIA_COST
            if position > 0 and via_ok.get((LAYERS[position - 1], i, j)):
                yield (LAYERS[position - 1], i, j, True), VIA_COST

        frontier = [(0.0, node + (False,)) for node in sources]
        heapq.heapify(frontier)
        cost = {state: 0.0 for _, state in frontier}
        previous = {}
        while frontier:
            spent, state = heapq.heappop(frontier)
            if state[:3] in goals:
                path = [state]
                while path[-1] in previous:
                    path.append(previous[path[-1]])
                return [node[:3] for node in path[::-1]]
            if spent > cost.get(state, 1e18):
                continue
            for after, step in neighbours(state):
                total = spent + step
                if total < cost.get(after, 1e18):
                    cost[after] = total
                    previous[after] = state
                    heapq.heappush(frontier, (total, after))
        raise RouteError(f"{len(cost)} nodes reached")

    def line(self, net, axis, tracks, pins, layers, keep_out=None):
        """An edge-to-edge line: axis 'x' runs left to right at y = track, 'y' bottom to top at
        x = track, on the first of tracks where a trunk and branches to every pin fit."""
        keep_out = keep_out or {}
        xs = sorted(set(self.tracks + [0.0, self.pitch] + [p[1] for p in pins] + (list(tracks) if axis == "y" else [])))
        ys = sorted(set(self.tracks + [0.0, self.pitch] + [p[2] for p in pins] + (list(tracks) if axis == "x" else [])))
        legal, via_ok = self._grid(net, xs, ys, keep_out)
        xi = {x: i for i, x in enumerate(xs)}
        yj = {y: j for j, y in enumerate(ys)}
        failures = []
        for track in tracks:
            for name in layers:
                if axis == "x":
                    j = yj[track]
                    first, last, along = (name, 0, j), (name, len(xs) - 1, j), ("x", j)
                else:
                    i = xi[track]
                    first, last, along = (name, i, 0), (name, i, len(ys) - 1), ("y", i)
                try:
                    trunk = self._search(xs, ys, legal, via_ok, [first], {last}, along)
                except RouteError:
                    continue
                tree, steps = list(trunk), list(zip(trunk, trunk[1:]))
                try:
                    for layer, x, y in pins:
                        path = self._search(xs, ys, legal, via_ok, [(layer, xi[x], yj[y])], set(tree))
                        steps.extend(zip(path, path[1:]))
                        tree.extend(path)
                except RouteError as error:
                    failures.append(f"{name} at {track}: {error}")
                    continue
                return self._draw(net, steps, xs, ys)
        raise RouteError(f"no line for {net}: " + ("; ".join(failures[:3]) or "no free track"))

    def connect(self, net, pins, keep_out=None):
        """A tree through the pins, each (layer, x, y), in the order given."""
        keep_out = keep_out or {}
        xs = sorted(set(self.tracks + [p[1] for p in pins]))
        ys = sorted(set(self.tracks + [p[2] for p in pins]))
        legal, via_ok = self._grid(net, xs, ys, keep_out)
        xi = {x: i for i, x in enumerate(xs)}
        yj = {y: j for j, y in enumerate(ys)}
        tree = [(pins[0][0], xi[pins[0][1]], yj[pins[0][2]])]
        steps = []
        for layer, x, y in pins[1:]:
            try:
                path = self._search(xs, ys, legal, via_ok, tree, {(layer, xi[x], yj[y])})
            except RouteError as error:
                raise RouteError(f"no route for {net} to {layer} ({x:.2f}, {y:.2f}): {error}") from error
            steps.extend(zip(path, path[1:]))
            tree.extend(path)
        return self._draw(net, steps, xs, ys)

    def attach(self, net, point, keep_out=None):
        """Joins one pin to metal the net already has on Metal2 to Metal4."""
        keep_out = keep_out or {}
        xs = sorted(set(self.tracks + [point[1]]))
        ys = sorted(set(self.tracks + [point[2]]))
        legal, via_ok = self._grid(net, xs, ys, keep_out)
        goals = set()
        for name in LAYERS:
            mine = self.metal[name].get(net, db.Region()).sized(-um(WIDTH / 2))
            for i, x in enumerate(xs):
                for j, y in enumerate(ys):
                    if mine.interacting(db.Region(db.Box(um(x) - 1, um(y) - 1, um(x) + 1, um(y) + 1))).count():
                        goals.add((name, i, j))
        start = (point[0], xs.index(point[1]), ys.index(point[2]))
        goals.discard(start)
        try:
            path = self._search(xs, ys, legal, via_ok, [start], goals)
        except RouteError as error:
            raise RouteError(f"no route for {net} from {point}: {error}") from error
        return self._draw(net, list(zip(path, path[1:])), xs, ys)

    def _draw(self, net, steps, xs, ys):
        wires = {name: db.Region() for name in LAYERS}
        cuts = {name: db.Region() for name in VIAS.values()}
        half = um(WIDTH / 2)
        for (name, i, j), (other, k, m) in steps:
            x0, y0, x1, y1 = um(xs[i]), um(ys[j]), um(xs[k]), um(ys[m])
            if name == other:
                wires[name].insert(db.Box(min(x0, x1) - half, min(y0, y1) - half,
                                          max(x0, x1) + half, max(y0, y1) + half))
            else:
                lower, upper = sorted((name, other), key=LAYERS.index)
                cuts[VIAS[(lower, upper)]].insert(db.Box(x0 - um(VIA / 2), y0 - um(VIA / 2),
                                                         x0 + um(VIA / 2), y0 + um(VIA / 2)))
                pad = db.Box(x0 - um(PAD / 2), y0 - um(PAD / 2), x0 + um(PAD / 2), y0 + um(PAD / 2))
                wires[lower].insert(pad)
                wires[upper].insert(pad)

        # Gaps narrower than the spacing rule between this route and the net's own metal are closed,
        # and a lone via landing is stretched along its layer's direction to the minimum area
        tile = db.Region(db.Box(0, 0, um(self.pitch), um(self.pitch)))
        for name in LAYERS:
            mine = self.metal[name].get(net, db.Region())
            closed = (wires[name] + mine).merged().sized(um(SPACE / 2)).sized(-um(SPACE / 2))
            wires[name] = ((closed - mine) + wires[name]).merged() & tile
            whole = (wires[name] + mine).merged()
            others = self._others(name, net)
            for piece in whole.each():
                if piece.area() >= um(0.4) * um(0.4) or wires[name].interacting(db.Region(piece)).is_empty():
                    continue
                centre = piece.bbox().center()
                centre = db.Point(round(centre.x / 5) * 5, round(centre.y / 5) * 5)
                for long_x in ((True, False) if PREFERRED[name] == "x" else (False, True)):
                    dx, dy = (um(0.3), um(0.145)) if long_x else (um(0.145), um(0.3))
                    patch = db.Box(centre.x - dx, centre.y - dy, centre.x + dx, centre.y + dy)
                    if db.Region(patch).sized(um(SPACE)).interacting(others).is_empty():
                        wires[name] += db.Region(patch)
                        break
            wires[name] = wires[name].merged()
            self.metal[name][net] = (mine + wires[name]).merged()
            self.drawn.append((name, net, wires[name]))
        for name, region in cuts.items():
            self.cuts[name] += region
            self.drawn.append((name, net, region))
        return wires, cuts
