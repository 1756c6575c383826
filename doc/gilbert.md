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

## Measured rows

DRC, LVS and extraction pass. The benches ran on the extracted netlist (wiring capacitance 1,093 fF in all, "c" parasitics) in the CI run of commit ffc8ebe (`bash .ci/run` on a clean clone, which runs `signoff run signoff/gilbert.toml`).

| corner | supply_current (mA, at most 1.5) | dc_transfer_error (%, at most 5) |
|---|---|---|
| tt | 1.141 | 1.82 |
| ss_hot | 1.095 | 1.41 |
| ss_cold | 1.161 | 2.65 |
| ff_cold | 1.187 | 2.17 |
| ff_hot | 1.114 | 0.86 |

The dc bench over 40 mismatch samples at tt (own row dc_transfer_error_mc) gives a mean of 11.6% and a sigma of 6.1%, so mean + 3 sigma is 30.0% of full scale, and 39 of 40 samples exceed 5%. Quad and RF pair offsets alone exceed the limit at this size. The sizing budget does not hold them yet, so the row is pending.

## Crossing at fast, hot and low supply

The five corners pair ff with 1.32 V. We ran ff at 125 C and 1.08 V with both rppd extremes once, outside CI, with `signoff sim signoff/crossings.toml supply dc --corner ff_hot_low_bcs` (and `_wcs`) on the extracted netlist at commit 2149e25, and the operating points with `designs/gilbert/operating_point.py --corner ff,1.08,125,RES --state balanced|xor`.

| rppd | IDD (mA) | K (1/V) | dc error (%) | smallest balanced margin (mV) | outputs, balanced (V) | exclusive-OR IFP - IFN (mV) |
|---|---|---|---|---|---|---|
| bcs | 1.111 | 14.7 | 1.05 | 31.4 (M5) | 0.751 | 367 |
| wcs | 1.110 | 15.7 | 1.22 | 23.1 (M1 to M4) | 0.681 | 347 |

The block still multiplies there, but the quad has its smallest headroom of all runs (23.1 mV with high-resistance rppd), and K is the lowest seen. The exclusive-OR points have no limit until the pd bench exists.

## Open items

- The mix, ifbw and pd benches are not written, so conversion_gain, if_bandwidth, lo_feedthrough and kpd are pending.
- dc_transfer_error under mismatch misses by a factor of six.
- Glamix's own tables, equations and sizing replace the first cut in later issues.
- The common-centroid layout, its matching check and the layout margins are not built.
- The remaining crossings and the three faults are not run.
