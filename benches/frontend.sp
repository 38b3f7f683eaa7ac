* frontend: what every whole-circuit bench of abbey-peak puts around the TIA (architecture, Benches).
* The photodiode is a current source into in (anode at in, cathode at vdd), given by each deck,
* with the diode's 250 fF here; the pad adds 100 fF at in; the output drives 100 fF. The 100 uA
* bench reference flows from vdd into ibias. The deck supplies vdd, the photocurrent and the DUT.
.subckt frontend in out ibias vdd
iref vdd ibias 100u
cpd in vdd 250f
cpad in 0 100f
cload out 0 100f
.ends frontend
