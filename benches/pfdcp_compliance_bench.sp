Quasip charge pump output compliance testbench

* Select the corner with alterparam corner=N (0 tt, 1 ss, 2 ff, 3 ss cold, 4 ff hot)
.param corner=1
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

.include ../build/cells/cp.spice

Vdd vdd 0 {vsup}
Vss vss 0 0

* Hold one pump at up and the other idle, switch levels through 1 kohm
Vhigh high 0 {vsup}
Vlow low 0 0
Rahi high uph 1k
Ralo low upl 1k
Rbhi high hb 1k
Rblo low lb 1k

* Stand in for the bias generator with ideal currents into diode-connected devices
Ibn vdd vbn {icp}
Nbn vbn vbn vss vss nmos_slvt l=40n nfin=2
Ibp vbp vss {icp}
Nbp vbp vbp vdd vdd pmos_slvt l=200n nfin=40

* Hold every output at one swept level and measure the currents
Vout out 0 0.30
Xup uph upl upl uph vdd vss uoutp uoutn out out vbn vbp vdd vss cp
Xidle upl hb lb hb vdd vss ioutp ioutn out out vbn vbp vdd vss cp
Vup_p uoutp out 0
Vup_n uoutn out 0
Vid_p ioutp out 0
Vid_n ioutn out 0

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
  reset
  dc vout 0.15 0.50 0.01

  * Take the pump current as half the differential change from idle to up
  let diff_up = i(vup_p) - i(vup_n)
  let diff_idle = i(vid_p) - i(vid_n)
  let pump = (diff_up - diff_idle) / 2
  meas dc icp_030 find pump at=0.30
  meas dc icp_018 find pump at=0.18
  meas dc icp_045 find pump at=0.45
  let value = icp_030 * 1e6
  echo "corner = $name"
  echo "icp_at_0.30V_uA = $&value"
  let value = (icp_018 / icp_030 - 1) * 100
  echo "icp_change_at_0.18V_pct = $&value"
  let value = (icp_045 / icp_030 - 1) * 100
  echo "icp_change_at_0.45V_pct = $&value"
end
.endc
.end
