import numpy


def nodal_moments(resistors, capacitors, root, loads):
    """m1 = G^-1 C 1 and m2 = G^-1 C m1 from a dense solve with the root held, and y1, y2, y3."""
    nodes = sorted(({r.start for r in resistors} | {r.end for r in resistors}) - {root})
    place = {node: k for k, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for r in resistors:
        for one, other in ((r.start, r.end), (r.end, r.start)):
            if one != root:
                conductance[place[one], place[one]] += 1.0 / r.kohm
                if other != root:
                    conductance[place[one], place[other]] -= 1.0 / r.kohm
    node_c = numpy.zeros(len(nodes))
    root_c = 0.0
    for node, ff in [(c.node, c.ff) for c in capacitors] + list(loads.items()):
        if node == root:
            root_c += ff
        else:
            node_c[place[node]] += ff
    m1 = numpy.linalg.solve(conductance, node_c)
    m2 = numpy.linalg.solve(conductance, node_c * m1)
    y = (root_c + node_c.sum(), -(node_c * m1).sum(), (node_c * m2).sum())
    return dict(zip(nodes, m1)), dict(zip(nodes, m2)), y
