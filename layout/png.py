import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.max_hier()
# drawing layers only, with a few clear colours
colours = {(64, 20): 0xc8e6c9, (65, 20): 0x4caf50, (66, 20): 0xd32f2f, (67, 20): 0x8d6e63,
           (68, 20): 0x1e88e5, (69, 20): 0xab47bc, (70, 20): 0x26a69a, (71, 20): 0xff9800,
           (89, 44): 0x795548}
it = view.begin_layers()
while not it.at_end():
    p = it.current()
    key = (p.source_layer, p.source_datatype)
    if key in colours:
        p.visible = True
        p.fill_color = colours[key]
        p.frame_color = colours[key]
        p.dither_pattern = 5 if key in ((64, 20), (70, 20), (71, 20)) else 1
    else:
        p.visible = False
    view.set_layer_properties(it, p)
    it.next()
view.zoom_fit()
# 800 pixels wide, the height as the drawn cell's
box = view.active_cellview().cell.dbbox()
view.save_image(png, 800, round(800 * box.height() / box.width()))
