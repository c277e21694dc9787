def prbs7(count):
    """x^7 + x^6 + 1 from a seed of all ones: o(n + 7) = o(n) xor o(n + 1)."""
    bits = [1] * 7
    while len(bits) < count:
        bits.append(bits[-7] ^ bits[-6])
    return bits[:count]
