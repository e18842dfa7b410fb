robia dcop: operating point held on against the state that a power-up reaches
.include spice/robia_core.spice
.include spice/robia.spice
.include bench/fixture.spice

* the default reltol loses dynamic gmin stepping at -40 C, and the transient fallback leaves slow lines unsettled
.option reltol=1e-4

xdut vdd 0 inp inn outp outn pd bias_trim4 bias_trim3 bias_trim2 bias_trim1 bias_trim0
+ os_trim6 os_trim5 os_trim4 os_trim3 os_trim2 os_trim1 os_trim0 ibias_mon robia
.param held=1

* pd low throughout with held=1, as in the ac, stab and noise benches; with held=0 it falls at 0.1 us
vpd pd_src 0 pwl(0 {vdd*(1-held)} 0.1u {vdd*(1-held)} 0.1005u 0)
rpd pd_src pd 50
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src inp 50
rinn inn_src inn 50

.control
option num_threads=1
save v(outp) v(outn) v(xdut.hold) v(xdut.in_nbias) v(xdut.in_pbias) v(xdut.in_ptail) v(xdut.out_nbias)
+ v(xdut.out_pbias) v(xdut.cm_nbias)

op
foreach node outp outn
  let dc_$node = v($node)
end
foreach line in_nbias in_pbias in_ptail out_nbias out_pbias cm_nbias
  let dc_$line = v(xdut.$line)
end
let hold_op = v(xdut.hold)
echo "hold_op_v = $&hold_op"

* power-up from the clamped state, then 1 us held on
alterparam held=0
reset
tran 0.2n 1.1u 0 1n
let worst = 0
foreach node outp outn
  meas tran on_value find v($node) at=1.099u
  let deviation = abs(on_value - op1.dc_$node)
  let deviation_mv = deviation*1e3
  echo "dcop_mv_$node = $&deviation_mv"
  if deviation > worst
    let worst = deviation
  end
end
foreach line in_nbias in_pbias in_ptail out_nbias out_pbias cm_nbias
  meas tran on_value find v(xdut.$line) at=1.099u
  let deviation = abs(on_value - op1.dc_$line)
  let deviation_mv = deviation*1e3
  echo "dcop_mv_$line = $&deviation_mv"
  if deviation > worst
    let worst = deviation
  end
end
let dcop_mv = worst*1e3
echo "dcop_mv = $&dcop_mv"
.endc
.end
