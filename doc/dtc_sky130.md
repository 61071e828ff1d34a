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

The sizes are in `designs/dtc_sky130/sizing.toml`. Every device is a standard-threshold 1.8 V transistor, and every length is 0.15 µm unless given.

| Device | Job | Type | W (µm) | L (µm) | Fingers |
|---|---|---|---|---|---|
| Mtail1 | preamp tail, gate clk | nmos | 1 | 0.5 | 2 |
| M1, M2 | input pair | nmos | 18 | 0.35 | 6 |
| M3, M4 | Di reset, gate clk | pmos | 0.42 | | 1 |
| Mtail2 | latch tail, gate clkb | pmos | 4 | | 2 |
| M5, M6 | latch, cross-coupled | pmos | 4 | | 1 |
| M7, M8 | latch, cross-coupled | nmos | 1 | | 1 |
| M9, M10 | latch input from Di, holds the latch in reset | nmos | 1 | | 1 |
| M11, M12 / M15, M16 | first output inverter | pmos / nmos | 1 / 1 | | 1 |
| M13, M14 / M17, M18 | second output inverter | pmos / nmos | 4 / 1 | | 2 / 1 |
| M19, M20 | clock inverter | pmos / nmos | 2 / 1 | | 1 |

The preamp tail is deliberately weak (W 1 µm at L 0.5 µm). It limits the preamp current when the input common mode is at the top of the range, where a strong tail empties both Di nodes before the latch tail has turned on and the decision is lost. A tail of W 2 µm or 4 µm gave a wrong decision at ss_cold after extraction in a probe run.

The input pair is wide and short. At ss_cold its common mode sits at 0.81 V and the pair runs in weak inversion, so its current, and with it the decision time, scales with W/L. At ff_hot the common mode is at VDD and a wide pair keeps gm/ID, and so the noise, in hand. The short length costs offset, which the offset bench will settle. The wide latch PMOS and the small reset devices were chosen for the decision time at ss_cold after extraction.

The kit file also describes the low-threshold NMOS (`vt = "lvt"` in a sizing file), and the layout draws its marker. A low-threshold pair was tried and passed the decision time with more margin, but its first-order offset was 4.0 mV against the 3 mV limit and its supply current at ff_hot reached 59.8 µA (`signoff run signoff/dtc_sky130.toml` at commit a8f4481), so the standard pair was kept.

## First-order calculation

The sizing comes from the first-order calculation in `llasize/comparator/first_order.py`. It takes the operating point of every device from one `.op` run per corner (gate capacitance at mid-rail, junction and overlap capacitance, drive current at full gate drive, gm and threshold), and then computes each figure from its terms in closed form.

- Supply current is fclk times the charge drawn per cycle: every switched node (Di+ and Di−, one latch node and its inverter chain into cload, clkb) charged to vdd, the latch tail node from about |VTp|, the pair channels and tail node refilled to vcm − VT through the pair, and the latch tail current that runs through M9 or M10 until the preamp lets go.
- Decision time is the clock inverter delay, the preamp integration of Di from vdd plus the reset kick of M3 down to mid-rail at half the tail current, the latch regeneration τ·ln((VDD/2)/ΔV0) with τ = C/(gm5 + gm7), and two inverter delays into their loads.
- Noise is the sum of three input-referred terms: the preamp integration 4kTγ/((gm/ID)·C_Di·ΔV) with γ = 1, the Di reset noise 2kT/C_Di and the latch noise 2kT/C_latch, the last two divided by the square of the preamp gain (gm/ID)·ΔV.
- Offset is the sigma of the VGS difference of the input pair and of the latch input devices M9 and M10, each over 40 mismatch samples at the typical corner (seed 1), with each pair diode-connected at its own half tail current. The latch term is divided by the preamp gain.

Run `python3 -m llasize.comparator.first_order --offset` from the project root to repeat it. At commit 84da9e6 it printed:

| Corner | vdd (V) | Temperature (°C) | vcm (V) | Supply current (µA) | Decision time (ns) | Noise (mV) |
|---|---|---|---|---|---|---|
| tt | 1.8 | 27 | 1.35 | 29.8 | 0.282 | 0.34 |
| ss_cold | 1.62 | −40 | 0.81 | 30.9 | 1.084 | 0.25 |
| ff_hot | 1.98 | 125 | 1.98 | 39.7 | 0.209 | 0.44 |

The offset sigma is 2.86 mV at tt (input pair 2.08 mV, latch input devices 1.97 mV referred to the input). Both the offset and the noise at ff_hot miss their design targets (1.9 mV and 0.4 mV) while meeting their limits (3 mV and 0.5 mV). The latch input devices are small (W 1 µm, L 0.15 µm) and carry the latch tail current, so their share of the offset is as large as the pair's. Making them larger loads Di and slowed the decision at ss_cold past the limit in a probe run.

| Term at tt | Value |
|---|---|
| Tail current | 160 µA |
| Pair gm/ID | 15.2 /V |
| Preamp gain | 14.6 |
| Di capacitance (devices only) | 10.5 fF |
| Charge per cycle, pair channels and tail node | 84 fC |
| Charge per cycle, latch tail through M9 or M10 | 73 fC |
| Charge per cycle, output chain into cload | 68 fC |
| Decision time, preamp integration | 126 ps |
| Decision time, latch regeneration | 82 ps |
| Decision time, two inverters | 62 ps |
| Noise, preamp / reset / latch | 329 / 61 / 64 µV |

## Hand calculation against simulation

The `supply` bench at tt gives 30.8 µA at schematic level, against 29.8 µA from the first-order calculation. `tests/test_benches.py` repeats this comparison on every `make test` and requires a ratio between 0.75 and 1.33, which catches a factor of 2 in either direction.

The first-order decision time is too low. The `decision` bench at tt gives 0.408 ns against 0.282 ns from the first-order calculation. The hand figure leaves out the fall of the tail node at the start of evaluation and takes the latch gm at mid-rail with its tail at vdd. The comparison stays in `tests/test_benches.py` as a listed miss (`tests/misses.md`).

## Schematic simulation

`signoff sim signoff/dtc_sky130.toml BENCH --schematic --corner CORNER` at commit 7f7db61 gives:

| Corner | Decision time at vcm (ns) | Decision time at VDD/2 and VDD (ns) | Supply current (µA) |
|---|---|---|---|
| tt | 0.408 | 0.570 | 30.8 |
| ss_cold | 0.842 | 0.842 | 26.0 |
| ff_hot | 0.362 | 0.483 | 46.6 |

## Layout

`make layout KIT=sky130 BLOCK=dtc` draws every device with Magic's generators and places and wires them with `llasize/layout/place.py` into `build/dtc_sky130/dtc.gds`. The two halves of the comparator are mirror images about the cell's vertical centre line, with the p-side devices (M1, M3, M5, M7, M9, M11 to M14) on the left and their partners on the right. The input pair is a cross-coupled quad of two rows (A B and B A) with a dummy at each row end, and the preamp tail and the latch tail are common-centroid rows with end dummies on the centre line. Nets that cross the centre line do so on metal 4, between grounded or supplied shields. One p-tap ring surrounds the NMOS devices, and the PMOS devices sit in one n-well inside an n-tap ring on vdd.

The mirror matters because each Di node carries only about 10 fF of device capacitance. An imbalance of 1% between Di+ and Di− moves the input offset by about 1 mV at this gm/ID. An earlier layout, with the pair in one ABBA row and the wiring left to its own, gave 1.2 fF more on dip than on din after extraction, and the comparator decided wrongly at 2 mV of overdrive. In the mirrored layout the extracted wiring of each differential pair of nets agrees within 0.004 fF.

## Sign-off

`signoff run signoff/dtc_sky130.toml` at commit 84da9e6 ends in SIGNOFF OPEN. DRC, LVS and PEX pass, the committed views equal the ones rendered again, and the planted cut of the latch net is caught by LVS. The decision and supply benches run on the extracted netlist with its resistance and capacitance.

| Corner | Decision time at vcm (ns) | Decision time at VDD/2 and VDD (ns) | Supply current (µA) |
|---|---|---|---|
| tt | 0.663 | 0.914 | 41.1 |
| ss_cold | 1.372 | 1.372 | 38.0 |
| ff_hot | 0.593 | 0.758 | 59.2 |

| Figure | Value | Limit |
|---|---|---|
| Area | 342.8 µm² | 600 µm² |
| Extracted wiring capacitance | 86.4 fF | |

Extraction adds about 0.5 ns at ss_cold and 13 µA at ff_hot. The wiring carries about 8 fF on each Di node and each latch node, as much as the devices, so both figures meet their limits with little margin (8.5% on the decision time, 1.3% on the supply current) and both miss their design targets (1.0 ns and 45 µA). Shorter wiring on Di and the latch nodes is the next step for both.

The offset and noise rows have no bench yet, and the kickback stretch row has no figure. They are listed in `signoff/pending` with the rules that their benches must follow.
