# Test fixture made at run time (never committed): one kit cell copied under another name into
# a build folder, for the test that the XOR check catches a copied kit cell.
#   klayout -zz -r kit_copy.py -rd kit=KIT.gds -rd cell=sg13g2_inv_1 -rd name=copied -rd out=X.gds
import pya

src = pya.Layout()
src.read(kit)  # noqa: F821
ly = pya.Layout()
ly.dbu = src.dbu
c = ly.create_cell(name)  # noqa: F821
c.copy_tree(src.cell(cell))  # noqa: F821
c.flatten(True)
ly.write(out)  # noqa: F821
