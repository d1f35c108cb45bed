#!/usr/bin/env python3
"""A PNG of the routed logic's metal (docs/img/logic_layout.png) from the flow's final GDS, with the
sky130hd platform's layer colours ($FLOW_HOME/platforms/sky130hd/sky130hd.lyp, read in place).

    python3 flow/plot_layout.py build/flow/results/sky130hd/secal_logic/base/6_final.gds docs/img/logic_layout.png
"""
import os
import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    lyp = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/sky130hd/sky130hd.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    # the routing only (met1 to met5, drawing datatype 20): the cells' own layers cover the core
    shown = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in shown
        view.set_layer_properties(it, lp)
        it.next()
    view.zoom_fit()
    view.save_image(png, 800, 800)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
