* Linear stand-in for the noise bench's own tests: a differential gain into two
* resistors, whose thermal noise is the only noise. It replaces the cell, never ships.
* A negative rshunt makes the output noise power negative, as a broken model would.
.subckt gilbert VDD VSS LOP LON RFP RFN IFP IFN IBIAS TSIGN TRIM3 TRIM2 TRIM1 TRIM0 FSIGN FTRIM3 FTRIM2 FTRIM1 FTRIM0
.param gain=2 rout=1k rshunt=1e12
ep drivep VSS RFP RFN {gain / 2}
en driven VSS RFP RFN {-gain / 2}
rp drivep IFP {rout}
rn driven IFN {rout}
rsp IFP VSS {rshunt}
rsn IFN VSS {rshunt}
rvdd VDD VSS 1meg
rbias IBIAS VSS 10k
.ends gilbert
