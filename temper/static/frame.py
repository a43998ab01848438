"""PMOS voltage frame"""

# The cell hangs from VDD, so the procedure paper's NMOS relations hold as written for voltages
# taken from VDD down, V' = VDD - V.


def primed(vdd_v, node_v):
    """Voltage of a node taken from VDD down, V' = VDD - V, in V."""
    return vdd_v - node_v


def node(vdd_v, primed_v):
    """Node voltage from its value taken from VDD down, V = VDD - V', in V."""
    return vdd_v - primed_v
