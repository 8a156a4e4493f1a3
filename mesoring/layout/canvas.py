import klayout.db as db

from .. import kit


class Canvas:
    """One cell's layout in nm, drawn on the kit's layers by name."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name

    def index(self, name):
        number, datatype = kit.layer(name)
        return self.layout.layer(number, datatype)

    def shapes(self, name):
        return self.cell.shapes(self.index(name))

    def box(self, name, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {name} box {x0},{y0},{x1},{y1}")
        self.shapes(name).insert(db.Box(x0, y0, x1, y1))

    def region(self, name, region):
        self.shapes(name).insert(region)

    def label(self, name, text, x, y):
        self.shapes(name).insert(db.Text(text, db.Trans(x, y)))

    def merged(self, name):
        return db.Region(self.shapes(name)).merged()

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        for index in self.layout.layer_indexes():
            region = db.Region(self.cell.shapes(index))
            if region.is_empty():
                continue
            texts = [shape.text for shape in self.cell.shapes(index).each() if shape.is_text()]
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region.merged())
            for text in texts:
                self.cell.shapes(index).insert(text)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
