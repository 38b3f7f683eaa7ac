abbey-peak thd: 315 uA pp at 200 MHz on 160 uA average; harmonics by benches/thd.py
.include cells/tia_core.sp
.include cells/tia_dcc.sp
.include cells/tia.sp
.include benches/frontend.sp
xdut in out outref ibias vdd vdd 0 tia
xfe in out outref ibias vdd frontend
vdd vdd 0 {vdd}

* Average, swing (A pp) and frequency of the photocurrent. `make sweeps` sets each with --at, and
* thd.py reads fsig from SIGNOFF_FSIG, so all keep these names.
.param iavg=160e-6 ipp=315e-6 fsig=200e6
.csparam tstop={5e-9 + 8/fsig}

* 157.5 uA peak on 160 uA by default: the photocurrent swings from 2.5 uA to 317.5 uA. The loop
* settles at the operating point of the sine's value at t = 0, the average.
iph vdd in dc {iavg} sin({iavg} {ipp/2} {fsig})
.control
set num_threads=1
* 5 ns to settle, then the 8 periods that thd.py transforms; 5 ps steps at most.
tran 5p $&tstop 0 5p
linearize v(out) v(xdut.xcore.d3) v(xdut.xcore.d4)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata thd.txt v(out) v(xdut.xcore.d3) v(xdut.xcore.d4)
.endc
.end
