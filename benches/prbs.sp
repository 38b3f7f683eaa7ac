abbey-peak prbs: PRBS7 at 2.5 Gb/s on transistors; eye opening by benches/eye.py
.include cells/tia_core.sp
.include cells/tia_dcc.sp
.include cells/tia.sp
.include benches/frontend.sp
xdut in out outref ibias vdd vdd 0 tia
xfe in out outref ibias vdd frontend
.include tests/cases/prbs7_src.sp
vdd vdd 0 {vdd}
* Photocurrent 2.5 uA / 317.5 uA (160 uA mean), 60 ps edges, two pattern periods from t0 = 1 ns
* (tests/cases/prbs7_src.sp, made by tools/prbs.py).
xph vdd in prbs7_src
.control
set num_threads=1
* To 105 ns: the second period ends at 102.6 ns and eye.py searches up to 4 UI of latency.
tran 5p 105n 0 5p
linearize v(out)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata prbs.txt v(out)
.endc
.end
