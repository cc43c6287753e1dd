"""Draws doc/img/logic_layout.png, the routed kd_top, from the flow's final GDS (a generated file).

    make flow                                     # a flow run into build/hand/flow/orfs
    make -C flow gds                              # its final GDS
    $PYTHON_EXE flow/plot_layout.py build/hand/flow/orfs

Run by hand only, never in CI. Uses KLayout's Python module and the asap7 platform's layer
properties; the drawn routing layers M2 to M7 alone are shown, on black (the cells' own layers
would cover the routing).
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LYP = FLOW_HOME / "platforms/asap7/KLayout/asap7.lyp"
OUT = ROOT / "doc/img/logic_layout.png"
SIZE_PX = 900
ROUTING = ("M2", "M3", "M4", "M5", "M6", "M7")


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/hand/flow/orfs").resolve()
    gds = work / "results/asap7/kd_top/base/6_final.gds"
    if not gds.is_file():
        sys.exit(f"no {gds}: run the flow and its gds target first")
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        f = (lp.name or "").split()            # "20 / 0 M2 drawing"
        lp.visible = len(f) >= 5 and f[3] in ROUTING and f[4] == "drawing"
        view.set_layer_properties(it, lp)
        it.next()
    view.zoom_fit()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(OUT), SIZE_PX, SIZE_PX)
    print(f"wrote {OUT} ({OUT.stat().st_size} bytes)")


if __name__ == "__main__":
    main()
