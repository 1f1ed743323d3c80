"""Near-threshold characterisation of sky130_fd_sc_hd cells."""

__version__ = "0.1.0"


class CavminError(Exception):
    """An input, run or check that cannot give a result."""
