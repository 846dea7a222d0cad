# ----------------------------------------------------------------------------
# kitcell.py    layout and kit PCells of dac4, feed_bypass
# ----------------------------------------------------------------------------
import pya


class Cell:
    def __init__(self, name, layers):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = 'sg13g2'
        self.top = self.ly.create_cell(name)
        self.L = {k: self.ly.layer(*v) for k, v in layers.items()}
        self.pcells = {}

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.ly.create_cell(name, 'SG13_dev', dict(params))
            if self.pcells[key] is None:
                raise RuntimeError(f'SG13_dev has no PCell {name}')
        return self.pcells[key]

    def place(self, cell, x, y, rot=0):
        return self.top.insert(
            pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rot, False, x, y)))

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.L[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
