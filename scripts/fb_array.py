#!/usr/bin/env python3
"""Feedback array order"""
# Searches the order of the feedback network's unit cells that layout/lesta_fb.tcl draws, and
# prints it as that script's table. Each side's string has 23 units of three strips side by
# side; a cell is one unit, on a grid of three rows and cell columns -8 to 8, with Ri's strips
# in column 0. The outp string is the mirror image of the outn string (column j to -j), so the
# outn string takes one cell of each mirror pair. Every segment (Ri apart) must have its
# centroid on the grid's centre in both axes, so that each tap's ratio and both sides share one
# centroid. Among such orders, the search keeps the one with the least wiring: a link between
# neighbouring cells of one row on the same heads is a metal1 bar, and every other link costs
# its Manhattan length between heads. A run takes about five minutes, with fixed seeds.
import math
import random

ROW_PITCH = 30.37
CELL = 9.99
HEAD_TOP = 28.72
HEAD_BOT = 1.65

# segment elements in series order: a pair is two cells in parallel, side by side
SEGMENTS = {
    "a": ["u", "u", "pair"],
    "b": ["u", "u", "pair"],
    "c": ["u"] * 5,
    "d": ["u"] * 10,
}
ORDER = "abcd"
TAPS = {"a": 8, "b": 14, "c": 20, "d": 26}
SWITCH_X = {8: -11.4, 14: -19.3, 20: -24.3, 26: -27.9}
CHANNEL_Y = 95.0
SEEDS = 16
SLOTS = [(j, r) for j in range(1, 9) for r in (-1, 0, 1)]


def head(cell, side):
    j, r = cell
    y = ROW_PITCH * (r + 1) + (HEAD_TOP if side == "T" else HEAD_BOT)
    return CELL * j, y


def link_cost(x_cell, x_side, y_cell, y_side):
    if x_cell[1] == y_cell[1] and x_side == y_side and abs(x_cell[0] - y_cell[0]) == 1 \
            and x_cell[0] * y_cell[0] > 0:
        return 0.5
    (xa, ya), (xb, yb) = head(x_cell, x_side), head(y_cell, y_side)
    return abs(xa - xb) + abs(ya - yb) + 2.0


class State:
    def __init__(self, rng):
        self.rng = rng
        # cells of each segment's elements, in series order; a pair holds two cells
        slots = SLOTS[:]
        rng.shuffle(slots)
        self.cells = {}
        for seg in ORDER:
            self.cells[seg] = []
            for kind in SEGMENTS[seg]:
                take = [slots.pop() for _ in range(2 if kind == "pair" else 1)]
                self.cells[seg].append([(j * rng.choice((-1, 1)), r) for j, r in take])
        self.spare = slots
        # the side of each element on which the previous link lands
        self.entry = {seg: [rng.choice("TB") for _ in SEGMENTS[seg]] for seg in ORDER}

    def copy(self):
        other = State.__new__(State)
        other.rng = self.rng
        other.cells = {s: [list(e) for e in v] for s, v in self.cells.items()}
        other.spare = list(self.spare)
        other.entry = {s: list(v) for s, v in self.entry.items()}
        return other

    def penalty(self):
        bad = 0.0
        for seg in ORDER:
            cells = [c for e in self.cells[seg] for c in e]
            bad += abs(sum(j for j, r in cells)) + abs(sum(r for j, r in cells))
            for e in self.cells[seg]:
                if len(e) == 2:
                    (j1, r1), (j2, r2) = e
                    if r1 != r2 or abs(j1 - j2) != 1 or j1 * j2 < 0:
                        bad += 5
        return bad

    def wiring(self):
        total = 0.0
        prev = None
        for seg in ORDER:
            for e, side in zip(self.cells[seg], self.entry[seg]):
                other = "B" if side == "T" else "T"
                if prev is not None:
                    total += min(link_cost(p, prev[1], c, side) for p in prev[0] for c in e)
                prev = (e, other)
            # the tap runs from the segment's last element up to its switch
            x, y = head(min(prev[0], key=lambda c: abs(c[0])), prev[1])
            total += abs(x - SWITCH_X[TAPS[seg]]) + abs(CHANNEL_Y - y)
        return total

    def cost(self, weight=1000.0):
        return self.wiring() + weight * self.penalty()

    def mutate(self):
        rng = self.rng
        move = rng.random()
        elements = [(s, i) for s in ORDER for i in range(len(self.cells[s]))]
        if move < 0.35:
            # swap the cells of two single units, or a unit with a spare slot
            s1, i1 = rng.choice(elements)
            if len(self.cells[s1][i1]) != 1:
                return
            if rng.random() < 0.2 and self.spare:
                k = rng.randrange(len(self.spare))
                j, r = self.cells[s1][i1][0]
                sj, sr = self.spare[k]
                self.spare[k] = (abs(j), r)
                self.cells[s1][i1] = [(sj * rng.choice((-1, 1)), sr)]
                return
            s2, i2 = rng.choice(elements)
            if len(self.cells[s2][i2]) != 1:
                return
            self.cells[s1][i1], self.cells[s2][i2] = self.cells[s2][i2], self.cells[s1][i1]
        elif move < 0.55:
            # move a cell to the other side of the axis
            s, i = rng.choice(elements)
            k = rng.randrange(len(self.cells[s][i]))
            j, r = self.cells[s][i][k]
            self.cells[s][i][k] = (-j, r)
        elif move < 0.7:
            # reorder a segment's elements
            # a pair stays last, where the schematic has it: LVS merges units in series, but
            # not a unit with a pair
            s = rng.choice(ORDER)
            n = len([k for k in SEGMENTS[s] if k == "u"])
            a, b = rng.randrange(n), rng.randrange(n)
            self.cells[s][a], self.cells[s][b] = self.cells[s][b], self.cells[s][a]
            self.entry[s][a], self.entry[s][b] = self.entry[s][b], self.entry[s][a]
        elif move < 0.85:
            s, i = rng.choice(elements)
            self.entry[s][i] = "B" if self.entry[s][i] == "T" else "T"
        else:
            # trade one cell of a pair with a single unit's cell
            pairs = [(s, i) for s, i in elements if len(self.cells[s][i]) == 2]
            singles = [(s, i) for s, i in elements if len(self.cells[s][i]) == 1]
            s1, i1 = rng.choice(pairs)
            s2, i2 = rng.choice(singles)
            k = rng.randrange(2)
            self.cells[s1][i1][k], self.cells[s2][i2][0] = self.cells[s2][i2][0], self.cells[s1][i1][k]


def anneal(seed, steps=200000):
    rng = random.Random(seed)
    state = State(rng)
    best, best_cost = None, float("inf")
    for step in range(steps):
        # the centroid penalty grows from mild to prohibitive, so early moves may cross
        # orders that miss a centroid
        frac = step / steps
        temp = 200.0 * math.exp(-8.0 * frac)
        weight = 10.0 + 990.0 * frac * frac
        trial = state.copy()
        trial.mutate()
        cost, c = state.cost(weight), trial.cost(weight)
        if c < cost or rng.random() < math.exp((cost - c) / temp):
            state = trial
            if state.penalty() == 0 and state.wiring() < best_cost:
                best, best_cost = state.copy(), state.wiring()
    return (best or state), best_cost


def main():
    results = []
    for seed in range(SEEDS):
        state, cost = anneal(seed)
        print(f"seed {seed}: wiring {state.wiring():.0f} um, penalty {state.penalty():.0f}")
        results.append((cost, seed, state))
    cost, seed, state = min(results, key=lambda t: t[0])
    if state.penalty() != 0:
        raise SystemExit("no order met every centroid")
    print(f"# best: seed {seed}, wiring {state.wiring():.0f} um (estimated, one side)")
    print("#   segment element cells entry-side")
    for seg in ORDER:
        for e, side in zip(state.cells[seg], state.entry[seg]):
            cells = " ".join(f"{j:3d} {r:2d}" for j, r in e)
            print(f"    {seg} {{{cells}}} {side}")
    print("# spare slot:", state.spare)


if __name__ == "__main__":
    main()
