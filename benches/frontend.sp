* frontend: photodiode, pad, load and reference around the TIA
.subckt frontend in out ibias vdd
iref vdd ibias 100u

* the photocurrent source comes from each deck; the diode's cathode is at vdd
cpd in vdd 250f
cpad in 0 100f
cload out 0 100f
.ends frontend
