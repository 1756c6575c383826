gilbert conversion gain and LO feedthrough, LO 100 MHz square, RF 101 MHz sine
.param vlocm=0.56 vrfcm=0.38 ibias=20u

* LO +/-0.2 V differential square, RF 50 mV peak differential sine
vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
vlop lop 0 pulse({vlocm - 0.1} {vlocm + 0.1} 0 0.2n 0.2n 4.8n 10n)
vlon lon 0 pulse({vlocm + 0.1} {vlocm - 0.1} 0 0.2n 0.2n 4.8n 10n)
vrfp rfp 0 sin({vrfcm} 25m 101meg)
vrfn rfn 0 sin({vrfcm} -25m 101meg)
x1 vdd 0 lop lon rfp rfn ifp ifn ibias tsign trim3 trim2 trim1 trim0 gilbert
cp ifp 0 0.5p
cn ifn 0 0.5p

* Trim at code zero: the DAC's reference runs, its outputs are off
vtsign tsign 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* Spectrum by mix_post.py from the written waveform
* The 400 ps step limit and the 50 ns of settling come from convergence.py.
* Fifteen digits keep the time column strictly increasing near 1 us.
.control
tran 10p 1.05u 0 400p
let vout = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata mix.txt vout
.endc
.end
