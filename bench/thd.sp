robia thd: 2 Vpp differential output at 1 MHz, held on
.include spice/robia_core.spice
.include spice/robia.spice
.include bench/fixture.spice

xdut vdd 0 inp inn outp outn pd bias_trim4 bias_trim3 bias_trim2 bias_trim1 bias_trim0
+ os_trim6 os_trim5 os_trim4 os_trim3 os_trim2 os_trim1 os_trim0 ibias_mon robia
* KLU, the sparse solver built into ngspice: the same figures about 10% faster (doc/failures.rst, bench runs)
.option klu
.param fsig=1meg vamp=0.25

vpd pd_src 0 0
rpd pd_src pd 50

* 0.25 V peak differential in, 1 V peak (2 Vpp) differential out
vinp inp_src 0 sin({vcm} {vamp/2} {fsig})
vinn inn_src 0 sin({vcm} {-vamp/2} {fsig})
rinp inp_src inp 50
rinn inn_src inn 50

.control
option num_threads=1
save v(outp) v(outn)
* steps set by the truncation-error tolerance (trtol 0.5 against ngspice's 7), at most 5 ns or 200
* a period; linearize puts them on the 1 ns grid that the sums below take
option trtol=0.5
tran 1n 6u 0 5n

* four whole periods after 2 us of start-up
linearize v(outp) v(outn)
let vod = v(outp)-v(outn)
let f0 = 1meg
let npts = length(time)
let i1 = 2000
let i2 = 5999
let t = time[i1,i2]
let v = vod[i1,i2]
let w = 2*pi*f0*t
let c1 = 2*mean(v*cos(w))
let s1 = 2*mean(v*sin(w))
let fund = sqrt(c1^2 + s1^2)
let hsum = 0
foreach k 2 3 4 5 6 7 8 9 10
  let ck = 2*mean(v*cos($k*w))
  let sk = 2*mean(v*sin($k*w))
  let hsum = hsum + ck^2 + sk^2
end
let thd_dbc = 10*log10(hsum/fund^2)
let vod_peak_v = fund
echo "thd_dbc = $&thd_dbc"
echo "vod_peak_v = $&vod_peak_v"
.endc
.end
