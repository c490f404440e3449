* Quasip oscillator

* Ring, bias generator and start-up. Taps ph0 to ph3 are the stage outputs;
* stage 0 takes the crossed outputs of stage 3, so the ring has eight phases.
.subckt vco vcp vcn band0 band1 band2 preset ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n
+ vbn_fast vbn_slow vbn_cp1 vbn_cp2 vbp_cp vbp_cp2 vbias vcmref vdd vss
xbias vcp vcn vbn_fast vbn_slow vbn_cons vbp vbn_cp1 vbn_cp2 vbp_cp vbp_cp2 vbias vbp1 vbp2 band0 band1 band2 preset kick sense vcmref vdd vss biasgen
xstart kickstart sense vddstart vss startup
vstartsupply vdd vddstart 0
vstartkick kick kickstart 0
xstage0 ph3n ph3p ph0p ph0n vbn_fast vbn_slow vbn_cons vbp vbp1 vbp2 vdd vss vco_stage
xstage1 ph0p ph0n ph1p ph1n vbn_fast vbn_slow vbn_cons vbp vbp1 vbp2 vdd vss vco_stage
xstage2 ph1p ph1n ph2p ph2n vbn_fast vbn_slow vbn_cons vbp vbp1 vbp2 vdd vss vco_stage
xstage3 ph2p ph2n ph3p ph3n vbn_fast vbn_slow vbn_cons vbp vbp1 vbp2 vdd vss vco_stage
.ends vco
