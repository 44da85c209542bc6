#!/usr/bin/env python3
"""Register states and counts that the controller's step and carry rules can reach from reset."""

# The search takes every step size from 1 to 256 LSB in either direction at every state, as the
# step rules bound it, and leaves out the NAP's adoption, which only adds states. It takes a few
# minutes.

WEIGHTS_FILE = "sizing/weights.txt"
SPAN = 40


def read_weights(path=WEIGHTS_FILE):
    with open(path) as handle:
        return [int(line) for line in handle if line.strip() and not line.startswith("#")]


def gap(residual):
    if residual < 0:
        return -residual
    return residual - SPAN if residual > SPAN else 0


def move(weights, low, units, up, step):
    total = low + sum(weight for i, weight in enumerate(weights) if units >> i & 1)
    if up:
        step = min(step, total) if total > 0 else 1
    else:
        step = min(step, total // 2) if total > 1 else 1
    residual = low + step if up else low - step
    switched = False
    order = range(len(weights)) if up else range(len(weights) - 1, -1, -1)
    for i in order:
        on = units >> i & 1
        if up and not on and residual > SPAN:
            if gap(residual - weights[i]) <= gap(residual) or (not switched and low == SPAN):
                units |= 1 << i
                residual -= weights[i]
                switched = True
        elif not up and on and residual < 0:
            if gap(residual + weights[i]) <= gap(residual) or (not switched and low == 0):
                units &= ~(1 << i)
                residual += weights[i]
                switched = True
    return max(0, min(SPAN, residual)), units


def main():
    weights = read_weights()
    seen = {(0, 0)}
    pending = [(0, 0)]
    while pending:
        low, units = pending.pop()
        for size in range(9):
            for up in (False, True):
                state = move(weights, low, units, up, 1 << size)
                if state not in seen:
                    seen.add(state)
                    pending.append(state)
    counts = {low + sum(w for i, w in enumerate(weights) if units >> i & 1) for low, units in seen}
    sums = {0}
    for weight in weights:
        sums |= {total + weight for total in sums}
    representable = {total + low for total in sums for low in range(SPAN + 1)}
    print(f"{len(seen)} register states, {len(counts)} counts reached, {len(representable)} representable")
    print("representable and not reached:", sorted(representable - counts))


if __name__ == "__main__":
    main()
