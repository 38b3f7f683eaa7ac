* frontend: photodiode, pad, loads and reference around the TIA
.subckt frontend in out outref ibias vdd
iref vdd ibias 100u

* the photocurrent source comes from each deck; the diode's cathode is at vdd
cpd in vdd 250f
cpad in 0 100f
cload out 0 100f
cloadref outref 0 100f
.ends frontend
