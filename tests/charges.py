"""Ideal switched capacitors solved numerically, phase by phase, from the charge on every floating net.

This is the second method for dhara/theory: it writes no formula, only the charge sums of the circuit as
built, and leaves them to numpy."""

import numpy as np


class Nets:
    def __init__(self, nodes, shorts):
        self.parent = {node: node for node in nodes}
        for a, b in shorts:
            self.parent[self.find(a)] = self.find(b)

    def find(self, node):
        while self.parent[node] != node:
            node = self.parent[node]
        return node


class Circuit:
    """capacitors: {name: (plate a, plate b, F)}. A phase is a list of closed switches (node pairs) and
    a dict of driven nodes with their voltage; node "0" is VCM. The OTA drives `out` with
    a0 (vos - V(minus)) when it settles, and delivers no charge at an edge."""

    def __init__(self, capacitors, minus="m", out="out"):
        self.capacitors = capacitors
        self.minus, self.out = minus, out
        self.nodes = sorted({"0", minus, out, *(node for a, b, _ in capacitors.values() for node in (a, b))})
        self.charge = {name: 0.0 for name in capacitors}

    def solve(self, shorts, driven, a0=None, vos=0.0, ota=True, injected=None):
        """Node voltages after the phase. With ota false the output net keeps its charge (an edge);
        injected adds charge to the nets of the named nodes."""
        nodes = sorted({*self.nodes, *driven, *(node for pair in shorts for node in pair)})
        nets = Nets(nodes, shorts)
        fixed = {nets.find("0"): 0.0}
        for node, volts in driven.items():
            fixed[nets.find(node)] = volts
        unknown = sorted({nets.find(node) for node in nodes} - set(fixed))
        index = {net: i for i, net in enumerate(unknown)}
        size = len(unknown)
        matrix, rhs = np.zeros((size, size)), np.zeros(size)
        output = nets.find(self.out)
        extra = {nets.find(node): q for node, q in (injected or {}).items()}

        for net in unknown:
            row = index[net]
            if ota and net == output:
                # Vout = a0 (vos - V(minus)), or V(minus) = vos with an ideal OTA
                minus = nets.find(self.minus)
                if a0 is None:
                    matrix[row, index[minus]] = 1.0
                    rhs[row] = vos
                else:
                    matrix[row, row] = 1.0
                    if minus in index:
                        matrix[row, index[minus]] += a0
                    rhs[row] = a0 * vos - a0 * fixed.get(minus, 0.0)
                continue
            # the plates on this net hold the charge they brought
            rhs[row] = extra.get(net, 0.0)
            for name, (a, b, value) in self.capacitors.items():
                for plate, other, sign in ((a, b, 1.0), (b, a, -1.0)):
                    if nets.find(plate) != net:
                        continue
                    rhs[row] += sign * self.charge[name]
                    matrix[row, row] += value
                    other_net = nets.find(other)
                    if other_net in index:
                        matrix[row, index[other_net]] -= value
                    else:
                        rhs[row] += value * fixed[other_net]
        solved = np.linalg.solve(matrix, rhs) if size else np.zeros(0)
        volts = {node: fixed[nets.find(node)] if nets.find(node) in fixed else solved[index[nets.find(node)]]
                 for node in nodes}
        for name, (a, b, value) in self.capacitors.items():
            self.charge[name] = value * (volts[a] - volts[b])
        return volts


def integrator(c1, c2, cm, cl, c3=0.0):
    """The integrator as built: C1 from a to b, C2 and C3 (c to d) across M and VOUT."""
    capacitors = {"c1": ("a", "b", c1), "c2": ("m", "out", c2), "cm": ("m", "0", cm), "cl": ("out", "0", cl)}
    if c3:
        capacitors["c3"] = ("c", "d", c3)
    return Circuit(capacitors)


PHASE_I = [("a", "in"), ("b", "0"), ("c", "0"), ("d", "0")]
PHASE_P = [("a", "0"), ("b", "m"), ("c", "m"), ("d", "out")]


def one_cycle(c1, c2, cm, cl, vin, previous, a0, vos=0.0, c3=0.0):
    """(held output after phase I, VM and VOUT just after the edge into phase P, settled VOUT)."""
    circuit = integrator(c1, c2, cm, cl, c3)
    shorts_i = PHASE_I if c3 else PHASE_I[:2]
    shorts_p = PHASE_P if c3 else PHASE_P[:2]
    # start settled at the end of a phase P with the output at `previous`
    circuit.solve(shorts_p, {"out": previous, "m": vos - previous / a0, "in": 0.0, "a": 0.0})
    held = circuit.solve(shorts_i, {"in": vin}, a0=a0, vos=vos)["out"]
    edge = circuit.solve(shorts_p, {"in": vin}, a0=a0, vos=vos, ota=False)
    settled = circuit.solve(shorts_p, {"in": vin}, a0=a0, vos=vos)["out"]
    return held, edge["m"], edge["out"], settled


def feedback(c1, c2, cm, cl, c3=0.0):
    """(K, CLef) of phase P: M's move for 1 V at VOUT, and the charge on VOUT per volt, M floating."""
    circuit = integrator(c1, c2, cm, cl, c3)
    shorts = PHASE_P if c3 else PHASE_P[:2]
    k = circuit.solve(shorts, {"out": 1.0, "in": 0.0})["m"]
    circuit = integrator(c1, c2, cm, cl, c3)
    out = circuit.solve(shorts, {"in": 0.0}, ota=False, injected={"out": 1e-12})["out"]
    return k, 1e-12 / out
