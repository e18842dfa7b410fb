robia noise: input-referred density at 1 MHz, held on
.include spice/robia_core.spice
.include spice/robia.spice
.include bench/fixture.spice

* the default reltol loses dynamic gmin stepping at -40 C, and the transient fallback leaves slow lines unsettled
.option reltol=1e-4

xdut vdd 0 inp inn outp outn pd bias_trim4 bias_trim3 bias_trim2 bias_trim1 bias_trim0
+ os_trim6 os_trim5 os_trim4 os_trim3 os_trim2 os_trim1 os_trim0 ibias_mon robia

vpd pd_src 0 0
rpd pd_src pd 50
vcmsrc cm 0 {vcm}
vdiff inp_src cm dc 0 ac 1
rinp inp_src inp 50
rinn cm inn 50

.control
option num_threads=1
noise v(outp,outn) vdiff lin 1 1meg 1meg
setplot noise1
let en_nv_rthz = inoise_spectrum*1e9
echo "en_nv_rthz = $&en_nv_rthz"
.endc
.end
