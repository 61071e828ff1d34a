# Devices of the path resistance test netlist bridge.spice
kit = "sky130"
cell = "bridge"

[[device]]
name = "Mtail"
type = "nmos"
w = 1.0
l = 0.5
nf = 1
d = "tail"
g = "clk"
s = "vss"
b = "vss"

[[device]]
name = "M1"
type = "nmos"
w = 4.0
l = 0.35
nf = 2
d = "dip"
g = "inp"
s = "tail"
b = "vss"

[[device]]
name = "M2"
type = "nmos"
w = 4.0
l = 0.35
nf = 2
d = "din"
g = "inn"
s = "tail"
b = "vss"
