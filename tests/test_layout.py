import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
PORTS = {
    "imacal_buffer": ["avdd", "avss", "inp", "inn", "out", "ib", "speed_h"],
    "imacal_bias": ["avdd", "avss", "speed_h", "ib_ota", "ib_buf"],
    "imacal_lvlshift": ["dvdd", "avdd", "avss", "in", "out", "outb"],
    "imacal_ota": ["avdd", "avss", "inp", "inn", "out", "ib", "speed_h"],
    "imacal_switches": ["avdd", "avss", "vrefp", "vrefn", "vcm", "vg", "vo", "ph1", "ph2"] + [f"b{k}" for k in range(8)],
}
# PCells of each kind: MOS, cmim, rppd
DEVICES = {
    # 39 MOS of the schematic, less one for each interdigitated pair of mirrors, plus four dummies.
    "imacal_buffer": (39 - 2 + 4, 4, 2),
    # 15 MOS of the schematic in 15 PCells (xmn2 in four quarters; xmn1, xmb1 and xmo1 in two halves; xmb2 with
    # xmo2; xmp1 with xmp2), plus four dummies; xr between two dummies.
    "imacal_bias": (15 + 4, 0, 3),
    # Twelve MOS of the schematic, one PCell each.
    "imacal_lvlshift": (12, 0, 0),
    # The input pair in four halves and the load pair in one PCell, each with two dummies; the three mirror
    # devices in one PCell; xmout; xcc and xrz.
    "imacal_ota": (4 + 2 + 1 + 2 + 1 + 1, 1, 1),
    # 40 MOS of the phase logic and 20 a unit, one PCell each; eight units, CF and 16 dummy units.
    "imacal_switches": (40 + 8 * 20, 8 + 1 + 16, 0),
}
METALS = {8, 10, 30, 50, 67, 126}


@pytest.fixture(scope="module", params=sorted(PORTS))
def drawn(request):
    if "PDK_ROOT" not in os.environ:
        pytest.skip("the IHP kit is not installed here")
    name = request.param
    subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), f"layout/{name}.py"], cwd=ROOT, check=True)
    layout = db.Layout()
    layout.read(str(ROOT / f"build/layout/{name}.gds"))
    return name, layout, layout.cell(name)


def test_every_port_is_labelled_on_its_metal(drawn):
    name, layout, top = drawn
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in METALS and info.datatype == 25:
            metal = db.Region(top.begin_shapes_rec(layout.layer(info.layer, 0)))
            for text in top.shapes(index).each():
                if text.is_text() and metal.interacting(db.Region(db.Box(text.text.position(), text.text.position()).enlarged(1))):
                    found[text.text.string] = info.layer
    assert sorted(found) == sorted(PORTS[name])


def test_devices_placed(drawn):
    name, layout, top = drawn
    kinds = Counter(layout.cell(inst.cell_index).name.split("$")[0] for inst in top.each_inst())
    assert (kinds["pmosHV"] + kinds["nmosHV"], kinds["cmim"], kinds["rppd"]) == DEVICES[name]
