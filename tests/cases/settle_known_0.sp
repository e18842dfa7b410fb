robia settle measures: known-answer waveforms, order 0 (written by make_settle_cases.py)
.param vdd=1.8 held=1
vsupply vdd 0 1.8
vpd pd 0 pwl(0.0000n {held*0+(1-held)*1.8} 800.0000n {held*0+(1-held)*1.8} 801.0000n {held*0+(1-held)*0} 1000.0000n {held*0+(1-held)*0} 1001.0000n {held*0+(1-held)*1.8} 1800.0000n {held*0+(1-held)*1.8} 1801.0000n {held*0+(1-held)*0} 2000.0000n {held*0+(1-held)*0} 2001.0000n {held*0+(1-held)*1.8} 2800.0000n {held*0+(1-held)*1.8} 2801.0000n {held*0+(1-held)*0} 3000.0000n {held*0+(1-held)*0} 3001.0000n {held*0+(1-held)*1.8})
vinp inp 0 pwl(0.0000n {held*1.025+(1-held)*1.025} 1500.0000n {held*1.025+(1-held)*1.025} 1501.0000n {held*0.775+(1-held)*0.775} 2500.0000n {held*0.775+(1-held)*0.775} 2501.0000n {held*1.025+(1-held)*1.025})
vinn inn 0 pwl(0.0000n {held*0.775+(1-held)*0.775} 1500.0000n {held*0.775+(1-held)*0.775} 1501.0000n {held*1.025+(1-held)*1.025} 2500.0000n {held*1.025+(1-held)*1.025} 2501.0000n {held*0.775+(1-held)*0.775})
vvod vod 0 pwl(0.0000n {held*1.05+(1-held)*0} 810.5000n {held*1.05+(1-held)*0} 812.5000n {held*1.05+(1-held)*0.0042} 813.5000n {held*1.05+(1-held)*0} 828.5000n {held*1.05+(1-held)*1.0542} 838.5000n {held*1.05+(1-held)*1.0479} 848.5000n {held*1.05+(1-held)*1.0584} 868.5000n {held*1.05+(1-held)*1.05} 1000.0000n {held*1.05+(1-held)*1.05} 1010.0000n {held*1.05+(1-held)*0} 1500.0000n {held*1.05+(1-held)*0} 1501.0000n {held*-0.95+(1-held)*0} 1810.5000n {held*-0.95+(1-held)*0} 1811.5000n {held*-0.95+(1-held)*-0.0076} 1813.5000n {held*-0.95+(1-held)*0} 1828.5000n {held*-0.95+(1-held)*-0.93575} 1853.5000n {held*-0.95+(1-held)*-0.9405} 1888.5000n {held*-0.95+(1-held)*-0.95} 2000.0000n {held*-0.95+(1-held)*-0.95} 2010.0000n {held*-0.95+(1-held)*0} 2500.0000n {held*-0.95+(1-held)*0} 2501.0000n {held*1.05+(1-held)*0} 2810.5000n {held*1.05+(1-held)*0} 2813.1000n {held*1.05+(1-held)*0.0021} 2813.5000n {held*1.05+(1-held)*0} 2843.5000n {held*1.05+(1-held)*1.05} 3000.0000n {held*1.05+(1-held)*1.05} 3010.0000n {held*1.05+(1-held)*0})
vvcm vcm 0 pwl(0.0000n {held*0.905+(1-held)*0.85} 802.5000n {held*0.905+(1-held)*0.85} 812.5000n {held*0.905+(1-held)*0.905} 1000.0000n {held*0.905+(1-held)*0.905} 1010.0000n {held*0.905+(1-held)*0.85} 1500.0000n {held*0.905+(1-held)*0.85} 1501.0000n {held*0.89+(1-held)*0.85} 1802.5000n {held*0.89+(1-held)*0.85} 1812.5000n {held*0.89+(1-held)*0.89} 2000.0000n {held*0.89+(1-held)*0.89} 2010.0000n {held*0.89+(1-held)*0.85} 2500.0000n {held*0.89+(1-held)*0.85} 2501.0000n {held*0.905+(1-held)*0.85} 2802.5000n {held*0.905+(1-held)*0.85} 2812.5000n {held*0.905+(1-held)*0.905} 3000.0000n {held*0.905+(1-held)*0.905} 3010.0000n {held*0.905+(1-held)*0.85})
bp outp 0 v=v(vcm)+v(vod)/2
bn outn 0 v=v(vcm)-v(vod)/2
xdut vdd stub
.subckt stub vdd
vhold hold 0 pwl(0.0000n {held*0+(1-held)*1.8} 812.0000n {held*0+(1-held)*1.8} 813.0000n {held*0+(1-held)*0} 1000.0000n {held*0+(1-held)*0} 1001.0000n {held*0+(1-held)*1.8} 1811.0000n {held*0+(1-held)*1.8} 1812.0000n {held*0+(1-held)*0} 2000.0000n {held*0+(1-held)*0} 2001.0000n {held*0+(1-held)*1.8} 2812.6000n {held*0+(1-held)*1.8} 2813.6000n {held*0+(1-held)*0} 3000.0000n {held*0+(1-held)*0} 3001.0000n {held*0+(1-held)*1.8})
vin_nbias in_nbias 0 pwl(0.0000n {held*0.68+(1-held)*0} 802.5000n {held*0.68+(1-held)*0} 820.5000n {held*0.68+(1-held)*0.68} 1000.0000n {held*0.68+(1-held)*0.68} 1001.0000n {held*0.68+(1-held)*0} 1802.5000n {held*0.68+(1-held)*0} 1820.5000n {held*0.68+(1-held)*0.68} 2000.0000n {held*0.68+(1-held)*0.68} 2001.0000n {held*0.68+(1-held)*0} 2802.5000n {held*0.68+(1-held)*0} 2820.5000n {held*0.68+(1-held)*0.68} 3000.0000n {held*0.68+(1-held)*0.68} 3001.0000n {held*0.68+(1-held)*0})
vin_pbias in_pbias 0 pwl(0.0000n {held*0.74+(1-held)*1.8} 802.5000n {held*0.74+(1-held)*1.8} 808.5000n {held*0.74+(1-held)*0.74} 1000.0000n {held*0.74+(1-held)*0.74} 1001.0000n {held*0.74+(1-held)*1.8} 1802.5000n {held*0.74+(1-held)*1.8} 1808.5000n {held*0.74+(1-held)*0.74} 2000.0000n {held*0.74+(1-held)*0.74} 2001.0000n {held*0.74+(1-held)*1.8} 2802.5000n {held*0.74+(1-held)*1.8} 2808.5000n {held*0.74+(1-held)*0.74} 3000.0000n {held*0.74+(1-held)*0.74} 3001.0000n {held*0.74+(1-held)*1.8})
vin_ptail in_ptail 0 pwl(0.0000n {held*0.9+(1-held)*1.8} 802.5000n {held*0.9+(1-held)*1.8} 808.5000n {held*0.9+(1-held)*0.9} 1000.0000n {held*0.9+(1-held)*0.9} 1001.0000n {held*0.9+(1-held)*1.8} 1802.5000n {held*0.9+(1-held)*1.8} 1808.5000n {held*0.9+(1-held)*0.9} 2000.0000n {held*0.9+(1-held)*0.9} 2001.0000n {held*0.9+(1-held)*1.8} 2802.5000n {held*0.9+(1-held)*1.8} 2808.5000n {held*0.9+(1-held)*0.9} 3000.0000n {held*0.9+(1-held)*0.9} 3001.0000n {held*0.9+(1-held)*1.8})
vout_nbias out_nbias 0 pwl(0.0000n {held*1.4+(1-held)*0} 802.5000n {held*1.4+(1-held)*0} 808.5000n {held*1.4+(1-held)*1.4} 1000.0000n {held*1.4+(1-held)*1.4} 1001.0000n {held*1.4+(1-held)*0} 1802.5000n {held*1.4+(1-held)*0} 1808.5000n {held*1.4+(1-held)*1.4} 2000.0000n {held*1.4+(1-held)*1.4} 2001.0000n {held*1.4+(1-held)*0} 2802.5000n {held*1.4+(1-held)*0} 2808.5000n {held*1.4+(1-held)*1.4} 3000.0000n {held*1.4+(1-held)*1.4} 3001.0000n {held*1.4+(1-held)*0})
vout_pbias out_pbias 0 pwl(0.0000n {held*0.2+(1-held)*1.8} 802.5000n {held*0.2+(1-held)*1.8} 808.5000n {held*0.2+(1-held)*0.2} 1000.0000n {held*0.2+(1-held)*0.2} 1001.0000n {held*0.2+(1-held)*1.8} 1802.5000n {held*0.2+(1-held)*1.8} 1808.5000n {held*0.2+(1-held)*0.2} 2000.0000n {held*0.2+(1-held)*0.2} 2001.0000n {held*0.2+(1-held)*1.8} 2802.5000n {held*0.2+(1-held)*1.8} 2808.5000n {held*0.2+(1-held)*0.2} 3000.0000n {held*0.2+(1-held)*0.2} 3001.0000n {held*0.2+(1-held)*1.8})
vcm_nbias cm_nbias 0 pwl(0.0000n {held*0.7+(1-held)*0} 802.5000n {held*0.7+(1-held)*0} 808.5000n {held*0.7+(1-held)*0.7} 1000.0000n {held*0.7+(1-held)*0.7} 1001.0000n {held*0.7+(1-held)*0} 1802.5000n {held*0.7+(1-held)*0} 1808.5000n {held*0.7+(1-held)*0.7} 2000.0000n {held*0.7+(1-held)*0.7} 2001.0000n {held*0.7+(1-held)*0} 2802.5000n {held*0.7+(1-held)*0} 2808.5000n {held*0.7+(1-held)*0.7} 3000.0000n {held*0.7+(1-held)*0.7} 3001.0000n {held*0.7+(1-held)*0})
.ends
.include ../../bench/settle.control
.end
