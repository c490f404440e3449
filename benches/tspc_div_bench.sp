* tspc_div testbench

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
* Set the input frequency the counter must handle at this corner
.param fspec = {(corner == 1 || corner == 3) ? 3G : ((corner == 2 || corner == 4) ? 5.25G : 4.25G)}

.include ../build/cells/tspc_div.spice

.param cwire=0.15f
.param fclk=4.25G nsel=0 tramp=10p
.csparam vhalf={vsupply/2}
.csparam vsup={vsupply}
.csparam fnom={fspec}

* Power the counter from its own source, ramped up over tramp
vdd vdd 0 {vsupply}
vcnt vdcnt 0 pwl(0 0 {tramp} {vsupply})

* Drive the clock from an ideal pulse through two inverters sized like the div2 output
vclk clk0 0 pulse(0 {vsupply} 0 15p 15p {0.5/fclk-15p} {1/fclk})
N1 clkb clk0 vdd vdd pmos_slvt l=20n nfin=3
N2 clkb clk0 0 0 nmos_slvt l=20n nfin=2
N3 in clkb vdd vdd pmos_slvt l=20n nfin=3
N4 in clkb 0 0 nmos_slvt l=20n nfin=2

* Derive the select levels from the ramped counter supply
bsel0 nsel0 0 v={floor(nsel - 2*floor(nsel/2))} * v(vdcnt)
bsel1 nsel1 0 v={floor(nsel/2 - 2*floor(nsel/4))} * v(vdcnt)
bsel2 nsel2 0 v={floor(nsel/4)} * v(vdcnt)

X1 in nsel0 nsel1 nsel2 out vdcnt 0 tspc_div
* Load the output with the PFD flip-flop clock input
cload out 0 {cscale*1.5f}

.control
set noaskquit
let nbad = 0

* Check the count for every select at the corner frequency, then from 0.75 to 10 GHz
foreach f $&fnom 0.75e9 6e9 8e9 10e9
  foreach s 0 1 2 3 4
    alterparam fclk = $f
    alterparam nsel = $s
    reset
    let tin = 1/$f
    let ratio = 5 + $s
    let tstop = (ratio*14 + 4)*tin
    let tmax = tin/50
    if tmax > 4e-12
      let tmax = 4e-12
    end
    tran $&tmax $&tstop 0 $&tmax
    let ta = -1
    let tb = -1
    meas tran ta when v(out)=$&vhalf rise=4
    meas tran tb when v(out)=$&vhalf rise=12
    let measured = (tb - ta)/(8*tin)
    if ta < 0 or tb < 0
      let measured = 0
    end
    if $f = $&fnom
      meas tran iavg avg i(vcnt) from=$&ta to=$&tb
      let power = -iavg*vsup
      echo "ratio_nsel$s = $&measured"
      echo "power_nsel$s = $&power"
      if abs(measured - ratio) > 0.1
        let nbad = nbad + 1
      end
    else
      echo "at $f Hz nsel $s: ratio $&measured"
    end
  end
end
echo "count_failures = $&nbad"

* Power up with a 1 ns supply ramp and report the first correct output period
alterparam tramp = 1n
foreach s 0 1 2 3 4
  alterparam fclk = $&fnom
  alterparam nsel = $s
  reset
  let tin = 1/fnom
  let ratio = 5 + $s
  let tstop = 1n + (ratio*12)*tin
  let tmax = tin/50
  if tmax > 4e-12
    let tmax = 4e-12
  end
  tran $&tmax $&tstop 0 $&tmax
  let first = -1
  let k = 1
  while k < 10
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(out)=$&vhalf rise=$&k
    let k2 = k + 1
    meas tran t2 when v(out)=$&vhalf rise=$&k2
    if first < 0 and t1 > 1n and t2 > 0
      if abs((t2 - t1)/tin - ratio) < 0.1
        let first = t1
      end
    end
    let k = k + 1
  end
  let settle = (first - 1n)/tin
  echo "powerup_settle_cycles_nsel$s = $&settle"
end
.endc
.end
