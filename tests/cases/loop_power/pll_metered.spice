.subckt quasip_pll_metered ref fb enable vcp vcn vdd vss
xpfd ref fb enable up upb dn dnb chop chopb vdd_pfd vss pfd
vmeter_pfd vdd_pfd vdd 0
xpump up upb dn dnb vdd vdd vcp vcn dumpp dumpn vbn vbp vdd_pump vss cp
vmeter_pump vdd_pump vdd 0
xloads php phn half vbias vdd vss ring_loads_metered
rload vcp vss 1meg
.ends quasip_pll_metered
.subckt ring_loads_metered php phn half vbias vdd vss
xdivider php phn half vbias vdd_div2 vss div2
vmeter_div2 vdd_div2 vdd 0
xdummy php phn vss tap_dummy nfin=3
.ends ring_loads_metered
