outbuf bench

* Corner, swap model file, supply, cscale and temperature for ss or ff
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.param vsupply=0.7 cscale=1.0
.temp 25

.param cwire=0.15f
.param freq=4.5g period={1/freq} swing=0.3 tedge=15p
.param tenable=3n
.include ../build/cells/outbuf.spice

* Supplies
Vdd vdd 0 {vsupply}
Vss vss 0 0

* Bias generator stand-in, an ideal 20 uA into the generator's own diode
* Fed from its own supply, so i(vdd) holds the buffer alone.
Vbiassupply biassupply 0 {vsupply}
Ibias biassupply vbias 20u
Nbias vbias vbias vss vss nmos_slvt l=40n nfin=2

* CML ring tap, levels vdd and vdd-0.3 through 1 kohm
Vinp srcp 0 pulse({vsupply} {vsupply-swing} 0 {tedge} {tedge} {period/2-tedge} {period})
Vinn srcn 0 pulse({vsupply-swing} {vsupply} 0 {tedge} {tedge} {period/2-tedge} {period})
Rinp srcp inp 1k
Rinn srcn inn 1k

* Enable, low until tenable
Ven srcen 0 pulse(0 {vsupply} {tenable} 20p 20p 1 2)
Ren srcen enable 1k

Xbuf inp inn enable clkp clkn vbias vdd vss outbuf

* Clock spine
Cspinep clkp vss 40f
Cspinen clkn vss 40f

.options method=trap
.control
foreach f 4.5e9 2.5e9 6e9
  alterparam freq = $f
  reset
  let per = 1/$f
  let tstop = 5e-9 + 12*per
  * Cap the step at 1/50 of the 6 GHz period at every frequency. Longer steps
  * at 2.5 GHz with sine drive ended in Timestep too small.
  let tmax = 1/6e9/50
  tran 0.2p $&tstop 0 $&tmax
  echo "freq_ghz = $f"
  let vsup = v(vdd)[0]
  let vmid = vsup/2
  let v20 = 0.2*vsup
  let v80 = 0.8*vsup
  let per = 1/$f
  let tend = 5e-9 + 12*per

  * check the hold with enable low while the input toggles
  meas tran off_max_clkp max v(clkp) from=0.5n to=2.9n
  meas tran off_max_clkn max v(clkn) from=0.5n to=2.9n
  meas tran off_idd avg i(vdd) from=0.5n to=2.9n

  * measure supply power over whole cycles
  meas tran on_idd avg i(vdd) from=5n to=$&tend
  let power_uw = -on_idd*vsup*1e6
  let off_power_uw = -off_idd*vsup*1e6
  print off_max_clkp off_max_clkn power_uw off_power_uw

  * measure edges at the 40 fF spine
  meas tran clkp_r20 when v(clkp)=$&v20 rise=1 from=5n
  meas tran clkp_r80 when v(clkp)=$&v80 rise=1 from=$&clkp_r20
  meas tran clkp_f80 when v(clkp)=$&v80 fall=1 from=5n
  meas tran clkp_f20 when v(clkp)=$&v20 fall=1 from=$&clkp_f80
  let rise_clkp_ps = (clkp_r80 - clkp_r20)*1e12
  let fall_clkp_ps = (clkp_f20 - clkp_f80)*1e12
  meas tran clkn_r20 when v(clkn)=$&v20 rise=1 from=5n
  meas tran clkn_r80 when v(clkn)=$&v80 rise=1 from=$&clkn_r20
  meas tran clkn_f80 when v(clkn)=$&v80 fall=1 from=5n
  meas tran clkn_f20 when v(clkn)=$&v20 fall=1 from=$&clkn_f80
  let rise_clkn_ps = (clkn_r80 - clkn_r20)*1e12
  let fall_clkn_ps = (clkn_f20 - clkn_f80)*1e12
  print rise_clkp_ps fall_clkp_ps rise_clkn_ps fall_clkn_ps

  * measure crossing skew between the complementary outputs
  meas tran clkp_rmid when v(clkp)=$&vmid rise=1 from=5n
  meas tran clkn_fmid when v(clkn)=$&vmid fall=1 from=$&clkp_r20
  meas tran clkp_fmid when v(clkp)=$&vmid fall=1 from=5n
  meas tran clkn_rmid when v(clkn)=$&vmid rise=1 from=$&clkp_f80
  let skew_rise_ps = (clkn_fmid - clkp_rmid)*1e12
  let skew_fall_ps = (clkn_rmid - clkp_fmid)*1e12
  print skew_rise_ps skew_fall_ps

  * measure duty cycle on a uniform grid over 12 whole cycles
  linearize v(clkp) v(clkn) v(vdd)
  let vmid = v(vdd)[0]/2
  let first = 5e-9/0.2e-12
  let last = length(time) - 2
  let highp = v(clkp) gt vmid
  let highn = v(clkn) gt vmid
  let duty_clkp = 100*mean(highp[first,last])
  let duty_clkn = 100*mean(highn[first,last])
  print duty_clkp duty_clkn
end
.endc
.end
