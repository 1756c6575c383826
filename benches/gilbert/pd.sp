gilbert phase detector, static exclusive-OR states and five phases of 100 MHz squares
.param vlocm=0.56 vrfcm=0.38 ibias=20u

* Differential drive around the common modes
vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
vx x 0 dc 0 pulse(-0.2 0.2 0 0.2n 0.2n 4.8n 10n)
vy y 0 dc 0 pulse(-0.2 0.2 0 0.2n 0.2n 4.8n 10n)
blop lop 0 v={vlocm} + v(x) / 2
blon lon 0 v={vlocm} - v(x) / 2
brfp rfp 0 v={vrfcm} + v(y) / 2
brfn rfn 0 v={vrfcm} - v(y) / 2
x1 vdd 0 lop lon rfp rfn ifp ifn ibias gilbert
cp ifp 0 0.5p
cn ifn 0 0.5p

.control
set numdgt=10
option noinit
set wr_singlescale
set wr_vecnames

* STATIC EXCLUSIVE-OR STATES
alter vx dc=0.2
alter vy dc=0.2
op
let state_pp = v(ifp) - v(ifn)
print state_pp > pd_states.txt
alter vy dc=-0.2
op
let state_pn = v(ifp) - v(ifn)
print state_pn >> pd_states.txt
alter vx dc=-0.2
alter vy dc=0.2
op
let state_np = v(ifp) - v(ifn)
print state_np >> pd_states.txt
alter vy dc=-0.2
op
let state_nn = v(ifp) - v(ifn)
print state_nn >> pd_states.txt

* PHASE STEPS
* RF lags the LO by pi/4 to 3pi/4 of the 10 ns period. The stop time is the
* settling plus the averaged periods of glamix/phase.py, which refuses a shorter record.
set delays = ( 1.25n 1.875n 2.5n 3.125n 3.75n )
foreach index 1 2 3 4 5
  set delay = $delays[$index]
  alter @vy[pulse] = [ -0.2 0.2 $delay 0.2n 0.2n 4.8n 10n ]
  tran 50p 15n 0 50p
  let vout = v(ifp) - v(ifn)
  wrdata pd_phase_{$index}.txt vout v(x) v(y)
end
.endc
.end
