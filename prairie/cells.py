from .primitives import NMOS, PMOS, inverter, matched_pair


def library():
    """Every cell that the views are built for, in build order."""
    return [
        inverter("inv_min", nmos=[("0.15u", "0.13u", 1)], pmos=[("0.3u", "0.13u", 1)]),
        inverter("inv_out", nmos=[("1.75u", "0.13u", 8)], pmos=[("3.5u", "0.13u", 8)]),
        inverter("inv_stack2", nmos=[("1u", "0.13u", 1), ("1u", "0.13u", 1)],
                 pmos=[("2u", "0.13u", 1), ("2u", "0.13u", 1)]),
        matched_pair("pair_n", NMOS, "1u", "0.5u", 4, "common_centroid"),
        matched_pair("xpair_p", PMOS, "2u", "0.13u", 2, "interdigitated", cross_coupled=True),
    ]


def by_name(name):
    for cell in library():
        if cell.name == name:
            return cell
    raise KeyError("no cell named %r" % name)
