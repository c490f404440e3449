* Quasip clock PLL

* Tap dummy: the input gates of div2 or outbuf, with source and drain on vss,
* so that every stage sees the same load. Both inputs are 3-fin SLVT devices.
.subckt tap_dummy inp inn vss nfin=3
Nd1 vss inp vss vss nmos_slvt l=20n nfin={nfin}
Nd2 vss inn vss vss nmos_slvt l=20n nfin={nfin}
.ends tap_dummy

* Ring taps and what hangs on them. The divider sits on tap 0 and the
* output buffer on tap 2; the other taps carry dummy inputs of both.
.subckt ring_loads ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n enable clkp clkn half vbias vdd vss
xdivider ph0p ph0n half vbias vdd vss div2
xbuffer ph2p ph2n enable clkp clkn vbias vdd vss outbuf
xdummy_div1 ph1p ph1n vss tap_dummy nfin=3
xdummy_div2 ph2p ph2n vss tap_dummy nfin=3
xdummy_div3 ph3p ph3n vss tap_dummy nfin=3
xdummy_buf0 ph0p ph0n vss tap_dummy nfin=3
xdummy_buf1 ph1p ph1n vss tap_dummy nfin=3
xdummy_buf3 ph3p ph3n vss tap_dummy nfin=3
.ends ring_loads

* Whole loop. Pump 1 charges the filter; pump 2 drives the mirror diodes
* of the bias generator, which is the loop's proportional path. Both chop
* inputs of pump 2 are tied high, which turns its chopped sources off and
* its dump sources on. The filter's preset and the bias generator's preset
* are separate: the logic holds the bias filters bypassed until it claims
* lock. The duty-cycle sensor sits on clkp at the output buffer; the logic
* drives its swap, sample and code inputs after lock and holds sample low
* otherwise.
.subckt quasip_pll ref enable preset bias_preset nsel0 nsel1 nsel2 band0 band1 band2 clkp clkn fb vcp vcn
+ swap sample code0 code1 code2 code3 code4 code5 code6 result vdd vss
xpfd ref fb enable up upb dn dnb chop chopb vdd vss pfd
xpump1 up upb dn dnb chop chopb vcp vcn dumpp dumpn vbn_cp1 vbp_cp vdd vss cp
xpump2 up upb dn dnb vdd vdd vbn_fast vbn_slow vbn_slow vbn_fast vbn_cp2 vbp_cp2 vdd vss cp
xfilter vcp vcn dumpp dumpn vcmref preset vbn_cp1 vdd vss lpf
xvco vcp vcn band0 band1 band2 bias_preset ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n
+ vbn_fast vbn_slow vbn_cp1 vbn_cp2 vbp_cp vbp_cp2 vbias vcmref vdd vss vco
xloads ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n enable clkp clkn half vbias vdd vss ring_loads
xcounter half nsel0 nsel1 nsel2 fb vdd vss tspc_div
xmonitor clkp swap code6 code5 code4 code3 code2 code1 code0 sample result vdd vss dcm
.ends quasip_pll
