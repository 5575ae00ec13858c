"""Shared helpers for the Gamlow layout scripts: the kit's PCells, layers, wires and pins."""

import os
import shutil
import sys
import tempfile
from pathlib import Path

_PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
_PYCELLS = _PDK / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(_PYCELLS), str(_PYCELLS / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402

# The kit's PCell library writes and deletes preprocessed modules under fixed
# names in the temp folder, so two layout scripts at once (the planted faults'
# builds) race for them. Each process imports it from its own temp folder.
tempfile.tempdir = tempfile.mkdtemp(prefix="gamlow_pycells_")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers library SG13_dev
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = None

FIXED_CELLS = _PDK / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"
GDS_DIR = Path(__file__).resolve().parents[1] / "build" / "gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "EXTBlock": (111, 0),
}
PIN_PURPOSE = 2
LABEL_PURPOSE = 25
NOFILL_PURPOSE = 23
NOFILL_LAYERS = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
NOFILL_MARGIN = 3.0
DEVICE_LAYERS = ["Activ", "GatPoly", "pSD", "nSD"]
DEVICE_CLEARANCE = 0.3
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def um(value):
    """Database units (1 nm) from micrometres."""
    return int(round(value * 1000))


class Block:
    """One cell under construction, in a layout of its own."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(name)
        self._fixed = None
        self._vias = {}

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose or datatype)

    def pcell(self, kind, variant, **params):
        """A kit PCell copied into a static cell named after the variant, so
        that blocks read into one layout keep their own devices."""
        values = {key: (value if isinstance(value, int) else str(value)) for key, value in params.items()}
        variable = self.layout.create_cell(kind, "SG13_dev", values)
        static = self.layout.create_cell(f"{self.name}_{variant}")
        static.copy_tree(variable)
        self.layout.delete_cell(variable.cell_index())
        return static

    def fixed(self, kind):
        """A cell of the kit's fixed library (for npn13G2), copied into this layout."""
        if self._fixed is None:
            self._fixed = pya.Layout()
            self._fixed.read(str(FIXED_CELLS))
        source = self._fixed.cell(kind)
        target = self.layout.create_cell(f"{self.name}_{kind}")
        target.copy_tree(source)
        return target

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = pya.Trans(rotation, mirror, um(x), um(y))
        return self.top.insert(pya.CellInstArray(cell.cell_index(), trans))

    def rect(self, layer, x1, y1, x2, y2, purpose=0):
        box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.top.shapes(self.layer(layer, purpose)).insert(box)
        return box

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """A via stack centred at (x, y) from one metal to another."""
        key = (bottom, top, columns, rows)
        if key not in self._vias:
            stack = self.layout.create_cell("via_stack", "SG13_dev", {
                "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                "vt1_columns": columns, "vt1_rows": rows, "vt2_columns": columns, "vt2_rows": rows})
            static = self.layout.create_cell(f"{self.name}_via_{bottom}_{top}_{columns}x{rows}")
            static.copy_tree(stack)
            self.layout.delete_cell(stack.cell_index())
            self._vias[key] = static
        self.place(self._vias[key], x, y)
        return self._vias[key]

    def pin(self, metal, name, x1, y1, x2, y2):
        """A port: drawn metal, the pin shape and its label."""
        self.rect(metal, x1, y1, x2, y2)
        self.rect(metal, x1, y1, x2, y2, PIN_PURPOSE)
        text = pya.Text(name, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        self.top.shapes(self.layer(metal, LABEL_PURPOSE)).insert(text)

    def nofill(self, x1, y1, x2, y2, margin=NOFILL_MARGIN):
        """Keep the chip's fill off a matched area, on every layer that the filler draws.

        Magic reads Activ.nofill as an obstruction that erases the devices under it, so
        on that layer the area leaves out the devices themselves (where no fill goes
        anyway) and covers the space between them."""
        area = pya.Region(pya.Box(um(x1 - margin), um(y1 - margin), um(x2 + margin), um(y2 + margin)))
        devices = pya.Region()
        for name in DEVICE_LAYERS:
            devices += pya.Region(self.top.begin_shapes_rec(self.layer(name)))
        devices = pya.Region([pya.Polygon(list(part.each_point_hull())) for part in devices.merged().each()])
        devices = devices.merged().sized(um(DEVICE_CLEARANCE))
        for layer in NOFILL_LAYERS:
            shapes = area - devices if layer == "Activ" else area
            self.top.shapes(self.layer(layer, NOFILL_PURPOSE)).insert(shapes)

    def bbox(self, cell):
        box = cell.bbox()
        return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000

    def write(self, path=None):
        target = Path(path) if path else GDS_DIR / f"{self.name}.gds"
        target.parent.mkdir(parents=True, exist_ok=True)
        options = pya.SaveLayoutOptions()
        options.add_cell(self.top.cell_index())
        self.layout.write(str(target), options)
        return target
