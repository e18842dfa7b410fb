robia startup: reference current through pd pulses and supply ramps
.include spice/robia_core.spice
.include spice/robia.spice
.include bench/fixture.spice

xdut vdd 0 inp inn outp outn pd bias_trim4 bias_trim3 bias_trim2 bias_trim1 bias_trim0
+ os_trim6 os_trim5 os_trim4 os_trim3 os_trim2 os_trim1 os_trim0 ibias_mon robia
* KLU, the sparse solver built into ngspice: the same figures about 10% faster (doc/failures.rst, bench runs)
.option klu
.param held=0

* pd follows the supply while it ramps, then pulses 200 ns on in every 1 us; held=1 keeps it low.
* The deck is loaded pulsed at a steady supply, and the control block sets each other case by
* altering the pwl points of vpd and vsupply, which needs no second parse of the netlist.
vpd pd_src 0 pwl(0 {vdd*(1-held)*(1-ramp)} {tramp} {vdd*(1-held)}
+ 0.8u {vdd*(1-held)} 0.8005u 0 1.0u 0 1.0005u {vdd*(1-held)}
+ 1.8u {vdd*(1-held)} 1.8005u 0 2.0u 0 2.0005u {vdd*(1-held)}
+ 2.8u {vdd*(1-held)} 2.8005u 0 3.0u 0 3.0005u {vdd*(1-held)})
rpd pd_src pd 50
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src inp 50
rinn inn_src inn 50

.control
option num_threads=1
save v(pd) i(vmon) v(xdut.in_nbias) v(xdut.out_nbias) v(xdut.cm_nbias) v(xdut.os_nbias)
+ v(xdut.in_pbias) v(xdut.in_ptail) v(xdut.out_pbias)

* the loaded points: pd pulsed at a steady supply (held=0, ramp=0)
let pd_pulsed = @vpd[pwl]
let supply_steady = @vsupply[pwl]
let supply_v = supply_steady[1]
* held: every level of pd low, at the same times
let pd_index = vector(length(pd_pulsed))
let pd_odd = pd_index - 2*floor(pd_index/2)
let pd_held = pd_pulsed*(1 - pd_odd)
* a ramp of the supply from zero, its end time set before each run
let supply_ramp = supply_steady
let supply_ramp[1] = 0
* pd follows the supply up, then pulses
let pd_ramp = pd_pulsed
let pd_ramp[1] = 0

* the truncation-error tolerance (trtol 0.25 against ngspice's 7) sets the steps, short through
* each power-up and growing to the run's limit in the off times, with Gear integration as in the
* settle bench (doc/failures.rst, bench runs)
option trtol=0.25 method=gear

* held on at a steady supply; only settled values are read from this run
alter vpd pwl = pd_held
tran 0.2n 1u 0 10n
meas tran iheld find i(vmon) at=0.99u
foreach line in_nbias out_nbias cm_nbias os_nbias in_pbias in_ptail out_pbias
  meas tran held_$line find v(xdut.$line) at=0.99u
end
let iref = abs(iheld)
set iref = "$&iref"

* three pulses
alter vpd pwl = pd_pulsed
tran 0.1n 3.02u 0 2n
let iref = $iref
let imon = abs(i(vmon))
let band = 0.01*iref
set bandv = "$&band"
let err = abs(imon - iref)
let worst = 0
foreach k 0 1 2
  let tf = 0.8u + $k*1u
  let tstart = tf - 1n
  let tend = tf + 199n

  * pd threshold from pd's own levels before and after the edge
  let tlow = tf + 20n
  meas tran pdhigh find v(pd) at=$&tstart
  meas tran pdlow find v(pd) at=$&tlow
  let half = (pdhigh + pdlow)/2
  set half = "$&half"
  meas tran tpd when v(pd)=$half fall=1 from=$&tstart to=$&tend
  if $k = 0
    let tpd0 = tpd
  end
  let last = tpd
  meas tran last when err=$bandv cross=last from=$&tstart to=$&tend
  meas tran errend find err at=$&tend
  if errend > band
    let last = tend
  end
  if last - tpd > worst
    let worst = last - tpd
  end
end
meas tran ipulse find imon at=2.999u

* each bias line to 1% of its held-on voltage in the first pulse, and the latest of each kind
foreach line in_nbias out_nbias cm_nbias os_nbias in_pbias in_ptail out_pbias
  let final = tran1.held_$line
  let lband = 0.01*abs(final)
  set lband = "$&lband"
  let lerr = abs(v(xdut.$line) - final)
  let llast = tpd0
  meas tran llast when lerr=$lband cross=last from=0.799u to=0.999u
  meas tran lerrend find lerr at=0.999u
  if lerrend > lband
    let llast = 0.999u
  end
  let lns = (llast - tpd0)*1e9
  echo "line_ns_$line = $&lns"
  let line_$line = lns
end
let late_n = 0
foreach line in_nbias out_nbias cm_nbias os_nbias
  if line_$line > late_n
    let late_n = line_$line
  end
end
let late_p = 0
foreach line in_pbias in_ptail out_pbias
  if line_$line > late_p
    let late_p = line_$line
  end
end
let line_skew_ns = late_p - late_n
echo "line_skew_ns = $&line_skew_ns"
let pulse_ratio = ipulse/iref
set pulse_ratio = "$&pulse_ratio"
let ref_ns = worst*1e9
echo "ref_ns = $&ref_ns"

* supply ramp of 1 us with pd low
alter vpd pwl = pd_held
let supply_ramp[2] = 1u
alter vsupply pwl = supply_ramp
tran 0.5n 3u 0 2n
meas tran iramp find i(vmon) at=2.99u
let ramp_ratio = abs(iramp)/$iref
echo "ramp_ratio = $&ramp_ratio"

* supply ramp of 1 ms with pd low
let supply_ramp[2] = 1m
alter vsupply pwl = supply_ramp
tran 10n 1.05m 0 1u
meas tran islow find i(vmon) at=1.049m
let ramp_slow_ratio = abs(islow)/$iref
echo "ramp_slow_ratio = $&ramp_slow_ratio"

* supply ramp of 0.5 us with pd high, then a pulse
let supply_ramp[2] = 0.5u
let pd_ramp[2] = 0.5u
alter vsupply pwl = supply_ramp
alter vpd pwl = pd_ramp
tran 0.1n 1.02u 0 2n
meas tran ipdhigh find i(vmon) at=0.999u
let ramp_pd_high_ratio = abs(ipdhigh)/$iref
echo "ramp_pd_high_ratio = $&ramp_pd_high_ratio"
echo "pulse_ratio = $pulse_ratio"
.endc
.end
