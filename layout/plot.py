# Layout picture of the amplifier
import os
import pya

gds = os.environ.get("GDS", "build/layout/ota.gds")
png = os.environ.get("PNG", "doc/plots/ota_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Write a small picture, 1000 pixels on its long side
box = view.active_cellview().cell.dbbox()
scale = 1000 / max(box.width(), box.height())
width, height = round(box.width() * scale) + 20, round(box.height() * scale) + 20
view.save_image_with_options(png, width, height, 0, 2, 0, pya.DBox(), False)
print(f"plot: wrote {png} from {gds}")
