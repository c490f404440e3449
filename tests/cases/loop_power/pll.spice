* Small loop level for the metering tests

.subckt tap_dummy inp inn vss nfin=3
Nd1 vss inp vss vss nmos_slvt l=20n nfin={nfin}
Nd2 vss inn vss vss nmos_slvt l=20n nfin={nfin}
.ends tap_dummy

* Divider and a dummy on the ring
.subckt ring_loads php phn half vbias vdd vss
xdivider php phn half vbias vdd vss div2
xdummy php phn vss tap_dummy nfin=3
.ends ring_loads

.subckt quasip_pll ref fb enable vcp vcn vdd vss
xpfd ref fb enable up upb dn dnb chop chopb vdd vss pfd
xpump up upb dn dnb vdd vdd vcp vcn dumpp dumpn vbn vbp
+ vdd vss cp
xloads php phn half vbias vdd vss ring_loads
rload vcp vss 1meg
.ends quasip_pll
