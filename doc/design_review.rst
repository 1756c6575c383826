Design review findings
======================

This table follows each finding of the plan's design review (DR1 to DR18) and each case of the second review of the plan (R2.1 to R2.3) into the project: the case that fails, how serious it is, the fix, and the test or run that covers it. A finding whose test or bench is not built yet is marked as not yet covered, and its row stays in ``signoff/pending``.

The signed-off cell is Glamix's sizing (``designs/gilbert/sizing.json``). Unless an entry names another run, the figures of the "covered by" column come from the CI run of commit 5b156ec (``bash .ci/run`` on a clean clone with an empty HOME on two cores, ``taskset -c 0,1``), which ended SIGNOFF PASS. Commits 4cbc58c and dd9c16f, which the failing cases of RP1, RP2 and FT2 name, belong to an earlier branch of this work. That branch was committed again as 4c9a2ea on top of da543d9, and its own commits are not in the repository, so those figures are indicative and no covered claim rests on them. A failing case keeps the figures of the run that found it. Where that run was of the first cut, the hand-drawn sizing that Glamix's sizing replaced, the case says so. The first-cut figures of DR1 to DR10 and R2.1 to R2.3 were made by the first-cut script at commit d13c343, since retired, and by ``bash .ci/run`` on a clean clone of commit ffc8ebe, and the first-cut crossings of R2.3 by ``signoff sim signoff/crossings.toml supply dc --corner ff_hot_low_bcs`` (and ``ff_hot_low_wcs``) at commit 2149e25.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 18 7 25 22 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - Conversion gain fails at the hot corners
     - high
     - The quad is not switched fully by the 0.4 V peak-to-peak LO. Its off device conducts, RF gm falls at 125 C and rppd is low at bcs, so a mix transient at ff_hot gave -1.2 to -2.4 dB against a 0 dB limit.
     - Gain is budgeted at ff_hot and ss_hot with the quad's switching efficiency from the tables.
     - Partly. The mix bench runs at the five corners on the extracted netlist in every signoff run, row conversion_gain. It reads 3.77 dB (ff_hot) to 8.26 dB (ss_cold), 3.99 to 8.37 dB with wire resistance (the "rc" run of commit ec03e17 in ``doc/gilbert.md``, "Measured rows"), and 3.00 dB at the crossing ss, 125 C, 1.08 V with bcs and wire resistance (``doc/gilbert.md``, "Crossings"). Conversion gain is now a target of the sizing: at least 3 dB at ff_hot and ss_hot, predicted from the static LO states solved from the tables with the switching efficiency that they carry (``glamix.sizing.design.check_gain``; 3.68 dB at ff_hot). The test of a gain just past the prediction, and an unreachable 20 dB that is refused at ff_hot with M1 to M6 named, are in ``tests/test_sizing.py``. The prediction is not yet compared with the mix bench at ff_hot.
   * - DR2
     - Feedthrough budget leaves out most of the kit's mismatch
     - high
     - A 40-seed Monte Carlo at tt gave mean + 3 sigma of 0.038 to 0.063 against 0.0316, because mobility, length and width mismatch and the quad were left out.
     - Every mismatch term per pair, quad included, in the budget; sizing for 0.8 of the limit; Glamix's own Monte Carlo before layout.
     - Covered for the sizing. ``glamix.budget`` holds every term per device and per pair, the quad's share included, and ``tests/test_budget.py`` holds the RF pair's and the sinks' Y offsets against a 40-sample Monte Carlo with the kit's mismatch on that group alone. The sizing targets 0.8 of the limit, and ``glamix size`` ends with a 40-sample Monte Carlo of the schematic at tt and ff_hot: 0.0202 and 0.0189 at mean + 3 sigma, with the worst sample's transient within 11% of its static figure (``doc/sizing.md``). On the extracted netlist the ft bench reads 0.0137 at tt and 0.0133 at ff_hot at mean + 3 sigma.
   * - DR3
     - Tables have no temperature
     - high
     - Quad VGS and sink VDSsat move by tens of mV between -40 and 125 C, so 27 C tables report 130 mV of RF pair margin where 10 mV is left at ff_hot.
     - Tables swept at -40, 27 and 125 C; headroom checked at the corners of the limits file per device and state.
     - Covered. The tables hold -40, 27 and 125 C, and every deck must show Vth falling by at least 10 mV from one temperature pass to the next (``tests/test_characterise.py``). ``tests/test_table_simulation.py`` compares the tables with direct operating points at ss, -40 C and at ff, 125 C within 2%. ``glamix size`` reads the five corners from the limits file and checks the sinks, the RF pair and the tail at every corner in the balanced and the four exclusive-OR states (``doc/sizing.md``). ``tests/test_sizing.py`` refuses a margin 1 mV below the minimum, accepts one 1 mV above, and finds the tightest corner with unequal margins in both orders. The signed-off sizing has its smallest margin, 36.7 mV against 30 mV, on M6 at ff_hot in the exclusive-OR state xor_pp (``designs/gilbert/sizing.json``, "headroom").
   * - DR4
     - VSB range of the tables too small
     - high
     - The RF pair sits in an NWell at VDD and reaches 0.63 V of VSB, the quad 0.59 V, outside a 0 to 0.4 V grid.
     - VSB from 0 to 0.8 V in 0.1 V steps for both devices.
     - Covered. The tables sweep VSB from 0 to 0.8 V in 0.1 V steps. ``tests/test_tables.py`` finds the PMOS at VSB 0.63 V, finds 0.8 V and refuses 0.81 V with the axis named.
   * - DR5
     - Kpd predicted with I0 = I_T is 25 to 57% off
     - high
     - Neither pair switches fully at the pd drive of +/-0.2 V, so the static exclusive-OR output is 0.56 to 0.83 of I_T R_L.
     - I0 is the current steered at the bench drive, from the tables for both pairs; the proof takes Kpd from the four static exclusive-OR points.
     - Partly. Glamix predicts the four static exclusive-OR outputs from the tables with both pairs solved at the drive, and ``glamix proof`` holds 2 I0 Rc / pi from them against the same four states in ngspice for ten sizings at tt, ff and ss (``doc/proof.md`` at commit 7d9acf4, Kpd within 0.1%). The pd bench measures kpd_ratio at the five corners on the extracted netlist: 0.877 (ss_hot) to 0.954 (ff_cold), limit 0.8 to 1.2. ``tests/test_pd_bench.py`` holds its I0 Rc against the load resistance times the branch currents of the like-sign state.
   * - DR6
     - CI cannot finish in 60 minutes
     - high
     - 85 mix runs at up to 54 s each take about 38 minutes on two cores.
     - Maximum timestep from a convergence test, short settling, few wide fingers, "c" parasitics, 20 s per run, times printed by a benchmark target.
     - Partly. The mix bench uses a maximum step of 400 ps from the halving test (``doc/gilbert.md``, "Benches"), and since DR13 it runs only at the five corners. ``python3 benches/gilbert/bench_time.py`` at commit 5b156ec timed one mix run at 52.7 s on one core (``doc/gilbert.md``, "Extraction with wire resistance"), so the 20 s budgeted per run is still missed. ``.ci/run`` prints the time of each step: ``make test`` took 36.4 min (2186.7 s), signoff 24.6 min (1475.1 s) of it.
   * - DR7
     - ngspice's fourier misreads the mix spectrum
     - medium
     - The default 200-point grid folds 201 MHz onto 1 MHz and read 3.3 dB of false gain.
     - Spectrum by a post script (DFT of a uniform 10 ps resampling of exactly 1 us).
     - Covered. ``benches/gilbert/mix_post.py`` computes the lines with ``glamix.spectrum`` on a 10 ps resampling of exactly 1 us. ``tests/test_spectrum.py`` reads back synthetic 1, 100 and 201 MHz tones and refuses short, non-finite and non-increasing records.
   * - DR8
     - Quad-width fault can crash the build instead of being caught
     - medium
     - Applied to the sizing step, the 0.6 width fails the sizing checks and nothing is written, which signoff counts as no catch.
     - Apply the fault to the written sizing.json, so the netlist and the layout both change.
     - Covered. The fault quad_switch_0p6 (``tests/faults/quad_switch_0p6.patch``) changes sizing.json, and its build is ``make views layout``, so the netlist and the layout both change. In the CI run it failed lo_feedthrough with 0.0797 against 0.0316. On the matched layout the arrays first refused a member with narrower fingers, so the fault's build failed, which is no catch. The generator now draws such a member at its own width on the row's bottom edge, and the trim tracks that cross the row keep to the narrowest member's window. ``tests/test_layout.py`` draws the unbalanced quad.
   * - DR9
     - The quad overdrive window cannot be met
     - medium
     - The quad overdrive spans 0.114 to 0.182 V over the corners whatever its width, so a 0.13 to 0.14 V window refuses every design.
     - Window dropped; compression is checked by the dc bench at every corner.
     - Covered. The dc bench (``benches/gilbert/dc.sp``) runs at the five corners on the extracted netlist in every signoff run, row dc_transfer_error: 0.63 to 1.49% (limit 5%). ``tests/test_dc_bench.py`` checks the bench's error figure against a hand calculation of K from its own operating points.

   * - DR10
     - DC transfer error over mismatch is set by an output offset that sizing alone cannot remove
     - high
     - 40 mismatch samples at tt give mean + 3 sigma of 30% on the extracted first cut against 5%, mostly from the quad's output offset.
     - Offset budget per term in Glamix, a larger quad and loads traded against IF bandwidth and ff_hot gain, and an output-offset trim only where the best sizing is close.
     - Covered. ``glamix.budget`` computes the output, X and Y offsets and the nonlinearity (each term against a one-group Monte Carlo in ``tests/test_budget.py``), and ``glamix reach`` shows that no sizing inside the IF bandwidth and LO load targets reaches 4% untrimmed (``doc/gilbert.md``, "Reach"). The cell therefore has a four-bit sign-magnitude trim DAC, which the dc and pd benches set per sample by a successive-approximation search at zero input. On the extracted netlist dc_transfer_error_mc reads 3.28% after the trim against 7.92% untrimmed (dc_transfer_error_mc_untrimmed), and with the code of 27 C and 1.2 V held, 3.09 to 4.61% at the four extreme corners (dc_transfer_error_mc_drift, TR4).
   * - DR11
     - ngspice runs use two threads
     - medium
     - ngspice 45 ignores OMP_NUM_THREADS, so parallel runs oversubscribe the cores.
     - ``set num_threads=1`` in every copied .spiceinit (``glamix.kit.run_folder``) and in the [spice] init of ``signoff/gilbert.toml``.
     - Covered. ``tests/test_spice.py`` runs a deck that echoes $num_threads and reads 1, and ``tests/test_characterise.py`` finds the line in the run folder of a table deck.
   * - DR12
     - The drift row's calibration was defined on a case that no part meets
     - medium
     - The drift row first held, in each sample, the code found on the tt process at ss_hot and ff_hot. A part is calibrated once, at test, at 27 C and 1.2 V on its own die, so its process never changes between calibration and use. The project kept that definition as a 'tool:' row (checks:gilbert_drift_tt_code), although signoff was not at fault, and ran the drift row hot only. The design review reports a dc run of 40 extracted samples at da543d9, made by the review and not by the project, that read 3.25% at ss_cold and 3.04% at ff_cold with the 27 C code held, against 4.56% at ss_hot and 4.85% at ff_hot.
     - Every trim search (dc, pd and ft benches) runs at 27 C and 1.2 V on the run's own process and its code is held at the corner. The rows dc_transfer_error, dc_transfer_error_mc and dc_transfer_error_mc_drift all read the dc bench's error with that code, and the drift row runs at the four extreme corners. The tool row is gone, and ``benches/gilbert/trim_codes.py`` stays as a study of the tt code held, a case that no part sees.
     - Row dc_transfer_error_mc_drift, 40 samples at each of ss_hot, ss_cold, ff_cold and ff_hot in every signoff run. In the CI run it read 4.38% (ss_hot), 3.53% (ss_cold), 3.09% (ff_cold) and 4.61% (ff_hot) at mean + 3 sigma against 5%, and with wire resistance 4.45%, 3.66%, 3.10% and 4.37% (the "rc" run of commit ec03e17 in ``doc/gilbert.md``, "Measured rows"). ``tests/test_trim.py`` holds a stub's code found at 27 C at a hot corner, with the offset that the drift leaves.
   * - DR13
     - The mix bench over mismatch takes most of the CI budget
     - high
     - A clean-clone CI run at da543d9 on two cores took 39 min (signoff 30 min, the spec group 29 min) against 60 min, because 80 mismatch runs of the 1 us mix transient took about 40 s each on the extracted cell, and the quad-width fault would add 40 more.
     - The feedthrough rows over mismatch read the ft bench (``benches/gilbert/ft.sp``): the RF input at its common mode, 20 ns of settling and 20 LO periods of record, and the sample's own full-scale IF from its static RF-to-IF slopes with the LO held each way. The mix bench runs at the five corners only.
     - ``tests/test_ft_bench.py`` holds the ft figure to the mix bench's on the extracted cell, within 10% nominal at tt and within 5% on sample 37, the tt sample with the largest feedthrough on the layout of commit ec03e17. On the extracted cell of commit 0d89325 they read 0.0001651 against 0.0001600 nominal (3.2% high) and 0.011774 against 0.011731 on sample 37 (0.4% high). Sample 34, the worst before the trim DAC's dummies changed the draws, reads 0.003457 against 0.003225 (7.2% high) and stays in the test as a listed miss. In the CI run the spec group took 957 s for 5 mix runs and 80 ft runs beside its other benches, against 29 min with 85 mix runs at da543d9.
   * - DR16
     - The locked feedthrough row kept 85 mix runs in every signoff run
     - high
     - The locked lo_feedthrough row read mix.lo_ft_ratio over 40 samples, and a fault with fails = "spec:lo_feedthrough" runs that row alone, so the mix bench would run 5 + 40 + 40 times, 57 to 85 CPU minutes.
     - The locked row reads ft.lo_ft_ratio, defined so that the ft figure errs high. The budget allows 15 s per ft run with its trim search. Extraction with "rc" waits until one mix and one ft run are timed with it.
     - ``make bench-time`` times one ft and one mix run on the extracted netlist in one invocation. At commit 5b156ec ``python3 benches/gilbert/bench_time.py`` on the "c" netlist printed 10.1 s for the ft run and 52.7 s for the mix run, a ratio of 0.191, inside the budget of 15 s (``doc/gilbert.md``, "Extraction with wire resistance"). Every signoff run judges lo_feedthrough, lo_feedthrough_ff_hot and their stretch twins on the ft bench, and the fault quad_switch_0p6 runs the ft bench alone. With both trims the ft run also finds the feedthrough code and measures the dc grid that the dc bench measured before, so one ft run now stands for one ft and one dc run: at commit 9e8debc ``python3 benches/gilbert/bench_time.py --out DIR`` on the "c" netlist printed 16.4 s for the ft run and 52.1 s for the mix run (one core, with a CI run on two other cores), over the 15 s budget.
   * - DR14
     - The layout is not matched, is mostly empty and is extracted without wire resistance
     - high
     - The quad's members sit in four rows with centroids up to 39.8 um apart, no group has a dummy, the cell is 65,548 um2 for 11,534 um2 of gate, and the extraction is "c" only.
     - Common-centroid arrays with dummies, interdigitated loads, a bounding box of at most 2.2 times the gate area, and parasitics = "rc".
     - Partly. The quad, the RF pair with the tail beside it, the sinks and the loads are arrays of unit PCells whose finger orders are data in ``glamix/layout/gilbert.py``, every row a palindrome that starts and ends with a dummy tied to its rail. The NWell has a closed ntap1 ring beside the closed ptap1 ring, and the trim DAC row has a dummy unit at each end (LC1). ``glamix check matching`` proves every centroid, dummy, the load order and both rings from the GDS in every CI run (``make checks``), and ``tests/test_layout.py`` checks that each order holds every finger of its devices and ends in dummies. ``glamix wiring`` on the extracted netlist of commit ec03e17 gives IFP minus IFN +0.34 fF, SA minus SB +9.26 fF and LOP minus LON -1.41 fF. The faults tail_open (LVS) and poly_spacing (DRC) are caught in the CI run. Not yet covered: the box is 59,933 um2, 5.20 times the gate area against 2.2, with an aspect of 2.62 against 2. The locked pending list has no row for this miss, so it stands here and in ``doc/gilbert.md``, and ``signoff/pending`` keeps stretch:gilbert_area. With wire resistance (PX1 to PX5) ``signoff run signoff/gilbert.toml -D parasitics=rc`` ends SIGNOFF PASS outside CI, and CI keeps "c" because of the run time, so checks:gilbert_rc_extraction stays in ``signoff/pending``.
   * - DR15
     - A feedthrough trim would hide the quad-width fault at tt
     - high
     - M1 at 0.6 of its width reads 0.0674 untrimmed and 0.0193 with an ideal feedthrough trim, against 0.0316.
     - The DAC's range follows the mismatch (3.5 sigma of the untrimmed dI), never the fault. The fault has a second entry, quad_switch_0p6_ff_hot on lo_feedthrough_ff_hot, and an entry that is missed stays listed with its figure.
     - Both entries in every signoff run. In the run named in DR17 the trimmed faulted copy read 0.0421 at tt (mean 0.0313, caught by its spread alone) and 0.1211 at ff_hot (mean 0.1045), against 0.0316, so both were caught and neither is listed. The tt entry keeps little margin: a fault whose spread were smaller would pass it, and the ff_hot entry is the one that the code found at 27 C cannot hide.
   * - DR17
     - A second DAC makes the sizing refuse its own supply target
     - medium
     - The cell predicts 1.4188 mA at ff_hot against the sizing's 1.42 mA target, and a second DAC of the first one's kind adds 11.2 to 15.2 uA.
     - The tail and the sinks fell together by 1.7%, to 590 and 649 uA, and the sizing checks the ff_hot gain again (3.56 dB predicted against its 3 dB target). The target stays at 1.42 mA.
     - ``glamix size`` predicts 1.4016 mA at ff_hot with both DACs at their full code (``designs/gilbert/sizing.json``, rebuilt byte for byte by signoff's rebuilt check), and ``tests/test_ft_trim.py`` refuses a supply just over the target. The supply row read 1.4014 mA at ff_hot with both DACs at code zero, where they draw the most, and the gain row 3.63 dB at ff_hot (``signoff run signoff/gilbert.toml -j 6`` on the working tree that became commit 9e8debc).
   * - DR18
     - A feedthrough code found at 27 C leaves a fifth to a third of the feedthrough at the extreme corners
     - medium
     - A sink offset nulled at 27 C and held leaves 34% of the untrimmed figure at ff_hot.
     - The budget carries that residual at every extreme corner (``design.ft_drift`` in sizing.json, 20 to 34% of dI left), and the rows lo_feedthrough_ss_hot, lo_feedthrough_ss_cold and lo_feedthrough_ff_cold stand beside lo_feedthrough_ff_hot. The unit of the feedthrough DAC still copies the bias branch. The reach scan does not carry the residual yet.
     - Partly. The four drift rows read 0.00736 (ss_hot), 0.00236 (ss_cold), 0.00221 (ff_cold) and 0.00749 (ff_hot) at mean + 3 sigma against 0.0316, and the stretch twin at ff_hot, 0.00749 against 0.0056, is missed and listed in ``signoff/pending`` (the run named in DR17). The budget's 0.0053 at both hot corners reads about 30% under these. A trial of the output trim's remedy on the feedthrough DAC, an rppd of 0.5 x 84 um under its diode units with the DAC otherwise unchanged (so with a unit about 2.4 times too large for the step), read 0.00493 at ff_hot and 0.00485 at ss_hot against 0.00602 and 0.00620 without it, in 40-sample runs of the ft bench on the schematic outside the repository. That 20% would not bring the extracted 0.00749 under 0.0056, so it was not built. The reach scan, which issue 26 takes up for the least area, is not covered.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 18 7 25 22 22

   * - id
     - case
     - severity
     - failing case
     - fix
     - covered by
   * - R2.1
     - DC transfer error is signed off without mismatch
     - high
     - Held on the first cut. Without mismatch the dc row read 0.86 to 2.65%. With 40 mismatch samples at tt on the extracted netlist the error is 11.6% on average with a sigma of 6.1%, so mean + 3 sigma is 30.0% against 5%, and 39 of 40 samples miss.
     - The own row dc_transfer_error_mc holds mean + 3 sigma of 40 samples to 5%. The circuit fix (quad and RF pair offset in the sizing budget) belongs to Glamix's sizing.
     - Covered. Own row dc_transfer_error_mc in ``signoff/gilbert.toml``, run by every signoff run, now after the output-offset trim: 3.28% at mean + 3 sigma in the CI run. The untrimmed figure stays printed as the stretch row dc_transfer_error_mc_untrimmed (7.92%), and the own row dc_transfer_error_mc_drift holds the code of 27 C and 1.2 V at ss_hot, ss_cold, ff_cold and ff_hot.
   * - R2.2
     - LO feedthrough mismatch is sampled at one corner
     - high
     - Not simulated, because the mix bench is not written. By the case's estimate a cell at 0.030 at tt reaches about 0.034 at ff_hot.
     - Run the 40 mismatch samples at ff_hot as well as tt, in Glamix's Monte Carlo and on the extracted netlist, both held to 0.0316.
     - Covered. Own row lo_feedthrough_ff_hot runs 40 samples of the ft bench at ff_hot in every signoff run: mean + 3 sigma 0.0133 against 0.0316, beside 0.0137 at tt. Glamix's Monte Carlo runs 40 samples at ff_hot and tt before layout: 0.0189 and 0.0202 on the schematic (``designs/gilbert/sizing.json``, written by ``make sizing`` at commit 8fdaae7).
   * - R2.3
     - The crossings omit fast and hot at low supply, and the supply bench cannot show a dead core
     - medium
     - Held for the plan, on the first cut. At ff, 125 C and 1.08 V the first cut still multiplies (dc error 1.05% with rppd bcs, 1.22% with wcs), but the quad's balanced margin falls to 23.1 mV with wcs, the smallest of any run, and K to 14.7 to 15.7 per volt.
     - Run ff, 125 C, 1.08 V with both rppd extremes, with the dc bench and the static exclusive-OR points, which need limits on gain and output level.
     - Covered. ``signoff/crossings.toml`` holds these two corners and six more crossings. With Glamix's sizing and the matched layout, extracted with wire resistance, every bench ran at the eight crossings on a clean clone of commit 0d89325, every row met (``doc/gilbert.md``, "Crossings"): at ff, 125 C, 1.08 V kpd_ratio is 0.876 (bcs) and 0.864 (wcs) and the conversion gain 3.57 and 5.02 dB. The lowest gain of all runs, 3.00 dB, is at ss, 125 C, 1.08 V with bcs.

Findings of the table work
--------------------------

These were found while the gm/ID tables were built and checked against direct operating points (``tests/test_table_simulation.py`` and the probes in ``doc/tables.md``, at commit 33d24da).

.. list-table::
   :header-rows: 1
   :widths: 6 18 7 25 22 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - T1
     - The kit's models scale with the width of one finger, and the PMOS leaves its fitted range above about 12 um per finger
     - high
     - sg13_lv_pmos at L = 1 um, VGS = VDS = 0.6 V, tt: ID/W is 2.56 A/m with a 10 um finger, 2.14 A/m at 20 um and 0.96 A/m at 30 um, and Vth rises from 0.355 to 0.454 V. The first cut draws the RF pair with 30 um fingers and the tail with 20 um. At the RF pair's tt bias, 600 um in 20 fingers carries 241 uA where 60 fingers of 10 um carry 942 uA.
     - The tables describe a 10 um finger, and every device sized from them must be drawn with 10 um fingers. The first cut is resized by Glamix's sizing.
     - Partly. ``tests/test_table_simulation.py`` passes a 37 um device in four fingers within 2% and keeps one 37 um finger as a listed miss. ``glamix size`` draws every device that it sizes from the tables in 10 um fingers, which ``tests/test_sizing.py`` checks, and the signed-off cell is Glamix's sizing. The trim DAC's units and MTR are single narrow fingers, sized from an ngspice operating point rather than from the tables (TR5).
   * - T2
     - Overlap capacitance per width falls with the finger count
     - low
     - NMOS at L = 0.5 um, ss, -40 C: cgsol is about 0.42 + 0.20/ng fF/um, so ft is 7.30 GHz in the single-finger table, 7.80 GHz with 4 fingers and 7.94 GHz with 20.
     - None yet. The table's ft is low by up to 9% for a wide device, which errs on the safe side for bandwidth. Capacitance budgets must take the overlap of the drawn finger count.
     - Listed miss in ``tests/test_table_simulation.py`` (ft of the four-finger NMOS, 5.6% above the table).
   * - T3
     - gds/ID between VDS nodes is interpolated linearly
     - medium
     - PMOS at tt, 85 C, L = 0.7 um, VGS 0.6 V, VDS 0.45 V, VSB 0.35 V: gds/ID reads 6.6% above a direct operating point, and 4.8% with every axis but VDS on its node. ID/W and gm/ID stay within 2.3%.
     - None yet. The sizing reads no gds column, and output conductance enters its solve only through ID/W at the solved VDS, which agrees within 2.3%. A gain or output-resistance budget needs a finer VDS grid or a monotone interpolation along VDS.
     - Listed misses in ``tests/test_table_simulation.py`` (gds/ID of both devices and ID/W of the PMOS between grid nodes).
   * - T4
     - Small output differences are not read well from the tables
     - medium
     - Glamix's sizing at tt: the dc grid solved from the tables shows 3.07% of nonlinearity where ngspice shows 0.98%, and the small-signal full scale dG/dI_pair times gm_rf times (50 mV)^2 reads 112 uA where the nominal ngspice grid reads 83 uA, and 49 against 55 uA at ff_hot.
     - The budget takes the nonlinearity and the full scale from one nominal ngspice dc grid of the schematic at each budget corner, and the other terms from the tables.
     - Two listed misses in ``tests/test_budget.py`` compare the tables' nonlinearity and full scale with the nominal grid at tt.

Findings of the trim work
-------------------------

These were found while the output-offset trim was built (``doc/gilbert.md``, "Output-offset trim").

.. list-table::
   :header-rows: 1
   :widths: 6 18 7 25 22 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - TR1
     - Each operating point of the trim search fell back to gmin stepping
     - medium
     - Indicative timing runs outside CI, of the extracted deck of a tt sample from a signoff run of the uncommitted working tree based on commit bd0bdee: one operating point took about 1 s and a dc run with its search and grids 12.9 s, against 1.9 s for the untrimmed bench (signoff run of commit 348e52a). Switched-off bits also left their unit drains floating, and the schematic run took 23 s. With 125 dc runs, that would have added about 15 minutes to CI on two cores.
     - A bit that is off dumps its units' current into VDD through a PMOS (MTQ3 to MTQ0), so no node of the DAC floats. The search sets the bit sources with ``alter`` instead of ``alterparam`` and ``reset``, which would parse the deck and the kit's models again at every step. The dc and pd benches give ``.nodeset`` guesses on their own nodes (IFP, IFN, IBIAS). These now sit at the operating point of 27 C and 1.2 V, where every search runs (FT2).
     - Five operating points and a grid of the same tt sample took 2.8 s with the nodesets against 7.4 s without (indicative, the same working tree). In the signoff run of commit f831cf5, with six runs in parallel, a dc run took 4.0 s on average at tt, 11.7 s at ss_hot and 5.1 s at ff_hot. CI prints the time of the whole signoff step.
   * - TR2
     - The trim rows cost IF bandwidth
     - medium
     - With the trim arrays at the far left of the left column, the IFP and IFN tracks crossed about 400 um of the bias and quad rows. The IF bandwidth at ss_hot fell from 256 to 220 MHz (indicative, ``signoff run`` of the uncommitted working tree based on commit bd0bdee).
     - Each array stands against its host row, and the switches on IFP and IFN sit next to the host, so their tracks cross only the host.
     - ``signoff sim signoff/gilbert.toml ifbw --corner ss_hot --samples 0`` read 250.6 MHz on the layout of commit f831cf5, and the signoff run of that commit reports 251 to 372 MHz over the corners.
   * - TR3
     - The trim step across the outputs is smaller than the unit current times the load
     - low
     - At tt on the schematic (the deck of the ``steps`` fixture in ``tests/test_trim.py``, one run outside CI at commit f831cf5), eight units lower IFP by 3.91 mV but IFP - IFN by only 3.61 mV, because the quad's output conductance couples part of the drop to IFN.
     - The range is checked on the differential step. With the DAC of TR5, the steps deck reads 0.447 mV a step, and the full code 9.57 uA through R_L against the 8.83 uA that sizing.json asks for (``doc/gilbert.md``, "Bits").
     - ``tests/test_trim.py`` holds the step at one output within 10% of unit current times the load, and the full code on the differential step above the wanted range.
   * - TR5
     - The DAC's narrow single fingers were sized from tables of 10 um fingers
     - medium
     - The tables hold a 10 um finger, but the DAC's units (2/8 um) and MTR (3.7/1 um) are single narrow fingers. At their bias at tt a unit carries 30.2% less than the tables predict and MTR 4.4% more, while 10 um fingers at the same bias agree within 0.1%. Against the whole branch, MTR feeding six diode units, the table sizing (``designs/gilbert/sizing.json`` of commit bd0bdee) read the reference 4.2% low and the unit 3.1% low, and it placed the units' drains at 0.69 V where the full code leaves 0.59 V. The deck of ``tests/test_trim_finger.py`` at commit 5b156ec reads these figures with that sizing.json, and the test's two comparisons of the branch with sizing.json fail on it (``doc/sizing.md``, "Trim DAC").
     - ``glamix size`` sizes the DAC from one ngspice operating point at tt of the bias branch and the drawn DAC at its full code, and takes the reference and the unit current from it. The drawn devices did not change, and the rebuilt netlist and schematic equal the committed ones.
     - ``tests/test_trim_finger.py``: the branch's reference and unit current within 2% of ``designs/gilbert/sizing.json``, and the 10 um fingers within 2% of the tables. The drawn fingers against the tables stay as listed misses.
   * - TR4
     - The code found at 27 C and 1.2 V leaves the hot corners with less margin
     - high
     - Holding the calibration code at ss_hot and ff_hot leaves up to 0.81 mV of output offset, so dc_transfer_error_mc_drift read 4.56% and 4.85% against 5% (``signoff run`` of commit f831cf5), and 5.007% at ff_hot on the extracted cell of commit 0dec69f, over the limit (mean 2.373%, sigma 0.878%). Over those 40 samples the offset left at ff_hot was -0.26 times the untrimmed offset (a least-squares slope), and the error followed the offset left with a correlation of 0.93 (a study outside the repository with the ft bench on the extracted netlist of that commit, the same seeds as signoff). The quad's share of the offset is gm_q (Va - Vb), and at a fixed current the quad's gm falls by 24% from 27 C to 125 C (ngspice on the ff schematic, one sample: 2.863 mV at 27 C, 2.165 mV at 125 C, 3.552 mV at -40 C), while the DAC's unit, a copy of the bias branch, stays constant. A finer step would not help, because the quantisation is under half of what is left.
     - The output trim's diode units stand on the rppd RTS, so the units carry a multiple of the diode current that falls with temperature as the quad's gm does. ``glamix size`` picks its length (60.46 um) so that the unit's ratio from calibration to each extreme corner follows the offset's, the quad's gm ratio and the loads' current ratio weighted by their variance (``doc/gilbert.md``, "Temperature tracking"). The calibration absorbs the multiple's spread over process and mismatch.
     - Row dc_transfer_error_mc_drift, 40 samples at each extreme corner in every signoff run: 3.53% (ss_hot), 3.13% (ss_cold), 3.29% (ff_cold) and 3.43% (ff_hot) at mean + 3 sigma against 5% (the run named in DR17). ``tests/test_trim_tracking.py`` holds the recorded unit ratio at ff_hot against the DAC's step in the whole schematic cell within 5%, and the length search on hand cases.

Findings of the feedthrough bench
---------------------------------

These were found while the ft bench was built (``doc/gilbert.md``, "Benches").

.. list-table::
   :header-rows: 1
   :widths: 6 18 7 25 22 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - FT1
     - A full-scale IF from the whole slope difference counts it twice
     - high
     - Taken as (2/pi) S times 50 mV, with S the difference of the two LO states' slopes, the full-scale IF is twice the mix bench's. On the schematic at tt the two slopes are +3.248 and -3.248 V/V, so that form gives 206.8 mV against the mix bench's IF line of 105.6 mV, and every lo_ft_ratio would read about half of the mix bench's.
     - The ft bench takes (2/pi) times half the difference of the slopes times 50 mV (103.4 mV), which is what a square LO of +/-1 gives at the difference frequency and what the locked row's words say.
     - ``tests/test_ft_bench.py``: the ft bench's IF within 0.3 dB under the mix bench's on the schematic at tt, a hand calculation of the IF from two slopes, and the ft figure against the mix bench's on the extracted cell.
   * - FT2
     - Operating points away from the initial guesses fell back to gmin stepping
     - medium
     - The benches guessed IFP and IFN at the corner's supply minus 0.25 V, while their trim searches ran at 1.2 V, so at the ss corners every operating point of the search took gmin stepping, and the ft bench's four static points did so at every corner. One ft run of sample 34 at tt took about 12 s with the four points and 7.3 s with one sweep, and a dc run of sample 2 at ss_cold 9.3 s against 4.1 s with the guesses moved (indicative runs outside CI, on the uncommitted working tree that became commit dd9c16f of the earlier branch). The Monte Carlo's static runs started each sweep the same way, which took half the time of each run.
     - The guesses sit at the operating point of 27 C and 1.2 V, the static points of the ft and pd benches are one DC sweep each, and the Monte Carlo's static decks take their guesses from the sizing's prediction at the run's corner.
     - The step times of the CI run: size 148.6 s against 192 s at da543d9, and a spec group of 957 s (16.0 min) against 29 min.

Findings of the schematic
-------------------------

These were found while the xschem schematic was built (``doc/gilbert.md``, "Schematic").

.. list-table::
   :header-rows: 1
   :widths: 6 18 7 25 22 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - XS1
     - xschem passes a schematic with a missing symbol
     - medium
     - xschem 3.4.7 exits 0 when a symbol is not found. It prints "Symbol not found" and leaves only a comment ("IS MISSING") in place of the device, so a check that read the exit code alone would pass a netlist with a device missing.
     - ``glamix.schematic.xschem_netlist`` refuses a run whose output or netlist names a missing symbol or an error, whatever the exit code.
     - ``tests/test_schematic.py``: a schematic whose load points to a symbol that does not exist fails with the name of the symbol, and a schematic without one of its port pins fails with xschem's "undriven node".
   * - XS2
     - The kit's rppd symbol prints its value as an expression
     - low
     - The symbol's value is an expr_eng() expression, which xschem 3.4.7 does not evaluate (the symbol was saved by 3.4.8RC), so the drawing shows a long formula and an LVS-format netlist would carry it as text.
     - The schematic sets the value to the symbol's own formula evaluated for a straight resistor. The simulation netlist does not use the value.
     - ``tests/test_schematic.py`` holds the shown value to the load resistance that the sizing predicts at tt within 1% (700.9 against 699.9 ohm).

Findings of the repairs
-----------------------

These were found while the benches were generated from sizing.json and the sizing was repaired (``doc/gilbert.md``, "Benches").

.. list-table::
   :header-rows: 1
   :widths: 6 18 7 25 22 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - RP1
     - The dc figure moves with the benches' initial guesses
     - high
     - With the guesses taken from the sizing's tt operating point (IFP and IFN 0.949 V, IBIAS 0.361 V) in place of 0.94 and 0.37 V, dc.error_pct on the extracted netlist at tt moved from 0.92284% to 0.96740% and K from 23.2173 to 23.2295 per volt. With reltol = 1e-6 both guesses read about 0.895%. At the default tolerance the figure depends on where the sweep starts by about 5% of itself (indicative runs of ``signoff sim signoff/gilbert.toml dc --corner tt --samples 0`` on the uncommitted working tree of branch i18-c, based on commit 4cbc58c).
     - None yet. The guesses stay at 0.94, 0.94 and 0.37 V, written once in the benches' shared template rather than taken from sizing.json, so that no signoff figure moves. A tighter reltol in the dc bench, with the figures measured again, would remove the dependence.
     - Not covered, an open item in ``doc/gilbert.md``. The nominal dc row (1.49% worst against 5%) has far more margin than the effect, but the drift row at ff_hot (4.61% against 5%) has a margin of only 8% of itself. In this one case both default-tolerance figures read above the tight one, which does not show that the error always errs high.
   * - RP2
     - The sizing's circuit solve returned states that had not settled
     - medium
     - ``Circuit.solve`` stopped after 12 rounds whether or not the nodes had settled, so the common-mode search could judge an unsettled state. A probe outside the project found 466 such states among the solves of the common-mode search for the signed-off sizing, all away from the chosen common modes (indicative, branch i18-a based on commit 4cbc58c).
     - The solve refuses a state whose largest node change in its last round is 0.01 mV or more, naming the state, the node and the change. The common-mode search counts a refused state as having no operating point, and the reach scan makes it a refused row. ``make size`` writes the same sizing.json as before.
     - ``tests/test_sizing.py``: a stub whose last move is just inside and just past the tolerance, one that never settles, the real circuit with one round, and ``glamix size`` with one round, which refuses and writes nothing. ``tests/test_reach.py`` holds the refused row.
   * - RP3
     - A listed miss failed for a reason other than the one it names
     - low
     - ``tests/test_budget.py::test_table_nonlinearity_against_the_nominal_grid`` gave the circuit solve the trim devices too, which it cannot place, so the strict xfail failed on a missing node (ND) instead of on the nonlinearity that its reason states.
     - The test solves the core devices only, as ``glamix size`` does. It now fails on 3.07% against 0.97% from the nominal grid, as its reason says.
     - The test itself, a strict xfail.


Findings of the RC extraction
-----------------------------

These were found when the matched layout was extracted with wire resistance (``doc/gilbert.md``, "Extraction with wire resistance"). The failing cases are of the layout of commit 4c9a2ea, extracted with ``signoff extract`` and parasitics = "rc", and of ``signoff sim signoff/gilbert.toml supply dc ifbw pd noise ft mix --samples 0`` on it.

.. list-table::
   :header-rows: 1
   :widths: 6 18 7 25 22 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - PX1
     - The load current ran through single vias
     - high
     - Each load head reached its band track through a 0.31 um Metal3 riser with one Via2 at each end (20 ohm a cut in the kit's extraction rules), and the band tracks reached the trunks through stacks of two cuts. From the supply port to each load read 40.4 and 41.9 ohm, and from each output port to its load 62.1 and 61.1 ohm, so about 103 ohm stood in series with each 700 ohm load. With wire resistance the IF bandwidth at ss_hot read 154.3 MHz and kpd_ratio 0.830, against 180.6 MHz and 0.877 on the "c" netlist of the mended layout, so each lost more than half its margin, and the gain at ff_hot read 4.69 dB against 3.77 dB.
     - Load band tracks 1.25 um tall with three rows of vias, 2.2 um risers with five cuts at each end, 0.8 um links between the segments, and each track fed on Metal4 midway between the two heads of its kind.
     - ``glamix paths`` (``tests/test_pexres.py``) on the layout of commit ec03e17 gives 14.2 ohm from the supply to each load, with no difference between them, and 24.9 and 24.7 ohm from the outputs. The nominal rows with wire resistance are in ``doc/gilbert.md``: IF bandwidth 167.5 MHz and kpd_ratio 0.854 at ss_hot.
   * - PX2
     - The bias mirror's reference sat 8 mV below the sinks' sources
     - high
     - The sinks' 1.3 mA reaches the VSS trunk through the tap strips and the ring, which left their sources at 10.6 mV, while MB1 and MB2 had their own taps on the trunk at 2.5 and 1.8 mV. The sinks ran about 8% low: the supply current at tt fell from 1.371 to 1.253 mA.
     - The sources of MB1 and MB2 join the tap strip above them and no longer the trunk, so the reference sees the sinks' ground (``sense`` in the generator).
     - The supply current with wire resistance reads 1.362 mA at tt, 0.6% under the figure without it.
   * - PX3
     - A systematic output offset is left by the IF paths
     - low
     - With wire resistance the nominal cell reads -0.19 mV at zero input, where it reads 0.00 mV without. Setting the resistance of one net at a time to a thousandth shows that IFP and IFN each carry about 6.6 to 7.0 mV of drop and that they differ by about 0.4 mV, while the supply and ground add nothing after the mends of PX1 and PX2. A likely cause, not shown, is that the quad's IFP tracks run 3.2 um further to their trunk than the IFN tracks, because the trunks are mirrored about TAIL.
     - None. The offset is under half a trim step (0.45 mV), so the nominal search keeps code 0, and a part's calibration removes it with the rest of its offset.
     - Not covered. The nominal dc row reads 1.86% at ss_cold with wire resistance against 1.49% without.
   * - PX4
     - The nominal LO feedthrough rises fourfold with wire resistance
     - low
     - The ft bench reads 0.00064 at tt on the "rc" netlist against 0.00017 on the "c" netlist. With the resistors of one net at a time scaled to a thousandth, the ratio falls to 0.00011 for RFN and rises to 0.00154 for RFP, and to 0.0155 and 0.0162 for SA or SB alone (indicative runs of a script outside the repository, on the layout of commit ec03e17). The RF gate lines differ by 0.2 ohm from their port to the RF pair's gates.
     - None. The rows over mismatch are set by the mismatch, not by this nominal line.
     - The rows over mismatch with wire resistance: lo_feedthrough 0.0135 and lo_feedthrough_ff_hot 0.0130, against 0.0137 and 0.0133 without (``doc/gilbert.md``, "Measured rows").
   * - PX5
     - Simulation with wire resistance does not fit the CI time
     - medium
     - One mix run took 290.0 s on the "rc" netlist against 38.2 s on the "c" netlist, and one ft run 67.1 s against 8.6 s (``benches/gilbert/bench_time.py --netlist`` at commit 4c9a2ea, one thread each). The "rc" netlist holds 6,470 resistors.
     - CI keeps parasitics = "c". ``signoff run signoff/gilbert.toml -D parasitics=rc`` runs every check with wire resistance outside CI.
     - Not covered in CI. At commit 5b156ec ``python3 benches/gilbert/bench_time.py --netlist`` on the "rc" and "c" netlists, one core each, timed one mix run at 300.4 s against 52.7 s and one ft run at 98.7 s against 10.1 s (``doc/gilbert.md``, "Extraction with wire resistance", times of this host on one day). ``signoff run signoff/gilbert.toml -D parasitics=rc -j 6`` on a clean clone of commit ec03e17 ended SIGNOFF PASS after 5426 s on six cores (spec 2485 s, faults 2941 s, the quad-width fault's 40 ft runs one at a time), against 1475 s for the signoff step of the CI run on two cores. The row checks:gilbert_rc_extraction stays in ``signoff/pending`` with these times.

Findings of the layout checks
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 18 7 25 22 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - LC1
     - The trim DAC row had no dummy units
     - medium
     - ``glamix check matching`` on the layout of commit 4c9a2ea: the 21 units end in MTD units on both sides, with 0 dummies left and right.
     - A unit with gate, source and drain on VSS stands one pitch out at each end of the row. The shared gate and source of the units now rise over the units' bodies, and each dummy's tie is the row's source riser.
     - ``make checks`` in CI (``glamix check matching``), and ``tests/test_check_matching.py::test_drawn_trim_row_has_end_dummies``.
   * - LC2
     - The kit's deck does not measure the space between two wide shapes
     - low
     - The deck's wide-metal rules (M1.e and its kin) run a separation check of the metal against its wide part with KLayout's default shielding, under which the wide line's own edges hide a space whose far side is wide too. The same check, run with KLayout outside the tests on two small layouts, flagged neither two Metal2 lines 0.5 um wide and 0.23 um apart nor a 0.235 um notch in one wide polygon, while a narrow neighbour was flagged.
     - ``glamix check margins`` turns the shielding off, so its figure can only be smaller than the deck's. On the layout of commit 4c9a2ea it changed M3.e only, which read 0.600 um at a slot between two wide parts of one polygon, where the shielded check found nothing under 0.96 um.
     - ``tests/test_check_margins.py``. The kit's deck is not ours to change, so the finding is listed here.

Findings of the build
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 18 7 25 22 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - LY1
     - Two layouts built at once could fail in the kit's PCell library
     - high
     - The kit's PCell library writes each preprocessed module to one fixed name in the temporary folder (for example via_stack_code_pre.py), loads it and deletes it. When two KLayout processes load the library at once, one can delete the file while the other still reads it. The project's CI run of commit 3f2d437 ended SIGNOFF FAIL this way: the build of the poly_spacing fault, which signoff runs beside the other faults, stopped with "No such file or directory: '/tmp/via_stack_code_pre.py'", and a build that fails is no catch. Ten rounds of six KLayout layout runs at once on six cores, with the command of commit 3f2d437, failed 7 times in 60.
     - ``glamix layout`` gives KLayout a temporary folder of its own (TMPDIR) on every run and removes it afterwards. The same ten rounds of six ``glamix layout`` runs then failed 0 times in 60. The kit's library is not ours to change, so the finding is listed here.
     - ``tests/test_layout.py::test_each_layout_run_has_its_own_temporary_folder`` and ``::test_layout_run_that_fails_leaves_no_temporary_folder``. The race itself is a matter of timing and no test provokes it.

Findings of the review of the matched cell
------------------------------------------

These were found by a review of the landed project at commit 516a841, which read its code, tests and documents. None of them changes the circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 18 7 25 22 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - RV1
     - The matching check did not know TSIGN as a port
     - medium
     - ``glamix check matching`` passed its port stage on a GDS with no TSIGN label, and on one whose TSIGN label sat on TRIM3's net, because TSIGN was missing from its port list.
     - TSIGN is a port of the check, and the test cell of ``tests/cases/matching_cells.py`` carries its label on a net of its own.
     - ``tests/test_check_matching.py::test_sign_port_without_label_fails`` and ``::test_sign_port_shorted_to_trim3_fails``. Both fail with the port list of commit 516a841.
   * - RV2
     - The dc post script dropped the untrimmed figure without a word
     - medium
     - The dc bench writes ``dc_untrimmed.txt`` only where an exact comparison of supply and temperature holds. When the file was missing, ``dc_post.py`` printed the other figures, left out ``error_untrimmed_pct`` and exited 0.
     - The dc bench prints ``trim_at_calibration`` (0 or 1). The post script fails when the flag is 1 and the file is missing, when the flag is 0 and the file is present, and when the flag is missing, printed twice or not 0 or 1.
     - ``tests/test_dc_bench.py::test_post_fails_when_calibrated_without_the_untrimmed_grid`` (fails with the post script of commit 516a841), the other flag cases beside it, and ``::test_dc_bench_flags_its_calibration_point``, which runs the bench at 1.2 V and 27 C, at 1.08 V and at 125 C.
   * - RV3
     - The unbalanced-quad layout test only checked that a file was written
     - low
     - ``tests/test_layout.py::test_unbalanced_quad_is_drawn`` passed on a layout that drew M1 at its full width, or that narrowed M2 in its place.
     - The test finds each quad member's gates in the GDS by their nets and holds M1 at 24 fingers of 6.0 um and M2 to M4 at 24 fingers of 10.0 um, as the fault's sizing has them.
     - ``tests/test_layout.py::test_unbalanced_quad_is_drawn`` and ``::test_quad_fingers_equal_sizing``.
   * - RV4
     - The poly spacing fault was not a poly spacing cut
     - medium
     - The patch of commit 516a841 moved a whole dummy transistor by 0.95 um, which overlapped two active areas by 0.55 um and shorted VSS to IFN. The rule that fired was Cnt.j.
     - The patch draws the dummy's gate strap 0.95 um longer on GatPoly alone, 0.13 um from its neighbour's strap. Only Gat.b (0.18 um) fires, with 3 markers at that one gap, and the clean layout has no violation (``signoff run signoff/gilbert.toml --only drc`` on a copy with and without the patch).
     - The poly_spacing [[fault]] entry in every signoff run.
   * - RV5
     - CI never held the committed sizing against glamix size
     - medium
     - ``make test`` ran ``glamix size``, but nothing compared its output with ``designs/gilbert/sizing.json``, from which the netlist and the layout are made, so a sizing that no longer reproduced passed CI.
     - A [[rebuilt]] entry in ``signoff/gilbert.toml`` holds the committed file equal to ``build/sizing/gilbert.json``, and ``make signoff`` runs ``make size`` first. With V_LOCM changed from 0.56 to 0.57 V in the committed file, ``signoff run signoff/gilbert.toml --only rebuilt`` failed on "designs/gilbert/sizing.json: differs from build/sizing/gilbert.json".
     - Signoff's rebuilt check in every signoff run.
   * - RV6
     - Simulation steps left a core idle
     - high
     - A clean clone of commit 516a841 took 4,283 s on two cores at this review, over the 60 minutes that CI may take. pytest ran one test at a time, and ``glamix size`` ran its IF bandwidth and nominal budget runs one after another.
     - pytest runs one worker per core of the process's CPU affinity with pytest-xdist, each test file on one worker, so a module's fixtures run once. The first try counted the cores with ``nproc``, which answers the OMP_NUM_THREADS=1 of ``.ci/run`` with 1, so CI ran one worker. ``glamix size`` runs its IF bandwidth and nominal budget runs side by side. The fixtures that wrote fixed folders under build/ write to pytest's temporary folders. ``tools/timed`` prints each step's CPU time beside its wall time. ``glamix size``, ``glamix proof`` and ``signoff run`` already ran one ngspice process per core.
     - Two clean clones run side by side with an empty HOME, ``env HOME= CI=true taskset -c 0,1 bash .ci/run`` on commit 5b156ec and the same on cores 2 and 3 on commit e9db415: pytest 347.0 s against 271.7 s, ``glamix size`` 113.6 s against 110.8 s, the whole of ``make test`` 1905.3 s against 1839.7 s, both SIGNOFF PASS with equal figures. In the run of e9db415 pytest kept 1.98 cores busy (538 s of CPU) and signoff 1.74 (2323 s of CPU in 1335 s). Signoff is 73% of the run, and on a host 2.5 times slower than this one the run of e9db415 would take about 77 minutes. ``tests/test_make.py`` holds the worker count to the CPU affinity with OMP_NUM_THREADS=1 set.
   * - RV7
     - The project's copy of the lock was stale
     - medium
     - The specification gained the AGC's limits file and more allowed pending rows. ``signoff lock`` at commit 516a841 printed "signoff/agc.limits.toml" among the missing or changed files and LOCK FAIL, and ``signoff run`` makes the same comparison in its lock check.
     - ``rsync -rl --exclude pending ../shared/lock/ .`` at commit 5b156ec.
     - Signoff's lock check in every signoff run, and ``signoff lock`` (LOCK PASS).
   * - RV8
     - Documents cited figures of commits that are not in the repository
     - low
     - Figures of ``doc/gilbert.md``, ``doc/sizing.md`` and this table named commits of an earlier branch (4cbc58c, 53c8c13, a1ce265, adc6e6c, dd9c16f, f589403, 45aae12), DR10 was marked covered by one of them, and several covered-by figures were older than the run that the header named. The run times of the "rc" netlist came from a layout that has since been mended.
     - The signoff figures come from the CI run of commit 5b156ec. The trim's bit table, the halving tests, the trim-finger table and the bench times were run again at commits in the repository, and what could not be run again (the LO placement of that branch, its run times) is marked indicative and is out of every covered claim.
     - The header of this table and the runs that each document names.

Findings of the feedthrough trim
--------------------------------

These were found while the feedthrough trim was built and the output trim was made to track temperature (``doc/gilbert.md``, "Feedthrough trim" and "Temperature tracking").

.. list-table::
   :header-rows: 1
   :widths: 6 18 7 25 22 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - DT1
     - The budget's drift figure over-reads the cold corners
     - low
     - Before the degeneration, ``glamix size`` of the working tree on the targets of commit 0dec69f (its output equal to that commit's sizing.json apart from ``design.dc_drift``) gave 5.59% at ss_cold and 4.08% at ff_cold, against 3.27% and 2.71% in 40-sample runs of the ft bench on the schematic outside the repository (seeds 1 to 40) and 3.39% and 2.94% on the extracted cell (the signoff run of commit 0dec69f). The hot corners and the slope of the offset left agree (``doc/sizing.md``, "Drift of the output code from 27 C"). The fold adds every term at its worst sign, while the held code's quad residual and the compression term come from one draw and cancel at the grid's edges when the quad's gm rises cold. A study outside the repository that placed the budget's sigmas on the 11 x 11 grid with each draw's sign kept came within about 12% of the extracted figures at every corner.
     - None. The figure is recorded and logged, nothing is refused on it, and the signoff rows judge the drift.
     - ``tests/test_dc_drift.py`` holds the drift terms, a hand case and the committed sizing's four corners. The over-read itself has no test.
   * - DT2
     - A narrower trim reference shorted the feedthrough trim's diode to VDD in the layout
     - high
     - With MTR at 1.3 um the trim PMOS moved between rows, and MFR (1 um, drawn with narrow bars) shared a source strap with MTIP and MFQ3. The strap was drawn at MTIP's bar height and touched MFR's drain, which joined FND to VDD. LVS of a scratch copy failed on it.
     - A shared strap takes the highest bar of its devices, and drains are shared only between devices of one height. The committed sizing's earlier layout came out unchanged (KLayout's LayoutDiff).
     - LVS in every signoff run.
   * - DT3
     - The degenerated unit follows the supply as well as the temperature
     - medium
     - From the calibration point to the cold corners the unit ratio reads 1.093 at ss_cold (1.08 V) and 1.259 at ff_cold (1.32 V), against offset ratios of 1.205 and 1.148 (``designs/gilbert/sizing.json``). The reference current that MTR copies moves with the supply, and the degeneration multiplies that move. With an ideal reference at a fixed drain the ratios agreed within 1% from ss to ff (a study outside the repository).
     - None. The length search balances the worst corners, so the cold corners miss by 0.11 each way and the hot corners by 0.03 to 0.05, against 0.15 to 0.21 at every corner for a unit that does not track. A reference that does not follow the supply would let the hot corners track more closely.
     - The tracking record in sizing.json and row dc_transfer_error_mc_drift: ff_cold now reads 3.29% against 2.94% before the degeneration, the only corner that rose.
   * - DT4
     - With both codes held at ff_hot the ft bench reads lower than the mix bench
     - medium
     - The locked row reads the ft bench on the ground that its figure errs high (DR16), and at tt without the feedthrough trim it did (3.2% nominal, 0.4% on sample 37). With both codes of 27 C held at ff_hot on the extracted cell, sample 28, the worst of the 40 there (output code -1, feedthrough code -6), reads 0.00583 on the ft bench against 0.00630 on the mix bench, 7.5% low. On the layout of commit 0dec69f sample 8 read 0.00349 against 0.00381, 8.6% low, with the ft bench's LO line at 0.269 mV against 0.289 mV and its full-scale IF 1.7% higher. A likely cause, not yet shown, is that once the trim has taken the static dI away, what is left is near the size of what the RF tone itself moves in the mix bench, which the ft bench, with its RF input at the common mode, does not see. The tt samples sit at that floor as well (sample 37: 0.00178 against 0.00196).
     - None yet. The binding rows keep a factor of four (0.00749 against 0.0316 at ff_hot), so a 10% low reading does not change a verdict there. The stretch row at ff_hot is missed on either bench.
     - ``tests/test_ft_bench.py``, samples 8 and 28 at ff_hot and samples 37 and 34 and the nominal cell at tt, each a listed miss against its 5% or 10% bound.

Findings of the documents
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 18 7 25 22 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - DC1
     - The IF bandwidth stood without its RF source
     - low
     - A driver's resistance adds a pole at each 920 um RF gate.
     - The documents name the benches' ideal sources, which every IF bandwidth figure here used.
     - Documents only.
