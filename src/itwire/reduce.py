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


def elmore(resistors, capacitors, root, loads=None):
    """Elmore delay in ps from the root to every node: kohm times fF, summed along the path."""
    parent, order = tree(resistors, root)
    downstream = {node: 0.0 for node in order}
    for cap in capacitors:
        if cap.node not in downstream:
            raise ReduceError(f"capacitor on {cap.node}, which is not in the tree")
        downstream[cap.node] += cap.ff
    for node, ff in (loads or {}).items():
        if node not in downstream:
            raise ReduceError(f"load on {node}, which is not in the tree")
        downstream[node] += ff
    for node in reversed(order[1:]):
        downstream[parent[node][0]] += downstream[node]
    delay = {root: 0.0}
    for node in order[1:]:
        up, kohm = parent[node]
        delay[node] = delay[up] + kohm * downstream[node]
    return delay
