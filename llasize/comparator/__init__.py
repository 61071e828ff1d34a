"""Double-tail comparator."""

# Ports in the order of the symbol, the .subckt line and the layout labels
PORTS = (
    ("inp", "in"), ("inn", "in"), ("clk", "in"),
    ("outp", "out"), ("outn", "out"),
    ("vdd", "inout"), ("vss", "inout"),
)
