"""ugdomaincross: add-on domain-crossing cells for sky130_fd_sc_hs rows."""
LIB = "ugdc"


def cell_name(cell: str) -> str:
    """Full cell name as the views and the GDS carry it: <lib>__<cell>."""
    return f"{LIB}__{cell}"
