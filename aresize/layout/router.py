import klayout.db as db

from aresize.layout import rules as r

WIDTH = {"met1": 290, "met2": 300}
PAD = r.VIA + 2 * max(r.MET1_OVER_VIA_ONE_WAY, r.MET2_OVER_VIA_ONE_WAY)
TRACK = PAD + r.MET2_SPACE


class Router:
    """Joins pins with met1 and met2 wires on a track grid."""

    def __init__(self, canvas, pitch=TRACK):
        self.canvas, self.pitch = canvas, pitch

    def track(self, value):
        return int(round(value / self.pitch)) * self.pitch

    def wire(self, net, layer, points):
        half = WIDTH[layer] // 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{net}: {layer} segment {(x1, y1)} to {(x2, y2)} is not Manhattan")
            self.canvas.box(layer, db.Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))

    def via(self, net, x, y):
        """A via1 stack at (x, y): the cut with a met1 and a met2 pad."""
        half = PAD // 2
        for layer in ("met1", "met2"):
            self.canvas.rect(layer, x - half, y - half, x + half, y + half)
        self.canvas.rect("via", x - r.VIA // 2, y - r.VIA // 2, x + r.VIA // 2, y + r.VIA // 2)

    def join(self, net, layer, start, end, bend="x", vias=(False, False)):
        """An L from start to end: along x first (bend 'x') or along y first (bend 'y')."""
        (x1, y1), (x2, y2) = start, end
        corner = (x2, y1) if bend == "x" else (x1, y2)
        self.wire(net, layer, [start, corner, end])
        for point, wanted in zip((start, end), vias):
            if wanted:
                self.via(net, *point)

    def label(self, net, layer, x, y):
        self.canvas.label(layer, x, y, net)
