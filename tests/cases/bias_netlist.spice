* bias reference cut down for the element reader tests
.subckt lpf vcp vcn vss
Rref vcp vcn 1k
Cfp vcp vss {cscale*15p}
.ends

.subckt biasgen kick sense vdd vss
Npa kick vlowref vdd vdd pmos_slvt l=40n nfin=1
Rref vdd vlowref {rscale*63k}
Rfixed vdd nfix 12.5k
Rbad vdd nbad {rscale*abc}
Cvbp vbp vss {cscale*100f}
Cwire_kick kick vss {cwire}
.ends
