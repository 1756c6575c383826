# Gilbert-cell multiplier

The cell `gilbert` is a four-quadrant CMOS Gilbert multiplier for a 1.2 V supply, sized by `glamix size` (doc/sizing.md). A PMOS RF pair (M5, M6) steers the 590 uA tail current of M7 into the two source nodes SA and SB of an NMOS quad (M1 to M4), which the LO inputs switch. The NMOS sinks M8 and M9 pull 649 uA out of each source node, so each quad pair carries the difference between its sink and its half of the tail, 354 uA at balance. The quad drains meet at the 700 Ohm rppd loads RLP and RLN, which return to VDD, and the product appears as the differential voltage IFP - IFN. A bias branch takes the 20 uA reference that the block sinks from IBIAS (MB1), mirrors it into the sinks, and through MB2 and the PMOS diode MB3 sets the gate PB of the tail, so the ratio of sink to tail current is fixed by geometry.

A sign-magnitude current DAC on the outputs trims the output offset that mismatch leaves, and a second one on SA and SB trims the imbalance of the quad pair currents, which sets the LO feedthrough. Their unit currents are copied from the bias branch, and their bits (TSIGN and TRIM3 to TRIM0, FSIGN and FTRIM3 to FTRIM0) are ports at CMOS levels, so a calibration at zero input sets them once per part, the feedthrough code first.

The earlier sizing.json was written by a first-cut script, designs/gilbert/firstcut.py of commits d13c343 to da543d9, which git keeps. That sizing is not the signed-off cell.

Commits a1ce265, dd9c16f and f589403, which a few figures below name, belong to an earlier branch of this work. That branch was committed again as 4c9a2ea on top of da543d9, and its own commits are not in the repository, so their figures are indicative history and no covered claim rests on them.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| LOP, LON | input | LO, quad gates (LOP drives M1 and M4, LON drives M2 and M3), common mode V_LOCM |
| RFP, RFN | input | RF, gates of M5 and M6, common mode V_RFCM. Each gate is 920 um wide, so the driver's output resistance adds a pole that lowers the IF bandwidth. The measured rows use an ideal source. |
| IFP, IFN | output | differential product on the loads |
| IBIAS | input | 20 uA reference current, sunk by the block |
| TSIGN | input | trim sign, VSS or VDD; high steers the trim current from IFP, which lowers IFP - IFN |
| TRIM3 to TRIM0 | input | trim magnitude, VSS or VDD, TRIM3 the largest bit (8 units) |
| FSIGN | input | feedthrough trim sign, VSS or VDD; high draws the trim current from SA, which raises O(LO high) - O(LO low) |
| FTRIM3 to FTRIM0 | input | feedthrough trim magnitude, VSS or VDD, FTRIM3 the largest bit (8 units) |

## Sizes

designs/gilbert/sizing.json is written by `glamix size designs/gilbert/targets.toml` (`make sizing`). The core devices are those of commit fb967ef with the tail and sinks 1.7% lower ("Feedthrough trim"), the output trim's devices were added at commit bd0bdee, and the feedthrough trim's with it. Every MOS device sized from the tables is drawn in fingers of 10 um. The trim DAC's devices are single narrow fingers, sized from an ngspice operating point ("Output-offset trim"). Every finger is an instance of its own in the extracted netlist.

| device | role | model | W (um) | L (um) | fingers | D G S B |
|---|---|---|---|---|---|---|
| M1 | quad | sg13_lv_nmos | 240 | 0.75 | 24 | IFN LOP SA VSS |
| M2 | quad | sg13_lv_nmos | 240 | 0.75 | 24 | IFP LON SA VSS |
| M3 | quad | sg13_lv_nmos | 240 | 0.75 | 24 | IFN LON SB VSS |
| M4 | quad | sg13_lv_nmos | 240 | 0.75 | 24 | IFP LOP SB VSS |
| M5 | RF pair | sg13_lv_pmos | 920 | 1 | 92 | SA RFP TAIL VDD |
| M6 | RF pair | sg13_lv_pmos | 920 | 1 | 92 | SB RFN TAIL VDD |
| M7 | tail | sg13_lv_pmos | 560 | 1 | 56 | TAIL PB VDD VDD |
| M8 | sink | sg13_lv_nmos | 660 | 6 | 66 | SA IBIAS VSS VSS |
| M9 | sink | sg13_lv_nmos | 660 | 6 | 66 | SB IBIAS VSS VSS |
| MB1 | bias | sg13_lv_nmos | 20 | 6 | 2 | IBIAS IBIAS VSS VSS |
| MB2 | bias | sg13_lv_nmos | 20 | 6 | 2 | PB IBIAS VSS VSS |
| MB3 | bias | sg13_lv_pmos | 20 | 1 | 2 | PB PB VDD VDD |
| RLP, RLN | load | rppd | 4 | 10.53 | | VDD to IFP, VDD to IFN, bulk VSS |
| MTR | trim reference | sg13_lv_pmos | 3.7 | 1 | 1 | ND PB VDD VDD |
| MTD0 to MTD5 | trim diode units | sg13_lv_nmos | 2 | 8 | 1 each | ND ND VSS VSS |
| MTUk_n | trim units, 2^k on bit k | sg13_lv_nmos | 2 | 8 | 1 each | Uk ND VSS VSS |
| MTE3 to MTE0 | trim enable switches | sg13_lv_nmos | 2 | 0.13 | 1 | D TRIMk Uk VSS |
| MTQ3 to MTQ0 | trim dump switches | sg13_lv_pmos | 2 | 0.13 | 1 | Uk TRIMk VDD VDD |
| MTSP, MTSN | trim sign switches | sg13_lv_nmos | 2 | 0.13 | 1 | IFP TSIGN D VSS, IFN TSIGNB D VSS |
| MTIN, MTIP | sign inverter | sg13_lv_nmos, sg13_lv_pmos | 2 | 0.13 | 1 | TSIGNB TSIGN VSS VSS, TSIGNB TSIGN VDD VDD |

V_LOCM = 0.56 V and V_RFCM = 0.38 V come from Glamix's headroom search over the five corners in the balanced and exclusive-OR states. The smallest margin is 36.5 mV, on M6 at ff_hot in an exclusive-OR state (doc/sizing.md, "Result").

## Operating point at tt

Schematic netlist, 27 C, 1.2 V, balanced inputs. Made at commit ec03e17 by `PDK=ihp-sg13g2 python3 -m glamix.cli op`, which also lists the trim devices. IDD is 1.372 mA and both outputs sit at 0.949 V. The devices below read as they did at commit fb967ef, before the trim DAC, when IDD was 1.356 mA. The difference is the DAC's current at code zero ("Output-offset trim").

| device | ID (uA) | VGS (V) | VDS (V) | VDSsat (V) | margin (mV) | gm (mS) | gm/ID (1/V) |
|---|---|---|---|---|---|---|---|
| M1 to M4 | 179.4 | 0.275 | 0.664 | 0.119 | 545.6 | 3.847 | 21.4 |
| M5, M6 | 298.4 | 0.475 | 0.571 | 0.133 | 437.6 | 5.074 | 17.0 |
| M7 | 596.8 | 0.504 | 0.345 | 0.174 | 171.1 | 6.520 | 10.9 |
| M8, M9 | 657.1 | 0.360 | 0.285 | 0.194 | 90.3 | 6.498 | 9.9 |
| MB1 | 20.0 | 0.360 | 0.360 | 0.194 | 166.2 | 0.197 | 9.8 |
| MB2 | 21.3 | 0.360 | 0.696 | 0.194 | 502.0 | 0.205 | 9.6 |
| MB3 | 21.3 | 0.504 | 0.504 | 0.174 | 330.1 | 0.233 | 10.9 |

The quad runs near weak inversion (gm/ID 21), where it switches fully at the LO's +/-0.2 V, and the sinks at a gm/ID of 10 with 90 mV of margin at tt.

## Offset budget, reach and trim

The dc transfer error over mismatch is set by offsets, not by the cell's nonlinearity (DR10): 0.98% without mismatch at tt. Glamix budgets each term (doc/equations.md, "Offset budget"). In % of full scale at one sigma, from sizing.json of commit fb967ef:

| term | tt | ff_hot |
|---|---|---|
| output offset, quad pair difference | 2.63 | 3.15 |
| output offset, loads | 1.51 | 2.34 |
| X offset, quad pair sum | 0.58 | 0.58 |
| Y offset, RF pair | 0.21 | 0.21 |
| Y offset, sinks | 0.22 | 0.21 |
| nonlinearity (nominal ngspice grid) | 0.98 | 0.61 |
| mean + 3 sigma, untrimmed | 9.73 | 11.65 |
| mean + 3 sigma after an output-offset trim, with half a 1% step | 3.99 | 3.38 |

### Reach

`glamix reach designs/gilbert/targets.toml` (`make reach`) sized the cell for 8 to 32 quad fingers and loads 2 and 4 um wide, with every other target of targets.toml, at commit fb967ef (working tree with only the documents changed). Untrimmed and trimmed are the budget's mean + 3 sigma, the worse of tt and ff_hot; the trimmed figure holds half a 1% trim step.

| quad fingers | load width (um) | untrimmed (%) | trimmed (%) | feedthrough | gain (dB) | IF bandwidth (MHz, ideal RF source) | LO load (pF) | gate area (um2) | misses |
|---|---|---|---|---|---|---|---|---|---|
| 8 | 2 | | | | | | | | refused: headroom cannot be met at ss_hot (M8): saturation margin 25.1 mV in the xor_pp state, 30 mV needed |
| 12 | 2 | | | | | | | | refused: headroom cannot be met at ff_hot (M6): saturation margin 29.0 mV in the xor_np state, 30 mV needed |
| 16 | 2 | 19.95 | 4.25 | 0.0160 | 3.24 | 261 | 1.38 | 11231 | none |
| 20 | 2 | 18.23 | 4.25 | 0.0159 | 3.51 | 233 | 1.62 | 11351 | none |
| 24 | 2 | 16.87 | 3.99 | 0.0159 | 3.68 | 211 | 1.85 | 11471 | none |
| 28 | 2 | 15.88 | 3.91 | 0.0159 | 3.84 | 193 | 2.06 | 11591 | LO load |
| 32 | 2 | 14.98 | 3.86 | 0.0159 | 4.00 | 177 | 2.26 | 11711 | IF bandwidth, LO load |
| 8 | 4 | | | | | | | | refused: headroom cannot be met at ss_hot (M8): saturation margin 25.0 mV in the xor_pp state, 30 mV needed |
| 12 | 4 | | | | | | | | refused: headroom cannot be met at ff_hot (M6): saturation margin 29.0 mV in the xor_np state, 30 mV needed |
| 16 | 4 | 14.10 | 4.25 | 0.0160 | 3.24 | 259 | 1.38 | 11294 | none |
| 20 | 4 | 12.78 | 4.25 | 0.0159 | 3.52 | 231 | 1.62 | 11414 | none |
| 24 | 4 | 11.65 | 3.99 | 0.0159 | 3.68 | 209 | 1.85 | 11534 | none |
| 28 | 4 | 10.90 | 3.91 | 0.0159 | 3.84 | 191 | 2.06 | 11654 | LO load |
| 32 | 4 | 10.15 | 3.86 | 0.0159 | 4.01 | 176 | 2.26 | 11774 | IF bandwidth, LO load |

The command's conclusion: 6 of 14 sizings meet every target other than the dc error. The least untrimmed budget among them is 11.65% of full scale at mean + 3 sigma (24 quad fingers, loads 4 um wide), against 4%. The untrimmed cell cannot meet the target, so the sizing is for an output-offset trim: the least budget after the trim is 3.99% (24 quad fingers, loads 2 um wide).

The untrimmed error falls as the quad and the loads grow, but not far enough. The largest quad that still meets the IF bandwidth and the LO load has 24 fingers, and 32 fingers, which miss both, still read above 10%. Two things hold it there. The loads' and the quad's output offsets stay at several % of full scale, because each quad pair must carry more than half the tail current (I_S > I_T). The quad's drain and gate capacitance also cap its size through the IF bandwidth and the LO load.

After the trim, 24 fingers are the fewest that the budget holds within 4%, so the scan leaves one quad size. The 40-sample Monte Carlo of the chosen sizing agrees with the budget's case, untrimmed and after an ideal removal of the output offset (doc/sizing.md, "Result"). sizing.json states the range that the trim must cover (doc/sizing.md, "Result"), and the trim below covers it.

## Output-offset trim

The trim is a sign-magnitude current DAC that draws its current from IFP or IFN, which lowers that output by the current times R_L. MTR, a PMOS on PB at MB3's length, copies the bias branch into a diode of six unit NMOS (node ND), whose sources sit on the rppd RTS (node NS) instead of on VSS. Fifteen more units of the same size (2/8 um) mirror it with their sources on VSS, in groups of 8, 4, 2 and 1 for the bits TRIM3 to TRIM0. MTR and every unit are single narrow fingers, unlike the 10 um fingers of the rest of the cell, so the tables do not describe them and the DAC is sized from ngspice operating points (doc/sizing.md, "Trim DAC"). A bit that is set steers its units' current through MTEk to the node D, and a bit that is clear dumps it into VDD through the PMOS MTQk, so the units never leave saturation and no node of the DAC floats. MTSP connects D to IFP when TSIGN is high, and MTSN connects it to IFN through the inverter's TSIGNB otherwise.

### Temperature tracking

The output offset that the code cancels is mostly the quad's, gm_q (Va - Vb), and at a fixed current the quad's gm falls by about a quarter from 27 C to 125 C and rises by about a fifth at -40 C. A unit that copies the bias branch stays constant, so a code found at 27 C over-corrects hot and under-corrects cold. On the extracted cell of commit 0dec69f this left dc_transfer_error_mc_drift at 5.007% at ff_hot against 5% (`signoff run signoff/gilbert.toml -j 7` of that commit) (TR4 in doc/design_review.rst). RTS makes the unit follow the offset. It lifts the diodes' sources by the diode current times its resistance, so the units, whose sources stay on VSS, carry a multiple of the diode current. That multiple grows as exp(I R / (n U_T)) in weak inversion, so it falls with temperature much as the quad's gm does. Because the part is calibrated at 27 C, the multiple's own spread over process and mismatch only scales the code and is calibrated out.

`glamix size` picks RTS's length (doc/sizing.md, "Trim DAC"). The offset's ratio from the calibration point to each extreme corner is the tt budget's mean of the quad's gm ratio and the loads' current ratio, weighted by the variance of the quad and load terms, because the loads' share of the offset follows their current and not the quad's gm. The length is the one whose unit ratio (ngspice operating points of the DAC at the corner and at its calibration point) misses that ratio least at the worst of the four corners, found by golden section between 2 and 400 um. A length at an end of that range is refused. In designs/gilbert/sizing.json, which `make size` writes again byte for byte in every CI run:

| corner | quad gm ratio | offset ratio | unit ratio |
|---|---|---|---|
| ss_hot | 0.784 | 0.853 | 0.805 |
| ss_cold | 1.264 | 1.205 | 1.093 |
| ff_cold | 1.214 | 1.148 | 1.259 |
| ff_hot | 0.762 | 0.824 | 0.855 |

RTS is 0.5 x 60.46 um. The cold corners set the length. Between ss_cold at 1.08 V and ff_cold at 1.32 V the unit ratio differs by 0.17, because the reference current that MTR copies moves with the supply, and the degeneration multiplies that move. A flat unit (ratio 1) would miss by 0.15 to 0.21 at every corner. MTR is 1.3 um wide and carries 1.60 uA, and the unit current is 0.698 uA. `tests/test_trim_tracking.py` holds the recorded unit ratio at ff_hot against the DAC's step in the whole schematic cell, hot over calibration, within 5%.

The DAC draws MTR's current and 15 units from VDD at its full code (`supply_ua` in sizing.json).

### Bits

`glamix size` chooses the bits (doc/sizing.md, "Trim DAC"). ngspice gives a unit current of 0.698 uA, a step of 0.848% of the 82.4 uA full scale at tt. Three bits would reach 4.9 uA and four reach 10.5 uA, against the 8.74 uA that the Monte Carlo asks for, so the DAC has four magnitude bits and a sign. A fifth bit would halve the step, but its 16 units would lengthen the trim's row by about 170 um.

In every CI run, `python3 -m pytest tests/test_trim.py` simulates the schematic at tt with eight units on and checks the single-ended step within 10% of the unit current times R_L, the current of the eight units within 2% of sizing.json and the full code of the differential step against the wanted range. The step across the outputs is about 8% smaller than at one output, because the quad's output conductance passes part of the drop on to the other output (TR3 in doc/design_review.rst), and the single-ended step is under the unit current times R_L because IFP sees the load in parallel with the quad's drains (643 Ohm at commit 5b156ec).

### Calibration in the benches

A part is calibrated once, at test, at 27 C and 1.2 V on its own die, and keeps its code over supply and temperature. The dc, pd and ft benches therefore search the code at 27 C and 1.2 V on the run's own process and mismatch sample: they set the supply source to 1.2 V with `alter vdd` and the temperature with `option temp`, search, restore the corner's supply and temperature, and measure with the code held. At tt the run is already at the calibration point and nothing is changed.

The feedthrough code is found first ("Feedthrough trim"). Both DACs start at zero, the RF input sits at its common mode, and the LO is held static at +0.2 V and then at -0.2 V differential, each the end of a short DC sweep from the balanced LO (an operating point that started with the LO already held fell back to gmin stepping at the ss corners). The search nulls the swing O(LO high) - O(LO low) with the same sign-then-bits steps as below, FSIGN high when the swing is negative, and the bench prints `ft_trim_code` (positive when FSIGN is high), `ft_trim_swing_untrimmed_mv` and `ft_trim_saturated`, with the line "feedthrough trim saturated" when the full code is reached. The output-offset code is then found with the feedthrough code applied.

The output-offset search runs at Vx = Vy = 0. The sign comes first, from the untrimmed offset: TSIGN is set when IFP - IFN is positive. The bits follow from TRIM3 down, each kept while the offset keeps its sign. A last step takes one code more when that leaves the smaller offset, so the search ends within half a step of zero on a monotonic DAC. `tests/test_trim.py` compares it with all 31 codes on sample 8. An offset beyond the full code ends at code 15 with `trim_saturated = 1` and the line "trim saturated", and the bench then measures with that code, so the figure counts the offset that is left. Each run prints `trim_code` (positive when TSIGN is high), and the dc bench also `trim_offset_untrimmed_mv` (at 27 C and 1.2 V) and `trim_offset_left_mv` (at the run's corner, read from the centre of its grid). `glamix benches` renders the dc, pd and ft decks from one search macro (glamix/templates/benches/trim.j2), and signoff's rebuilt check holds each committed deck equal to its rebuild.

The bits are set with `alter` on the bench's bit sources rather than with `alterparam`, because `alterparam` needs a `reset`, which parses the deck and the kit's models again at each of the search's seven operating points. `alter` changes only the source, so the sample's mismatch stays as it is. The benches give `.nodeset` guesses on IFP, IFN and IBIAS near the operating point at 27 C and 1.2 V, where every search runs. Guesses taken from the corner's supply, as the first trimmed benches had them, sent each operating point of the search at the ss corners into gmin stepping, and a dc run at ss_cold took 9.3 s against 4.1 s now (FT2, runs of sample 2 outside CI on the working tree that became commit dd9c16f of the earlier branch, indicative). The static points of the ft and pd benches are one DC sweep each for the same reason.

The dc bench measures the 11 x 11 grid with both codes (`error_pct`), and at 27 C and 1.2 V also with both DACs at zero (`error_untrimmed_pct`). It prints `trim_at_calibration` (1 at 27 C and 1.2 V, else 0), and dc_post.py fails when that flag and the untrimmed grid disagree, or when the flag is missing. The ft bench measures the same grid after its static slopes, with the same flag rules, so one run of it calibrates a mismatch sample and gives both its dc error and its feedthrough. The row dc_transfer_error (five corners, no mismatch) reads the dc bench. The rows over mismatch read the ft bench: dc_transfer_error_mc (40 samples at tt), dc_transfer_error_mc_drift (40 samples at each of the four extreme corners), lo_feedthrough at tt, and lo_feedthrough_ss_hot, lo_feedthrough_ss_cold, lo_feedthrough_ff_cold and lo_feedthrough_ff_hot, so a sample at a corner is one run and every row measures the part as it is used after its calibration. ft_post.py fails, with no figure, on a missing or garbled static line, grid, flag, code or saturation flag, and on a code printed twice.

`benches/gilbert/trim_codes.py` is a study of a case that no part sees: each sample's tt code held at ss_hot and ff_hot, as if the part had been calibrated on the tt process. It runs the dc bench on every seed at tt, ss_hot and ff_hot, and then holds each seed's tt code at ss_hot and ff_hot with its own deck. On the extracted netlist of the signoff run of commit f831cf5, with the bench of that commit (`python3 benches/gilbert/trim_codes.py --netlist build/signoff/gilbert/spec/dc/tt/cells.spice`, the script of commit f339ab8, 40 seeds), the tt code held read 4.32% at ss_hot and 4.95% at ff_hot, against 4.56% and 4.85% with the code of the sample's own process. The code of 27 C differed from the tt code in 4 of 40 samples at ss and 3 at ff, each by one step. The study is not part of CI.

### Measured

The trimmed rows are in "Measured rows" below. In the signoff run named there, the output codes ran from -9 to +6 and the feedthrough codes from -7 to +4 over the 40 samples of each corner, and none saturated. At tt the offset at zero input fell from -3.84 to 2.87 mV untrimmed to -0.22 to 0.21 mV with both codes. With the codes of 27 C held, the offset left at zero input spans -0.60 to 0.49 mV at ss_hot, -0.48 to 0.44 mV at ff_hot, -0.76 to 0.66 mV at ss_cold and -0.45 to 0.56 mV at ff_cold. The nominal corners all find code 0.

## Feedthrough trim

The LO feedthrough is the DC imbalance of the two quad pair currents, dI = (I_S,A - I_RF,A) - (I_S,B - I_RF,B), which the LO commutates to the output, so lo_ft_ratio is about 2 dI / (gm_RF x 50 mV). A second sign-magnitude DAC of the output trim's kind nulls dI. It draws its current from SA or SB, which adds to that side's sink current. FSIGN high draws it from SA, which raises O(LO high) - O(LO low), with O = V(IFP) - V(IFN) and the LO high when LOP is above LON. With the LO high, M1 and M4 conduct, so O = R_L (I_A - I_B), where I_A is the current of the quad pair on SA.

| device | role | model | W (um) | L (um) | D G S B |
|---|---|---|---|---|---|
| MFR | reference | sg13_lv_pmos | 1 | 1 | FND PB VDD VDD |
| MFD0 to MFD3 | diode units | sg13_lv_nmos | 2 | 8 | FND FND VSS VSS |
| MFUk_n | units, 2^k on bit k | sg13_lv_nmos | 2 | 8 | FUk FND VSS VSS |
| MFE3 to MFE0 | enable switches | sg13_lv_nmos | 2 | 0.13 | FD FTRIMk FUk VSS |
| MFQ3 to MFQ0 | dump switches | sg13_lv_pmos | 2 | 0.13 | FUk FTRIMk VDD VDD |
| MFSP, MFSN | sign switches | sg13_lv_nmos | 2 | 0.13 | SA FSIGN FD VSS, SB FSIGNB FD VSS |
| MFIN, MFIP | sign inverter | sg13_lv_nmos, sg13_lv_pmos | 2 | 0.13 | FSIGNB FSIGN VSS VSS, FSIGNB FSIGN VDD VDD |

The units' drains sit at V(SA), 0.28 V at tt and 0.20 V at ss_cold, which the 2/8 um units at 0.32 uA hold in saturation.

### Range and step

`glamix size` sizes the DAC from section [ft_trim] of targets.toml, which gives the devices but not the diode count. The step must leave at most half of the -45 dBc stretch row, a ratio of 0.0028 (`ft_trim_step_ratio`), which is 0.350 uA of dI at the RF pair's 5.00 mS at tt. The range must cover 3.5 sigma of the untrimmed dI at tt and at ff_hot, taken as the Y offset at one sigma times gm_RF, from the budget and from the Monte Carlo, whichever is larger. Glamix first runs MFR into a single diode unit, takes as many diode units as bring the unit current under the step, and then picks the bits as for the output trim, from ngspice operating points of the DAC as drawn.

| figure | value |
|---|---|
| dI at one sigma, tt | 0.768 uA (budget), 0.837 uA (Monte Carlo) |
| dI at one sigma, ff_hot | 0.629 uA (budget), 0.674 uA (Monte Carlo) |
| range wanted, 3.5 sigma | 2.93 uA |
| reference current (MFR) | 1.27 uA into 4 diode units |
| unit current | 0.318 uA, against 0.350 uA allowed |
| bits | 4, full code 4.77 uA |
| DAC supply at full code | 6.04 uA |

The second DAC would have passed the sizing's supply target of 1.42 mA at ff_hot (DR17). The tail and the sinks were therefore lowered together by 1.7%, to 590 and 649 uA, and the sizing checked the ff_hot gain again (3.56 dB predicted against 3 dB). With both DACs at their full code the sizing predicts 1.4016 mA at ff_hot (1.405 mA before the output trim's reference was narrowed for its degeneration). The tail now takes 56 fingers, the RF pair 92 and the sinks 66, and MB3 keeps two, because 590 uA is 29.5 times the reference. A 1% cut to 594 uA would have needed a ratio of 89 to 3 fingers and a tail of 84 fingers.

### Drift of the held code

A part keeps the codes that it was calibrated with at 27 C and 1.2 V. The DAC's unit follows the bias branch, while the offset that it cancels follows the gm of the RF pair and the current of the sinks, so part of dI returns at the extreme corners (DR18). Glamix's budget carries this residual at each extreme corner (`design.ft_drift` in sizing.json). Each term of the kit's mismatch of the RF pair and the sinks (threshold, mobility, length, width) is one draw that a sample keeps. Its share of dI is found from the tables at the calibration point (the corner's process at 27 C and 1.2 V) and at the corner, and the held code cancels the calibration share scaled by the DAC's unit current at the corner over that at calibration, which ngspice gives. Half a step, taken as uniform, is added.

| corner | untrimmed dI, sigma (uA) | residual, sigma (uA) | share left | lo_ft_ratio, mean + 3 sigma |
|---|---|---|---|---|
| ss_hot | 0.585 | 0.198 | 34% | 0.0053 |
| ss_cold | 0.885 | 0.207 | 23% | 0.0039 |
| ff_cold | 0.958 | 0.188 | 20% | 0.0032 |
| ff_hot | 0.629 | 0.216 | 34% | 0.0053 |

The shares agree with the review's 19 to 34% (DR18). The budget leaves out the quad's own share at ss_hot, ss_cold and ff_cold, where Glamix has no budget of the quad. The drift rows on the extracted cell read 0.00736 (ss_hot), 0.00236 (ss_cold), 0.00221 (ff_cold) and 0.00749 (ff_hot) at mean + 3 sigma ("Measured rows"), so the budget reads about 30% low hot and 40 to 70% high cold.

## Schematic

`glamix schematic` draws the cell's schematic, symbol and testbench for xschem from sizing.json with the templates in glamix/templates. `make netlist` calls it, and `make views` copies designs/gilbert/gilbert.sch, gilbert.sym and gilbert_tb.sch beside the netlist. The loads sit on top, the quad below them, then the tail, the RF pair and the sinks. The bias branch is to the left and the trim DAC to the right, in rows of the reference, the units of each bit, the switches and the sign inverter. The supplies and inputs are pins at the left edge and IFP and IFN at the right. Every device pin has a short wire to a net label.

Each device is one instance of the kit's symbol (sg13_lv_nmos, sg13_lv_pmos or rppd) with the netlist's name, w, l and ng. w is the total width and ng the number of fingers, as in Glamix's netlist, and the kit's symbol writes the same device line with m=1 added. The DAC's units stay repeated instances. The rppd label shows the nominal resistance from the formula of the kit's symbol, 700.9 ohm against the 699.9 ohm that the sizing predicts at tt, because xschem 3.4.7 does not evaluate the symbol's own expr_eng() value and would print the expression (XS2 in doc/design_review.rst).

The symbol carries the 14 ports in the order of [[cell]] in signoff/gilbert.toml: inputs on the left, IFP and IFN on the right, VDD on top and VSS at the bottom. The testbench places it with the dc bench's sources, output loads and trim sources at zero, and runs the dc bench's grid at tt without its trim search, so that xschem users can simulate the cell as the dc bench does.

`make xschem` netlists both schematics with xschem in batch mode, with the kit's xschemrc and no X server, and exports them as SVG under build/xschem (not committed):

![Gilbert cell as drawn by Glamix, after make xschem](../build/xschem/gilbert.svg)

`tests/test_schematic.py` holds xschem's netlist of the cell equal to designs/gilbert/gilbert.spice in devices, models, sizes and connections, and the testbench's netlist equal to the elements of benches/gilbert/dc.sp. The comparison (glamix/netcompare.py) renames nets by their ports, matches internal nets by first use, and fills in the defaults of the kit's symbols (m=1, ng=1, b=0). A wire moved, a finger dropped, a width changed, a unit instance dropped and a port missing each fail it, and an unreadable netlist fails with its line number. The testbench's error at tt equals the dc bench's untrimmed error on the same schematic.

xschem's netlist of the cell is the LVS schematic (`schematic = "build/xschem/{cell}.spice"` in signoff/gilbert.toml), so every signoff run compares the drawn schematic with the layout. Signoff's rebuilt check holds the three committed files equal to the ones drawn again from sizing.json. With xschem's netlist as the LVS schematic, the extracted netlist equals the one extracted with Glamix's netlist byte for byte. At commit 5b156ec `signoff extract signoff/gilbert.toml gilbert` wrote the same file as the same command on a copy of signoff/gilbert.toml whose schematic is designs/gilbert/{cell}.spice.

## Layout

`glamix layout` draws build/gds/gilbert.gds from sizing.json with the kit's SG13_dev PCells, so the netlist and the layout always come from one file. The NMOS devices stand in one column, the PMOS devices and the loads in another, and a channel of vertical Metal3 trunks, one per net, runs between them.

### Matched arrays

Each matched group is an array of unit PCells, drawn by its own placement function from its finger order. The orders are data in glamix/layout/gilbert.py (QUAD, RF_PAIR, TAIL, SINKS and LOADS), one string per row with a letter per unit and X for a dummy. The generator refuses an order that does not hold each device's fingers exactly, or a row that is not a palindrome starting and ending with a dummy. Every row reads the same from both ends and is centred on the array's axis, so every member's centroid lies on that axis. Each dummy has its gate, source and drain on the rail, so LVS drops it.

| group | letters | unit | rows (bottom first) |
|---|---|---|---|
| quad | A to D = M1 to M4 | 2 fingers, 10 x 0.75 um | X (ABCDDCBA x 3) X, then X (CDABBADC x 3) X |
| RF pair | A = M5, B = M6 | 2 fingers, 10 x 1 um | four rows of 23 units, alternating A and B, X at each end |
| tail | T = M7 | 4 fingers, 10 x 1 um | X (T x 14) X |
| sinks | A = M8, B = M9 | 1 finger, 10 x 6 um | five rows of 27, 27, 24, 27 and 27 units, padded with dummies |
| loads | A = RLP, B = RLN | rppd segment, 4 x 5.265 um | X ABBA X |

Each row of the RF pair holds an odd count of units (23), so the outer rows hold one unit more of A and the inner rows one more of B (+1, -1, -1, +1), which balances the centroid in y. The sinks do the same (+1, -1, 0, -1, +1), and their middle row, three units shorter than the others, has two dummies at each end. `glamix centroids` computes each group's greatest centroid separation from the generator's own finger positions (`placement` and `separations` in the generator). On the sizing of this commit every group reads 0.0000 um: the four quad devices, the pairs on SA and SB, the devices driving IFP and IFN, the devices on LOP and LON, M5 and M6, M8 and M9, and RLP and RLN.

`glamix check matching` proves the same from the drawn GDS alone, without the generator's data (`make checks`, report in build/checks/matching.txt). It takes every gate as GatPoly over Activ and every rppd body from its marker layers, names the members by the nets they connect up to the port labels, and weights each finger's centroid by its gate area. It fails when a member or quad pairing separation exceeds 0.05 um, when a row end has no dummy of the members' size at the row's pitch, when the load segments stand in blocks (AABB), or when a tap ring is open. We read "interdigitated" as interleaved, so ABBA passes. With two segments a load it is the only order whose centroids coincide, because ABAB misses by one pitch. On the layout of commit 9e8debc (`make checks`) every separation reads 0.0000 um, every row of the quad, the RF pair, the tail, the sinks, the loads and both trim DACs ends in a dummy at both ends, the loads read XABBAX, and both rings are closed around all 314 NMOS and all 278 PMOS gates. The trim DAC row held no dummy until this check found it (LC1 in doc/design_review.rst).

Each array row has a band of Metal2 tracks below its units, one per net, and a tap strip above them (ptap1 for NMOS, ntap1 for PMOS), next to the sources. Each unit rises on Metal3 from its drain bar, source bar and gate strap to its track, and the tracks run to the trunks, on Metal4 from the right column. The two nets of a pair sit at mirrored places in the band, and a band that holds a pair ends in a track of the rail, so both members see the same neighbours. In the quad and the RF pair one gate net runs between the two drain tracks and the other on both sides of them, and the two gates trade places from one row to the next. The first quad row's band reads SA, LON, IFN, LOP, IFP, LON, SB from the strip below, and the second SA, LOP, IFN, LON, IFP, LOP, SB. Each LO net then couples equally to IFP and IFN, and each has as many tracks as the other. The trunks are mirrored as well (SA, IFN, TAIL, IFP, SB), with the LO trunks two trunks away from the IF trunks. The bands are spaced 0.6 um, which cut the wiring capacitance of SA and SB from about 1,000 to 720 fF for 7% more area.

The LO placement matters for the feedthrough rows. With the LO gates mirrored like the other pairs (LOP next to IFN and LON next to IFP) the nominal ft bench read lo_ft_ratio 0.0145 at ff_hot, and the signoff run of that layout failed lo_feedthrough_ff_hot with 0.0331 against 0.0316 (commit a1ce265), and the layout before the arrays read 0.00134 (generator of commit f589403). Those layouts exist only on the earlier branch, so the three figures are indicative. With the present order the nominal ft bench reads 0.00022 at ff_hot (`signoff sim signoff/gilbert.toml ft --corner ff_hot --samples 0` at commit 5b156ec, after `make layout xschem`).

The loads stand in one row on the substrate below the NWell. Each load is two segments of half its length, joined at their upper heads on Metal2, and the outer pair (RLP) climbs over the link of the inner one. The lower heads go to VDD and to the output through the row's band. The segments add up to the sizing's length, which LVS compares after it merges them in series. Each joint adds two heads (35 ohm um over w, 17.5 ohm at 4 um), 2.5% of a load, which the extracted netlist carries into every bench.

### Rings and trim

The ptap1 strips of the NMOS rows join a closed ptap1 ring around the cell, tied to VSS, and no NMOS device is further than one row (about 17 um) from a strip. The PMOS devices sit in one NWell inside a closed ntap1 ring tied to VDD, made of a strip at the bottom and at the top of the well, the row strips between them, and ntap1 sides that join the strips.

The trim DAC keeps its 21 units in one row against MB1, in the order MTD x3, MTU3 x4, MTU2 x2, MTU1, MTU0, MTU1, MTU2 x2, MTU3 x4, MTD x3, so that every bit and the diode are centred on the same point. A dummy unit with gate, source and drain on VSS stands one pitch out at each end. The units' gates (ND) share a Metal2 strap, which rises over the middle unit to its track. Each dummy ties its own gate, source and drain down to the VSS track. The sources are strapped in runs of one net, because the diode units' sources sit on NS and the bit units' on VSS. Each MTD triplet's strap rises at its middle unit to the NS track, and the bit units' strap rises at the two MTU1 units to the VSS track, so the two nets never meet. The degeneration resistor RTS (rppd, 0.5 x 60.46 um) lies in one piece below the row's tracks from its left end, in room the row already leaves free, and its heads rise to the NS and VSS tracks. NS therefore has no trunk, and with no joints RTS carries only its own two heads. Each drain rises on Metal3 to a Metal2 track that crosses MB1 between its drain and source bars on its way to the trunk. The NMOS switches stand in two more such rows. The sign switches and their inverter take MB2, the shortest host, so the IFP and IFN tracks cross 13 um of MB2 and no quad unit (TR2 in doc/design_review.rst), and the bit switches stand against the quad row. The trim PMOS stand beside MB3 and the rows of the RF pair.

The feedthrough trim's 19 units need 210 um, which no row has, so they fold into three rows above the NWell, in the room that the right column leaves below the left one's height. The rows read XABCCBAX, XBBDEDBBX and XABCCBAX (A = MFD, B = MFU3, C = MFU2, D = MFU1, E = MFU0), with a dummy unit at each end of each row. The outer rows are equal and the rows stand at equal pitch, so every bit and the diode share the middle row's centre. Its NMOS switches stand beside the quad rows, in a second array to the left of the output trim's, and MFR, the dump switches and MFIP stand in the NWell beside the RF rows like MTR. MFR is 1 um wide, so its source and drain bars are drawn narrower than elsewhere, which would otherwise overlap. The DAC adds 12 trunks to the channel.

### Layout margins

`glamix check margins` measures two of the kit's rules from the GDS as margins (`make checks`, report in build/checks/margins.txt). LU.b is the largest Euclidean distance from any point of N+ Activ outside NWell to the nearest contacted ptap, found by growing the ties with round corners until they cover every N+ area and bisecting the radius to 1 nm. The wide-metal spaces are the smallest projection spaces beside each metal's wide parts (found by shrinking and regrowing by half the width threshold), where the parallel run is above the rule's. Unlike the kit's deck, the check also counts a space whose far side is wide (LC2 in doc/design_review.rst), so it can read smaller than the deck. The kit's deck in signoff stays the sign-off. On the layout of commit ec03e17:

| rule | figure | value (um) | limit (um) | margin (um) | place (um) |
|---|---|---|---|---|---|
| LU.b | largest distance from N+ to a contacted substrate tie | 9.640 | 20 | +10.360 | (169.820, 118.260) |
| M1.e | space beside Metal1 wider than 0.3 um, run above 1 um | 0.810 | 0.22 | +0.590 | (5.840, 94.175) |
| M2.e | space beside Metal2 wider than 0.39 um, run above 1 um | 0.290 | 0.24 | +0.050 | (304.100, 2.395) |
| M3.e | space beside Metal3 wider than 0.39 um, run above 1 um | 0.600 | 0.24 | +0.360 | (248.900, 54.285) |
| M4.e | space beside Metal4 wider than 0.39 um, run above 1 um | 0.290 | 0.24 | +0.050 | (268.900, 5.475) |

No line is wider than 10 um on Metal1 to Metal4, so the 0.6 um rule has nothing to measure, and the cell draws nothing on Metal5 or TopMetal2. The two least margins are the 0.29 um spaces between the 1.25 um tracks of the load band and between their Metal4 feeds.

### Area and parasitics

The figures below are of the working tree that became commit 9e8debc: the box from `signoff run signoff/gilbert.toml -j 6`, which passed DRC, LVS and extraction, and the capacitances from `glamix wiring` on the netlist that `make extracted` wrote ("c" parasitics). `glamix wiring` sums the coupling capacitors of every net.

| figure | value | target |
|---|---|---|
| bounding box | 408.24 x 151.36 um, 61,791 um2 | 26,539 um2 (2.2 x 12,063 um2 of gate and rppd body, both DACs included) |
| box over gate area | 5.12 | 2.2 |
| aspect ratio | 2.70 | at most 2 |
| IFP, IFN | 161.48 and 163.17 fF, difference -1.68 fF | equal |
| SA, SB | 771.85 and 749.66 fF, difference +22.19 fF | equal |
| LOP, LON | 182.92 and 184.25 fF, difference -1.33 fF | equal |

With the feedthrough trim and before the output trim's degeneration the box was 62,094 um2 (410.24 x 151.36 um, commit 0dec69f), 2 um wider because MTR was wider. Before the feedthrough trim it was 59,933 um2 (395.96 x 151.36 um, commit ec03e17), and the layout before the arrays (commit da543d9) was 65,548 um2 (603.0 x 108.7 um). Area and aspect are both missed. The trim's 21 units and two dummies of 8 um length take 230 um in their single centred row, which sets the left column at 244 um, and the sinks fill that width in five rows. The second quad row, which balances LOP and LON, makes the left column 28 um taller than the right one, and the feedthrough trim's units now stand in that room. With the quad in one row the box was 49,697 um2 at an aspect of 2.90, and LOP carried 23 fF less than LON. Every row carries a band of two to seven tracks and a tap strip, 6.4 um (sinks) to 10.2 um (quad) for 10 um of active, and the channel of 37 trunks is about 51 um wide (25 trunks and 37 um before the feedthrough trim). Folding the trim into two rows would narrow the column to about 130 um (an estimate, not drawn), but its single MTU0 unit could then no longer share the other bits' centroid. The matched arrays cost wiring capacitance as well. Against the extraction of the layout of commit da543d9, SA and SB grew from 212 to about 725 fF and IFP and IFN from 65 to about 145 fF, and each one-finger sink unit has an unshared drain, 3.4 um2 against 1.9 um2 per finger before.

### Extraction with wire resistance

CI and every signoff run extract the cell with capacitance only (parasitics = "c"), because the "rc" netlist makes each run several times slower. signoff/gilbert.toml sets parasitics from its variable `parasitics`, so `signoff run signoff/gilbert.toml -D parasitics=rc` extracts and judges the same cell with the resistance of every wire, contact and via (`signoff extract -D parasitics=rc signoff/gilbert.toml gilbert` writes that netlist alone). On the layout of commit ec03e17 the "rc" netlist holds 6,454 wire resistors and 1,043 capacitors, against 294 capacitors in the "c" netlist. The kit's extraction rules give 20 ohm for each contact and via cut and 0.103 ohm per square on Metal2 to Metal4. `glamix wiring`, which adds the capacitors of each net's nodes, gives the same IFP, IFN, SA, SB, LOP and LON capacitances on both netlists to 0.01 fF.

Wire resistance makes every run slower. At commit 5b156ec, `python3 benches/gilbert/bench_time.py --netlist NETLIST --out FOLDER` timed one ft run with its trim search and one mix run, which holds the trim at code zero and has no search, on the "c" netlist of `make extracted` and on the "rc" netlist of `signoff extract -D parasitics=rc signoff/gilbert.toml gilbert`. The two ran at once with one ngspice thread each, pinned to cores of their own (`taskset -c 6` and `taskset -c 7`), while other work used the other cores.

| run | "c" (s) | "rc" (s) | "rc" over "c" |
|---|---|---|---|
| ft, one run with its trim search | 10.1 | 98.7 | 9.8 |
| mix, one run | 52.7 | 300.4 | 5.7 |

These times are of this host on the day of the run, whose 1-minute load was 2.1 at the start, 6.9 at one reading in between and 4.2 and 4.3 at the end of the two runs. The host's speed varies from day to day, so the times compare with each other and not with runs of other days. The whole `signoff run signoff/gilbert.toml -D parasitics=rc -j 6` of commit ec03e17 took 5426 s on six cores (spec 2485 s, faults 2941 s), against 1475 s for the signoff step of the CI run of commit 5b156ec on two cores with "c", so CI keeps "c" (checks:gilbert_rc_extraction in signoff/pending).

The first "rc" extraction, of the layout of commit 4c9a2ea, found two faults in the layout, PX1 and PX2 in doc/design_review.rst. The load current ran through risers with one via cut at each end, so about 103 ohm of wiring stood in series with each 700 ohm load. With "rc" and an ideal RF source the IF bandwidth at ss_hot read 154.3 MHz and kpd_ratio 0.830, against 180.6 MHz and 0.877 on the "c" netlist, so each lost more than half its margin. The sinks' 1.3 mA also reach the VSS trunk through the tap strips and the ring, which held their sources 8 mV above the bias devices MB1 and MB2, whose sources had their own taps on the trunk. The sinks then ran about 8% low. The layout now gives the load band 1.25 um tracks with three rows of vias and 2.2 um risers with five cuts at each end, feeds each track on Metal4 midway between the two heads that it serves, and joins the sources of MB1 and MB2 to the tap strip above them instead of the trunk.

The nominal rows at their worst corner, from `signoff sim signoff/gilbert.toml supply dc ifbw pd noise ft mix --samples 0` with "c" and with "rc" (commit 4c9a2ea before the mends, commit ec03e17 after them):

| row | corner | "c", ec03e17 | "rc", 4c9a2ea | "rc", ec03e17 |
|---|---|---|---|---|
| supply current (mA) | ff_hot | 1.4185 | 1.3211 | 1.4119 |
| conversion gain (dB) | ff_hot | 3.77 | 4.69 | 3.99 |
| IF bandwidth (MHz, ideal RF source) | ss_hot | 180.6 | 154.3 | 167.5 |
| dc error (%) | ss_cold | 1.49 | 1.38 | 1.86 |
| kpd_ratio | ss_hot | 0.877 | 0.830 | 0.854 |
| input noise (nV/rtHz) | ss_hot | 5.76 | 5.71 | 5.83 |
| ft bench lo_ft_ratio, nominal | tt | 0.00017 | 0.00057 | 0.00064 |

`glamix paths` gives the extracted resistance of each matched path of the "rc" netlist, with the ends of a path joined over all of a member's terminals (glamix/pexres.py). On the layout of commit ec03e17 (`glamix paths build/extracted/gilbert.spice` after the "rc" extraction):

| path | net | first member | second member | difference (ohm) |
|---|---|---|---|---|
| supply port to the loads | VDD | RLP 14.198 | RLN 14.198 | 0.000 |
| output ports to the loads | IFP, IFN | RLP 24.865 | RLN 24.733 | +0.132 |
| supply port to the tail | VDD | M7 3.445 | | |
| tail to the RF pair | TAIL | M5 41.986 | M6 42.002 | -0.016 |
| RF pair to the quad | SA, SB | M5 17.951 | M6 18.661 | -0.710 |
| quad to the sinks | SA, SB | M8 16.756 | M9 18.388 | -1.631 |
| ground port to the sinks | VSS | M8 8.967 | M9 8.967 | 0.000 |

Before the mends the supply read 40.446 and 41.922 ohm and the outputs 62.090 and 61.139 ohm. The paths on SA, SB and TAIL carry the currents of current sources, so their resistance costs headroom (25 mV on TAIL) but neither gain nor balance.

The nominal cell reads -0.19 mV at zero input with "rc" and 0.00 mV with "c". With the resistors of one net at a time scaled to a thousandth, at tt on the "rc" netlist, IFP alone gives +6.60 mV and IFN alone -6.98 mV, while VDD, VSS, SA, SB and the other nets move it by less than 0.04 mV, so the offset is the difference of the two output nets' drops (PX3). It is under half a trim step, so the nominal search keeps code 0, and it is the likely cause of the nominal dc error at ss_cold moving from 1.49% to 1.86%, which no run has separated.

The nominal LO feedthrough of the ft bench rises about fourfold with wire resistance (0.00017 to 0.00064 at tt), while the rows over mismatch stay where they were (0.0137 and 0.0135 at tt). The same scaling of one net at a time, on the ft bench's deck of `benches/gilbert/bench_time.py` at tt (0.00082 with every resistor), gives 0.00011 with RFN's resistors scaled and 0.00154 with RFP's, and 0.0155 and 0.0162 with those of SA or SB alone. The LO line therefore comes from the RF gate lines, whose resistance to the RF pair's gates differs by 0.2 ohm (9.33 against 9.13 ohm, all gates joined), and from the drops on SA and SB, which nearly cancel each other (PX4 in doc/design_review.rst). These runs and those of the offset above were made with scripts outside the repository, so their figures are indicative.

## Benches

The benches are ngspice decks under benches/gilbert that signoff runs on the extracted netlist. Each drives the cell from ideal voltage sources around V_LOCM = 0.56 V and V_RFCM = 0.38 V, the common modes of sizing.json, with 0.5 pF on each output, and the differential output is IFP - IFN. The supply, mix, ifbw and noise benches hold both trims at code zero, where the DACs draw the most current ("Output-offset trim"). The dc, pd and ft benches find both codes first, as a part is calibrated ("Calibration in the benches").

The decks are generated. `glamix benches` renders them from sizing.json with the templates in glamix/templates/benches, so the common modes, the bias current, the trim ports and the search over every trim bit follow the sizing. The trim search is one macro that the dc, pd and ft templates share. Their initial guesses (0.94 V on the outputs and 0.37 V on IBIAS) are held in that macro and not taken from the sizing's predicted tt nodes, because the dc sweep settles within ngspice's default tolerance of where it starts and the dc error moves with the guess. `make netlist` writes the decks to build/benches, `make views` copies them to benches/gilbert, and signoff's rebuilt check holds the committed decks equal to the rebuild. The dc error, the dc grid and the mix bench's frequencies, window and RF level are defined once, in glamix/measures.py, which dc_post.py, mix_post.py, ft_post.py (through glamix/feedthrough.py), trim_codes.py and the sizing's Monte Carlo use.

| bench | analysis | figures |
|---|---|---|
| supply | operating point, both trims at code zero | idd_ma |
| dc | both trim searches at 27 C and 1.2 V, then DC sweeps of both inputs, 11 x 11 points within +/-50 mV, with the code held at the corner and, at 27 C and 1.2 V only, untrimmed; dc_post.py fits K through the origin to the written grids | error_pct, k_per_v, error_untrimmed_pct, trim_code, trim_offset_untrimmed_mv, trim_offset_left_mv, trim_saturated, ft_trim_code, ft_trim_swing_untrimmed_mv, ft_trim_saturated, trim_at_calibration |
| mix | transient, 100 MHz square LO of 0.4 V peak-to-peak differential with 0.2 ns edges, 101 MHz RF of 50 mV peak differential | conv_gain_db, lo_ft_ratio, lo_ft_dbc |
| ft | both trim searches as in the dc bench, a DC sweep of RF over +/-50 mV with the LO held at -0.2 and +0.2 V, the dc bench's 11 x 11 grid with the codes held (and untrimmed at 27 C and 1.2 V), then a transient of 20 ns and 20 LO periods with the RF input at its common mode | lo_ft_ratio, lo_ft_dbc, lo_line_mv, if_full_scale_mv, slope_high, slope_low, error_pct, k_per_v, error_untrimmed_pct, the dc bench's trim figures |
| ifbw | AC from RF to IF with the LO held at +0.2 V and at -0.2 V | f3db_mhz, gain_1mhz |
| pd | both trim searches as in the dc bench, four static exclusive-OR points in one DC sweep, then five transients with both inputs square at 100 MHz | kpd_ratio, i0rc_v, kpd_v_per_rad, trim_code, trim_saturated |
| noise | .noise at 1 MHz with the LO held at +0.2 V | vin_nv, vout_nv, gain |

The mix deck writes IFP - IFN, and mix_post.py takes exactly 1 us after 50 ns of settling, resamples it at 10 ps and computes the 1 MHz and 100 MHz lines with a numpy DFT at those frequencies (glamix/spectrum.py). We do not use ngspice's fourier command, because its default grid folds the 201 MHz product onto the IF. The conversion gain is the IF line over 50 mV and the feedthrough is the LO line over the IF line.

The maximum timestep of the mix bench was chosen by halving it on the extracted netlist at tt with `benches/gilbert/convergence.py` (1.1 us record, 100 ns of settling).

| maximum step (ps) | gain (dB) | lo_ft_ratio | time (s) | gain, seed 2 (dB) | lo_ft_ratio, seed 2 | time (s) |
|---|---|---|---|---|---|---|
| 200 | 8.7117 | 0.0011653 | 12.6 | 8.6106 | 0.010232 | 11.4 |
| 100 | 8.7197 | 0.0011753 | 17.1 | 8.6187 | 0.010220 | 18.3 |
| 50 | 8.7205 | 0.0011597 | 29.6 | 8.6194 | 0.010218 | 27.6 |
| 25 | 8.7205 | 0.0011482 | 60.5 | 8.6193 | 0.010218 | 54.7 |

Going from 200 ps to 100 ps moved the figures by 0.008 dB and 0.85% (0.12% on the mismatch sample), inside the rule of 0.1 dB and 2%. A settling of 20, 50 or 100 ns gave the same figures within 0.02%, so the bench uses 50 ns.

These figures are indicative: the record ran on the first cut, on an uncommitted working tree based on commit a1ea8e0, before the bench was committed in 405cd73.

Glamix's sizing has 481 finger instances against the first cut's 113. The halving was run again at commit 5b156ec on the netlist of `make extracted`, with `python3 benches/gilbert/convergence.py --start 800p --steps 3 --all` and the same with `--seed 8`, the sample with the largest static feedthrough of the sizing step. The two ran one after the other on one core (`taskset -c 6`) while other work used the other cores:

| maximum step (ps) | gain (dB) | lo_ft_ratio | time (s) | gain, seed 8 (dB) | lo_ft_ratio, seed 8 | time (s) |
|---|---|---|---|---|---|---|
| 800 | 6.3704 | 0.000071349 | 36.6 | 6.4264 | 0.0076011 | 30.5 |
| 400 | 6.4743 | 0.00016 | 38.7 | 6.5302 | 0.00755 | 43.1 |
| 200 | 6.5052 | 0.00031527 | 64.7 | 6.5612 | 0.0075017 | 62.6 |

From 400 ps to 200 ps the gain moved by 0.031 dB on both runs and the ratio of seed 8 by 0.64%, inside the rule, so the bench uses 400 ps. The nominal ratio roughly doubles at each halving, so the script reports the nominal run as not converged. That ratio feeds no row, because the feedthrough rows read the ft bench, and conversion_gain is the mix bench's only row. A mix run still takes more than the 20 s budgeted per run (DR6 in doc/design_review.rst).

The ft bench measures the LO feedthrough of each mismatch sample in a fifth of the mix bench's time, so the feedthrough rows over mismatch read it and the mix bench runs at the five corners only (DR13 and DR16 in doc/design_review.rst). After its trim search it sweeps the RF input over -50, 0 and +50 mV with the LO at -0.2, 0 and +0.2 V in one DC sweep and writes the four corner points. It then holds the RF input at its common mode, switches the LO as the mix bench does, and writes IFP - IFN for 20 ns and then exactly 20 LO periods. ft_post.py takes the 100 MHz line of those 20 periods with the DFT of glamix/spectrum.py, which refuses a window that is not a whole number of LO periods (glamix/feedthrough.py). The full-scale IF is (2/pi) times half the difference of the two LO states' slopes between -50 and +50 mV, times 50 mV. A square LO multiplies the RF by a square of +/-1 scaled by that half difference, the fundamental of the square is 4/pi, and the difference frequency gets half of it. lo_ft_ratio is the LO line over this IF.

A full-scale IF of (2/pi) S times 50 mV, with S the whole difference of the two slopes, would be twice the mix bench's IF line, so the ratio would read half as large (FT1 in doc/design_review.rst). The locked row's words, (2/pi) times the static slope with the LO held each way, agree with the form used here. The slope over the full scale counts more compression than the fundamental of a full-scale sine, so the ft bench's IF reads a little low and its ratio a little high. `tests/test_ft_bench.py` holds the ft bench's IF between 0.3 dB and 0.02 dB under the mix bench's on the schematic at tt.

Figures below come from runs outside CI at commit 5b156ec on the netlist of `make extracted`, each on a core of its own. The maximum step was halved with `python3 benches/gilbert/convergence.py --bench ft --start 1600p --steps 5 --all`, nominal and with `--seed 37`, the tt sample with the largest feedthrough:

| maximum step (ps) | lo_ft_ratio | time (s) | lo_ft_ratio, seed 37 | time (s) |
|---|---|---|---|---|
| 1600 | 0.0001614 | 9.8 | 0.011784 | 12.5 |
| 800 | 0.00016453 | 7.9 | 0.011787 | 8.8 |
| 400 | 0.00016514 | 8.7 | 0.011774 | 8.4 |
| 200 | 0.00016339 | 11.9 | 0.011761 | 12.8 |
| 100 | 0.00016635 | 18.7 | 0.011756 | 17.4 |

Every halving moved the nominal ratio by less than 2% and that of seed 37 by at most 0.11%, inside the 2% rule from the first pair on. The run does not get faster above 400 ps, because the LO edges of 0.2 ns set the step there, so the bench keeps the mix bench's 400 ps, which agrees with 200 ps within 1.06% nominal and 0.11% on seed 37. Settling for 10, 20 or 60 ns before the record gave 0.011774, 0.011774 and 0.011773 on seed 37 (`--start 400p --steps 1 --settle`), so the bench settles for 20 ns.

On the layout before the matched arrays, the ft bench read 0.0010751 nominal at tt against the mix bench's 0.0010765, and 0.017723 on seed 34, then the worst tt sample, against 0.017205 (3.0% higher, half of it from the IF and half from the LO line, which the RF tone moves). Those runs were made at commit dd9c16f of the earlier branch, which is not in the repository, so these figures are indicative. On the extracted cell of commit 0d89325 (`python3 -m pytest tests/test_ft_bench.py -k extracted`) the ft bench reads 0.0001651 nominal against 0.0001600 (3.2% higher), 0.011774 on seed 37 against 0.011731 (0.4% higher) and 0.003457 on seed 34 against 0.003225 (7.2% higher). The trim DAC's two dummy units changed the order of the extracted instances and with it every seed's draws, so seed 37 is now the tt sample with the largest feedthrough (`signoff sim signoff/gilbert.toml ft --corner tt --samples 40`). `tests/test_ft_bench.py` runs both benches on the three cases in every CI run and holds them within 10% nominal and 5% on seeds 37 and 34. With both trims in place all three are listed misses: the nominal cell reads 0.000242 against 0.000385, seed 37 0.00178 against 0.00196 and seed 34 0.00162 against 0.00130 (the extracted cell of commit 9e8debc), each far under the stretch row, where the two benches differ by 1.4e-4 to 3.2e-4 in absolute terms. The same test holds two samples at ff_hot with both codes of 27 C held, sample 8 and sample 28, the worst there. Sample 8 finds feedthrough code 0 on this layout, and sample 28 reads 0.00583 against 0.00630, 7.5% low, so both are listed misses as well (DT4 in doc/design_review.rst). At commit 5b156ec `python3 benches/gilbert/bench_time.py` on the "c" netlist printed 10.1 s for one ft run and 52.7 s for one mix run, a ratio of 0.191, against the 15 s budgeted per ft run ("Extraction with wire resistance" gives the run).

The pd bench first holds both inputs at +/-0.2 V differential in the four sign combinations. I0 Rc is half the difference between the mean output of the two like-sign states and that of the two unlike-sign states. Five transients then drive both inputs with 100 MHz squares of 0.4 V peak-to-peak differential, with the RF delayed by pi/4 to 3pi/4. Each settles for 5 ns from its operating point and is averaged over the next whole period (a 50 ns settling moved kpd_ratio by at most 0.24%). Two inputs in phase hold a like-sign state, so the average of IFP - IFN falls with phase. Kpd is minus the least-squares slope, and kpd_ratio is Kpd over 2 |I0 Rc| / pi. With the magnitude in the denominator a swapped output reads -1 and fails the row. The characteristic is shifted by 21 to 32 degrees of RF lag (0.6 to 0.9 ns), so the 90 degree average is -0.13 to -0.15 V instead of zero. We have not yet traced the delay.

The noise bench drives the RF pair from one AC source through behavioural sources at the RF common mode plus and minus half its value, so ngspice refers the noise of IFP - IFN to the differential RF voltage. It prints no figure when the gain at 1 MHz is 1e-3 or less or a density is not positive, because ngspice clamps the gain at 1e-10 and a dead path would read as a large finite figure. At tt it reads 5.0 nV/rtHz against 3.8 nV/rtHz from 4kT gamma/gm of the RF pair and sinks plus the loads (gamma = 2/3). The rest is a higher gamma and flicker noise, which is still visible at 1 MHz.

## Measured rows

DRC, LVS and extraction pass. The figures are on the netlist extracted with capacitance only ("c"), from `signoff run signoff/gilbert.toml -j 6` on the working tree that became commit 9e8debc, which ended SIGNOFF PASS. The "rc" figures of the earlier layouts (commit ec03e17) are not repeated here, because no "rc" run has been made of this layout.

| corner | supply current (mA, at most 1.5) | conversion gain (dB, at least 0) | IF bandwidth (MHz, at least 150, ideal RF source) | dc error (%, at most 5) | kpd_ratio (0.8 to 1.2) | input noise (nV/rtHz, stretch 15) |
|---|---|---|---|---|---|---|
| tt | 1.3565 | 6.34 | 210.4 | 0.97 | 0.927 | 4.35 |
| ss_hot | 1.3542 | 4.27 | 176.0 | 0.75 | 0.873 | 5.81 |
| ss_cold | 1.3036 | 8.12 | 192.7 | 1.49 | 0.948 | 3.63 |
| ff_cold | 1.3683 | 7.38 | 252.2 | 1.01 | 0.952 | 3.47 |
| ff_hot | 1.4014 | 3.63 | 224.9 | 0.63 | 0.888 | 5.55 |

| row | bench | corner | mean | sigma | mean + 3 sigma | limit |
|---|---|---|---|---|---|---|
| lo_feedthrough (V/V) | ft | tt | 0.00116 | 0.00072 | 0.00333 | 0.0316 |
| lo_feedthrough_ss_hot (V/V) | ft | ss_hot | 0.00255 | 0.00160 | 0.00736 | 0.0316 |
| lo_feedthrough_ss_cold (V/V) | ft | ss_cold | 0.00095 | 0.00047 | 0.00236 | 0.0316 |
| lo_feedthrough_ff_cold (V/V) | ft | ff_cold | 0.00077 | 0.00048 | 0.00221 | 0.0316 |
| lo_feedthrough_ff_hot (V/V) | ft | ff_hot | 0.00262 | 0.00162 | 0.00749 | 0.0316 |
| dc_transfer_error_mc (%) | ft | tt | 1.61 | 0.32 | 2.57 | 5 |
| dc_transfer_error_mc_drift (%) | ft | ss_hot | 1.88 | 0.55 | 3.53 | 5 |
| dc_transfer_error_mc_drift (%) | ft | ss_cold | 2.17 | 0.32 | 3.13 | 5 |
| dc_transfer_error_mc_drift (%) | ft | ff_cold | 1.92 | 0.46 | 3.29 | 5 |
| dc_transfer_error_mc_drift (%) | ft | ff_hot | 1.68 | 0.58 | 3.43 | 5 |
| dc_transfer_error_mc_untrimmed (%, stretch) | ft | tt | 3.70 | 1.35 | 7.76 | 5 |

Every binding row and every own row is met. The supply bench holds both DACs at code zero, where they draw the most ("Output-offset trim"). The dc error without mismatch is that of code 0, which the search finds at every nominal corner. The stretch rows: feedthrough 0.00333 at tt against 0.0056, met, and 0.00749 at ff_hot, missed; input noise 5.81 nV/rtHz at ss_hot against 15, met; the untrimmed dc error 7.76% against 5%, missed; area 61,791 um2 against 10,000 um2, missed.

Against the extracted cell of commit 0dec69f, which had the feedthrough trim and an output trim that did not track temperature, the drift row fell from 4.76% to 3.53% at ss_hot and from 5.007% to 3.43% at ff_hot (TR4 in doc/design_review.rst), and the tt row from 2.87% to 2.57%. The cold corners moved from 3.39% to 3.13% (ss_cold) and from 2.94% to 3.29% (ff_cold), where the unit now over-tracks (DT3). The feedthrough trim took the tt feedthrough from 0.0137 (commit 5b156ec, no feedthrough trim) to 0.00333. The mismatch rows draw new samples whenever the order of the extracted instances changes, because a seed's draws follow that order, so the rows of different layouts are not the same 40 parts.

## Faults

Each [[fault]] of `signoff/gilbert.toml` is a patch in `tests/faults`, which signoff applies to a copy of the project. It then runs the fault's command, which must print what the fault says, or rebuilds the copy and runs the row that the fault names, which must fail. The figures come from the signoff run named in "Measured rows", which caught all five.

| fault | what the patch does | row | figure on the faulted copy | limit | caught |
|---|---|---|---|---|---|
| table_wrong_axis | the circuit solver reads the tables' VDS and VSB axes swapped | `make proof` | exit 2 with PROOF FAIL | PROOF FAIL | yes |
| quad_switch_0p6 | quad switch M1 at 0.6 of its width (144 um for 240 um) | lo_feedthrough | 0.0421 at mean + 3 sigma, mean 0.0313 | at most 0.0316 | yes |
| quad_switch_0p6_ff_hot | the same patch | lo_feedthrough_ff_hot | 0.1211 at mean + 3 sigma, mean 0.1045 | at most 0.0316 | yes |
| tail_open | the generator leaves out the drain risers of the tail M7, so the TAIL net is open | lvs | 31 PMOS in the layout against 16 in the schematic (parallel ones as one), 54 nets against 38 | a match | yes |
| poly_spacing | the gate strap of the first dummy of the quad's bottom row is drawn 0.95 um longer on GatPoly alone, 0.13 um from its neighbour's strap | drc | Gat.b (0.18 um), 3 markers at that one gap | no violation | yes |

The quad-width fault sets M1 of the quad to 0.6 of its width in the written sizing.json, so the netlist and the layout both change and the sizing step's checks are not asked. The arrays draw M1's units at their own 6 um finger width. The faulted quad is unbalanced in every sample, and most of that imbalance is static, so the feedthrough trim, calibrated on the faulty part, removes most of it at tt (DR15). Before the feedthrough trim the faulted copy read 0.0797 at mean + 3 sigma with a mean of 0.0650 (CI run of commit 5b156ec). With the trim it reads 0.0421 with a mean of 0.0313, so the tt entry is caught by its spread alone, and the mean lies under the limit. The ff_hot entry holds the code found at 27 C, and the fault's imbalance grows from 27 C to 125 C, so it reads 0.1211 with every sample over the limit. Until commit cb8b180 the poly_spacing patch moved the whole dummy, which overlapped its neighbour's active area, shorted VSS to IFN and fired Cnt.j (58 markers in the CI run of commit 5b156ec) rather than a poly space rule (RV4 in doc/design_review.rst).

## Crossings

The five corners pair slow transistors with high-resistance rppd and fast with low, at the supply ends. Every bench ran once at each crossing that they leave out, outside CI and without mismatch, on the netlist extracted with wire resistance: `signoff sim -D parasitics=rc signoff/crossings.toml supply dc mix ifbw pd noise ft --corner ff_hot_low_bcs,ff_hot_low_wcs,ss_hot_bcs,ss_cold_bcs,ff_hot_wcs,ff_cold_wcs,tt_low,tt_high --samples 0 -j 2` on a clean clone of commit 0d89325, which has the layout of commit ec03e17. Every row is met at every crossing.

| crossing | process, VDD, temperature, rppd | IDD (mA) | gain (dB) | IF bandwidth (MHz, ideal RF source) | dc error (%) | kpd_ratio | noise (nV/rtHz) | ft bench lo_ft_ratio |
|---|---|---|---|---|---|---|---|---|
| ss_hot_bcs | ss, 1.08 V, 125 C, bcs | 1.362 | 3.00 | 198 | 1.46 | 0.865 | 5.91 | 0.00047 |
| ss_cold_bcs | ss, 1.08 V, -40 C, bcs | 1.305 | 6.85 | 223 | 1.81 | 0.951 | 3.69 | 0.00043 |
| ff_hot_wcs | ff, 1.32 V, 125 C, wcs | 1.411 | 5.49 | 176 | 1.21 | 0.870 | 5.48 | 0.00059 |
| ff_cold_wcs | ff, 1.32 V, -40 C, wcs | 1.370 | 9.29 | 191 | 1.47 | 0.940 | 3.47 | 0.00050 |
| tt_low | tt, 1.08 V, 27 C, typical | 1.359 | 6.40 | 197 | 1.47 | 0.920 | 4.45 | 0.00044 |
| tt_high | tt, 1.32 V, 27 C, typical | 1.365 | 6.87 | 200 | 1.31 | 0.920 | 4.31 | 0.00049 |
| ff_hot_low_bcs | ff, 1.08 V, 125 C, bcs | 1.407 | 3.57 | 209 | 1.41 | 0.876 | 5.70 | 0.00056 |
| ff_hot_low_wcs | ff, 1.08 V, 125 C, wcs | 1.407 | 5.02 | 173 | 1.29 | 0.864 | 5.63 | 0.00053 |

The lowest conversion gain of all runs is 3.00 dB at ss, 125 C, 1.08 V with low-resistance rppd, below the five corners' 3.99 dB at ff_hot ("rc") and at the sizing's 3 dB target, which is held at ff_hot and ss_hot only. The hot corners lose RF gm, and bcs lowers R_L by about 10%, so the crossing of both is the tightest for gain, and it still has 3.0 dB over the limit. From an ideal RF source the lowest IF bandwidth is 173 MHz at ff, 125 C, 1.08 V with high-resistance rppd, above the five corners' 166.6 MHz at ss_hot. The rows with mismatch were not run at the crossings, and the nominal ft bench, which no row judges without mismatch, reads 0.00043 to 0.00059 there.

## Open items

- The drift rows now keep at least 1.47% of margin (3.53% at ss_hot against 5%). The cold corners set the trim's degeneration, because its unit follows the supply as well as the temperature (DT3 in doc/design_review.rst).
- CI judges the cell extracted with capacitance only. With wire resistance one mix run takes 5.7 times as long and one ft run 9.8 times (commit 5b156ec, "Extraction with wire resistance"), and the whole signoff run took 5426 s on six cores at commit ec03e17, so it does not fit the CI time on two cores (PX5 in doc/design_review.rst). No "rc" run has been made of the layout of this commit.
- The output nets left an offset of -0.19 mV with wire resistance on the layout of commit ec03e17, which doubled the nominal dc error at ff_hot and is not mended (PX3).
- The stretch rows for feedthrough at ff_hot (0.00749 against 0.0056), area (61,791 um2 against 10,000 um2) and the untrimmed dc error (7.76% against 5%) are missed. The feedthrough stretch row at tt is met (0.00333). One mix run takes more than the 20 s budgeted per run (DR6).
- The matched layout misses its density targets: the box is 5.12 times the gate area against 2.2, with an aspect of 2.70 against 2 ("Layout").
- The benches' initial guesses are written in their shared template, not taken from sizing.json, because the dc figure moves with them by about 5% of itself at the default tolerance (RP1 in doc/design_review.rst).
- The feedthrough DAC's unit still copies the bias branch, so 20 to 34% of dI returns at the extreme corners (DR18), and the reach scan does not carry that residual.
- The budget's dc drift figure over-reads the cold corners (DT1).
