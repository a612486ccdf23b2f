# Adds EXTBlock (111/0) over every rppd and rhigh, and nSD (7/0) over every rhigh,
# which Magic leaves out of its GDS.
# klayout -zz -r layout/mark_resistors.py -rd gds=build/layout/puma_injector.gds
import pya

layout = pya.Layout()
layout.read(gds)
marked = {"rhigh": (111, 7), "rppd": (111,)}

for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in marked:
        continue
    bodies = pya.Region(cell.begin_shapes_rec(layout.layer(128, 0)))
    heads = (pya.Region(cell.begin_shapes_rec(layout.layer(5, 0))) + bodies).merged().interacting(bodies)
    marks = pya.Region([pya.Box(shape.bbox()).enlarged(round(0.18 / layout.dbu)) for shape in heads.each()])

    # close the gaps between the strips of one resistor, as the kit's cells do
    closing = round(0.155 / layout.dbu)
    marks = marks.merged().sized(closing).sized(-closing)
    for number in marked[kind]:
        cell.shapes(layout.layer(number, 0)).insert(marks)

layout.write(gds)
