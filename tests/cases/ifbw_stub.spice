* Behavioural stand-in for the ifbw bench's own tests: a transconductor into
* one resistor per output, both chosen by the sign of LOP - LON, so that with
* the bench's 0.5 pF each LO state has its own gain and a single pole. It
* replaces the cell, never ships. The outputs sit at 0 V.
.subckt gilbert VDD VSS LOP LON RFP RFN IFP IFN IBIAS TSIGN TRIM3 TRIM2 TRIM1 TRIM0 FSIGN FTRIM3 FTRIM2 FTRIM1 FTRIM0
.param gm_positive=2m gm_negative=2m r_positive=1k r_negative=1k
bp VSS IFP i=0.5 * (v(lop) > v(lon) ? gm_positive : gm_negative) * (v(rfp) - v(rfn))
bn VSS IFN i=-0.5 * (v(lop) > v(lon) ? gm_positive : gm_negative) * (v(rfp) - v(rfn))
brp IFP VSS i=v(IFP, VSS) / (v(lop) > v(lon) ? r_positive : r_negative)
brn IFN VSS i=v(IFN, VSS) / (v(lop) > v(lon) ? r_positive : r_negative)
rvdd VDD VSS 1meg
rbias IBIAS VSS 10k
.ends gilbert
