# Sizing of the Gilbert cell

`glamix size designs/gilbert/targets.toml` turns design targets into a sizing.json. It takes the corners of the specification from signoff/gilbert.limits.toml, the devices from the gm/ID tables and the loads from ngspice operating points of rppd, and it refuses, naming the target, corner and device, when the headroom cannot be met. `make size` writes build/sizing/gilbert.json, and `make sizing` copies it to designs/gilbert/sizing.json, the cell that is netlisted, drawn and signed off.

## Devices

Every MOS device of the core and the bias branch is drawn in fingers of 10 um, the finger of the tables, because the kit's models scale with the width of one finger (finding T1 of doc/design_review.rst). Such a width is therefore a whole number of fingers. The trim DAC's devices are single narrow fingers, and the DAC is sized from ngspice instead ("Trim DAC" below).

- The quad and the RF pair take the gm/ID and length of their targets, or a finger count where the targets give one. The quad's count of 24 comes from the offset budget and the reach scan (doc/gilbert.md, "Reach"), not from a gm/ID. The tables give ID/W at the drain and bulk voltages of the last operating point, and the finger count follows from the device current, (I_S - I_T/2)/2 for the quad and I_T/2 for the RF pair.
- The sinks and the tail are mirrors of the 20 uA reference. The reference and mirror finger counts take the smallest whole ratio within 0.5% of I_S/I_REF and I_T/I_REF, and the multiple of both whose gm/ID lies nearest the target. The mirror's finger count is then trimmed until the tt operating point carries the target current, because the reference and the mirror see different drain voltages. MB2 copies the reference at a drain voltage near 0.75 V against 0.3 V on MB1, which alone raises the tail by 18%.
- The loads take the rppd length that gives the target resistance at typical and 27 C.

## Operating point

Glamix solves the whole cell from the tables at each corner. The reference diode MB1 gives the sink gate, MB2 and the diode MB3 give the tail gate PB, the tail node follows from the balance of M7 against the RF pair, and each quad source from the balance of its sink against the RF device and the two quad devices. The output nodes follow from the loads. Currents come from log(ID/W) interpolated linearly on the table grid, and gm and VDSsat from the monotone lookup at the solved bias.

The bias nodes IBIAS and PB are solved once per corner. Every other solve is a fixed-point loop over the nodes SA, SB, IFP, IFN and TAIL. A round finds TAIL and then SA and SB by Brent's method on their current balances (to 0.1 uV), and then IFP and IFN from the load currents. The solve has settled when no node moved by 10 uV or more in a round. It starts from the last settled nodes of the same input state and is given 12 rounds. A solve that has not settled by then is refused with its corner, common modes and input state, the node that moved most and that node's last change, so an unsettled state is never judged as an operating point. The common-mode search below counts a refused point as one without an operating point. Any other refusal refuses the sizing, and the proof and the reach scan record such a sizing as a refused candidate. A refusal while the proof predicts an accepted sizing fails the proof.

`make proof` compares this solve with ngspice for ten sizings that Glamix picks along a Halton sequence over tail current, gm/ID and length. At commit 7d9acf4 (`make proof-doc`, doc/proof.md) the largest errors were 0.2% in ID, 0.3% in gm and 0.1% in Kpd against the 15% of the proof's specification. The agreement is this close because every sizing uses grid lengths, 10 um fingers and 27 C, where the tables hold the same device that the netlist simulates. The proof therefore does not test the interpolation between grid nodes. A separate case of doc/tables.md does, at one point between the nodes of every axis.

## Headroom

The saturation margin of a device is |VDS| - VDSsat. It is checked at all five corners of the specification in the balanced state and in the four static exclusive-OR states at the pd bench's drive of +/-0.2 V differential on both inputs.

- In the balanced state every device is checked except the two diodes, which are saturated by their connection.
- In the exclusive-OR states the RF pair, the tail and the sinks are checked. The quad device that feeds the low output runs in triode there, because that output carries nearly all of I_S through R_L. This lowers the steered current I0, which the Kpd row takes from the same static states.

V_LOCM and V_RFCM are searched on a grid of 40 mV over the ranges of the targets and then of 10 mV around the best point, keeping the pair with the largest smallest margin. A sizing whose smallest margin is below the target's margin_mv is refused.

## Design targets

Section [design] of the targets file states the specification's rows with margins. `glamix size` checks every one after the devices and common modes are chosen and refuses the sizing with the figure, corner and devices when one is missed. The previous sizing.json is then left as it was.

| target | value | how it is predicted |
|---|---|---|
| conversion gain at ff_hot and ss_hot | at least 3 dB (limit 0 dB) | (2/pi) times the mean RF slope of the four static LO states at +/-0.2 V LO and +/-50 mV RF, solved from the tables |
| IF bandwidth at ss_hot and ss_cold | at least 180 MHz (20% over 150 MHz) | the ifbw bench (the lower of the two LO signs, ideal RF source) on the schematic in ngspice, fingers as instances, with 50 fF of wiring on each output beside the bench's 0.5 pF |
| supply current at every corner | at most 1.42 mA (limit 1.5 mA) | loads, tail, tail diode and the reference, from the tables |
| LO load at every corner | at most 2.0 pF on each LO input | Cgg of the two quad devices on one input from the tables |
| LO feedthrough at tt and ff_hot | at most 0.0253 (0.8 of 0.0316) at mean + 3 sigma | the 40-sample Monte Carlo below |
| dc transfer error at tt and ff_hot | at most 4% (0.8 of 5%) at mean + 3 sigma | the 40-sample Monte Carlo below, after an ideal output-offset removal and half a trim step where the budget asks for a trim |

The IF bandwidth is the one prediction that is simulated rather than read from the tables. The IF pole depends on the junction capacitance of the quad's drains, which the tables do not hold, and on the quad's source nodes, whose pole falls as the quad grows.

## Offset budget and trim

`glamix.budget` computes every term of the dc error at one sigma from the tables and the kit's mismatch figures (doc/equations.md, "Offset budget"): the output offset (quad pair difference and loads), the X offset (quad pair sum), the Y offset (RF pair and sinks), the nonlinearity of a nominal ngspice dc grid, and the mean + 3 sigma of their sum untrimmed and after a trim. If the untrimmed figure is over the target, the sizing is for an output-offset trim, and sizing.json states the trim's range, 3.5 sigma of the output offset in uA at the output, from the larger of the budget and the Monte Carlo.

The budget sums magnitudes as if every term met its worst sign at one grid corner, so it stands above the Monte Carlo at both corners, untrimmed and after the trim (the budget's terms are in doc/gilbert.md, the Monte Carlo under "Result" below). It decides the case and the trim's range, and the Monte Carlo judges the sizing. The output terms are relative to the full scale of a nominal ngspice dc grid, because the tables' small-signal full scale (dG/dI_pair times gm_rf times (50 mV)^2) reads 112 uA at tt against 83 uA simulated, and 49 against 55 uA at ff_hot. That case is a listed miss in `tests/test_budget.py`.

`tests/test_budget.py` holds each term against a Monte Carlo with the kit's mismatch on one device group alone (40 samples at tt): the quad's output and X offsets, the loads' output offset, the RF pair's and the sinks' Y offsets, each within 0.7 to 1.4 of the sampled sigma. It also holds the quad's output term against the hand formula I_pair sigma(Va - Vb) / (gm_rf (50 mV)^2), with a factor between 1 and 1.5 for a quad near weak inversion.

### Drift of the output code from 27 C

A part keeps the output code that it was calibrated with at 27 C and 1.2 V, so the budget also carries the output offset that returns at each extreme corner (`design.dc_drift` in sizing.json, `dc_drift` in glamix/sizing/gilbert.py). Each mismatch term of the quad (threshold, mobility, length, width) reaches the output through the pair's gm, and the loads' term as dR/R times the pair current. Each is one draw that a sample keeps, found at the calibration point and at the corner. The held code cancels the calibration offset scaled by the DAC's unit current at the corner over that at calibration, which ngspice gives from the DAC as sized, and half a step, taken as uniform, is added. The residual then replaces the fixed half step in the budget's fold. Its figures are recorded and logged, and nothing is refused on them.

| corner | unit ratio | offset left | residual, % of full scale | dc error, mean + 3 sigma |
|---|---|---|---|---|
| ss_hot | 0.805 | 17% | 0.79 | 4.37% |
| ss_cold | 1.088 | 15% | 0.41 | 5.14% |
| ff_cold | 1.259 | 17% | 0.37 | 4.17% |
| ff_hot | 0.874 | 18% | 0.71 | 3.96% |

Before the trim's degeneration the same budget (`glamix size` of the working tree on the targets of commit 0dec69f) gave a residual slope of -0.22 at ff_hot, against -0.21 in 40 runs of the ft bench on the schematic (seeds 1 to 40, outside the repository) and -0.26 on the extracted cell (the same seeds on the netlist of commit 0dec69f), and 5.18% at ff_hot against 4.42% (schematic) and 5.007% (extracted, the signoff run of commit 0dec69f). The physics of the drift thus agrees. The fold does not at the cold corners, where it reads above every measurement (5.59% at ss_cold against 3.27% on the schematic and 3.39% extracted, before the degeneration, DT1 in doc/design_review.rst). The fold assumes that every term peaks at one grid corner with its worst sign, while the held code's quad residual and the compression term come from one draw of the quad and cancel at the edges of the grid when the quad's gm rises cold. A grid model that keeps each draw's sign landed within about 12% of the extracted figures at every corner, in a study outside the repository. The fold is kept, and its cold figures are read as an upper bound.

## Monte Carlo step

`glamix size` ends with 40 samples (seeds 1 to 40) of the schematic at tt and at ff_hot, with the kit's mismatch sections of cornerMOSlv.lib, cornerRES.lib and cornerCAP.lib. Every finger is its own instance, as in the extracted netlist, so the length and width terms average over the fingers as they do at signoff. Each sample is one ngspice run with two dc sweeps: the static LO states (LO -0.2, 0 and +0.2 V by RF -50, 0 and +50 mV, which hold the output at zero input) and the 11 x 11 grid of the dc bench. Sweeps carry each solution to the next point. With an operating point per state instead, the sizing step took 385.7 s in the CI run of commit 55d5b4c, against 217.1 s with the sweeps in the CI run of 4e75847 (`.ci/run` on two cores; the first run shared the machine with other work). From them come the dc error as the bench computes it, the same error after an ideal removal of the output at zero input (named so wherever it is printed), the X, Y and output offsets of a least-squares fit, and the static feedthrough |O+ - O-| / (G A), which is 2 Vos/A for an RF-input offset. The sample with the largest static feedthrough at each corner is then run through the mix bench deck itself, which confirms the static figure.

## Reach

`glamix reach designs/gilbert/targets.toml` (`make reach`, not in CI) sizes the cell for 8 to 32 quad fingers and loads 2 or 4 um wide, with every other target as written, and evaluates each sizing by the budget, the predicted gain, the simulated IF bandwidth and the LO load. It runs no Monte Carlo. The layout area of each sizing is its gate area times the ratio of the drawn layout, the bounding box of the cell in build/gds/gilbert.gds over the summed W x L of every device of designs/gilbert/sizing.json. We measure the ratio at each run rather than keep a constant, because a constant goes stale with every change of the generator. `make reach` therefore draws the layout first, and the command fails when the GDS is missing or holds no such cell. The table and the conclusion are in doc/gilbert.md, "Reach".

## Result

Made by `make sizing` at commit 8fdaae7 (the devices are the same as at 07a8b2d), from designs/gilbert/targets.toml: supply currents I_T = 600 uA and I_S = 660 uA, quad 24 fingers of 10 x 0.75 um, RF pair gm/ID 17 at 1 um, tail 12 at 1 um, sinks 10 at 6 um, 700 Ohm loads 4 um wide, margin 30 mV. The choice is V_LOCM = 0.56 V and V_RFCM = 0.38 V.

| device | role | W (um) | L (um) | fingers |
|---|---|---|---|---|
| M1 to M4 | quad | 240 | 0.75 | 24 |
| M5, M6 | RF pair | 930 | 1 | 93 |
| M7 | tail | 570 | 1 | 57 |
| M8, M9 | sinks | 670 | 6 | 67 |
| MB1, MB2 | reference | 20 | 6 | 2 |
| MB3 | tail diode | 20 | 1 | 2 |
| RLP, RLN | loads, rppd | 4 | 10.53 | |

| corner | I_T (uA) | I_S (uA) | quad gm/ID | RF gm/ID | R_L (Ohm) | smallest margin, balanced (mV) | smallest margin, exclusive-OR (mV) |
|---|---|---|---|---|---|---|---|
| tt | 596.7 | 656.8 | 21.4 | 17.0 | 699.9 | 90.0 (M8) | 106.8 (M8) |
| ss_hot | 566.3 | 657.4 | 15.8 | 14.0 | 781.9 | 39.2 (M8) | 40.5 (M8) |
| ss_cold | 538.3 | 630.1 | 26.4 | 20.9 | 762.1 | 38.6 (M7) | 74.7 (M8) |
| ff_cold | 634.0 | 660.5 | 27.6 | 19.6 | 626.9 | 133.4 (M8) | 163.1 (M8) |
| ff_hot | 629.4 | 680.9 | 16.3 | 13.7 | 642.6 | 133.2 (M8) | 36.7 (M6) |

Design targets of the same run:

| target | predicted | wanted |
|---|---|---|
| conversion gain | 3.68 dB (ff_hot), 4.43 dB (ss_hot) | at least 3 dB |
| IF bandwidth, schematic with 50 fF wiring, ideal RF source | 209 MHz (ss_hot), 222 MHz (ss_cold) | at least 180 MHz |
| supply current | 1.30 (ss_cold) to 1.40 mA (ff_hot) | at most 1.42 mA |
| LO load | 1.76 (tt) to 1.85 pF (ss_cold) | at most 2.0 pF |

| Monte Carlo, 40 samples of the schematic | tt | ff_hot |
|---|---|---|
| dc error, untrimmed | 7.85% | 9.84% |
| dc error after an ideal output-offset removal | 2.80% | 2.38% |
| the same with half a 1% trim step, as judged | 3.30% | 2.88% |
| output offset, sigma | 2.60% of full scale | 3.48% |
| X offset, sigma | 0.52% | 0.52% |
| Y offset, sigma | 0.34% | 0.32% |
| lo_ft_ratio, static LO states | 0.0202 | 0.0189 |
| worst sample (seed 8): static, transient | 0.0244, 0.0218 | 0.0227, 0.0208 |

All figures are mean + 3 sigma unless named sigma. The transient of the worst sample reads 9 to 11% below its static figure, so the static states judge the feedthrough from the safe side. The output offset has a sigma of 2.52 uA at the output in the budget and 2.17 uA over the samples (1.52 mV on the 700 Ohm load at tt), so the trim must cover 8.83 uA either way (3.5 sigma, `trim.range_ua` in sizing.json). Over the 40 samples it spans -5.4% to 6.3% of full scale at tt and -7.1% to 7.8% at ff_hot.

## Trim DAC

When the sizing needs a trim, `glamix size` ends by sizing the DAC from section [trim] of targets.toml (`glamix/sizing/trim.py`). The designer gives the unit device (2/8 um), the number of diode units (6), the reference PMOS's width (1.3 um, at MB3's length), the switches (2/0.13 um) and the width of the degeneration rppd (0.5 um). Each of these is one finger. Glamix first picks the rppd's length so that the unit follows the output offset over temperature (doc/gilbert.md, "Temperature tracking"). For each extreme corner it runs the bias branch (MB1 to MB3 on the 20 uA reference) and the DAC as drawn at the corner and at its calibration point (the corner's process at 27 C and 1.2 V), with IFP and IFN held at the tables' V(IFP) there, and takes the ratio of the unit currents. The offset's own ratio is the tt budget's quad and load terms, the first following the quad's gm and the second its current. A golden-section search on the logarithm of the length, between 2 and 400 um, takes the length whose worst corner misses least, in ten steps. A length whose search ends at either end of that range is refused.

Then Glamix runs one ngspice operating point at tt of the bias branch and the DAC, at full code with TSIGN high and IFP and IFN held at the predicted V(IFP) of 0.952 V. The reference current is MTR's, and the unit current is the largest bit's current per unit, whose drain sits lowest (0.60 V at tt). The first run has one bit, and the run is repeated with the bits that its unit current asks for until they settle. Glamix takes the fewest bits whose full code reaches the range in sizing.json. The sizing is refused if one step is 1% of the tt full scale or more, if more than 8 bits are needed, or if the supply target is passed with the DAC at its standing current.

| figure | value |
|---|---|
| degeneration rppd (RTS) | 0.5 x 60.46 um |
| reference current (MTR) | 1.60 uA |
| unit current | 0.698 uA |
| bits | 4, full code 10.5 uA against 8.74 uA wanted |
| step at tt | 0.848% of the 82.4 uA full scale |
| DAC supply | 12.1 uA at full code, with the feedthrough trim's 6.0 uA 1.4016 mA predicted at ff_hot against 1.42 mA |

These are the predictions in designs/gilbert/sizing.json. `make size` writes that file again byte for byte in every CI run (signoff's rebuilt check), and the netlist, schematic and bench decks that `make netlist` draws from it equal the committed ones. At code zero the DAC draws more than at full code (doc/gilbert.md, "Output-offset trim"), and the step at the outputs is smaller ("Bits" there).

The DAC was sized from the tables until then, which was wrong for its narrow fingers. A second simulation, the deck of `tests/test_trim_finger.py`, biases MTR and one unit as drawn and as one 10 um finger at the sizing's voltages (tt, 27 C, VSB = 0), and compares each drain current with the tables' ID/W times W:

| device | bias (V) | ngspice (uA) | tables (uA) | error |
|---|---|---|---|---|
| MTR, one 3.7 um finger, L = 1 um | VSG 0.504, VSD 0.881 | 4.230 | 4.053 | +4.4% |
| the same bias, one 10 um finger | VSG 0.504, VSD 0.881 | 10.957 | 10.955 | +0.0% |
| unit, one 2 um finger, L = 8 um | VGS 0.320, VDS 0.592 | 0.752 | 1.077 | -30.2% |
| the same bias, one 10 um finger | VGS 0.320, VDS 0.592 | 5.386 | 5.387 | -0.0% |

The 10 um fingers agree, so the error is the finger width. The drawn cases stay in the test as listed misses. Because the diodes are units too, most of the unit's error cancels in the mirror, but not all of it. The same deck runs MTR feeding six diode units, with one more unit on their gate. At the voltages of the sizing.json of commit bd0bdee, which the tables sized, that branch carries 4.230 uA against that sizing's 4.052 uA (-4.2%), V(ND) is 0.320 V against 0.288 V, and the unit carries 0.769 uA against 0.745 uA (-3.1%). The tables' solve also left out MTSP and the other bits, and put the units' drain at 0.69 V against 0.59 V at full code. A single finger is off by far more than the 0.9% step that the DAC must resolve, and the unit current of the old sizing was off by 3.1%, which moves the step and the range by the same fraction. The sizing from ngspice agrees with the branch within 0.23%.

At commit 5b156ec `python3 -m pytest tests/test_trim_finger.py` passes (11 passed, 2 listed misses). With the sizing.json of bd0bdee in place of the committed one, the branch's two comparisons with sizing.json fail. The currents above were printed from the test's deck at commit 5b156ec, with both sizing.json files and the tables of that commit's CI run, by a script outside the repository. The test holds the branch within 2% of sizing.json, and `tests/test_trim.py` holds the current of eight units in the cell within 2%.

We chose the operating point over a table of the narrow devices. A table would need a width axis in the table build for each device that the designer picks, and it would still reach the DAC through interpolation and a model of the switches. The operating point is one short run in a step that already runs ngspice, and it simulates the devices and nets exactly as they are netlisted.
