# Gilbert-cell multiplier

The cell `gilbert` is a four-quadrant CMOS Gilbert multiplier for a 1.2 V supply, sized by `glamix size` (doc/sizing.md). A PMOS RF pair (M5, M6) steers the 600 uA tail current of M7 into the two source nodes SA and SB of an NMOS quad (M1 to M4), which the LO inputs switch. The NMOS sinks M8 and M9 pull 660 uA out of each source node, so each quad pair carries the difference between its sink and its half of the tail, 360 uA at balance. The quad drains meet at the 700 Ohm rppd loads RLP and RLN, which return to VDD, and the product appears as the differential voltage IFP - IFN. A bias branch takes the 20 uA reference that the block sinks from IBIAS (MB1), mirrors it into the sinks, and through MB2 and the PMOS diode MB3 sets the gate PB of the tail, so the ratio of sink to tail current is fixed by geometry.

A sign-magnitude current DAC on the outputs trims the output offset that mismatch leaves. Its unit currents are copied from the bias branch, and the trim bits TSIGN and TRIM3 to TRIM0 are ports at CMOS levels, so a calibration at zero input sets them once per part.

The first cut (`designs/gilbert/firstcut.py`, `make firstcut`) is kept as the script that wrote the earlier sizing.json. It is no longer the signed-off cell.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| LOP, LON | input | LO, quad gates (LOP drives M1 and M4, LON drives M2 and M3), common mode V_LOCM |
| RFP, RFN | input | RF, gates of M5 and M6, common mode V_RFCM |
| IFP, IFN | output | differential product on the loads |
| IBIAS | input | 20 uA reference current, sunk by the block |
| TSIGN | input | trim sign, VSS or VDD; high steers the trim current from IFP, which lowers IFP - IFN |
| TRIM3 to TRIM0 | input | trim magnitude, VSS or VDD, TRIM3 the largest bit (8 units) |

## Sizes

designs/gilbert/sizing.json is written by `glamix size designs/gilbert/targets.toml` (`make sizing`). The core devices are those of commit fb967ef, and the trim devices were added at commit bd0bdee. Every MOS device is drawn in fingers of 10 um, and every finger is an instance of its own in the extracted netlist.

| device | role | model | W (um) | L (um) | fingers | D G S B |
|---|---|---|---|---|---|---|
| M1 | quad | sg13_lv_nmos | 240 | 0.75 | 24 | IFN LOP SA VSS |
| M2 | quad | sg13_lv_nmos | 240 | 0.75 | 24 | IFP LON SA VSS |
| M3 | quad | sg13_lv_nmos | 240 | 0.75 | 24 | IFN LON SB VSS |
| M4 | quad | sg13_lv_nmos | 240 | 0.75 | 24 | IFP LOP SB VSS |
| M5 | RF pair | sg13_lv_pmos | 930 | 1 | 93 | SA RFP TAIL VDD |
| M6 | RF pair | sg13_lv_pmos | 930 | 1 | 93 | SB RFN TAIL VDD |
| M7 | tail | sg13_lv_pmos | 570 | 1 | 57 | TAIL PB VDD VDD |
| M8 | sink | sg13_lv_nmos | 670 | 6 | 67 | SA IBIAS VSS VSS |
| M9 | sink | sg13_lv_nmos | 670 | 6 | 67 | SB IBIAS VSS VSS |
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

V_LOCM = 0.56 V and V_RFCM = 0.38 V come from Glamix's headroom search over the five corners in the balanced and exclusive-OR states. The smallest margin is 36.7 mV, on M6 at ff_hot in an exclusive-OR state (doc/sizing.md, "Result").

## Operating point at tt

Schematic netlist, 27 C, 1.2 V, balanced inputs. Made at commit fb967ef by `PDK=ihp-sg13g2 python3 designs/gilbert/operating_point.py`. IDD is 1.356 mA and both outputs sit at 0.949 V.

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

| quad fingers | load width (um) | untrimmed (%) | trimmed (%) | feedthrough | gain (dB) | IF bandwidth (MHz) | LO load (pF) | gate area (um2) | misses |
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

The untrimmed error falls as the quad and the loads grow, but not far enough. The largest quad that still meets the IF bandwidth and the LO load has 24 fingers, and there the budget reads 11.7% untrimmed with 4 um loads against the target of 4%. Even 32 fingers, which miss both, read 10.2%. Two things hold it there. The loads' and the quad's output offsets stay at several % of full scale, because each quad pair must carry more than half the tail current (I_S > I_T). The quad's drain and gate capacitance also cap its size through the IF bandwidth and the LO load. After the trim, 24 fingers are the fewest that the budget holds within 4% (3.99%), so the scan leaves one quad size. The 40-sample Monte Carlo of the chosen sizing agrees: 7.9% at tt and 9.8% at ff_hot, untrimmed. **The untrimmed cell cannot meet the target, so Glamix sizes for an output-offset trim.** After an ideal removal of the output offset at zero input and half a 1% trim step, the same samples read 3.3% at tt and 2.9% at ff_hot, inside the target of 4%. The budget reads 4.0% and 3.4%. sizing.json states the range that the trim must cover, 8.83 uA at the output (3.5 sigma of the output offset, 2.52 uA in the budget and 2.17 uA over the samples). The trim below covers it.

### Monte Carlo of the sizing step

40 samples (seeds 1 to 40) of the schematic with the kit's mismatch sections, every finger its own instance, at commit 8fdaae7 (`make sizing`):

| figure, mean + 3 sigma of 40 | tt | ff_hot | target |
|---|---|---|---|
| dc error, untrimmed | 7.85% | 9.84% | (4%, met only with the trim) |
| dc error after an ideal output-offset removal | 2.80% | 2.38% | |
| the same with half a trim step, as judged | 3.30% | 2.88% | at most 4% |
| lo_ft_ratio from the static LO states | 0.0202 | 0.0189 | at most 0.0253 |
| worst sample's transient (seed 8) against its static figure | 0.0218 against 0.0244 | 0.0208 against 0.0227 | |

## Output-offset trim

The trim is a sign-magnitude current DAC that draws its current from IFP or IFN, which lowers that output by the current times R_L. MTR, a PMOS on PB at MB3's length, copies the bias branch into a diode of six unit NMOS (node ND). Fifteen more units of the same size (2/8 um) mirror it, in groups of 8, 4, 2 and 1 for the bits TRIM3 to TRIM0, so the unit current is a ratio of like devices. A bit that is set steers its units' current through MTEk to the node D, and a bit that is clear dumps it into VDD through the PMOS MTQk, so the units never leave saturation and no node of the DAC floats. MTSP connects D to IFP when TSIGN is high, and MTSN connects it to IFN through the inverter's TSIGNB otherwise. The DAC draws the same 15 uA from VDD at every code.

### Bits

`glamix size` chooses the bits (doc/sizing.md, "Trim DAC"). The tables give a unit current of 0.745 uA, a step of 0.90% of the 83.1 uA full scale at tt. Three bits would reach 5.2 uA and four reach 11.2 uA, against the 8.83 uA that the Monte Carlo asks for, so the DAC has four magnitude bits and a sign. A fifth bit would halve the step, but its 16 units would pass the supply target of 1.42 mA.

The step was simulated on the schematic at tt with eight units on. The figures come from one run, outside CI, of the deck of the `steps` fixture in `tests/test_trim.py` at commit f831cf5. In every CI run, `python3 -m pytest tests/test_trim.py` checks the single-ended step within 10% of the hand calculation and the full code against the wanted range:

| figure | value |
|---|---|
| unit current, plain width ratio (20 uA x 3.7/20 / 6) | 0.617 uA |
| unit current in sizing.json, from the tables | 0.745 uA |
| step at the output that the current leaves | 0.489 mV, 6.2% under the tables' unit current times 699.9 Ohm |
| step of IFP - IFN | 0.452 mV, 0.78% of the 58.2 mV full scale |
| full code of IFP - IFN | 6.78 mV, 9.68 uA through R_L against 8.83 uA wanted |

The step across the outputs is 8% smaller than at one output, because the quad's output conductance passes part of the drop on to the other output (TR3 in doc/design_review.rst). The tables read the unit current 6% high, mostly because MTR and the units see drain voltages between the tables' grid points. The test holds the single-ended step within 10% of the unit current times R_L, and the full code of the differential step above the wanted range.

### Calibration in the benches

The dc and pd benches search the code of each run at Vx = Vy = 0 before they measure. The sign comes first, from the untrimmed offset: TSIGN is set when IFP - IFN is positive. The bits follow from TRIM3 down, each kept while the offset keeps its sign. A last step takes one code more when that leaves the smaller offset, so the search ends within half a step of zero on a monotonic DAC. `tests/test_trim.py` compares it with all 31 codes on sample 8. An offset beyond the full code ends at code 15 with `trim_saturated = 1` and the line "trim saturated", and the grid then measures with that code, so the figure counts the offset that is left. Each run prints `trim_code` (positive when TSIGN is high), `trim_offset_untrimmed_mv` and `trim_offset_left_mv`.

The bits are set with `alter` on the bench's bit sources rather than with `alterparam`, because `alterparam` needs a `reset`, which parses the deck and the kit's models again at each of the search's seven operating points. `alter` changes only the source, so the sample's mismatch stays as it is. The dc and pd benches also give `.nodeset` guesses on IFP, IFN and IBIAS. Without them each operating point fell back to gmin stepping (TR1).

The dc bench then measures the 11 x 11 grid with the code (`error_pct`) and with code zero (`error_untrimmed_pct`). A part is calibrated once, at test, so the bench searches a second time at 27 C and 1.2 V (`alter vdd` and `option temp`), restores the corner's supply and temperature, and measures the grid with that code held (`error_drift_pct`, `trim_code_calibration`, `trim_drift_offset_mv`). A signoff run has one process, so this calibration runs on the sample's own process, where the issue asks for the code found at tt. `benches/gilbert/trim_codes.py` measures both. It searches every seed at tt, ss_hot and ff_hot with the dc bench, and then holds each seed's tt code at ss_hot and ff_hot. Run with `--netlist` on the extracted netlist of the signoff run of commit f831cf5 (`python3 benches/gilbert/trim_codes.py --netlist build/signoff/gilbert/spec/dc/tt/cells.spice`, the script of commit f339ab8, 40 seeds), it reproduces that run's figures exactly, so its samples are signoff's:

| figure, mean + 3 sigma of 40 | ss_hot | ff_hot |
|---|---|---|
| code searched at the corner | 2.90% | 2.75% |
| code of 27 C and 1.2 V on the sample's process held (the signoff row) | 4.56% | 4.85% |
| tt code held | 4.32% | 4.95% |
| untrimmed | 9.16% | 8.10% |

The code of 27 C differs from the tt code in 4 of 40 samples at ss and 3 at ff, each by one step. The tt code held also meets the limit, with 0.05% to spare at ff_hot. This check is not part of CI, and signoff/pending keeps it open as a tool row.

### Measured

`signoff run signoff/gilbert.toml -j 6` at commit f831cf5 (extracted, 40 samples at each corner):

| row | corner | mean | sigma | mean + 3 sigma | limit |
|---|---|---|---|---|---|
| dc_transfer_error_mc, trimmed at the corner | tt | 1.83% | 0.41% | 3.05% | 5% |
| dc_transfer_error_mc_drift, code of 27 C and 1.2 V held | ss_hot | 2.17% | 0.80% | 4.56% | 5% |
| dc_transfer_error_mc_drift, code of 27 C and 1.2 V held | ff_hot | 2.16% | 0.90% | 4.85% | 5% |
| dc_transfer_error_mc_untrimmed (stretch) | tt | 3.32% | 1.24% | 7.03% | 5% |

Over the 40 samples at tt the codes run from -5 to +5, no sample saturates, and the offset falls from -2.44 to 2.51 mV untrimmed to -0.24 to 0.19 mV. Searched at the hot corners themselves, the error would be 2.90% (ss_hot) and 2.75% (ff_hot), and untrimmed it is 9.16% and 8.10%. With the calibration code held, up to 0.81 mV of offset is left at the hot corners, so the drift row has the least margin of the binding and own rows (TR4). The nominal corners all find code 0.

## Layout

`glamix layout` draws build/gds/gilbert.gds from sizing.json with the kit's SG13_dev PCells, so the netlist and the layout always come from one file. The NMOS devices stand in one column, the PMOS devices and the loads in another, and a channel of vertical Metal3 trunks, one per net, runs between them. Each device has its gates strapped in poly above its active area and its sources and drains gathered on Metal2 bars, which run to the trunks (on Metal4 from the right column). Every NMOS row has a ptap1 strip beside it, joined to a closed ptap1 ring around the core that is tied to VSS, which keeps every N+ area within the 20 um of LU.b. The PMOS devices share one NWell with ntap1 strips between the rows, tied to VDD. The rppd loads sit on the substrate below the NWell. The ports are labelled on their Metal3 trunks in the top cell.

The trim DAC uses the free width that the right-aligned NMOS rows leave on their left. Its 21 units stand in one row against MB1, in the order MTD x3, MTU3 x4, MTU2 x2, MTU1, MTU0, MTU1, MTU2 x2, MTU3 x4, MTD x3, so that every bit and the diode are centred on the same point. Their gates (ND) and sources share Metal2 straps, and each drain rises on Metal3 to a Metal2 track that crosses MB1 between its drain and source bars on its way to the trunk. The NMOS switches stand in two more such rows against MB2 and M1, with the sign switches next to the host, so the IFP and IFN tracks cross only the host (TR2 in doc/design_review.rst). The trim PMOS sit in the NWell to the right of MB3 and M7. The trim adds twelve 0.6 um trunks to the channel and no height.

The matched groups are simple rows in this cut. The common-centroid quad, the RF pair and sink arrays with dummies, and the interdigitated loads replace them in a later issue, and each group is drawn by its own placement function so that it can change alone. The bounding box is 65,548 um2 (603.0 x 108.7 um, signoff run of commit f831cf5), against the stretch row of 10,000 um2, 63,983 um2 before the trim and 22,259 um2 for the first cut. Each device is one row, so the 93-finger RF pair and the 67-finger sinks set the width. The estimate of the reach scan, 3.65 times the gate area of 11,534 um2 (the first cut's ratio), is 42,100 um2. Even the gate area alone is over the stretch row: the sinks take 8,040 um2 of it, because their matching sets the feedthrough next to the RF pair's (doc/sizing.md).

## Benches

The benches are ngspice decks under benches/gilbert that signoff runs on the extracted netlist. Each drives the cell around V_LOCM = 0.56 V and V_RFCM = 0.38 V, the common modes of sizing.json, with 0.5 pF on each output, and the differential output is IFP - IFN. The mix, ifbw and noise benches hold the trim at code zero, and the supply bench at its full code, although the DAC draws the same current at every code.

| bench | analysis | figures |
|---|---|---|
| supply | operating point, trim at its full code | idd_ma |
| dc | trim search at zero input, then DC sweeps of both inputs, 11 x 11 points within +/-50 mV, with the code, untrimmed and with the code of 27 C and 1.2 V | error_pct, k_per_v, error_untrimmed_pct, error_drift_pct, trim_code, trim_offset_untrimmed_mv, trim_offset_left_mv, trim_saturated, trim_code_calibration, trim_drift_offset_mv |
| mix | transient, 100 MHz square LO of 0.4 V peak-to-peak differential with 0.2 ns edges, 101 MHz RF of 50 mV peak differential | conv_gain_db, lo_ft_ratio, lo_ft_dbc |
| ifbw | AC from RF to IF with the LO held at +0.2 V and at -0.2 V | f3db_mhz, gain_1mhz |
| pd | trim search at zero input, four static exclusive-OR points, then five transients with both inputs square at 100 MHz | kpd_ratio, i0rc_v, kpd_v_per_rad, trim_code |
| noise | .noise at 1 MHz with the LO held at +0.2 V | vin_nv, vout_nv, gain |

The mix deck writes IFP - IFN, and mix_post.py takes exactly 1 us after 50 ns of settling, resamples it at 10 ps and computes the 1 MHz and 100 MHz lines with a numpy DFT at those frequencies (glamix/spectrum.py). We do not use ngspice's fourier command, because its default grid folds the 201 MHz product onto the IF. The conversion gain is the IF line over 50 mV and the feedthrough is the LO line over the IF line.

The maximum timestep of the mix bench was chosen by halving it on the extracted netlist at tt with `benches/gilbert/convergence.py` (1.1 us record, 100 ns of settling). The first record ran on the first cut before the bench was committed in 405cd73, on a working tree based on commit a1ea8e0.

| maximum step (ps) | gain (dB) | lo_ft_ratio | time (s) | gain, seed 2 (dB) | lo_ft_ratio, seed 2 | time (s) |
|---|---|---|---|---|---|---|
| 200 | 8.7117 | 0.0011653 | 12.6 | 8.6106 | 0.010232 | 11.4 |
| 100 | 8.7197 | 0.0011753 | 17.1 | 8.6187 | 0.010220 | 18.3 |
| 50 | 8.7205 | 0.0011597 | 29.6 | 8.6194 | 0.010218 | 27.6 |
| 25 | 8.7205 | 0.0011482 | 60.5 | 8.6193 | 0.010218 | 54.7 |

Going from 200 ps to 100 ps moved the figures by 0.008 dB and 0.85% (0.12% on the mismatch sample), inside the rule of 0.1 dB and 2%. A settling of 20, 50 or 100 ns gave the same figures within 0.02%, so the bench uses 50 ns.

Glamix's sizing has 481 finger instances against the first cut's 113, and one mix run at 200 ps took 49.0 s on one thread (`make bench-time` on the extracted netlist of a signoff run of this sizing, on a working tree based on commit a238995 with the devices that 07a8b2d committed). With 85 mix runs in a signoff run, that would take about 35 minutes of the 60 that CI has on two cores. The halving was run again on that extracted netlist, `python3 convergence.py --start 800p --steps 3 --all` and the same with `--seed 8`, on a working tree based on commit a238995 with the new sizing:

| maximum step (ps) | gain (dB) | lo_ft_ratio | time (s) | gain, seed 8 (dB) | lo_ft_ratio, seed 8 | time (s) |
|---|---|---|---|---|---|---|
| 800 | 6.3271 | 0.0015054 | 27.8 | 6.3944 | 0.0043526 | 33.9 |
| 400 | 6.4324 | 0.0012179 | 39.4 | 6.4998 | 0.0043048 | 39.2 |
| 200 | 6.4629 | 0.0011943 | 62.6 | 6.5303 | 0.0042981 | 55.3 |

From 400 ps to 200 ps the gain moved by 0.031 dB on both runs, and the ratio by 1.94% nominal and 0.16% on the sample, inside the same rule, so the bench now uses 400 ps. The nominal ratio (0.0012) is far below any limit, and the sample's ratio moved by 0.16%. The two runs went in parallel with other work on a shared machine, so their times are relative only. The architecture's budget of 20 s per run is still missed (DR6 in doc/design_review.rst).

The pd bench first holds both inputs at +/-0.2 V differential in the four sign combinations. I0 Rc is half the difference between the mean output of the two like-sign states and that of the two unlike-sign states. Five transients then drive both inputs with 100 MHz squares of 0.4 V peak-to-peak differential, with the RF delayed by pi/4 to 3pi/4. Each settles for 5 ns from its operating point and is averaged over the next whole period (a 50 ns settling moved kpd_ratio by at most 0.24%). Two inputs in phase hold a like-sign state, so the average of IFP - IFN falls with phase. Kpd is minus the least-squares slope, and kpd_ratio is Kpd over 2 |I0 Rc| / pi. With the magnitude in the denominator a swapped output reads -1 and fails the row. The characteristic is shifted by 21 to 32 degrees of RF lag (0.6 to 0.9 ns), so the 90 degree average is -0.13 to -0.15 V instead of zero. We have not yet traced the delay.

The noise bench drives the RF pair from one AC source through behavioural sources at the RF common mode plus and minus half its value, so ngspice refers the noise of IFP - IFN to the differential RF voltage. It prints no figure when the gain at 1 MHz is 1e-3 or less or a density is not positive, because ngspice clamps the gain at 1e-10 and a dead path would read as a large finite figure. At tt it reads 5.0 nV/rtHz against 3.8 nV/rtHz from 4kT gamma/gm of the RF pair and sinks plus the loads (gamma = 2/3). The rest is a higher gamma and flicker noise, which is still visible at 1 MHz.

## Measured rows

DRC, LVS and extraction pass. The rows below were measured on the extracted netlist ("c" parasitics) by `signoff run signoff/gilbert.toml -j 6` at commit f831cf5, which ended SIGNOFF PASS. The CI run of the closing commit repeats it on two cores.

| corner | supply current (mA, at most 1.5) | conversion gain (dB, at least 0) | IF bandwidth (MHz, at least 150) | dc error (%, at most 5) | kpd_ratio (0.8 to 1.2) | input noise (nV/rtHz, stretch 15) |
|---|---|---|---|---|---|---|
| tt | 1.371 | 6.43 | 303 | 1.01 | 0.968 | 4.33 |
| ss_hot | 1.371 | 4.50 | 251 | 0.74 | 0.939 | 5.77 |
| ss_cold | 1.315 | 8.19 | 260 | 1.47 | 0.977 | 3.60 |
| ff_cold | 1.380 | 7.37 | 372 | 1.00 | 0.980 | 3.45 |
| ff_hot | 1.419 | 3.78 | 352 | 0.62 | 0.949 | 5.51 |

| row | corner | samples | mean | sigma | mean + 3 sigma | limit |
|---|---|---|---|---|---|---|
| lo_feedthrough (V/V) | tt | 40 | 0.0053 | 0.0040 | 0.0174 | 0.0316 |
| lo_feedthrough_ff_hot (V/V) | ff_hot | 40 | 0.0052 | 0.0038 | 0.0166 | 0.0316 |
| dc_transfer_error_mc (%) | tt | 40 | 1.83 | 0.41 | 3.05 | 5 |
| dc_transfer_error_mc_drift (%) | ss_hot | 40 | 2.17 | 0.80 | 4.56 | 5 |
| dc_transfer_error_mc_drift (%) | ff_hot | 40 | 2.16 | 0.90 | 4.85 | 5 |
| dc_transfer_error_mc_untrimmed (%, stretch) | tt | 40 | 3.32 | 1.24 | 7.03 | 5 |

Every binding row and every own row is met. The supply current includes the DAC's 15 uA, and the supply bench holds the trim at its full code. The IF bandwidth at ss_hot is 251 MHz against 256 MHz before the trim, because of the sign switches and their tracks on the outputs. The dc error without mismatch is that of code 0, which the search finds at every nominal corner.

The mismatch rows moved more than the circuit did. The untrimmed error at tt reads 7.03% against 7.71% before the trim (commit fb967ef), and the feedthrough 0.0174 against 0.0151 at tt and 0.0166 against 0.0146 at ff_hot, while the nominal feedthrough stays at 0.0011 at tt. A run of the working tree of commit bd0bdee, whose only differences in the cell were the places of the trim arrays, read 7.82% and 0.0144. The likely cause, not yet shown, is that a seed's random draws follow the order of the instances in the extracted netlist, which the trim devices changed, so each run drew a different set of 40 samples. The stretch rows: feedthrough 0.0174 (tt) and 0.0166 (ff_hot) against 0.0056, missed; input noise 5.77 nV/rtHz at ss_hot against 15, met; the untrimmed dc error 7.03% against 5%, missed; area 65,548 um2 against 10,000 um2, missed.

## Crossings

The five corners pair slow transistors with high-resistance rppd and fast with low, at the supply ends. Every bench ran once at each crossing that they leave out, outside CI and without mismatch, with `signoff sim signoff/crossings.toml supply dc mix ifbw pd noise --corner CORNER --samples 0 -j 1 --out /tmp/xc_CORNER` on the extracted netlist of commit fb967ef (working tree with only the documents changed). Every row is met at every crossing.

| crossing | process, VDD, temperature, rppd | IDD (mA) | gain (dB) | IF bandwidth (MHz) | dc error (%) | kpd_ratio | noise (nV/rtHz) |
|---|---|---|---|---|---|---|---|
| ss_hot_bcs | ss, 1.08 V, 125 C, bcs | 1.357 | 2.91 | 334 | 0.68 | 0.948 | 5.85 |
| ss_cold_bcs | ss, 1.08 V, -40 C, bcs | 1.302 | 6.54 | 357 | 1.34 | 0.984 | 3.64 |
| ff_hot_wcs | ff, 1.32 V, 125 C, wcs | 1.402 | 5.40 | 273 | 0.66 | 0.943 | 5.44 |
| ff_cold_wcs | ff, 1.32 V, -40 C, wcs | 1.363 | 9.03 | 282 | 1.14 | 0.976 | 3.42 |
| tt_low | tt, 1.08 V, 27 C, typical | 1.353 | 6.19 | 308 | 1.06 | 0.969 | 4.40 |
| tt_high | tt, 1.32 V, 27 C, typical | 1.357 | 6.62 | 315 | 0.91 | 0.970 | 4.27 |
| ff_hot_low_bcs | ff, 1.08 V, 125 C, bcs | 1.399 | 3.39 | 356 | 0.66 | 0.947 | 5.66 |
| ff_hot_low_wcs | ff, 1.08 V, 125 C, wcs | 1.398 | 4.98 | 267 | 0.73 | 0.938 | 5.58 |

The lowest conversion gain of all runs is 2.91 dB at ss, 125 C, 1.08 V with low-resistance rppd, below the five corners' 3.78 dB at ff_hot and below the sizing's 3 dB target, which is held at ff_hot and ss_hot only. The hot corners lose RF gm, and bcs lowers R_L by about 10%, so the crossing of both is the tightest for gain. It still has 2.9 dB over the limit. The rows with mismatch were not run at the crossings. A nominal run of the mix bench gives lo_ft_ratio from 0.0009 to 0.0016 there, which no row judges.

## Open items

- dc_transfer_error_mc_drift is met with the least margin of all rows (4.85% at ff_hot against 5%), because the offset that the trim cancels at 27 C moves with temperature (TR4). Holding the tt code instead, which signoff cannot do within one run, reads 4.95% in our own check, which CI does not run.
- The area stretch row is missed by a factor of six, and one mix run takes longer than the architecture's 20 s.
- The common-centroid layout of the core groups, its matching check and the layout margins are not built.
- The three layout and circuit faults are not planted.
- The optional second DAC on the folded nodes SA and SB, which would null the RF side's imbalance and lower the feedthrough, is not built.
