# ----------------------------------------------------------------------------
# dac_array_png.py  picture of the DAC array layout for the documents
# ----------------------------------------------------------------------------
# klayout -zz -r layout/dac_array_png.py -rd gds=build/layout/dac_array.gds
#     -rd lyp=$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp
#     -rd png=doc/dac_array_layout.png
import pya

SIZE = 800

view = pya.LayoutView()
view.load_layout(gds, lyp, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, SIZE, SIZE)
