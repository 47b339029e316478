# A PNG of the drawn core for the documents:
# klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png
import os
import pya

caption = "aqc24 core, drawn by layout/core.tcl, plotted by layout/plot.py"
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView(True)
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# Only the top cell's text (the ports) is shown, all at one size. The caption goes in as text on a
# layer of its own, above the cell. Nothing is written back to the GDS.
layout = view.cellview(0).layout()
top = layout.top_cell()
box = top.bbox()
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)
label_layer = layout.layer(pya.LayerInfo(200, 0, "caption"))
height = int(box.height() * 0.015)
top.shapes(label_layer).insert(pya.Text(caption, pya.Trans(box.left, box.top + height)))
properties = pya.LayerPropertiesNode()
properties.source = "200/0@1"
properties.frame_color = 0x000000
properties.fill_color = 0x000000
view.insert_layer(view.end_layers(), properties)

view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.set_config("default-text-size", str(height * layout.dbu))
view.set_config("text-font", "1")
view.set_config("apply-text-trans", "false")
view.set_config("grid-visible", "false")
view.zoom_box(pya.DBox(box.left * layout.dbu - 2, box.bottom * layout.dbu - 2,
                       box.right * layout.dbu + 2, (box.top + 3 * height) * layout.dbu))
view.save_image(png, 900, 1000)
print(f"wrote {png}")
