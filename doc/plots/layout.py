#!/usr/bin/env python3
"""Datasheet plot of the drawn integrator: renders build/layout/integrator.gds with the kit's layer colours.

Run from the project root after `make layout`, with the Python that has the klayout module:
    $PYTHON_EXE doc/plots/layout.py
The integrator_layout.png beside this script is its output.
"""
import os

import klayout.db  # noqa: F401  (loads the layout database before the view)
import klayout.lay as lay

HERE = os.path.dirname(os.path.abspath(__file__))
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout("build/layout/integrator.gds", 0)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(HERE, "integrator_layout.png"), 1400, 1100)
