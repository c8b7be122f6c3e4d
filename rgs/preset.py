"""Deck lines that set latches and cells before a transient."""


def preset_switches(levels):
    """Switches that hold each node at its level through the operating point and open 1 ps into the transient.

    levels: (node, level node) pairs, the level node being vdd or 0. ngspice clears the matrix row of every .ic node
    by a search over all equations at every operating-point iteration, which in the whole macro cost about 90 CPU s
    a run; a switch costs nothing there. Off, each is 1e15 ohm, 1.8 fA at most.
    """
    out = [".model preset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15", "vpreset preset_hold 0 pwl(0 1 1p 0)"]
    out += [f"spreset{index} {node} {level} preset_hold 0 preset_switch" for index, (node, level) in enumerate(levels)]
    return out
