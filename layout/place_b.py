#!/usr/bin/env python3
"""Placement of the segment-B elements in the unit-cell matrix (layout/pacel_array.tcl): which
point-symmetric slot pairs each B element gets.

Every B element has six units in three slot pairs; each pair is symmetric about the matrix centre,
so every element's centroid is the centre and a linear gradient cancels. A gradient's curved
(quadratic) part leaves each element an error that follows its units' mean squared distance from
the centre; so each element takes one pair from the inner third of the 33 B pairs, one from the
middle third and one from the outer third (sorted by squared distance), and the three thirds are
matched by simulated annealing (fixed seeds) to bring the elements' mean squared distances
together. Prints the Tcl list that pacel_array.tcl holds (bplace), and the spread.

Slot (r, c) of the 11 x 7 matrix: pair q holds (q / 7, q % 7) and its image (10 - r, 6 - c); its
squared distance from the centre slot (5, 3) is ((c - 3) 22.16 um)^2 + ((r - 5) 7.4 um)^2 at the
slot pitch and row pitch.
"""
import math
import random

SLOT, ROW = 22.16, 7.4
A_PAIRS = {3, 11, 19, 27, 34}          # the A elements' pairs (pacel_array.tcl, apairs)
RESTARTS, STEPS = 200, 20000


def d2(q):
    return ((q % 7 - 3) * SLOT) ** 2 + ((q // 7 - 5) * ROW) ** 2


def main():
    bq = [q for q in range(38) if q not in A_PAIRS]
    s = sorted(bq, key=lambda q: (d2(q), q))
    tiers = [s[:11], s[11:22], s[22:]]
    val = [[d2(q) for q in t] for t in tiers]

    def spread(pm, po):
        sums = [val[0][k] + val[1][pm[k]] + val[2][po[k]] for k in range(11)]
        return max(sums) - min(sums)

    best = (math.inf, None)
    for restart in range(RESTARTS):
        rng = random.Random(restart)
        pm, po = list(range(11)), list(range(11))
        rng.shuffle(pm)
        rng.shuffle(po)
        cost, temp = spread(pm, po), 300.0
        for _ in range(STEPS):
            arr = pm if rng.random() < 0.5 else po
            a, b = rng.randrange(11), rng.randrange(11)
            arr[a], arr[b] = arr[b], arr[a]
            new = spread(pm, po)
            if new <= cost or rng.random() < math.exp((cost - new) / temp):
                cost = new
            else:
                arr[a], arr[b] = arr[b], arr[a]
            temp *= 0.9995
        if cost < best[0]:
            best = (cost, (pm[:], po[:]))
    _, (pm, po) = best
    triples = sorted((tiers[0][k], tiers[1][pm[k]], tiers[2][po[k]]) for k in range(11))
    msd = [sum(d2(q) for q in t) / 3 for t in triples]
    print("# mean squared distance of each B element's units from the centre, um^2: "
          + " ".join(f"{m:.0f}" for m in msd))
    print(f"# range {min(msd):.0f}-{max(msd):.0f} um^2")
    print("set bplace {" + " ".join("{" + " ".join(str(q) for q in t) + "}" for t in triples) + "}")


if __name__ == "__main__":
    main()
