from collections import deque


class ReduceError(Exception):
    pass


def tree(resistors, root):
    """Parent, resistance to the parent, and breadth-first order of an RC tree from its root."""
    neighbours = {}
    for r in resistors:
        neighbours.setdefault(r.start, []).append((r.end, r.kohm))
        neighbours.setdefault(r.end, []).append((r.start, r.kohm))
    if root not in neighbours:
        raise ReduceError(f"the root {root} touches no resistor")
    parent = {root: (None, 0.0)}
    order = [root]
    queue = deque([root])
    while queue:
        node = queue.popleft()
        for other, kohm in neighbours[node]:
            if other == parent[node][0]:
                continue
            if other in parent:
                raise ReduceError(f"the network has a loop through {other}")
            parent[other] = (node, kohm)
            order.append(other)
            queue.append(other)
    floating = set(neighbours) - set(parent)
    if floating:
        raise ReduceError(f"nodes {', '.join(sorted(floating))} do not reach the root")
    return parent, order


def _node_capacitance(order, capacitors, loads):
    node_c = {node: 0.0 for node in order}
    for cap in capacitors:
        if cap.node not in node_c:
            raise ReduceError(f"capacitor on {cap.node}, which is not in the tree")
        node_c[cap.node] += cap.ff
    for node, ff in (loads or {}).items():
        if node not in node_c:
            raise ReduceError(f"load on {node}, which is not in the tree")
        node_c[node] += ff
    return node_c


def _trace(parent, order, weight):
    """Path tracing: at each node, the sum along its path of R times the weight downstream."""
    downstream = dict(weight)
    for node in reversed(order[1:]):
        downstream[parent[node][0]] += downstream[node]
    found = {order[0]: 0.0}
    for node in order[1:]:
        up, kohm = parent[node]
        found[node] = found[up] + kohm * downstream[node]
    return found


def elmore(resistors, capacitors, root, loads=None):
    """Elmore delay in ps from the root to every node: kohm times fF, summed along the path."""
    parent, order = tree(resistors, root)
    return _trace(parent, order, _node_capacitance(order, capacitors, loads))


# MOMENTS
def moments(resistors, capacitors, root, loads=None):
    """First and second voltage moments of every node, and the first three admittance moments at the root.

    A node's voltage is 1 - m1 s + m2 s^2 - ..., with m1 its Elmore delay. The driving-point admittance is
    y1 s + y2 s^2 + y3 s^3 + ..., with y1 = sum C, y2 = -sum C m1 and y3 = sum C m2. Units: kohm, fF, ps.
    """
    parent, order = tree(resistors, root)
    node_c = _node_capacitance(order, capacitors, loads)
    if sum(node_c.values()) <= 0:
        raise ReduceError("the network holds no capacitance")
    m1 = _trace(parent, order, node_c)
    m2 = _trace(parent, order, {node: node_c[node] * m1[node] for node in order})
    y1 = sum(node_c.values())
    y2 = -sum(node_c[node] * m1[node] for node in order)
    y3 = sum(node_c[node] * m2[node] for node in order)
    return m1, m2, (y1, y2, y3)


def pi_model(y1, y2, y3):
    """O'Brien and Savarino pi model (near C, R, far C) matching the first three admittance moments."""
    if y1 <= 0 or y2 >= 0 or y3 <= 0:
        raise ReduceError(f"admittance moments {y1:.6g}, {y2:.6g}, {y3:.6g} are not those of an RC tree")
    c_far = y2 * y2 / y3
    return y1 - c_far, -y3 * y3 / (y2 * y2 * y2), c_far
