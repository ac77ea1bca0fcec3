import os
import sys
from pathlib import Path

import pya

KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# LAYERS
# Drawing, pin and text datatypes of the kit's layer map.
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0),
    "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "EXTBlock": (111, 0),
}
PIN = 2
TEXT = 25
DBU = 0.001


def um(value):
    return int(round(value / DBU))


class Drawing:
    """One top cell on the kit's PCells, drawn in um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.library = pya.Library.library_by_name("SG13_dev")

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def place(self, pcell, params, x, y, rotation=0, mirror=False):
        """Place one PCell with its parameters as the kit's strings ('4u'); returns its cell for the bbox."""
        declaration = self.library.layout().pcell_declaration(pcell)
        if declaration is None:
            raise ValueError(f"no PCell {pcell} in SG13_dev")
        variant = self.layout.add_pcell_variant(self.library, declaration.id(), params)
        trans = pya.Trans(rotation, mirror, pya.Vector(um(x), um(y)))
        self.top.insert(pya.CellInstArray(variant, trans))
        return self.layout.cell(variant)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                                          um(max(x1, x2)), um(max(y1, y2))))

    def port(self, layer, name, x1, y1, x2, y2):
        """A pin shape and its text on a metal, which LVS reads as the port."""
        self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self.layer(layer, PIN)).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                                               um(max(x1, x2)), um(max(y1, y2))))
        text = pya.Text(name, pya.Trans(pya.Vector(um((x1 + x2) / 2), um((y1 + y2) / 2))))
        self.top.shapes(self.layer(layer, TEXT)).insert(text)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
