robia settle: three pd pulses with 250 mV differential input, sign reversed in each off time
.include spice/robia_core.spice
.include spice/robia.spice
.include bench/fixture.spice

xdut vdd 0 inp inn outp outn pd bias_trim4 bias_trim3 bias_trim2 bias_trim1 bias_trim0
+ os_trim6 os_trim5 os_trim4 os_trim3 os_trim2 os_trim1 os_trim0 ibias_mon robia
* KLU, the sparse solver built into ngspice: the same figures about 10% faster (doc/failures.rst, bench runs)
.option klu
* loaded held on (held=1 keeps pd low); the measures run that case first, then set held=0 for the pulses
.param held=1

* pd through 50 ohm, 500 ps edges, on 200 ns in every 1 us
vpd pd_src 0 pwl(0 {vdd*(1-held)} 0.8u {vdd*(1-held)} 0.8005u 0 1.0u 0 1.0005u {vdd*(1-held)}
+ 1.8u {vdd*(1-held)} 1.8005u 0 2.0u 0 2.0005u {vdd*(1-held)}
+ 2.8u {vdd*(1-held)} 2.8005u 0 3.0u 0 3.0005u {vdd*(1-held)})
rpd pd_src pd 50

* input +vid, -vid, +vid, switched half way through the off times with 1 ns edges
vinp inp_src 0 pwl(0 {vcm+vid/2} 1.5u {vcm+vid/2} 1.501u {vcm-vid/2} 2.5u {vcm-vid/2} 2.501u {vcm+vid/2})
vinn inn_src 0 pwl(0 {vcm-vid/2} 1.5u {vcm-vid/2} 1.501u {vcm+vid/2} 2.5u {vcm+vid/2} 2.501u {vcm-vid/2})
rinp inp_src inp 50
rinn inn_src inn 50

.include bench/settle.control
.end
