"""Tian probe runs on small linear networks, for the loop-gain tests."""

import numpy as np


def solve_runs(Y, excitations):
    """Probe quantities of a network seen at N probes, for each excitation.

    Y holds the terminal admittances per point, shaped (points, 2N, 2N): the
    N driven (x) terminals, then the N fed-back (y) terminals, as currents
    into the network. Each excitation is (voltages, currents) of the N probe
    sources. Returns v (x voltages) and i (currents through the voltage
    sources, x to y), shaped (runs, N, points).
    """
    points, size, _ = Y.shape
    count = size // 2
    unit = np.eye(count)
    v = np.zeros((len(excitations), count, points), dtype=complex)
    i = np.zeros_like(v)
    for point in range(points):
        A, B = Y[point, :count, :count], Y[point, :count, count:]
        C, D = Y[point, count:, :count], Y[point, count:, count:]
        # unknowns Vx, Vy, i: A Vx + B Vy + i = It, C Vx + D Vy - i = 0, Vx - Vy = Vt
        M = np.block([[A, B, unit], [C, D, -unit], [unit, -unit, 0 * unit]])
        for run, (voltages, currents) in enumerate(excitations):
            solution = np.linalg.solve(M, np.concatenate([currents, np.zeros(count), voltages]))
            v[run, :, point] = solution[:count]
            i[run, :, point] = solution[2 * count:]
    return v, i


def single_runs(Y):
    """The 2N runs of loop.probe_ratio: voltage source k alone, then current source k alone."""
    count = Y.shape[1] // 2
    unit = np.eye(count)
    zero = np.zeros(count)
    excitations = [(unit[k], zero) for k in range(count)] + [(zero, unit[k]) for k in range(count)]
    return solve_runs(Y, excitations)


def terminal_admittance(full, terminals):
    """Admittances at the terminals of a nodal matrix (points, nodes, nodes), the other nodes eliminated."""
    inner = [node for node in range(full.shape[1]) if node not in terminals]
    tt = full[:, terminals][:, :, terminals]
    if not inner:
        return tt
    ti = full[:, terminals][:, :, inner]
    it = full[:, inner][:, :, terminals]
    ii = full[:, inner][:, :, inner]
    return tt - ti @ np.linalg.solve(ii, it)


class Branches:
    """A balanced toy of parallel Miller branches around one output per side.

    Each side s has an output node with conductance G_out. Branch k has a
    stage node x (conductance G_x[k] to ground) that drives the output with
    -(own[k] V(x_s) + cross[k] V(x_other)), and a plate y joined to the
    output through the admittance plate[k]. The probes of branch k sit
    between x and y on each side, so the loop through the branches closes
    when every probe is shorted.
    """

    def __init__(self, f, G_x, plate, own, cross, G_out):
        self.f = np.asarray(f, dtype=float)
        self.G_x = np.asarray(G_x, dtype=float)
        self.plate = np.asarray(plate, dtype=complex)
        self.own = np.asarray(own, dtype=complex)
        self.cross = np.asarray(cross, dtype=complex)
        self.G_out = G_out
        self.count = len(self.G_x)

    def nodal(self):
        # nodes: x (p side, then n side), y (the same), output p, output n
        count, points = self.count, len(self.f)
        x = lambda k, side: side * count + k
        y = lambda k, side: 2 * count + side * count + k
        out = lambda side: 4 * count + side
        full = np.zeros((points, 4 * count + 2, 4 * count + 2), dtype=complex)
        for side in (0, 1):
            full[:, out(side), out(side)] += self.G_out
            for k in range(self.count):
                full[:, x(k, side), x(k, side)] += self.G_x[k]
                for a, b in ((y(k, side), y(k, side)), (out(side), out(side))):
                    full[:, a, b] += self.plate[k]
                for a, b in ((y(k, side), out(side)), (out(side), y(k, side))):
                    full[:, a, b] -= self.plate[k]
                full[:, out(side), x(k, side)] += self.own[k]
                full[:, out(side), x(k, 1 - side)] += self.cross[k]
        return full

    def admittance(self, probes):
        """Terminal admittances of the probes named by (branch, side), x terminals then y terminals."""
        count = self.count
        xs = [side * count + k for k, side in probes]
        ys = [2 * count + side * count + k for k, side in probes]
        full = self.nodal()
        # the branches that have no probe stay closed
        for k in range(count):
            for side in (0, 1):
                if (k, side) not in probes:
                    a, b = side * count + k, 2 * count + side * count + k
                    full[:, a, :] += full[:, b, :]
                    full[:, :, a] += full[:, :, b]
                    full[:, b, :] = 0
                    full[:, :, b] = 0
                    full[:, b, b] = 1
        return terminal_admittance(full, xs + ys)

    def expected(self, mode, branches):
        """Return ratio of one mode with the given branches opened, from the closed loop's determinants."""
        sign = -1 if mode == "dm" else 1
        gain = self.own + sign * self.cross
        count, points = self.count, len(self.f)
        results = []
        for opened in (True, False):
            M = np.zeros((points, count + 1, count + 1), dtype=complex)
            for k in range(count):
                M[:, k, k] = self.G_x[k] + self.plate[k]
                M[:, k, count] = -self.plate[k]
                M[:, count, k] = -self.plate[k] + (0 if opened and k in branches else gain[k])
            M[:, count, count] = self.G_out + self.plate.sum(axis=0)
            results.append(np.linalg.det(M))
        reference, closed = results
        return closed / reference - 1

    def modal_runs(self, mode, branches):
        """Runs as the Miller deck makes them: each branch's voltage, then current, source pair, p and n driven +1 and +-1."""
        sign = -1.0 if mode == "dm" else 1.0
        probes = [(k, 0) for k in branches] + [(k, 1) for k in branches]
        Y = self.admittance(probes)
        count = len(branches)
        excitations = []
        for kind in "vi":
            for index in range(count):
                drive = np.zeros(2 * count)
                drive[index] = 1
                drive[count + index] = sign
                excitations.append((drive, 0 * drive) if kind == "v" else (0 * drive, drive))
        v, i = solve_runs(Y, excitations)
        # (run, probe, point) with the p probes then the n probes
        return v[:, :count], v[:, count:], i[:, :count], i[:, count:]
