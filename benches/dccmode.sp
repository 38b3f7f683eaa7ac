abbey-peak dccmode: mode changes and steps of the average photocurrent; settling by dccmode.py
.include cells/tia_core.sp
.include cells/tia_dcc.sp
.include cells/tia.sp
.include benches/frontend.sp
xdut in out outref ibias den vdd 0 tia
xfe in out outref ibias vdd frontend
vdd vdd 0 {vdd}

* dcc_en through 1 kohm with 10 ns edges: 1 to 0 at 5 us, back to 1 at 65 us
ven enin 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 65u 0 65.01u {vdd})
ren enin den 1k

* The average photocurrent, 1 mA per volt of avg, so that dccmode.py reads the steps from v(avg):
* 160 uA, then 25 uA at 125 us, 1 mA at 185 us, 0.75 mA at 245 us, 1 mA at 305 us and 25 uA at
* 365 us, each a 100 ns ramp
vavg avg 0 pwl(0 0.16 125u 0.16 125.1u 0.025 185u 0.025 185.1u 1 245u 1 245.1u 0.75
+ 305u 0.75 305.1u 1 365u 1 365.1u 0.025)
giph vdd in avg 0 1m
.control
set num_threads=1
tran 20n 425u
linearize v(out) v(outref) v(den) v(avg)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata dccmode.txt v(out) v(outref) v(den) v(avg)
.endc
.end
