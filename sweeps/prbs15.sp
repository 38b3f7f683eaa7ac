abbey-peak prbs15: PRBS15 at 2.5 Gb/s on transistors, one pattern period; eye by benches/eye.py
.include cells/tia_core.sp
.include cells/tia_dcc.sp
.include cells/tia.sp
.include benches/frontend.sp
xdut in out outref ibias vdd vdd 0 tia
xfe in out outref ibias vdd frontend
vdd vdd 0 {vdd}

* Photocurrent 2.5 uA / 317.5 uA (160 uA mean), 60 ps edges, one period of 32767 bits from
* t0 = 1 ns. `make sweeps` writes the source to build/ with tools/prbs.py, because it is large.
.include build/sweeps/prbs15_src.sp
xph vdd in prbs15_src
.control
set num_threads=1
save v(out)

* To 13.11 us: the period ends at 13.1078 us and eye.py searches up to 4 UI of latency.
tran 5p 13.11u 0 5p
linearize v(out)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata prbs15.txt v(out)
.endc
.end
