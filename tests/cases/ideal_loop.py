"""Ideal, noiseless Boser-Wooley loop of two delaying integrators, in full scale."""


def modulate(inputs, a1=1 / 6, a2=1 / 2, b2=1 / 6):
    """Bits of +1 and -1 for a sequence of inputs, from a zero state; y is +1 when x2 >= 0."""
    x1 = x2 = 0.0
    bits = []
    for value in inputs:
        y = 1.0 if x2 >= 0 else -1.0
        bits.append(y)
        x1, x2 = x1 + a1 * (value - y), x2 + a2 * x1 - b2 * y
    return bits
