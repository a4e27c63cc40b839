import pya


class Drawing:
    """One top cell on the kit's technology, with the few drawing helpers every script uses."""

    def __init__(self, name, layers, texts):
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.layers = layers
        self.texts = texts

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.ly.layer(*self.layers[layer])).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.ly.layer(*self.texts[layer])).insert(pya.DText(text, x, y))

    def pcell(self, name, **params):
        return self.ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
