# abbey-peak

abbey-peak is a transimpedance front end for the optical receiver of a 2.5 Gb/s NRZ link, in
SKY130 at 1.8 V: a photodiode current (250 fF diode, 100 fF pad, 160 uA average) in, a voltage
into 100 fF out, at least 50 dBohm flat to 1.2 GHz over 1.7-1.9 V and 0-85 C. Its bandwidth comes
from transformer peaking in the load of the common-gate input stage: two equal coupled inductors
(k = 0.64, Q = 8 at 1.2 GHz), one in series with the load resistor and one in series with the path
to the next gate. Everything else is transistors, resistors and capacitors of the kit, biased from
a 100 uA reference.

This release is the whole circuit with its core drawn: every block is transistors, the core
(tia_core) is laid out by one gdstk script and passes DRC and LVS, and every row of
signoff/tia.toml is judged with the extracted core at the five locked corners. The Python model,
its agreement row and two of the three planted faults are not built yet (signoff/pending).

## Block diagram

```
 vdd ------+--------------------------+---------------------+---------------------+
           |                          |                     |                     |
      RL 362 ohm                 Rs3 155 ohm          Rd4 253 ohm          M5 nfet_01v8_lvt
           | rl                       |                     |                 (follower)
  tia_tf   L1 15 nH          g3 --| M3 pfet_01v8_lvt        | d4 -------------| gate
  k = 0.64 | d1 --- L2 15 nH --- g3   | (CS1)               |                     +---- out
           |                          | d3                  |                     |   100 fF
   vcg --| M1 nfet (CG)  fb -- Rf 39k +---- d3 ----| M4 nfet (CS2)         M6 nfet (sink,
           | in                       |                     |                gate vbs)
  photodiode 250 fF          Md nfet, diode:             Rs4 41 ohm               |
  pad 100 fF                 replica of M4 + Rs4            |                    vss
  160 uA into in                      |                    vss
   vbn --| M2 nfet (sink)            vss
           |
          vss
  ibias (100 uA) -> tia_bias: NMOS mirror; replica loop (RL x 24, M1 / 24, M2 / 25 beside M3 / 8
  with Rs3 x 8; pfet_01v8_lvt-input amplifier) sets vbn; RC filters on vbn and vbs; vcg from a
  replica of M1; MIM decoupling. fb is tied to g3 in tia.sp, outside the core (tia_core).
```

Files: one block a file in cells/ (tia_bias, tia_cg, tia_tf, tia_cs1, tia_cs2, tia_sf, and the
levels tia_core and tia); benches in benches/ (ac, margins, noise, noiseparts, thd, power, prbs,
loop, biasloop, ratio, core, with thd.py, eye.py and core_leaves.sp, which the benches on the leaf
schematics share); the layout script and its plot in layout/;
gm/ID tables in tables/ (`make tables`); the PRBS stimulus generator and the crossings record's
writer in tools/; the review table (doc/design_review.rst), the crossings record
(doc/crossings.md) and the design notes (doc/notes/) in doc/.

## Results

These figures come from `.ci/run` (which runs `make test`: the unit tests, the layout, then
`signoff run` on signoff/tia_core.toml and signoff/tia.toml) on a clean clone of commit 614f0a4,
2026-12-23, signoff 1.6c. The table is that run's build/signoff/tia/spec/table.md. Worst is over
the five locked corners tt, ss_hot, ss_cold, ff_cold and ff_hot, and over 10 mismatch samples at
tt where stated.

Which view each figure comes from:
- Every row but stability_bias is simulated with the extracted core (Magic, capacitance only, from
  layout/tia_core.py) and the lumped transformer tia_tf. signoff marks these rows "on the
  schematic" because tia_tf, which is never drawn, is a schematic cell.
- stability_bias (the biasloop bench) opens the replica loop inside tia_core, so it builds the core
  from the leaf schematics, as do the margins and noiseparts benches, which read device names.
- No figure comes from the model yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Low-frequency transimpedance (at 10 MHz) | at least 50 | 51.813 | dBohm | ff_hot | 51.813 | 55.638 | met on the schematic |
| -3 dB bandwidth of the transimpedance | at least 1.2 | 1.305 | GHz | ss_hot | 1.305 | 1.9933 | met on the schematic |
| In-band peaking above the 10 MHz transimpedance | at most 1.5 | 1.1072 | dB | ff_cold | 0 | 1.1072 | met on the schematic |
| Input-referred noise, rms over 10 MHz to 1.2 GHz, photodiode and pad in place | at most 2 | 1.1615 | uA | ff_hot | 1.0292 | 1.1615 | met on the schematic |
| THD at 315 uA pp and 200 MHz on 160 uA average, on transistors | at most 3 | 0.52612 | % | ff_cold | 0.19074 | 0.52612 | met on the schematic |
| Power from the 1.8 V supply, bias reference included | at most 30 | 12.636 | mW | tt | 12.636 | 12.636 | met on the schematic |
| Model bandwidth against the transistors' at the same corner | at most 10 |  | % |  |  |  | not measured |
| Phase margin of the shunt-feedback loop | at least 45 | 180 | deg | tt | 180 | 180 | met on the schematic |
| Phase margin of the replica bias loop | at least 45 | 63.063 | deg | ss_cold | 63.063 | 71.725 | met on the schematic |
| Start-up from a supply ramp: largest settled difference from the working point | at most 5 | 0.0034757 | % | ss_cold | 2.7304e-05 | 0.0034757 | met on the schematic |
| Vertical eye opening at 2.5 Gb/s, PRBS7 on transistors, typical corner | at least 50 | 162.8 | mV | tt | 162.8 | 162.8 | met on the schematic |
| Vertical eye opening at 2.5 Gb/s, PRBS7 on transistors | at least 50 | 120.08 | mV | ff_hot | 120.08 | 187.69 | met on the schematic |
| Transimpedance under mismatch, mean less 3 sigma | at least 50 | 53.633 | dBohm | tt, 3sigma of 10 samples | 53.633 | 55.135 | met on the schematic |
| Bandwidth under mismatch, mean less 3 sigma | at least 1.2 | 1.6644 | GHz | tt, 3sigma of 10 samples | 1.6644 | 1.7445 | met on the schematic |
| Peaking under mismatch, mean plus 3 sigma | at most 1.5 | 0.051417 | dB | tt, 3sigma of 10 samples | -0.019542 | 0.051417 | met on the schematic |
| THD under mismatch, mean plus 3 sigma | at most 3 | 0.85898 | % | tt, 3sigma of 10 samples | -0.166 | 0.85898 | met on the schematic |
| Vertical eye opening of the model at 2.5 Gb/s, long PRBS | at least 70 |  | % |  |  |  | not measured (stretch) |
| Bandwidth over that of the same circuit with the inductors shorted | at least 1.4 | 1.6059 |  | ss_hot | 1.6059 | 1.797 | met on the schematic (stretch) |

Typical corner (tt, 1.8 V, 27 C), same run: 54.4 dBohm, 1.70 GHz, 0.01 dB peaking, 1.07 uA rms
input noise, 0.45% THD (HD2 0.44% at out, 0.57% at d4), 12.6 mW, eye 163 mV (98% of the swing),
bandwidth 1.78 times that with the inductors shorted. The shunt-feedback loop gain is at most
-40.7 dB (ff_cold) to -42.8 dB (ss_hot), so |T| never reaches 1 and pm_deg reads 180. The bias
loop crosses over near 0.13 GHz with 66.6 deg of margin at tt.

At the three crossings of transistors against passives (ss 0 C and ss 85 C at 1.7 V with low
resistors, ff 0 C 1.9 V with high resistors) no locked row is missed; the least transimpedance there
is 51.6 dBohm and the largest peaking 1.11 dB (doc/crossings.md, `make crossings` on commit
f408d60, the same circuit and layout).

## Use

Needs: ngspice (45), Magic, netgen and KLayout, the sky130A kit under `$PDK_ROOT`, python3 with
numpy and scipy (gdstk and matplotlib for the layout, pytest for the tests), make, and `signoff`,
the project's sign-off command: it runs the benches at each corner, checks the drawn core, and
judges every figure against the specification's locked limits. The last line of a signoff run
is its verdict, and only SIGNOFF PASS is signed off; with open items in signoff/pending the
verdict is SIGNOFF OPEN, as it is now.

Simulate abbey-peak at typical and print its figures (every bench at tt):

    make sim

Draw the core (build/layout/tia_core.gds) and its plot (doc/layout.png):

    make layout

Pass its tests (the unit tests of the measurement scripts and the stimulus generator, the layout,
then `signoff run` whole on each configuration in signoff/):

    make test

`.ci/run` installs the Python packages into build/ci-venv and runs `make test`. The core's own
configuration (signoff/tia_core.toml) runs first and ends in SIGNOFF PASS; the product's
(signoff/tia.toml) runs last, so its verdict, SIGNOFF OPEN until the model is built, is the last
line.

Run each block's shortest bench once at the three crossings, outside CI, and write the record
doc/crossings.md:

    make crossings

## Layout

The core is drawn by layout/tia_core.py, a gdstk script of four primitives (a row of MOS fingers
with its taps, an array of straight poly resistor units, a MIM capacitor, a via stack) and one
function for each group of devices. Every device size is a constant at the head of its group, so a
changed size or count is a one-line edit; the script then places the bias band where its wires
clear those of the signal path.

![tia_core layout](doc/layout.png)

The signal path runs along the bottom in the order of the signal: tia_cg at the left edge, tia_cs1
beside it, then tia_cs2 and tia_sf (the M4 and Md units, M5 and M6) towards out at the right. The
transformer ports lie on the bottom edge, each under the device it serves: rl and d1 under the left
ends of RL and M1, g3 at the left of M3's row, and fb under the far end of Rf, which stands beside
M3 with that end down. Each of these four nets is one met3 spine from its device straight down to
the edge, and no bus or strap lies beside it. d3 runs on its own met4 wire from M3's drain and the
near end of Rf to Md and M4, just above M4's gate strap. The vss strap along the bottom is drawn
under tia_cg and tia_cs2 only, so that the ports of tia_cs1 face the transformer with nothing in
between. The main channel of met4 buses above the signal path carries the supplies, the bias nets
and out.

The bottom edge was chosen because RL, M1's drain, M3's gate and Rf's far end all lie in the
bottom band of tia_cg and tia_cs1, so each transformer port is reached by the shortest straight
wire. The input stays on a short met3 lane at the left edge, where M1's source and M2's drain
meet. It is the least sensitive node of the path (30 fF there costs 0.01 GHz at ss_hot, because
the photodiode and pad already put 350 fF on it), so it can share the lower left corner with rl
and d1.

Each replica of tia_bias is placed beside what it copies, in the same unit and orientation: the RL
copy in one array with RL, xm1v and xm1r in a row over M1, xmsr beside M2, xm3r in M3's row with
the Rs3 copy beside Rs3, and Md between the M4 units, each with its source resistor. The reference
mirror and the pfet mirror are interdigitated with dummies at their ends. The rest of the bias lies
above the main channel, and the MIM capacitors on top in two columns, each on its own vss plate.

| Port | Edge | Metal |
|---|---|---|
| rl, d1, g3, fb | bottom, facing the transformer | met3 |
| in | left | met3 |
| vdd, vss, ibias | left | met4 |
| out | right | met4 |

signoff/tia_core.toml checks the drawn core: DRC in the kit's KLayout deck and in Magic's rules,
LVS against cells/tia_core.sp and its blocks, the capacitance extraction, the planted layout fault
(a via stack left out, which lvs must catch) and one row on the extracted core alone. That row is
the 10 MHz transimpedance with rl, d1, g3 and fb tied (benches/core.sp), at least 50 dBohm at tt,
ss_hot and ff_hot.

signoff/tia.toml takes the layout, so every bench that instantiates tia_core simulates the
extracted core. With the present floorplan and 15 nH windings, the ac bench gives the figures
below (`signoff sim signoff/tia.toml ac --corner C --samples 0` on commit 69819e9; the CI run of
0623a28 gives the same figures) (design note 'Bandwidth lost to the drawn core's
wiring'). The first floorplan gave 1.09 GHz at ss_hot with 13.5 nH.

| Corner | Bandwidth (GHz) | Peaking (dB) | Transimpedance at 10 MHz (dBohm) |
|---|---|---|---|
| tt | 1.70 | 0.01 | 54.41 |
| ss_hot | 1.31 | 0 | 55.07 |
| ss_cold | 1.49 | 0 | 55.64 |
| ff_cold | 1.99 | 1.11 | 52.96 |
| ff_hot | 1.81 | 0.47 | 51.81 |
