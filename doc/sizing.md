# Sizing of the Gilbert cell

`glamix size designs/gilbert/targets.toml` turns design targets into a sizing.json. It takes the corners of the specification from signoff/gilbert.limits.toml, the devices from the gm/ID tables and the loads from ngspice operating points of rppd, and it refuses, naming the target, corner and device, when the headroom cannot be met. `make size` writes build/sizing/gilbert.json. The cell that signoff judges is still the first cut in designs/gilbert/sizing.json, so this sizing is not yet drawn or signed off.

## Devices

Every MOS device is drawn in fingers of 10 um, the finger of the tables, because the kit's models scale with the width of one finger (finding T1 of doc/design_review.rst). A width is therefore a whole number of fingers.

- The quad and the RF pair take the gm/ID and length of their targets. The tables give ID/W at the drain and bulk voltages of the last operating point, and the finger count follows from the device current, (I_S - I_T/2)/2 for the quad and I_T/2 for the RF pair.
- The sinks and the tail are mirrors of the 20 uA reference. The reference and mirror finger counts take the smallest whole ratio within 0.5% of I_S/I_REF and I_T/I_REF, and the multiple of both whose gm/ID lies nearest the target. The mirror's finger count is then trimmed until the tt operating point carries the target current, because the reference and the mirror see different drain voltages. MB2 copies the reference at a drain voltage near 0.75 V against 0.3 V on MB1, which alone raises the tail by 18%.
- The loads take the rppd length that gives the target resistance at typical and 27 C.

## Operating point

Glamix solves the whole cell from the tables at each corner. The reference diode MB1 gives the sink gate, MB2 and the diode MB3 give the tail gate PB, the tail node follows from the balance of M7 against the RF pair, and each quad source from the balance of its sink against the RF device and the two quad devices. The output nodes follow from the loads, and the loop repeats until no node moves by more than 10 uV. Currents come from log(ID/W) interpolated linearly on the table grid, and gm and VDSsat from the monotone lookup at the solved bias.

`make proof` compares this solve with ngspice for ten sizings that Glamix picks along a Halton sequence over tail current, gm/ID and length. At commit 7d9acf4 (`make proof-doc`, doc/proof.md) the largest errors were 0.2% in ID, 0.3% in gm and 0.1% in Kpd against the 15% of the proof's specification. The agreement is this close because every sizing uses grid lengths, 10 um fingers and 27 C, where the tables hold the same device that the netlist simulates. The proof therefore does not test the interpolation between grid nodes. A separate case of doc/tables.md does, at one point between the nodes of every axis.

## Headroom

The saturation margin of a device is |VDS| - VDSsat. It is checked at all five corners of the specification in the balanced state and in the four static exclusive-OR states at the pd bench's drive of +/-0.2 V differential on both inputs.

- In the balanced state every device is checked except the two diodes, which are saturated by their connection.
- In the exclusive-OR states the RF pair, the tail and the sinks are checked. The quad device that feeds the low output runs in triode there, because that output carries nearly all of I_S through R_L. This lowers the steered current I0, which the Kpd row takes from the same static states.

V_LOCM and V_RFCM are searched on a grid of 40 mV over the ranges of the targets and then of 10 mV around the best point, keeping the pair with the largest smallest margin. A sizing whose smallest margin is below the target's margin_mv is refused.

## Result

Made by `make size` at commit 7d9acf4 from designs/gilbert/targets.toml (quad gm/ID 18 at 0.35 um, RF pair 14 at 1 um, tail 14 at 1 um, sinks 15 at 2 um, 1.2 kOhm loads, margin 30 mV). The choice is V_LOCM = 0.62 V and V_RFCM = 0.35 V.

| device | role | W (um) | L (um) | fingers |
|---|---|---|---|---|
| M1 to M4 | quad | 60 | 0.35 | 6 |
| M5, M6 | RF pair | 450 | 1 | 45 |
| M7 | tail | 860 | 1 | 86 |
| M8, M9 | sinks | 560 | 2 | 56 |
| MB1, MB2 | reference | 20 | 2 | 2 |
| MB3 | tail diode | 40 | 1 | 4 |
| RLP, RLN | loads, rppd | 2 | 9.015 | |

| corner | I_T (uA) | I_S (uA) | smallest margin, balanced (mV) | smallest margin, exclusive-OR (mV) |
|---|---|---|---|---|
| tt | 502.5 | 553.4 | 125.8 (M8) | 125.9 (M8) |
| ss_hot | 470.0 | 554.9 | 58.0 (M7) | 64.1 (M8) |
| ss_cold | 439.7 | 506.2 | 64.2 (M7) | 85.1 (M8) |
| ff_cold | 549.6 | 560.6 | 169.5 (M8) | 178.8 (M8) |
| ff_hot | 548.7 | 600.2 | 178.9 (M8) | 58.7 (M6) |

The tail is tightest at ss_hot in the balanced state and the RF pair at ff_hot in an exclusive-OR state, as the plan's headroom analysis expects. The sinks are not the tightest devices at ss_hot here. They run at a gm/ID of 14.7 at tt and 10.9 at 125 C, where VDSsat is lower than at the first cut's 6.8 at tt.

## Not yet in the sizing

The offset budget, the 40-seed Monte Carlo step, and the targets for conversion gain, IF bandwidth and supply current belong to the sizing of the signed-off cell. Until then the pending row glamix:sizing stays.
