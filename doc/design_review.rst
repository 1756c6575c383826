Design review findings
======================

This table follows each finding of the plan's design review (DR1 to DR11) and each case of the second review of the plan (R2.1 to R2.3) into the project: the case that fails, how serious it is, the fix, and the test or run that covers it. A finding whose test or bench is not built yet is marked as not yet covered, and its row stays in ``signoff/pending``.

The older figures of DR1 to DR10 and R2.1 to R2.3 come from three runs, and each newer figure names its own run. The first-cut margins were made by ``make firstcut`` at commit d13c343. The signoff rows, with and without mismatch, come from ``bash .ci/run`` on a clean clone of commit ffc8ebe. The crossing figures of R2.3 come from ``signoff sim signoff/crossings.toml supply dc --corner ff_hot_low_bcs`` (and ``ff_hot_low_wcs``) and ``designs/gilbert/operating_point.py`` at commit 2149e25.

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
     - Gain is budgeted at ff_hot and ss_hot with the quad's switching efficiency from the tables. The first cut uses the wider quad, RF gm/ID of about 14 and I_T = 500 uA.
     - Partly. The mix bench runs at the five corners on the extracted netlist in every signoff run, row conversion_gain. On Glamix's sizing it reads 3.78 dB (ff_hot) to 8.19 dB (ss_cold) (``signoff run`` of commit fb967ef), and 2.91 dB at the crossing ss, 125 C, 1.08 V with bcs (``doc/gilbert.md``, "Crossings"). Conversion gain is now a target of the sizing: at least 3 dB at ff_hot and ss_hot, predicted from the static LO states solved from the tables with the switching efficiency that they carry (``glamix.sizing.design.check_gain``; 3.68 dB at ff_hot). The test of a gain just past the prediction, and an unreachable 20 dB that is refused at ff_hot with M1 to M6 named, are in ``tests/test_sizing.py``. The prediction is not yet compared with the mix bench at ff_hot.
   * - DR2
     - Feedthrough budget leaves out most of the kit's mismatch
     - high
     - A 40-seed Monte Carlo at tt gave mean + 3 sigma of 0.038 to 0.063 against 0.0316, because mobility, length and width mismatch and the quad were left out.
     - Every mismatch term per pair, quad included, in the budget; sizing for 0.8 of the limit; Glamix's own Monte Carlo before layout.
     - Covered for the sizing. ``glamix.budget`` holds every term per device and per pair, the quad's share included, and ``tests/test_budget.py`` holds the RF pair's and the sinks' Y offsets against a 40-sample Monte Carlo with the kit's mismatch on that group alone. The sizing targets 0.8 of the limit, and ``glamix size`` ends with a 40-sample Monte Carlo of the schematic at tt and ff_hot: 0.0202 and 0.0189 at mean + 3 sigma, with the worst sample's transient within 11% of its static figure (``doc/sizing.md``). On the extracted netlist the rows read 0.0151 at tt and 0.0146 at ff_hot (``signoff run`` of commit fb967ef).
   * - DR3
     - Tables have no temperature
     - high
     - Quad VGS and sink VDSsat move by tens of mV between -40 and 125 C, so 27 C tables report 130 mV of RF pair margin where 10 mV is left at ff_hot.
     - Tables swept at -40, 27 and 125 C; headroom checked at the corners of the limits file per device and state.
     - Partly. The tables hold -40, 27 and 125 C, and every deck must show Vth falling by at least 10 mV from one temperature pass to the next (``tests/test_characterise.py``). ``tests/test_table_simulation.py`` compares the tables with direct operating points at ss, -40 C and at ff, 125 C within 2%. ``designs/gilbert/firstcut.py`` checks every device of the first cut in the balanced state at the five corners (smallest margin 44.3 mV on M7 at ss_hot). ``glamix size`` reads the five corners from the limits file and checks the sinks, the RF pair and the tail at every corner in the balanced and the four exclusive-OR states (``doc/sizing.md``). ``tests/test_sizing.py`` refuses a margin 1 mV below the minimum, accepts one 1 mV above, and finds the tightest corner with unequal margins in both orders. Covered for the sizing procedure; the signed-off cell is still the first cut (glamix:sizing).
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
     - Partly. Glamix predicts the four static exclusive-OR outputs from the tables with both pairs solved at the drive, and ``glamix proof`` holds 2 I0 Rc / pi from them against the same four states in ngspice for ten sizings at tt, ff and ss (``doc/proof.md`` at commit 7d9acf4, Kpd within 0.1%). The pd bench measures kpd_ratio at the five corners on the extracted netlist: 0.953 (ff_hot) to 0.983 (ff_cold), limit 0.8 to 1.2 (CI run of commit 405cd73). ``tests/test_pd_bench.py`` holds its I0 Rc against the load resistance times the branch currents of the like-sign state.
   * - DR6
     - CI cannot finish in 60 minutes
     - high
     - 85 mix runs at up to 54 s each take about 38 minutes on two cores.
     - Maximum timestep from a convergence test, short settling, few wide fingers, "c" parasitics, 20 s per run, times printed by a benchmark target.
     - Partly. Glamix's sizing has 481 finger instances, and one mix run took 49.0 s at 200 ps on one thread. The convergence test run again on that netlist moved the gain by 0.031 dB and the ratio by at most 1.9% from 400 to 200 ps, so the bench now uses 400 ps (``doc/gilbert.md``). The architecture's 20 s per run is still missed; ``.ci/run`` prints the time of each step, and the closing note of issue 10 gives them for its last commit.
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
     - Not yet covered (faults:quad_switch_0p6). The netlist and the layout are both generated from sizing.json, which the fault needs.
   * - DR9
     - The quad overdrive window cannot be met
     - medium
     - The quad overdrive spans 0.114 to 0.182 V over the corners whatever its width, so a 0.13 to 0.14 V window refuses every design.
     - Window dropped; compression is checked by the dc bench at every corner.
     - Covered. The dc bench (``benches/gilbert/dc.sp``) runs at the five corners on the extracted netlist in every signoff run, row dc_transfer_error: 0.86 to 2.65% (limit 5%). ``tests/test_dc_bench.py`` checks the bench's error figure against a hand calculation of K from its own operating points.

   * - DR10
     - DC transfer error over mismatch is set by an output offset that sizing alone cannot remove
     - high
     - 40 mismatch samples at tt give mean + 3 sigma of 30% on the extracted first cut against 5%, mostly from the quad's output offset.
     - Offset budget per term in Glamix, a larger quad and loads traded against IF bandwidth and ff_hot gain, and an output-offset trim only where the best sizing is close.
     - Covered. ``glamix.budget`` computes the output, X and Y offsets and the nonlinearity (each term against a one-group Monte Carlo in ``tests/test_budget.py``), and ``glamix reach`` shows that no sizing inside the IF bandwidth and LO load targets reaches 4% untrimmed (``doc/gilbert.md``, "Reach"). The cell therefore has a four-bit sign-magnitude trim DAC, which the dc and pd benches set per sample by a successive-approximation search at zero input. On the extracted netlist dc_transfer_error_mc reads 3.05% after the trim against 7.03% untrimmed, and with the code of 27 C and 1.2 V held, 4.56% at ss_hot and 4.85% at ff_hot (``signoff run`` of commit f831cf5, TR4).
   * - DR11
     - ngspice runs use two threads
     - medium
     - ngspice 45 ignores OMP_NUM_THREADS, so parallel runs oversubscribe the cores.
     - ``set num_threads=1`` in every copied .spiceinit (``glamix.kit.run_folder``) and in the [spice] init of ``signoff/gilbert.toml``.
     - Covered. ``tests/test_spice.py`` runs a deck that echoes $num_threads and reads 1, and ``tests/test_characterise.py`` finds the line in the run folder of a table deck.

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
     - Held. Without mismatch the dc row reads 0.86 to 2.65%. With 40 mismatch samples at tt on the extracted netlist the error is 11.6% on average with a sigma of 6.1%, so mean + 3 sigma is 30.0% against 5%, and 39 of 40 samples miss.
     - The own row dc_transfer_error_mc holds mean + 3 sigma of 40 samples to 5%. The circuit fix (quad and RF pair offset in the sizing budget) belongs to Glamix's sizing.
     - Covered. Own row dc_transfer_error_mc in ``signoff/gilbert.toml``, run by every signoff run, now after the output-offset trim: 3.05% at mean + 3 sigma (``signoff run`` of commit f831cf5). The untrimmed figure stays printed as the stretch row dc_transfer_error_mc_untrimmed (7.03%), and the own row dc_transfer_error_mc_drift holds the code of 27 C and 1.2 V at ss_hot and ff_hot.
   * - R2.2
     - LO feedthrough mismatch is sampled at one corner
     - high
     - Not simulated, because the mix bench is not written. By the case's estimate a cell at 0.030 at tt reaches about 0.034 at ff_hot.
     - Run the 40 mismatch samples at ff_hot as well as tt, in Glamix's Monte Carlo and on the extracted netlist, both held to 0.0316.
     - Covered. Own row lo_feedthrough_ff_hot runs 40 samples at ff_hot in every signoff run: mean + 3 sigma 0.0146 against 0.0316, beside 0.0151 at tt (``signoff run`` of commit fb967ef). Glamix's Monte Carlo runs 40 samples at ff_hot and tt before layout: 0.0189 and 0.0202 on the schematic.
   * - R2.3
     - The crossings omit fast and hot at low supply, and the supply bench cannot show a dead core
     - medium
     - Held for the plan. At ff, 125 C and 1.08 V the first cut still multiplies (dc error 1.05% with rppd bcs, 1.22% with wcs), but the quad's balanced margin falls to 23.1 mV with wcs, the smallest of any run, and K to 14.7 to 15.7 per volt.
     - Run ff, 125 C, 1.08 V with both rppd extremes, with the dc bench and the static exclusive-OR points, which need limits on gain and output level.
     - Covered. ``signoff/crossings.toml`` holds these two corners and six more crossings, and every bench ran there once at commit 8dac4d3, every row met. At ff, 125 C, 1.08 V the pd bench reads I0 Rc of 0.367 V (bcs) and 0.347 V (wcs) and kpd_ratio of 0.925 and 0.924, and the conversion gain is 5.10 and 6.19 dB (``doc/gilbert.md``). With Glamix's sizing every bench ran again at the eight crossings at commit fb967ef, every row met: at ff, 125 C, 1.08 V kpd_ratio is 0.947 (bcs) and 0.938 (wcs) and the conversion gain 3.39 and 4.98 dB. The lowest gain of all runs, 2.91 dB, is at ss, 125 C, 1.08 V with bcs.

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
     - Partly. ``tests/test_table_simulation.py`` passes a 37 um device in four fingers within 2% and keeps one 37 um finger as a listed miss. ``glamix size`` draws every device in 10 um fingers, which ``tests/test_sizing.py`` checks. The signed-off cell is still the first cut (glamix:sizing).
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
     - Timing runs outside CI, of the extracted deck of a tt sample from the signoff run of the working tree of commit bd0bdee: one operating point took about 1 s and a dc run with its search and grids 12.9 s, against 1.9 s for the untrimmed bench (signoff run of commit 348e52a). Switched-off bits also left their unit drains floating, and the schematic run took 23 s. With 125 dc runs, that would have added about 15 minutes to CI on two cores.
     - A bit that is off dumps its units' current into VDD through a PMOS (MTQ3 to MTQ0), so no node of the DAC floats. The search sets the bit sources with ``alter`` instead of ``alterparam`` and ``reset``, which would parse the deck and the kit's models again at every step. The dc and pd benches give ``.nodeset`` guesses on their own nodes (IFP, IFN, IBIAS).
     - Five operating points and a grid of the same tt sample took 2.8 s with the nodesets against 7.4 s without. In the signoff run of commit f831cf5, with six runs in parallel, a dc run took 4.0 s on average at tt, 11.7 s at ss_hot and 5.1 s at ff_hot. CI prints the time of the whole signoff step.
   * - TR2
     - The trim rows cost IF bandwidth
     - medium
     - With the trim arrays at the far left of the left column, the IFP and IFN tracks crossed about 400 um of the bias and quad rows. The IF bandwidth at ss_hot fell from 256 to 220 MHz (``signoff run`` of the working tree of commit bd0bdee).
     - Each array stands against its host row, and the switches on IFP and IFN sit next to the host, so their tracks cross only the host.
     - ``signoff sim signoff/gilbert.toml ifbw --corner ss_hot --samples 0`` read 250.6 MHz on the layout of commit f831cf5, and the signoff run of that commit reports 251 to 372 MHz over the corners.
   * - TR3
     - The trim step across the outputs is smaller than the unit current times the load
     - low
     - At tt on the schematic (the deck of the ``steps`` fixture in ``tests/test_trim.py``, one run outside CI at commit f831cf5), eight units lower IFP by 3.91 mV but IFP - IFN by only 3.61 mV, because the quad's output conductance couples part of the drop to IFN. The tables also read the unit current 6% high (0.745 against 0.699 uA).
     - The range is checked on the differential step: 15 steps of 0.452 mV make 9.68 uA through 700 Ohm, against the 8.83 uA that sizing.json asks for.
     - ``tests/test_trim.py`` holds the step at one output within 10% of unit current times the load, and the full code on the differential step above the wanted range.
   * - TR4
     - The code found at 27 C and 1.2 V leaves the hot corners with less margin
     - medium
     - Holding the calibration code at ss_hot and ff_hot leaves up to 0.81 mV of output offset, because the offset and the full scale move with temperature and supply, so dc_transfer_error_mc_drift reads 4.56% and 4.85% against 5%, where a search at the corner gives 2.90% and 2.75% (``signoff run`` of commit f831cf5). A likely cause, not yet shown, is that the quad's gm falls with temperature, so its share of the offset shrinks while the DAC's current does not.
     - None yet. The margin is small but the row is met. A trim whose current tracks the offset's drift, or a calibration at two temperatures, would add margin.
     - Own row dc_transfer_error_mc_drift, 40 samples at each of ss_hot and ff_hot in every signoff run. The issue's own definition, the tt code held, reads 4.32% and 4.95% in ``benches/gilbert/trim_codes.py --netlist`` on the extracted netlist of commit f831cf5, outside CI (tool row checks:gilbert_drift_tt_code in ``signoff/pending``).
