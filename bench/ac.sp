robia ac: closed-loop response held on, 1 pF on each output
.include spice/robia_core.spice
.include spice/robia.spice
.include bench/fixture.spice

* the default reltol loses dynamic gmin stepping at -40 C, and the transient fallback leaves slow lines unsettled
.option reltol=1e-4

xdut vdd 0 inp inn outp outn pd bias_trim4 bias_trim3 bias_trim2 bias_trim1 bias_trim0
+ os_trim6 os_trim5 os_trim4 os_trim3 os_trim2 os_trim1 os_trim0 ibias_mon robia

vpd pd_src 0 0
rpd pd_src pd 50
vinp inp_src 0 dc {vcm} ac 0.5
vinn inn_src 0 dc {vcm} ac -0.5
rinp inp_src inp 50
rinn inn_src inn 50

.control
option num_threads=1
save v(outp) v(outn) v(inp) v(inn)
ac dec 50 10k 1g
let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
let gain_db = db(gain)
meas ac g0 find gain_db at=100k
let g3 = g0 - 3
meas ac bw when gain_db=$&g3 fall=1
meas ac peak max gain_db
let bw_mhz = bw/1e6
let peaking_db = peak - g0
echo "bw_mhz = $&bw_mhz"
echo "lowfreq_gain_db = $&g0"
echo "peaking_db = $&peaking_db"
.endc
.end
