# Gilbert-cell multiplier, first cut

The cell `gilbert` is a four-quadrant CMOS Gilbert multiplier for a 1.2 V supply. A PMOS RF pair (M5, M6) steers the tail current of M7 into the two source nodes SA and SB of an NMOS quad (M1 to M4), which the LO inputs switch. The NMOS sinks M8 and M9 pull 550 uA out of each source node, so each quad pair carries the difference between its sink and its half of the 500 uA tail, 300 uA at balance. The quad drains meet at the rppd loads RLP and RLN, which return to VDD, and the product appears as the differential voltage IFP - IFN. A bias branch takes the 20 uA reference that the block sinks from IBIAS (MB1), mirrors it into the sinks, and through MB2 and the PMOS diode MB3 sets the gate PB of the tail, so the ratio of sink to tail current is fixed by geometry.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| LOP, LON | input | LO, quad gates (LOP drives M1 and M4, LON drives M2 and M3), common mode V_LOCM |
| RFP, RFN | input | RF, gates of M5 and M6, common mode V_RFCM |
| IFP, IFN | output | differential product on the loads |
| IBIAS | input | 20 uA reference current, sunk by the block |

## Sizes

The sizes are the first cut of `designs/gilbert/firstcut.py` (commit d13c343, `make firstcut`). The core takes the plan's checked starting point. The bias legs were trimmed from tt operating points, because plain width ratios left the sink and tail currents about 20% off.

| device | role | model | W (um) | L (um) | fingers | D G S B |
|---|---|---|---|---|---|---|
| M1 | quad | sg13_lv_nmos | 80 | 0.18 | 8 | IFN LOP SA VSS |
| M2 | quad | sg13_lv_nmos | 80 | 0.18 | 8 | IFP LON SA VSS |
| M3 | quad | sg13_lv_nmos | 80 | 0.18 | 8 | IFN LON SB VSS |
| M4 | quad | sg13_lv_nmos | 80 | 0.18 | 8 | IFP LOP SB VSS |
| M5 | RF pair | sg13_lv_pmos | 600 | 1 | 20 | SA RFP TAIL VDD |
| M6 | RF pair | sg13_lv_pmos | 600 | 1 | 20 | SB RFN TAIL VDD |
| M7 | tail | sg13_lv_pmos | 320 | 1 | 16 | TAIL PB VDD VDD |
| M8 | sink | sg13_lv_nmos | 300 | 8 | 10 | SA IBIAS VSS VSS |
| M9 | sink | sg13_lv_nmos | 300 | 8 | 10 | SB IBIAS VSS VSS |
| MB1 | bias | sg13_lv_nmos | 12.82 | 8 | 1 | IBIAS IBIAS VSS VSS |
| MB2 | bias | sg13_lv_nmos | 12.82 | 8 | 1 | PB IBIAS VSS VSS |
| MB3 | bias | sg13_lv_pmos | 10.54 | 1 | 1 | PB PB VDD VDD |
| RLP, RLN | load | rppd | 2 | 9.7 | | VDD to IFP, VDD to IFN, bulk VSS |

The common modes were picked by sweeping V_LOCM from 0.70 to 0.90 V and V_RFCM from 0.15 to 0.35 V in 25 mV steps at the five corners in the balanced state, keeping the pair whose worst saturation margin (|VDS| - |VDSsat|) is largest. The choice is V_LOCM = 0.80 V and V_RFCM = 0.20 V.

| corner | IDD (mA) | smallest margin (mV) | device |
|---|---|---|---|
| tt | 1.141 | 135.1 | M8 |
| ss_hot | 1.095 | 44.3 | M7 |
| ss_cold | 1.161 | 66.6 | M7 |
| ff_cold | 1.187 | 196.7 | MB1 |
| ff_hot | 1.114 | 49.1 | M5 |

The margin is smallest on the tail M7 at ss_hot (44.3 mV), followed by the RF pair at ff_hot (49.1 mV). Only the balanced state was checked. The exclusive-OR state, in which the RF pair is tightest, is checked by the sizing procedure of a later issue.

## Operating point at tt

Schematic netlist, 27 C, 1.2 V, balanced inputs. Made at commit 2149e25 by `PDK=ihp-sg13g2 OMP_NUM_THREADS=1 python3 designs/gilbert/operating_point.py`. IDD is 1.141 mA and both outputs sit at 0.815 V.

| device | ID (uA) | VGS (V) | VDS (V) | VDSsat (V) | margin (mV) | gm (mS) | gm/ID (1/V) |
|---|---|---|---|---|---|---|---|
| M1 to M4 | 149.3 | 0.402 | 0.417 | 0.125 | 292.0 | 3.115 | 20.9 |
| M5, M6 | 251.5 | 0.614 | 0.416 | 0.144 | 271.7 | 3.595 | 14.3 |
| M7 | 503.0 | 0.566 | 0.386 | 0.198 | 187.5 | 4.543 | 9.0 |
| M8, M9 | 550.0 | 0.434 | 0.398 | 0.263 | 135.1 | 3.745 | 6.8 |
| MB1 | 20.0 | 0.434 | 0.434 | 0.248 | 186.2 | 0.145 | 7.3 |
| MB2 | 20.6 | 0.434 | 0.634 | 0.248 | 386.2 | 0.148 | 7.2 |
| MB3 | 20.5 | 0.566 | 0.566 | 0.210 | 356.4 | 0.174 | 8.4 |

## Layout

`glamix layout` draws build/gds/gilbert.gds from sizing.json with the kit's SG13_dev PCells, so the netlist and the layout always come from one file. The NMOS devices stand in one column, the PMOS devices and the loads in another, and a channel of vertical Metal3 trunks, one per net, runs between them. Each device has its gates strapped in poly above its active area and its sources and drains gathered on Metal2 bars, which run to the trunks (on Metal4 from the right column). Every NMOS row has a ptap1 strip beside it, joined to a closed ptap1 ring around the core that is tied to VSS, which keeps every N+ area within the 20 um of LU.b. The PMOS devices share one NWell with ntap1 strips between the rows, tied to VDD. The rppd loads sit on the substrate below the NWell. The ports are labelled on their Metal3 trunks in the top cell.

The matched groups are simple rows in this cut. The common-centroid quad, the RF pair and sink arrays with dummies, and the interdigitated loads replace them in a later issue, and each group is drawn by its own placement function so that it can change alone. The bounding box is 22,259 um2 (signoff run of the CI run below), against the stretch row of 10,000 um2.

## Benches

The benches are ngspice decks under benches/gilbert that signoff runs on the extracted netlist. Each drives the cell around V_LOCM = 0.80 V and V_RFCM = 0.20 V with 0.5 pF on each output, and the differential output is IFP - IFN.

| bench | analysis | figures |
|---|---|---|
| supply | operating point | idd_ma |
| dc | DC sweep of both inputs, 11 x 11 points within +/-50 mV | error_pct, k_per_v |
| mix | transient, 100 MHz square LO of 0.4 V peak-to-peak differential with 0.2 ns edges, 101 MHz RF of 50 mV peak differential | conv_gain_db, lo_ft_ratio, lo_ft_dbc |
| ifbw | AC from RF to IF with the LO held at +0.2 V and at -0.2 V | f3db_mhz, gain_1mhz |
| pd | four static exclusive-OR points, then five transients with both inputs square at 100 MHz | kpd_ratio, i0rc_v, kpd_v_per_rad |
| noise | .noise at 1 MHz with the LO held at +0.2 V | vin_nv, vout_nv, gain |

The mix deck writes IFP - IFN, and mix_post.py takes exactly 1 us after 50 ns of settling, resamples it at 10 ps and computes the 1 MHz and 100 MHz lines with a numpy DFT at those frequencies (glamix/spectrum.py). We do not use ngspice's fourier command, because its default grid folds the 201 MHz product onto the IF. The conversion gain is the IF line over 50 mV and the feedthrough is the LO line over the IF line.

The maximum timestep of the mix bench was chosen by halving it on the extracted netlist at tt with `benches/gilbert/convergence.py` (1.1 us record, 100 ns of settling). It ran before the bench was committed in 405cd73, on a working tree based on commit a1ea8e0.

| maximum step (ps) | gain (dB) | lo_ft_ratio | time (s) | gain, seed 2 (dB) | lo_ft_ratio, seed 2 | time (s) |
|---|---|---|---|---|---|---|
| 200 | 8.7117 | 0.0011653 | 12.6 | 8.6106 | 0.010232 | 11.4 |
| 100 | 8.7197 | 0.0011753 | 17.1 | 8.6187 | 0.010220 | 18.3 |
| 50 | 8.7205 | 0.0011597 | 29.6 | 8.6194 | 0.010218 | 27.6 |
| 25 | 8.7205 | 0.0011482 | 60.5 | 8.6193 | 0.010218 | 54.7 |

Going from 200 ps to 100 ps moved the figures by 0.008 dB and 0.85% (0.12% on the mismatch sample), inside the rule of 0.1 dB and 2%, so the bench uses 200 ps. A settling of 20, 50 or 100 ns gave the same figures within 0.02%, so it uses 50 ns. `make bench-time` prints the time of one mix run on the extracted netlist of the last signoff run, which read 9.5 to 9.6 s on one thread. The times above were taken with another run in parallel on a shared machine.

The pd bench first holds both inputs at +/-0.2 V differential in the four sign combinations. I0 Rc is half the difference between the mean output of the two like-sign states and that of the two unlike-sign states. Five transients then drive both inputs with 100 MHz squares of 0.4 V peak-to-peak differential, with the RF delayed by pi/4 to 3pi/4. Each settles for 5 ns from its operating point and is averaged over the next whole period (a 50 ns settling moved kpd_ratio by at most 0.24%). Two inputs in phase hold a like-sign state, so the average of IFP - IFN falls with phase. Kpd is minus the least-squares slope, and kpd_ratio is Kpd over 2 |I0 Rc| / pi. With the magnitude in the denominator a swapped output reads -1 and fails the row. The characteristic is shifted by 21 to 32 degrees of RF lag (0.6 to 0.9 ns), so the 90 degree average is -0.13 to -0.15 V instead of zero. We have not yet traced the delay.

The noise bench drives the RF pair from one AC source through behavioural sources at the RF common mode plus and minus half its value, so ngspice refers the noise of IFP - IFN to the differential RF voltage. It prints no figure when the gain at 1 MHz is 1e-3 or less or a density is not positive, because ngspice clamps the gain at 1e-10 and a dead path would read as a large finite figure. At tt it reads 5.0 nV/rtHz against 3.8 nV/rtHz from 4kT gamma/gm of the RF pair and sinks plus the loads (gamma = 2/3). The rest is a higher gamma and flicker noise, which is still visible at 1 MHz.

## Measured rows

DRC, LVS and extraction pass. The rows below were measured on the extracted netlist (wiring capacitance 1,093 fF, "c" parasitics) in the CI run of commit 405cd73 (`env HOME= CI=true taskset -c 0,1 bash .ci/run` on a clean clone with the shared folder beside it, which runs `signoff run signoff/gilbert.toml`).

| corner | supply current (mA, at most 1.5) | conversion gain (dB, at least 0) | IF bandwidth (MHz, at least 150) | dc error (%, at most 5) | kpd_ratio (0.8 to 1.2) | input noise (nV/rtHz, stretch 15) |
|---|---|---|---|---|---|---|
| tt | 1.141 | 8.71 | 228 | 1.82 | 0.968 | 5.03 |
| ss_hot | 1.095 | 7.15 | 203 | 1.41 | 0.971 | 6.42 |
| ss_cold | 1.161 | 10.53 | 190 | 2.65 | 0.981 | 4.23 |
| ff_cold | 1.187 | 9.39 | 266 | 2.17 | 0.983 | 4.15 |
| ff_hot | 1.114 | 5.87 | 338 | 0.86 | 0.953 | 6.46 |

| row | corner | samples | mean | sigma | mean + 3 sigma | limit |
|---|---|---|---|---|---|---|
| lo_feedthrough (V/V) | tt | 40 | 0.0053 | 0.0034 | 0.0156 | 0.0316 |
| lo_feedthrough_ff_hot (V/V) | ff_hot | 40 | 0.0056 | 0.0033 | 0.0155 | 0.0316 |
| dc_transfer_error_mc (%) | tt | 40 | 11.6 | 6.1 | 30.0 | 5 |

Every binding row is met except dc_transfer_error_mc, where 40 mismatch samples at tt give 30.0% of full scale against 5%. The quad and the loads set an output offset that the sizing does not yet budget (DR10), so that row is pending. The stretch rows read as follows: feedthrough 0.0156 (tt) and 0.0155 (ff_hot) against 0.0056, missed; input noise 6.46 nV/rtHz at ff_hot against 15, met; area 22,259 um2 against 10,000 um2, missed.

## Crossings

The five corners pair slow transistors with high-resistance rppd and fast with low, at the supply ends. We ran every bench once, outside CI, at the crossings that they leave out, without mismatch, with `signoff sim signoff/crossings.toml supply dc mix ifbw pd noise --corner CORNER --samples 0` on the extracted netlist of commit 8dac4d3. Every row is met at every crossing.

| crossing | process, VDD, temperature, rppd | IDD (mA) | gain (dB) | IF bandwidth (MHz) | dc error (%) | kpd_ratio | noise (nV/rtHz) |
|---|---|---|---|---|---|---|---|
| ss_hot_bcs | ss, 1.08 V, 125 C, bcs | 1.096 | 5.74 | 280 | 1.20 | 0.962 | 6.49 |
| ss_cold_bcs | ss, 1.08 V, -40 C, bcs | 1.162 | 8.94 | 252 | 2.33 | 0.980 | 4.26 |
| ff_hot_wcs | ff, 1.32 V, 125 C, wcs | 1.113 | 7.39 | 227 | 1.11 | 0.935 | 6.37 |
| ff_cold_wcs | ff, 1.32 V, -40 C, wcs | 1.187 | 11.00 | 197 | 2.47 | 0.968 | 4.12 |
| tt_low | tt, 1.08 V, 27 C, typical | 1.139 | 8.46 | 227 | 1.86 | 0.974 | 5.09 |
| tt_high | tt, 1.32 V, 27 C, typical | 1.142 | 8.90 | 229 | 1.72 | 0.975 | 4.98 |
| ff_hot_low_bcs | ff, 1.08 V, 125 C, bcs | 1.111 | 5.10 | 356 | 1.05 | 0.925 | 6.70 |
| ff_hot_low_wcs | ff, 1.08 V, 125 C, wcs | 1.110 | 6.19 | 229 | 1.22 | 0.924 | 6.57 |

The lowest conversion gain of all runs is 5.10 dB at ff, 125 C and 1.08 V with low-resistance rppd, and the lowest kpd_ratio is 0.924 at the same crossing with high-resistance rppd. At that crossing the first-cut operating point of commit 2149e25 also had the quad's smallest balanced margin, 23.1 mV with wcs, and static exclusive-OR outputs of 367 mV (bcs) and 347 mV (wcs), which the pd bench now reads again as I0 Rc (0.367 and 0.347 V).

## Open items

- dc_transfer_error under mismatch misses by a factor of six (pending). The offset budget and the trim are not built.
- Glamix's own sizing (doc/sizing.md) does not yet replace this first cut.
- The common-centroid layout, its matching check and the layout margins are not built.
- The three layout and circuit faults are not planted.
