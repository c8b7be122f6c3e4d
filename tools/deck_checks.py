"""Deck lines shared by the generators."""


def wrong_bits(total, probes, nodes, word, at):
    """Lines that count into `total` the nodes that are not at their bit of `word` at the time `at`.

    Bit n of the word belongs to the n-th probe and node; the deck must define half_supply.
    """
    out = [f"let {total} = 0"]
    for bit, (probe, node) in enumerate(zip(probes, nodes)):
        out.append(f"meas tran {probe} find v({node}) at={at}")
        test = "lt" if (word >> bit) & 1 else "gt"
        out.append(f"let {total} = {total} + ({probe} {test} half_supply)")
    return out
