* div2 testbench

* Select the corner: 0 tt, 1 ss, 2 ff, 3 ss at -40 C, 4 ff at 125 C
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
.param vsupply = {(corner == 1 || corner == 3) ? 0.665 : ((corner == 2 || corner == 4) ? 0.735 : 0.7)}
.param cscale = {(corner == 1 || corner == 3) ? 1.2 : ((corner == 2 || corner == 4) ? 0.8 : 1.0)}

.include ../build/cells/div2.spice
.include ../build/cells/tspc_div.spice

.param cwire=0.15f
.param fin=4.5G swing=0.3 nsel=0
* Choose the input with held: 0 sinusoid, 1 held apart, 2 held equal after tkick
.param held=0 tkick=1
.csparam vhalf={vsupply/2}
.csparam vsup={vsupply}

* Power the divider and the counter from their own sources
* Ramp every source up from zero, because the operating point with the counter
* clock at a rail leaves dynamic nodes floating and fails to converge at ss -40 C.
.param tramp=20p
vdd vdd 0 pwl(0 0 {tramp} {vsupply})
vdiv vddiv 0 pwl(0 0 {tramp} {vsupply})
vcnt vdcnt 0 pwl(0 0 {tramp} {vsupply})

* Stand in for the bias generator with an ideal 20 uA into a diode-connected 2-fin device
ibias vdd vbias 20u
N0 vbias vbias 0 0 nmos_slvt l=40n nfin=2

* Stand in for the ring tap with a sinusoid from vdd down to vdd-swing behind 1 kohm
bsp srcp 0 v=(time < {tramp} ? time/{tramp} : 1)*({vsupply - swing/2 + (held == 1 ? swing/2 : 0)} + (time < {tkick} ? {swing/2}*sin(2*pi*{fin}*time) : 0))
bsn srcn 0 v=(time < {tramp} ? time/{tramp} : 1)*({vsupply - swing/2 - (held == 1 ? swing/2 : 0)} - (time < {tkick} ? {swing/2}*sin(2*pi*{fin}*time) : 0))
rsp srcp inp 1k
rsn srcn inn 1k

X1 inp inn out vbias vddiv 0 div2

* Load the divider with the counter and the counter with the PFD flip-flop clock input
bsel0 nsel0 0 v={floor(nsel - 2*floor(nsel/2))} * v(vdcnt)
bsel1 nsel1 0 v={floor(nsel/2 - 2*floor(nsel/4))} * v(vdcnt)
bsel2 nsel2 0 v={floor(nsel/4)} * v(vdcnt)
X2 out nsel0 nsel1 nsel2 fb vdcnt 0 tspc_div
cload fb 0 {cscale*1.5f}

.control
set noaskquit

* Sweep the input frequency; fmax is the top of the unbroken passing range from 1.5 GHz
let fmax = 0
let broken = 0
foreach f 1.0e9 1.5e9 2.0e9 2.5e9 3.0e9 4.0e9 4.5e9 5.0e9 6.0e9 7.0e9 8.0e9 8.5e9 9.0e9 10.0e9 10.5e9 11.0e9 12.0e9 13.0e9 14.0e9 16.0e9
  alterparam fin = $f
  reset
  let period = 1/$f
  let tmax = period/50
  if tmax > 2.5e-12
    let tmax = 2.5e-12
  end
  let tstop = 48*period
  tran $&tmax $&tstop 0 $&tmax
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=$&vhalf rise=8
  meas tran tb when v(out)=$&vhalf rise=20
  let good = 0
  if ta > 0 and tb > 0
    if abs(tb - ta - 24*period) < 0.5*period
      let good = 1
    end
  end
  if good = 1
    let tf = -1
    meas tran tf when v(out)=$&vhalf fall=1 td=$&ta
    let duty = (tf - ta)/(2*period)
    meas tran vmax max v(out) from=$&ta to=$&tb
    meas tran vmin min v(out) from=$&ta to=$&tb
    meas tran iavg avg i(vdiv) from=$&ta to=$&tb
    let power = -iavg*vsup
    echo "at $f Hz: divides, duty $&duty, out $&vmin to $&vmax V, power $&power W"
    if broken = 0
      let fmax = $f
    end
    if $f = 4.5e9
      echo "duty_4g5 = $&duty"
      echo "power_4g5 = $&power"
    end
  else
    echo "at $f Hz: fails"
    if $f > 1.4e9
      let broken = 1
    end
  end
end
echo "fmax_div = $&fmax"

* Hold the inputs apart and look for output swing after 2 ns
alterparam held = 1
alterparam tkick = 0
reset
tran 2.5p 12n 0 2.5p
meas tran hi max v(out) from=2n to=12n
meas tran lo min v(out) from=2n to=12n
let osc = 0
if hi - lo > vhalf
  let osc = 1
end
echo "selfosc_held_apart = $&osc"

* Run 2 ns of 4.5 GHz input, then hold both inputs at the common mode
alterparam held = 2
alterparam fin = 4.5e9
alterparam tkick = 2n
reset
tran 2.5p 14n 0 2.5p
meas tran hi max v(out) from=4n to=14n
meas tran lo min v(out) from=4n to=14n
let osc = 0
if hi - lo > vhalf
  let osc = 1
end
echo "selfosc_held_equal = $&osc"

* Chain check, N = 18 from 4.5 GHz and N = 10 from 2.5 GHz
alterparam held = 0
alterparam tkick = 1
foreach s 4 0
  alterparam nsel = $s
  if $s = 4
    alterparam fin = 4.5e9
  else
    alterparam fin = 2.5e9
  end
  reset
  tran 2.5p 40n 0 2.5p
  rusage trantime
  if $s = 4
    let fchain = 4.5e9
    let target = 18
  else
    let fchain = 2.5e9
    let target = 10
  end
  let c1 = -1
  let c2 = -1
  meas tran c1 when v(fb)=$&vhalf rise=3
  meas tran c2 when v(fb)=$&vhalf rise=8
  let ratio = (c2 - c1)*fchain/5
  echo "chain_ratio_n$&target = $&ratio"
end
echo "chain_simulated_ns = 40"
.endc
.end
