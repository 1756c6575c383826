* Behavioural stand-in for the dc bench's own tests: an exact multiplier with
* two error bumps at chosen grid points, an output offset and a static LO
* feedthrough that both move with temperature, and two sign-magnitude trims of
* a fixed step. It replaces the cell, never ships. TSIGN high lowers the
* output, and FSIGN high raises O(LO high) - O(LO low), as in the cell. The
* feedthrough is linear in Vx, so O(+0.2 V) - O(-0.2 V) is the swing.
* The outputs sit at 0 V, because with a 0.6 V common mode a bump smaller
* than reltol times 0.6 V was taken as converged before it showed.
.subckt gilbert VDD VSS LOP LON RFP RFN IFP IFN IBIAS TSIGN TRIM3 TRIM2 TRIM1 TRIM0 FSIGN FTRIM3 FTRIM2 FTRIM1 FTRIM0
.param k=20 bump_a=0 bump_b=0 offset=0 drift=0 step=1m swing=0 swing_drift=0 swing_step=1m
bcode code VSS v=8 * (v(TRIM3, VSS) > 0.5 * v(VDD, VSS)) + 4 * (v(TRIM2, VSS) > 0.5 * v(VDD, VSS)) + 2 * (v(TRIM1, VSS) > 0.5 * v(VDD, VSS)) + (v(TRIM0, VSS) > 0.5 * v(VDD, VSS))
btrim trim VSS v=(1 - 2 * (v(TSIGN, VSS) > 0.5 * v(VDD, VSS))) * step * v(code, VSS)
bshift shift VSS v=offset + drift * (temper - 27) + v(trim, VSS)
bfcode fcode VSS v=8 * (v(FTRIM3, VSS) > 0.5 * v(VDD, VSS)) + 4 * (v(FTRIM2, VSS) > 0.5 * v(VDD, VSS)) + 2 * (v(FTRIM1, VSS) > 0.5 * v(VDD, VSS)) + (v(FTRIM0, VSS) > 0.5 * v(VDD, VSS))
bswing swing VSS v=swing + swing_drift * (temper - 27) + (2 * (v(FSIGN, VSS) > 0.5 * v(VDD, VSS)) - 1) * swing_step * v(fcode, VSS)
bp IFP VSS v=0.5 * (k * (v(lop) - v(lon)) * (v(rfp) - v(rfn)) + v(shift, VSS) + v(swing, VSS) * (v(lop) - v(lon)) / 0.4 + bump_a * (v(lop) - v(lon) > 0.045) * (v(rfp) - v(rfn) > 0.045) + bump_b * (abs(v(lop) - v(lon) + 0.03) < 0.001) * (abs(v(rfp) - v(rfn) - 0.02) < 0.001))
bn IFN VSS v=-0.5 * (k * (v(lop) - v(lon)) * (v(rfp) - v(rfn)) + v(shift, VSS) + v(swing, VSS) * (v(lop) - v(lon)) / 0.4 + bump_a * (v(lop) - v(lon) > 0.045) * (v(rfp) - v(rfn) > 0.045) + bump_b * (abs(v(lop) - v(lon) + 0.03) < 0.001) * (abs(v(rfp) - v(rfn) - 0.02) < 0.001))
rcode code VSS 1meg
rtrim trim VSS 1meg
rshift shift VSS 1meg
rfcode fcode VSS 1meg
rswing swing VSS 1meg
rvdd VDD VSS 1meg
rbias IBIAS VSS 10k
.ends gilbert
