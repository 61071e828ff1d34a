# Double-tail comparator on SKY130

The `dtc` cell is a double-tail latched comparator for the 8-bit SAR of llasize. A clocked NMOS preamp integrates the input difference onto Di+ and Di− (nets `dip` and `din`) while the clock is high, and a cross-coupled latch with its own PMOS tail, fed from the inverted clock, regenerates the difference to full swing. Two inverters per side drive the SAR logic load. The clock is low during reset, when both Di nodes are pulled to vdd and both latch nodes to ground, so both outputs rest low and only the winner rises.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | Differential input, common mode from VDD/2 to VDD |
| clk | input | Comparison clock, compare while high |
| outp, outn | output | Decision, outp high when inp > inn |
| vdd, vss | supply | Supply and ground |

## Devices

The sizes are in `designs/dtc_sky130/sizing.toml`. Every length is 0.15 µm unless given.

| Device | Job | Type | W (µm) | L (µm) | Fingers |
|---|---|---|---|---|---|
| Mtail1 | preamp tail, gate clk | nmos | 1 | 0.5 | 2 |
| M1, M2 | input pair | nmos | 18 | 0.5 | 6 |
| M3, M4 | Di reset, gate clk | pmos | 1 | | 1 |
| Mtail2 | latch tail, gate clkb | pmos | 4 | | 2 |
| M5, M6 | latch, cross-coupled | pmos | 2 | | 1 |
| M7, M8 | latch, cross-coupled | nmos | 1 | | 1 |
| M9, M10 | latch input from Di, holds the latch in reset | nmos | 1 | | 1 |
| M11, M12 / M15, M16 | first output inverter | pmos / nmos | 1 / 0.42 | | 1 |
| M13, M14 / M17, M18 | second output inverter | pmos / nmos | 2 / 1 | | 1 |
| M19, M20 | clock inverter | pmos / nmos | 2 / 1 | | 1 |

The preamp tail is deliberately weak (W 1 µm at L 0.5 µm). It limits the preamp current when the input common mode is at the top of the range, where a strong tail would empty both Di nodes before the latch tail has turned on and the decision would be lost. The input pair is wide and short for a high gm/ID at the fast hot corner, where the common mode sits at VDD and the pair runs in strong inversion.

## First-order calculation

The sizing comes from the first-order calculation in `llasize/comparator/first_order.py`. It takes the operating point of every device from one `.op` run per corner (gate capacitance at mid-rail, junction and overlap capacitance, drive current at full gate drive, gm and threshold), and then computes each figure from its terms by hand.

- Supply current is fclk times the charge drawn per cycle: every switched node (Di+ and Di−, one latch node and its inverter chain into cload, clkb) charged to vdd, the latch tail node from about |VTp|, the pair channels and tail node refilled to vcm − VT through the pair, and the latch tail current that runs through M9 or M10 until the preamp lets go.
- Decision time is the clock inverter delay, the preamp integration of Di from vdd plus the reset kick of M3 down to mid-rail at half the tail current, the latch regeneration τ·ln((VDD/2)/ΔV0) with τ = C/(gm5 + gm7), and two inverter delays into their loads.
- Noise is the sum of three input-referred terms: the preamp integration 4kTγ/((gm/ID)·C_Di·ΔV) with γ = 1, the Di reset noise 2kT/C_Di and the latch noise 2kT/C_latch, the last two divided by the square of the preamp gain (gm/ID)·ΔV.
- Offset is the sigma of the input pair's VGS difference over 40 mismatch samples at the typical corner, with each pair diode-connected at half the tail current (seed 1).

Run `python3 -m llasize.comparator.first_order --offset` from the project root to repeat it. At commit 3bf29d9 it printed:

| Corner | vdd (V) | Temperature (°C) | vcm (V) | Supply current (µA) | Decision time (ns) | Noise (mV) |
|---|---|---|---|---|---|---|
| tt | 1.8 | 27 | 1.35 | 32.7 | 0.341 | 0.34 |
| ss_cold | 1.62 | −40 | 0.81 | 33.1 | 1.107 | 0.24 |
| ff_hot | 1.98 | 125 | 1.98 | 45.6 | 0.261 | 0.45 |

The input pair's offset sigma is 1.67 mV at tt, against the design target of 1.9 mV. At ff_hot the noise estimate (0.45 mV) misses the design target of 0.4 mV but meets the limit of 0.5 mV, and the supply estimate (45.6 µA) is at the design target of 45 µA.

| Term at tt | Value |
|---|---|
| Tail current | 158 µA |
| Pair gm/ID | 13.4 /V |
| Preamp gain | 14.2 |
| Di capacitance (devices only) | 10.8 fF |
| Charge per cycle, pair channels and tail node | 116 fC |
| Charge per cycle, latch tail through M9 or M10 | 84 fC |
| Charge per cycle, output chain into cload | 63 fC |
| Decision time, preamp integration | 144 ps |
| Decision time, latch regeneration | 68 ps |
| Decision time, two inverters | 118 ps |
| Noise, preamp / reset / latch | 329 / 62 / 81 µV |

## Hand calculation against simulation

The `supply` bench at tt gives 33.2 µA at schematic level, against 32.7 µA from the first-order calculation. `tests/test_benches.py` repeats this comparison on every `make test` and requires a ratio between 0.75 and 1.33, which catches a factor of 2 in either direction.

The first-order decision time is too low. The `decision` bench at tt gives 0.536 ns against 0.341 ns by hand. The hand figure leaves out the fall of the tail node at the start of evaluation and takes the latch gm at mid-rail with its tail at vdd. The comparison stays in `tests/test_benches.py` as a listed miss (`tests/misses.md`).

## Schematic simulation

`signoff sim signoff/dtc_sky130.toml BENCH --schematic --corner CORNER` at commit 3bf29d9 gives:

| Corner | Decision time at vcm (ns) | Decision time at VDD/2 and VDD (ns) | Supply current (µA) |
|---|---|---|---|
| tt | 0.536 | 0.757 | 33.2 |
| ss_cold | 1.115 | 1.115 | 26.1 |
| ff_hot | 0.517 | 0.640 | 52.1 |

The limits are 1.5 ns at every corner for both decision figures, and 60 µA for the supply current.
