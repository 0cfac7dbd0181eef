# EXTBlock (111/0) over each rppd, which Magic leaves out of its GDS
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()


def merged(layer, datatype):
    return pya.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


psd = merged(14, 0)
bodies = (merged(5, 0) + merged(128, 0)) & psd & merged(28, 0)

# the kit's PCell draws the block over its pSD, which already encloses the poly by the 0.18 um of Rppd.d
blocks = psd.interacting(bodies)
top.shapes(layout.layer(111, 0)).insert(blocks)
layout.write(gds)
print(f"extblock {top.name}: {blocks.count()} blocks over {bodies.count()} rppd bodies")
