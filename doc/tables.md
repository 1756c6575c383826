# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos

Glamix sizes from tables of one device of each type, swept in ngspice 45 with the kit's PSP models. Each deck holds one device (sg13_lv_nmos or sg13_lv_pmos) of one length, with a single finger of W = 10 um and the source at ground. It loads one process section of cornerMOSlv.lib (mos_tt, mos_ff or mos_ss) once and repeats the whole sweep at -40, 27 and 125 C with `option temp`. The kit's .spiceinit is copied into each run folder with `set num_threads=1` added, and every run has PDK=ihp-sg13g2.

| axis | values |
|---|---|
| process | tt, ff, ss |
| temperature | -40, 27, 125 C |
| L | 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8 um |
| VGS | 0 to 1.2 V in 25 mV |
| VDS | 0 to 1.2 V in 100 mV |
| VSB | 0 to 0.8 V in 100 mV |

That is 78 decks of 27 sweeps each. `make tables` runs them in parallel, one ngspice thread and one run folder per deck under build/characterise, as many at once as the process has cores. A deck that fails stops the build with its folder named, and no table is left behind, because the tables are written to a side folder that replaces build/tables only when every deck has been read.

Each deck is checked for its temperature as well. Vth at VGS = VDS = 0.6 V and VSB = 0 must fall by at least 10 mV from each pass to the next, because a temperature set with `set temp` in a .control block is silently ignored. On this grid it falls by 21 to 44 mV from -40 to 27 C and by 44 to 78 mV from 27 to 125 C, depending on device, process and length.

## Files

The tables are CSV, one file per device, process, temperature and length, under build/tables/DEVICE/PROCESS/tTEMP_lLENGTH.csv, with build/tables/manifest.json holding the grid. We chose CSV over Parquet because pandas reads it without another package, a file of 5,733 rows loads in milliseconds, and the excerpt under tests/cases stays readable in a diff. The whole build is about 190 MB and is never committed.

| column | unit | meaning |
|---|---|---|
| vgs, vds, vsb | V | bias; magnitudes for the PMOS, as the PSP model reports them |
| id_w | A/m | drain current over W (equal to uA/um) |
| gm_id, gds_id | 1/V | gm and gds over the drain current; blank at VDS = 0, where no current flows |
| ft | Hz | unity current-gain frequency, defined below |
| vdss, vth | V | saturation voltage and threshold of the PSP model |
| cgg, cgs, cgd, cdg | F/m | intrinsic capacitances of the PSP model, over W |
| cgsol, cgdol | F/m | gate-source and gate-drain overlap capacitances, over W |

## ft

The PSP output cgg leaves the overlaps out. At the plan's probe (NMOS, L = 0.5 um, VGS = VDS = 0.6 V, tt, 27 C) gm/(2 pi cgg) is 10.0 GHz and gm/(2 pi (cgg + cgsol + cgdol)) is 7.4 GHz, while the unity current gain of an AC run with the drain at AC ground is 8.08 GHz. Neither figure reproduces the AC run, because the drain current carries gm - jw Cdg as well as the gate current jw Cgg. Its magnitude reaches the gate current at

    ft = gm / (2 pi sqrt(Cgg^2 - Cdg^2)),  Cgg = cgg + cgsol + cgdol,  Cdg = cdg + cgdol

which gives 8.08 GHz at the probe. The tables use this definition, so the gate capacitance that reproduces the AC figure is sqrt(Cgg^2 - Cdg^2). It is checked against AC runs at the probe and at a PMOS point (L = 1 um, VSB = 0.6 V, ff, 125 C) within 5%.

## Finger width

The kit's models scale with the width of one finger, not with the total width, so the tables describe a device drawn in fingers of 10 um. A 37 um device in four fingers of 9.25 um matches the tables within 2% in ID/W, gm/ID, gds/ID and VGS. Drawn as one finger of 37 um, it carries 35% more current per width than the tables at the NMOS point below, and 76% less at the PMOS point. The PMOS is the steep case. At L = 1 um, VGS = VDS = 0.6 V and tt its ID/W falls by 2% at a 15 um finger, 17% at 20 um and 63% at 30 um, and its Vth rises from 0.355 V (10 um) to 0.454 V (30 um). Every device sized from these tables must therefore be drawn with fingers of 10 um.

The overlap capacitance per width also depends on the finger count. At the NMOS point below (L = 0.5 um, ss, -40 C) cgsol is about 0.42 + 0.20/ng fF/um, so the overlaps of a wide multi-finger device are up to a third below the single-finger table, and its ft is up to 9% above the table's (7.30 GHz in the table, 7.80 GHz with 4 fingers and 7.94 GHz with 20).

## Lookups

`glamix.tables.lookup(device=..., process=..., temp=..., length=..., vds=..., vsb=..., gm_id=...)` returns every column at one bias, and `vgs=...` in place of `gm_id` gives the inverse. Along gm/ID and VGS the interpolation is PCHIP, which is monotone. Along gm/ID it uses the points from the peak of gm/ID upwards in VGS, where gm/ID falls. Between grid nodes the temperature, VSB and VDS are interpolated linearly and the length linearly in log(L). Lookups take VDS from 0.1 V, the first grid point with current. A value outside the grid, or a gm/ID that one of the neighbouring nodes cannot reach, is an error that names the axis and the value.

## Build time and charts

The build time comes from `taskset -c 0,1 make tables` at commit 33d24da. It took 60.2 s for the 78 decks on two cores (an earlier run of the same build took 47.4 s). CI rebuilds the tables from source in every run.

The charts were made by `make plot` at commit 33d24da, from the tables of that build. They show tt and 27 C at |VDS| = 0.6 V and VSB = 0, one line per length.

![gm/ID against ID/W](figures/gm_id_vs_id_w.png)

![ft against gm/ID](figures/ft_vs_gm_id.png)

![gm/gds against gm/ID](figures/gain_vs_gm_id.png)

## Tests

A second simulation checks the tables at two points away from the VGS grid. These are an NMOS of L = 0.5 um at ss and -40 C (VGS 0.5637 V, VDS 0.6 V) and a PMOS of L = 1 um with VSB = 0.6 V at ff and 125 C (VGS 0.6413 V, VDS 0.5 V). Each is compared with a direct operating point of a 37 um device in four fingers. ID/W, gm/ID, gds/ID and the VGS found from gm/ID agree within 2% at both points, and ft at the PMOS point. Three cases are listed misses, kept in the tests as expected failures:

- ID/W of one 37 um finger at either point (the finger width above);
- ft of the four-finger NMOS, 5.6% above the table (the overlap per width above).

A third point lies between the nodes of every axis (tt, 85 C, L = 0.7 um, VDS = 0.45 V, VSB = 0.35 V) and is compared with a 40 um device in four fingers of 10 um. ID/W of the NMOS and gm/ID of both devices agree within 2%. Three cases are listed misses:

- gds/ID reads 4.9% (NMOS) and 6.6% (PMOS) high, because it is interpolated linearly between VDS nodes 0.1 V apart. With every other axis moved onto its node the PMOS error stays at 4.8%, and with VDS on its node as well it falls to 0.03%.
- ID/W of the PMOS reads 2.3% high, from the interpolation in temperature and length.

The unit tests read a small excerpt of the tables in tests/cases/tables, written from a full build by `make table-excerpt`. They cover both ends of every axis (VSB 0.8 V found and 0.81 V refused, and likewise VGS, VDS, length and temperature), VSB 0.63 V of the RF pair, the monotone interpolation, and missing or garbled tables.
