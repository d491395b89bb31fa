# PNG of a cell: klayout -zz -r snapshot.py -rd gds=X.gds -rd png=X.png
import pya
view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821
lyp = __import__('os').path.join(__import__('os').environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1400)  # noqa: F821
