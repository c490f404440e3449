Quasip PFD frequency detection and enable testbench

* Select the corner with alterparam corner=N (0 tt, 1 ss, 2 ff, 3 ss cold, 4 ff hot)
.param corner=0
.if (corner == 1)
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.temp 125
.elseif (corner == 2)
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.temp -40
.elseif (corner == 3)
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.temp -40
.elseif (corner == 4)
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.temp 125
.else
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.endif
.param vsup={corner == 1 || corner == 3 ? 0.665 : corner == 2 || corner == 4 ? 0.735 : 0.70}
.param cscale={corner == 1 || corner == 3 ? 1.2 : corner == 2 || corner == 4 ? 0.8 : 1.0}
.param cwire=0.15f icp=20u
.param fbperiod=5n
* Tighten chgtol because the default stops on the fF nodes with Timestep too small
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-16 itl1=500

.include ../build/cells/pfd.spice
.include ../build/cells/cp.spice

Vdd vdd 0 {vsup}
Vss vss 0 0

* Drive the reference at 250 MHz and fb at its own period
Vref refsrc 0 pulse(0 {vsup} 1n 20p 20p 1.98n 4n)
Rref refsrc ref 1k
Vfb fbsrc 0 pulse(0 {vsup} 1.5n 20p 20p {fbperiod/2-20p} {fbperiod})
Rfb fbsrc fb 1k

* Enable from 2.5 ns to 80 ns, then disable with the clocks running
Ven ensrc 0 pwl(0 0 2.5n 0 2.52n {vsup} 80n {vsup} 80.02n 0)
Ren ensrc enable 1k

* Stand in for the bias generator with ideal currents into diode-connected devices
Ibn vdd vbn {icp}
Nbn vbn vbn vss vss nmos_slvt l=40n nfin=2
Ibp vbp vss {icp}
Nbp vbp vbp vdd vdd pmos_slvt l=200n nfin=40
Iload vdd load 40u
Nload load load vss vss nmos_slvt l=40n nfin=4

* Load the detector with both pumps
Xpfd ref fb enable up upb dn dnb chop chopb vdd vss pfd
Xcp1 up upb dn dnb chop chopb outp1 outn1 outp1 outn1 vbn vbp vdd vss cp
Xcp2 up upb dn dnb vdd vss outp2 outn2 outn2 outp2 vbn vbp vdd vss cp
Nlp1 outp1 load vss vss nmos_slvt l=40n nfin=4
Nln1 outn1 load vss vss nmos_slvt l=40n nfin=4
Nlp2 outp2 load vss vss nmos_slvt l=40n nfin=4
Nln2 outn2 load vss vss nmos_slvt l=40n nfin=4

.control
* Run every corner unless one is given with ngspice -D corner=N
set corners = ( 0 1 2 3 4 )
if $?corner
  set corners = ( $corner )
end
set names = ( tt ss ff ss_cold ff_hot )

foreach c $corners
  alterparam corner = $c
  let slot = $c + 1
  set name = $names[$&slot]
  echo "corner = $name"

  * Compare the average up and dn levels with fb slow and fast
  foreach period 5n 3.333n
    alterparam fbperiod = $period
    reset
    tran 1p 100n 0 20p
    meas tran up_mean avg v(up) from=10n to=80n
    meas tran dn_mean avg v(dn) from=10n to=80n
    meas tran up_off max v(up) from=82n to=100n
    meas tran dn_off max v(dn) from=82n to=100n
    let value = (up_mean - dn_mean) / (up_mean + dn_mean)
    echo "fb_period_$period net_up_fraction = $&value"
    echo "fb_period_$period disabled_up_max_V = $&up_off"
    echo "fb_period_$period disabled_dn_max_V = $&dn_off"
  end
end
.endc
.end
