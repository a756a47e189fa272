"""Characterization: one ngspice session per corner measures every arc, pin capacitance,
energy, leakage, truth table (and at ss the minimum VDDL) of every cell at once, on the
flattened Magic PEX netlists."""
