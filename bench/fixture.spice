* supply, trim pins, monitor and loads around robia
.param bias_code=16 os_code=0
* vin_shift moves the input common mode from mid-supply, to the ends of its range
.param vin_shift=0
.param vcm={vdd/2+vin_shift} vid=0.25
.param ramp=0 tramp=0.5u
.param os_sign={os_code<0 ? 1 : 0}
.param os_mag={min(abs(os_code), 63)}

* supply, or a ramp from zero with ramp=1
vsupply vdd 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})

* trim pins as static logic levels through 1 kohm
vbt4 bt4 0 {vdd*(floor(bias_code/16)-2*floor(bias_code/32))}
vbt3 bt3 0 {vdd*(floor(bias_code/8)-2*floor(bias_code/16))}
vbt2 bt2 0 {vdd*(floor(bias_code/4)-2*floor(bias_code/8))}
vbt1 bt1 0 {vdd*(floor(bias_code/2)-2*floor(bias_code/4))}
vbt0 bt0 0 {vdd*(bias_code-2*floor(bias_code/2))}
rbt4 bt4 bias_trim4 1k
rbt3 bt3 bias_trim3 1k
rbt2 bt2 bias_trim2 1k
rbt1 bt1 bias_trim1 1k
rbt0 bt0 bias_trim0 1k
vot6 ot6 0 {vdd*os_sign}
vot5 ot5 0 {vdd*(floor(os_mag/32)-2*floor(os_mag/64))}
vot4 ot4 0 {vdd*(floor(os_mag/16)-2*floor(os_mag/32))}
vot3 ot3 0 {vdd*(floor(os_mag/8)-2*floor(os_mag/16))}
vot2 ot2 0 {vdd*(floor(os_mag/4)-2*floor(os_mag/8))}
vot1 ot1 0 {vdd*(floor(os_mag/2)-2*floor(os_mag/4))}
vot0 ot0 0 {vdd*(os_mag-2*floor(os_mag/2))}
rot6 ot6 os_trim6 1k
rot5 ot5 os_trim5 1k
rot4 ot4 os_trim4 1k
rot3 ot3 os_trim3 1k
rot2 ot2 os_trim2 1k
rot1 ot1 os_trim1 1k
rot0 ot0 os_trim0 1k

* production tester holds ibias_mon at mid-supply
vmon mon 0 {vdd/2}
rmon mon ibias_mon 100

* detector input on each output
cload_p outp 0 1p
cload_n outn 0 1p
