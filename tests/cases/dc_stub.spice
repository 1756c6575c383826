* Behavioural stand-in for the dc bench's own tests: an exact multiplier with
* two error bumps at chosen grid points. It replaces the cell, never ships.
* The outputs sit at 0 V, because with a 0.6 V common mode a bump smaller
* than reltol times 0.6 V was taken as converged before it showed.
.subckt gilbert VDD VSS LOP LON RFP RFN IFP IFN IBIAS
.param k=20 bump_a=0 bump_b=0
bp IFP VSS v=0.5 * (k * (v(lop) - v(lon)) * (v(rfp) - v(rfn)) + bump_a * (v(lop) - v(lon) > 0.045) * (v(rfp) - v(rfn) > 0.045) + bump_b * (abs(v(lop) - v(lon) + 0.03) < 0.001) * (abs(v(rfp) - v(rfn) - 0.02) < 0.001))
bn IFN VSS v=-0.5 * (k * (v(lop) - v(lon)) * (v(rfp) - v(rfn)) + bump_a * (v(lop) - v(lon) > 0.045) * (v(rfp) - v(rfn) > 0.045) + bump_b * (abs(v(lop) - v(lon) + 0.03) < 0.001) * (abs(v(rfp) - v(rfn) - 0.02) < 0.001))
rvdd VDD VSS 1meg
rbias IBIAS VSS 10k
.ends gilbert
