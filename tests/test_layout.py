import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/imacal_buffer.gds"
PORTS = ["avdd", "avss", "inp", "inn", "out", "ib", "speed_h"]
METALS = {8, 10, 30, 50, 67, 126}


@pytest.fixture(scope="module")
def drawn():
    if "PDK_ROOT" not in os.environ:
        pytest.skip("the IHP kit is not installed here")
    subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), "layout/imacal_buffer.py"], cwd=ROOT, check=True)
    layout = db.Layout()
    layout.read(str(GDS))
    return layout, layout.cell("imacal_buffer")


def test_every_port_is_labelled_on_its_metal(drawn):
    layout, top = drawn
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in METALS and info.datatype == 25:
            metal = db.Region(top.begin_shapes_rec(layout.layer(info.layer, 0)))
            for text in top.shapes(index).each():
                if text.is_text() and metal.interacting(db.Region(db.Box(text.text.position(), text.text.position()).enlarged(1))):
                    found[text.text.string] = info.layer
    assert sorted(found) == sorted(PORTS)


def test_devices_placed(drawn):
    # 39 MOS of the schematic, less one for each interdigitated pair of mirrors, plus four dummies.
    layout, top = drawn
    kinds = Counter(layout.cell(inst.cell_index).name.split("$")[0] for inst in top.each_inst())
    assert kinds["pmosHV"] + kinds["nmosHV"] == 39 - 2 + 4
    assert kinds["cmim"] == 4 and kinds["rppd"] == 2
