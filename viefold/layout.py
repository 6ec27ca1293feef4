"""Placed blocks to klayout.db layouts, with every port labelled on its pin."""

import klayout.db as db


def draw(placed):
    kit = placed.kit
    layout = db.Layout()
    layout.dbu = kit.dbu
    top = layout.create_cell(placed.name)
    for placement in placed.placements:
        child = placement.record.draw(layout)
        top.insert(db.DCellInstArray(child.cell_index(), placement.trans))

    # rails, straps and routes
    for layer, drawn in placed.wires:
        top.shapes(layout.layer(*kit.layer(layer))).insert(drawn)

    # inner nets that benches probe, named by a text alone
    for net in placed.labels:
        layer, drawn = placed.pins[net][0]
        top.shapes(layout.layer(*kit.layer(layer + ".text"))).insert(db.DText(net, db.DTrans(drawn.center() - db.DPoint())))

    # one label a port, on the first pin of its net
    for port in placed.ports:
        layer, drawn = placed.pins[port][0]
        top.shapes(layout.layer(*kit.layer(layer + ".pin"))).insert(drawn)
        text = db.DText(port, db.DTrans(drawn.center() - db.DPoint()))
        top.shapes(layout.layer(*kit.layer(layer + ".text"))).insert(text)
    return layout
