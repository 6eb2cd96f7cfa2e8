import klayout.db as db

DBU = 0.001
METALS = ("Metal1", "Metal2", "Metal3")
CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}
DRAWN = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "pSD", "NWell")


def nm(value):
    return int(round(value / DBU))


class Canvas:
    """One cell being drawn, in um, with every metal shape tagged by its net."""

    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        # a part drawn into a larger cell, such as a stage in a slice, sits at an x offset and
        # has its nets renamed to the larger cell's
        self.x0 = 0.0
        self.nets = {}
        self.index = {}
        for name in DRAWN:
            self.index[name] = layout.layer(*kit.layer(name, "drawing"))
        for name in METALS:
            self.index[name + ".text"] = layout.layer(*kit.layer(name, "text"))
        self.index["prBoundary"] = layout.layer(*kit.layer("prBoundary", "boundary"))
        self.grid = nm(kit.rule("grid"))
        self.metal = []

    def place(self, x0, nets):
        """Draw what follows at x offset x0 (um), with its nets renamed by the map nets."""
        self.x0 = x0
        self.nets = dict(nets)

    def box(self, layer, x1, y1, x2, y2, net=None):
        x1, x2 = round(x1 + self.x0, 4), round(x2 + self.x0, 4)
        net = self.nets.get(net, net)
        shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        # a coordinate off the grid would be rounded by the writer, and the rounding takes a
        # nanometre off a width or an enclosure, so it is refused here instead
        for value in (x1, y1, x2, y2):
            if abs(value / DBU - nm(value)) > 1e-6 or nm(value) % self.grid:
                raise ValueError(f"{layer} box at ({x1:g}, {y1:g}, {x2:g}, {y2:g}) is off the "
                                 f"{self.grid * DBU:g} um grid")
        if shape.empty() or shape.width() == 0 or shape.height() == 0:
            raise ValueError(f"empty {layer} box at ({x1}, {y1}, {x2}, {y2})")
        self.cell.shapes(self.index[layer]).insert(shape)
        if layer in METALS:
            self.metal.append((layer, shape, net))
        return shape

    def centred(self, layer, x, y, width, height, net=None):
        return self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.index[layer + ".text"]).insert(db.Text(text, db.Trans(nm(x + self.x0), nm(y))))

    def boundary(self, width, height):
        self.cell.shapes(self.index["prBoundary"]).insert(db.Box(nm(self.x0), 0, nm(self.x0 + width), nm(height)))

    def least_distance(self, nets_a, nets_b):
        """Least edge distance, seen from above, between metal of two groups of nets, in um."""
        first = db.Region([shape for _, shape, net in self.metal if net in nets_a])
        second = db.Region([shape for _, shape, net in self.metal if net in nets_b])
        if first.is_empty() or second.is_empty():
            raise ValueError(f"no metal on {sorted(nets_a)} or {sorted(nets_b)}")
        if not (first & second).is_empty():
            return 0.0
        least = None
        for edge_a in first.merged().edges().each():
            for edge_b in second.merged().edges().each():
                distance = edge_distance(edge_a, edge_b)
                least = distance if least is None else min(least, distance)
        return least * DBU


def edge_distance(edge_a, edge_b):
    if edge_a.intersects(edge_b):
        return 0
    return min(
        edge_a.euclidian_distance(edge_b.p1), edge_a.euclidian_distance(edge_b.p2),
        edge_b.euclidian_distance(edge_a.p1), edge_b.euclidian_distance(edge_a.p2),
    )
