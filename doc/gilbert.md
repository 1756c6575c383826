# Gilbert-cell multiplier

The cell `gilbert` is a four-quadrant CMOS Gilbert multiplier for a 1.2 V supply, sized by `glamix size` (doc/sizing.md). A PMOS RF pair (M5, M6) steers the 600 uA tail current of M7 into the two source nodes SA and SB of an NMOS quad (M1 to M4), which the LO inputs switch. The NMOS sinks M8 and M9 pull 660 uA out of each source node, so each quad pair carries the difference between its sink and its half of the tail, 360 uA at balance. The quad drains meet at the 700 Ohm rppd loads RLP and RLN, which return to VDD, and the product appears as the differential voltage IFP - IFN. A bias branch takes the 20 uA reference that the block sinks from IBIAS (MB1), mirrors it into the sinks, and through MB2 and the PMOS diode MB3 sets the gate PB of the tail, so the ratio of sink to tail current is fixed by geometry.

The first cut (`designs/gilbert/firstcut.py`, `make firstcut`) is kept as the script that wrote the earlier sizing.json. It is no longer the signed-off cell.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| LOP, LON | input | LO, quad gates (LOP drives M1 and M4, LON drives M2 and M3), common mode V_LOCM |
| RFP, RFN | input | RF, gates of M5 and M6, common mode V_RFCM |
| IFP, IFN | output | differential product on the loads |
| IBIAS | input | 20 uA reference current, sunk by the block |

## Sizes

designs/gilbert/sizing.json is written by `glamix size designs/gilbert/targets.toml` (`make sizing`, commit fb967ef). Every MOS device is drawn in fingers of 10 um, and every finger is an instance of its own in the extracted netlist.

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

The untrimmed error falls as the quad and the loads grow, but not far enough. The largest quad that still meets the IF bandwidth and the LO load has 24 fingers, and there the budget reads 11.7% untrimmed with 4 um loads against the target of 4%. Even 32 fingers, which miss both, read 10.2%. Two things hold it there. The loads' and the quad's output offsets stay at several % of full scale, because each quad pair must carry more than half the tail current (I_S > I_T). The quad's drain and gate capacitance also cap its size through the IF bandwidth and the LO load. After the trim, 24 fingers are the fewest that the budget holds within 4% (3.99%), so the scan leaves one quad size. The 40-sample Monte Carlo of the chosen sizing agrees: 7.9% at tt and 9.8% at ff_hot, untrimmed. **The untrimmed cell cannot meet the target, so Glamix sizes for an output-offset trim.** After an ideal removal of the output offset at zero input and half a 1% trim step, the same samples read 3.3% at tt and 2.9% at ff_hot, inside the target of 4%. The budget reads 4.0% and 3.4%. sizing.json states the range that the trim must cover, 8.83 uA at the output (3.5 sigma of the output offset, 2.52 uA in the budget and 2.17 uA over the samples). The trim itself is issue 11.

### Monte Carlo of the sizing step

40 samples (seeds 1 to 40) of the schematic with the kit's mismatch sections, every finger its own instance, at commit 8fdaae7 (`make sizing`):

| figure, mean + 3 sigma of 40 | tt | ff_hot | target |
|---|---|---|---|
| dc error, untrimmed | 7.85% | 9.84% | (4%, met only with the trim) |
| dc error after an ideal output-offset removal | 2.80% | 2.38% | |
| the same with half a trim step, as judged | 3.30% | 2.88% | at most 4% |
| lo_ft_ratio from the static LO states | 0.0202 | 0.0189 | at most 0.0253 |
| worst sample's transient (seed 8) against its static figure | 0.0218 against 0.0244 | 0.0208 against 0.0227 | |

## Layout

`glamix layout` draws build/gds/gilbert.gds from sizing.json with the kit's SG13_dev PCells, so the netlist and the layout always come from one file. The NMOS devices stand in one column, the PMOS devices and the loads in another, and a channel of vertical Metal3 trunks, one per net, runs between them. Each device has its gates strapped in poly above its active area and its sources and drains gathered on Metal2 bars, which run to the trunks (on Metal4 from the right column). Every NMOS row has a ptap1 strip beside it, joined to a closed ptap1 ring around the core that is tied to VSS, which keeps every N+ area within the 20 um of LU.b. The PMOS devices share one NWell with ntap1 strips between the rows, tied to VDD. The rppd loads sit on the substrate below the NWell. The ports are labelled on their Metal3 trunks in the top cell.

The matched groups are simple rows in this cut. The common-centroid quad, the RF pair and sink arrays with dummies, and the interdigitated loads replace them in a later issue, and each group is drawn by its own placement function so that it can change alone. The bounding box is 63,983 um2 (signoff run of commit fb967ef, below), against the stretch row of 10,000 um2 and 22,259 um2 for the first cut. Each device is one row, so the 93-finger RF pair and the 67-finger sinks set the width. The estimate of the reach scan, 3.65 times the gate area of 11,534 um2 (the first cut's ratio), is 42,100 um2. Even the gate area alone is over the stretch row: the sinks take 8,040 um2 of it, because their matching sets the feedthrough next to the RF pair's (doc/sizing.md).

## Benches

The benches are ngspice decks under benches/gilbert that signoff runs on the extracted netlist. Each drives the cell around V_LOCM = 0.56 V and V_RFCM = 0.38 V, the common modes of sizing.json, with 0.5 pF on each output, and the differential output is IFP - IFN.

| bench | analysis | figures |
|---|---|---|
| supply | operating point | idd_ma |
| dc | DC sweep of both inputs, 11 x 11 points within +/-50 mV | error_pct, k_per_v |
| mix | transient, 100 MHz square LO of 0.4 V peak-to-peak differential with 0.2 ns edges, 101 MHz RF of 50 mV peak differential | conv_gain_db, lo_ft_ratio, lo_ft_dbc |
| ifbw | AC from RF to IF with the LO held at +0.2 V and at -0.2 V | f3db_mhz, gain_1mhz |
| pd | four static exclusive-OR points, then five transients with both inputs square at 100 MHz | kpd_ratio, i0rc_v, kpd_v_per_rad |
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

DRC, LVS and extraction pass. The rows below were measured on the extracted netlist ("c" parasitics) by `signoff run signoff/gilbert.toml -j 7` at commit fb967ef (with only the documents changed in the working tree). The CI run of the closing commit repeats it on two cores.

| corner | supply current (mA, at most 1.5) | conversion gain (dB, at least 0) | IF bandwidth (MHz, at least 150) | dc error (%, at most 5) | kpd_ratio (0.8 to 1.2) | input noise (nV/rtHz, stretch 15) |
|---|---|---|---|---|---|---|
| tt | 1.356 | 6.43 | 311 | 0.98 | 0.969 | 4.33 |
| ss_hot | 1.356 | 4.50 | 256 | 0.74 | 0.940 | 5.77 |
| ss_cold | 1.301 | 8.19 | 266 | 1.47 | 0.978 | 3.60 |
| ff_cold | 1.363 | 7.37 | 383 | 1.00 | 0.981 | 3.45 |
| ff_hot | 1.402 | 3.78 | 361 | 0.61 | 0.949 | 5.51 |

| row | corner | samples | mean | sigma | mean + 3 sigma | limit |
|---|---|---|---|---|---|---|
| lo_feedthrough (V/V) | tt | 40 | 0.0044 | 0.0035 | 0.0151 | 0.0316 |
| lo_feedthrough_ff_hot (V/V) | ff_hot | 40 | 0.0045 | 0.0033 | 0.0146 | 0.0316 |
| dc_transfer_error_mc (%) | tt | 40 | 3.46 | 1.42 | 7.71 | 5 |

Every binding row is met except dc_transfer_error_mc, which reads 7.71% of full scale against 5% untrimmed. The first cut read 30.0%, and the schematic Monte Carlo of the sizing step predicted 7.85%. The sizing is made for the output-offset trim of issue 11, so that row stays pending. Against the first cut (CI run of 405cd73) the gain at ff_hot fell from 5.87 to 3.78 dB, with 3.68 dB predicted by the sizing, and the IF bandwidth rose from 190 to 256 MHz at its lowest. The feedthrough at tt fell from 0.0156 to 0.0151, and the supply current rose from 1.187 to 1.402 mA at its highest (1.404 mA predicted). The stretch rows: feedthrough 0.0151 (tt) and 0.0146 (ff_hot) against 0.0056, missed; input noise 5.77 nV/rtHz at ss_hot against 15, met; area 63,983 um2 against 10,000 um2, missed.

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

- dc_transfer_error_mc is unmet untrimmed (pending); the output-offset trim that the sizing is made for is issue 11.
- The area stretch row is missed by a factor of six, and one mix run takes longer than the architecture's 20 s.
- The common-centroid layout, its matching check and the layout margins are not built.
- The three layout and circuit faults are not planted.
