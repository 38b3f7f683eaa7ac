abbey-peak thd: 315 uA pp at 200 MHz on 160 uA average; harmonics by benches/thd.py
.include cells/tia_core.sp
.include cells/tia.sp
.include benches/frontend.sp
xdut in out ibias vdd 0 tia
xfe in out ibias vdd frontend
vdd vdd 0 {vdd}
* 157.5 uA peak on 160 uA: the photocurrent swings from 2.5 uA to 317.5 uA.
iph vdd in dc 160u sin(160u 157.5u 200e6)
.control
set num_threads=1
* 5 ns to settle, then the 8 periods (40 ns) that thd.py transforms; 5 ps steps at most.
tran 5p 45n 0 5p
linearize v(out) v(xdut.xcore.d3) v(xdut.xcore.d4)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata thd.txt v(out) v(xdut.xcore.d3) v(xdut.xcore.d4)
.endc
.end
