Quasip PFD and charge pump testbench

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
.param cwire=0.15f
.param tdel=0 icp=20u vdiff=0 vcm=0.30 vstart=0.29
* Tighten chgtol because the default stops on the fF nodes with Timestep too small.
* The net charge per cycle moves the filter by only microvolts, hence reltol=1e-4.
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-16 itl1=500

.include ../build/cells/pfd.spice
.include ../build/cells/cp.spice
.include ../build/cells/lpf.spice

* Sense the filter common mode and mirror the sense current into the vbp diode
.subckt cmfb inp inn ref vbp vbt vdd vss
N1 tail vbt vdd vdd pmos_slvt l=40n nfin=4
N2 sense inp tail vdd pmos_slvt l=40n nfin=4
N3 sense inn tail vdd pmos_slvt l=40n nfin=4
N4 vss ref tail vdd pmos_slvt l=40n nfin=4
N5 vss ref tail vdd pmos_slvt l=40n nfin=4
N6 sense sense vss vss nmos_slvt l=40n nfin=2
N7 vbp sense vss vss nmos_slvt l=40n nfin=4
N8 vbp vbp vdd vdd pmos_slvt l=200n nfin=40
.ends

* Split the supplies to report power per block
Vpfd vddpfd 0 {vsup}
Vcp1 vddcp1 0 {vsup}
Vcp2 vddcp2 0 {vsup}
Vaux vdd 0 {vsup}
Vss vss 0 0

* Drive both clocks through 1 kohm, fb delayed by tdel
Vref refsrc 0 pulse(0 {vsup} 1n 20p 20p 1.98n 4n)
Rref refsrc ref 1k
Vfb fbsrc 0 pulse(0 {vsup} {1n+tdel} 20p 20p 1.98n 4n)
Rfb fbsrc fb 1k

* Enable after the first edge and release preset once the filter has equalised
Ven ensrc 0 pwl(0 0 2.5n 0 2.52n {vsup})
Ren ensrc enable 1k
Vpre presrc 0 pwl(0 {vsup} 10n {vsup} 10.02n 0)
Rpre presrc preset 1k

* Stand in for the bias generator with ideal currents into diode-connected devices
Ibn vdd vbn {icp}
Nbn vbn vbn vss vss nmos_slvt l=40n nfin=2
Ibt vbt vss 20u
Nbt vbt vbt vdd vdd pmos_slvt l=40n nfin=4
Vcmref cmref 0 {vcm}
Ibp bpdiode vss 40u
Nbp bpdiode bpdiode vdd vdd pmos_slvt l=40n nfin=4

* Drive both pumps from the detector
Xpfd ref fb enable up upb dn dnb chop chopb vddpfd vss pfd
Xcp1 up upb dn dnb chop chopb vcp vcn dumpp dumpn vbn vbp vddcp1 vss cp
Xcp2 up upb dn dnb vddcp2 vss vbnfast vbnslow vbnslow vbnfast vbn vbp vddcp2 vss cp

* Load the first pump with the filter and its common-mode feedback
Xlpf vcp vcn dumpp dumpn cmref preset vbn vdd vss lpf
Xcmfb vcp vcn cmref vbp vbt vdd vss cmfb

* Load the second pump with the steering sources and diodes of the bias generator
Nsf vbnfast bpdiode vdd vdd pmos_slvt l=40n nfin=4
Nss vbnslow bpdiode vdd vdd pmos_slvt l=40n nfin=4
Ndf vbnfast vbnfast vss vss nmos_slvt l=40n nfin=4
Nds vbnslow vbnslow vss vss nmos_slvt l=40n nfin=4

* Start the filter near its settled common mode
.ic v(vcp)={vstart+vdiff/2} v(vcn)={vstart-vdiff/2}

.control
* Run every corner unless one is given with ngspice -D corner=N
set corners = ( 0 1 2 3 4 )
if $?corner
  set corners = ( $corner )
end
set names = ( tt ss ff ss_cold ff_hot )
set scales = ( 1.0 1.2 0.8 1.2 0.8 )
set supplies = ( 0.70 0.665 0.735 0.665 0.735 )
set cycles = 10

foreach c $corners
  alterparam corner = $c
  let slot = $c + 1
  set name = $names[$&slot]
  set scale = $scales[$&slot]
  set vsup = $supplies[$&slot]
  let value = $vsup / 2
  set vhalf = "$&value"
  alterparam vdiff = 0

  * Sweep the fb delay and record the charge per cycle into the filter
  set charges = ( )
  foreach td -100e-12 -5e-12 0 1e-12 2e-12 5e-12 100e-12
    alterparam tdel = $td
    reset
    tran 1p 64n 0 10p
    meas tran p1 find v(vcp) at=23n
    meas tran n1 find v(vcn) at=23n
    meas tran p2 find v(vcp) at=63n
    meas tran n2 find v(vcn) at=63n
    let q = $scale * 15e-12 / 2 * ((p2 - n2) - (p1 - n1)) / $cycles
    set charges = ( $charges "$&q" )
    echo charge at $td = $&q

    * Capture the reset pulse, crossings and supply currents at zero delay
    if $td = 0
      meas tran up_width trig v(up) val=$vhalf rise=6 targ v(up) val=$vhalf fall=6
      meas tran dn_width trig v(dn) val=$vhalf rise=6 targ v(dn) val=$vhalf fall=6
      meas tran up_rise when v(up)=$vhalf rise=6
      meas tran upb_fall when v(upb)=$vhalf fall=6
      meas tran up_fall when v(up)=$vhalf fall=6
      meas tran upb_rise when v(upb)=$vhalf rise=6
      meas tran dn_rise when v(dn)=$vhalf rise=6
      meas tran dnb_fall when v(dnb)=$vhalf fall=6
      meas tran i_pfd avg i(vpfd) from=23n to=63n
      meas tran i_cp1 avg i(vcp1) from=23n to=63n
      meas tran i_cp2 avg i(vcp2) from=23n to=63n
      meas tran i_aux avg i(vaux) from=23n to=63n
      meas tran v_cm find v(vcp) at=63n
      meas tran v_bp find v(vbp) at=63n
      meas tran v_fast find v(vbnfast) at=63n
      meas tran v_slow find v(vbnslow) at=63n
      let value = (up_width + dn_width) / 2 * 1e12
      set reset_width = "$&value"
      let value = (up_rise - upb_fall) * 1e12
      set skew_rise = "$&value"
      let value = (up_fall - upb_rise) * 1e12
      set skew_fall = "$&value"
      let value = (up_rise - dn_rise) * 1e12
      set skew_updn = "$&value"
      let value = -$vsup * i_pfd * 1e6
      set power_pfd = "$&value"
      let value = -$vsup * i_cp1 * 1e6
      set power_cp1 = "$&value"
      let value = -$vsup * i_cp2 * 1e6
      set power_cp2 = "$&value"
      let value = -$vsup * i_aux * 1e6
      set power_aux = "$&value"
      set v_cm = "$&v_cm"
      set v_bp = "$&v_bp"
      set v_fast = "$&v_fast"
      set v_slow = "$&v_slow"
    end
  end

  * Derive the pump current, offset and small-delay gain from the sweep
  let icp = ($charges[7] - $charges[1]) / 200e-12
  let slope = ($charges[6] - $charges[2]) / 10e-12
  let value = icp * 1e6
  set icp_ua = "$&value"
  let value = -$charges[3] / slope * 1e12
  set offset = "$&value"
  let value = ($charges[4] - $charges[3]) / (1e-12 * icp)
  set gain_1ps = "$&value"
  let value = ($charges[5] - $charges[3]) / (2e-12 * icp)
  set gain_2ps = "$&value"
  let value = ($charges[6] - $charges[3]) / (5e-12 * icp)
  set gain_5ps = "$&value"

  * Repeat the offset with a differential voltage held on the filter
  set shifts = ( )
  foreach vd 0.1 -0.1
    alterparam vdiff = $vd
    set pair = ( )
    foreach td 0 5e-12
      alterparam tdel = $td
      reset
      tran 1p 64n 0 10p
      meas tran p1 find v(vcp) at=23n
      meas tran n1 find v(vcn) at=23n
      meas tran p2 find v(vcp) at=63n
      meas tran n2 find v(vcn) at=63n
      let q = $scale * 15e-12 / 2 * ((p2 - n2) - (p1 - n1)) / $cycles
      set pair = ( $pair "$&q" )
    end
    let shift = -$pair[1] / (($pair[2] - $pair[1]) / 5e-12) * 1e12
    set shifts = ( $shifts "$&shift" )
  end
  alterparam vdiff = 0

  * Print the figures of this corner
  echo "corner = $name"
  echo "icp_uA = $icp_ua"
  echo "static_offset_ps = $offset"
  echo "static_offset_vd_plus100mV_ps = $shifts[1]"
  echo "static_offset_vd_minus100mV_ps = $shifts[2]"
  echo "gain_1ps = $gain_1ps"
  echo "gain_2ps = $gain_2ps"
  echo "gain_5ps = $gain_5ps"
  echo "reset_width_ps = $reset_width"
  echo "skew_up_upb_rise_ps = $skew_rise"
  echo "skew_up_upb_fall_ps = $skew_fall"
  echo "skew_up_dn_ps = $skew_updn"
  echo "power_pfd_uW = $power_pfd"
  echo "power_cp1_uW = $power_cp1"
  echo "power_cp2_uW = $power_cp2"
  echo "power_bench_bias_uW = $power_aux"
  echo "filter_cm_V = $v_cm"
  echo "vbp_V = $v_bp"
  echo "vbn_fast_V = $v_fast"
  echo "vbn_slow_V = $v_slow"
end
.endc
.end
