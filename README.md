# abbey-peak

abbey-peak is a transimpedance front end for the optical receiver of a 2.5 Gb/s NRZ link, in
SKY130 at 1.8 V: a photodiode current (250 fF diode, 100 fF pad, 25 uA to 1 mA average) in, a
voltage into 100 fF out, at least 50 dBohm flat to 1.2 GHz over 1.7-1.9 V and 0-85 C. Its bandwidth
comes from transformer peaking in the load of the common-gate input stage: two equal coupled
inductors (k = 0.64, Q = 8 at 1.2 GHz), one in series with the load resistor and one in series with
the path to the next gate. A DC photocurrent cancellation loop (tia_dcc) sinks the average
photocurrent at the input, so the working point holds over the whole range, and gives a reference
output (outref) at the zero-signal level of out for the next stage's threshold. A mode pin
(dcc_en) can hold the loop at the first release's state. Everything else is transistors,
resistors and capacitors of the kit, biased from a 100 uA reference.

In this release every block is transistors. The core (tia_core) and the cancellation loop
(tia_dcc) are two drawn blocks, each laid out by a short gdstk script, each passing DRC and LVS in
its own configuration with a LEF view, and every row of signoff/tia.toml is judged with both blocks
extracted at the five locked corners. A Python model, fitted from block runs at each corner, is
held to the transistors' bandwidth, and with the cancellation loop in it to their low cut-off and
flatness. The datasheet (doc/datasheet.md) is the user guide, with the results at each corner, the
release's range, modes and reference output, the typical curves and how to integrate the IP.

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
  25 uA to 1 mA into in               |                    vss
   vbn --| M2 sink, 18 fingers       vss
           |
          vss
  ibias (100 uA) -> tia_bias: NMOS mirror; replica loop (RL x 24, M1 / 24, M2 / 18 beside M3 / 8
  with Rs3 x 8; pfet_01v8_lvt-input amplifier) sets vbn; RC filters on vbn and vbs; vcg from a
  replica of M1; MIM decoupling. fb is tied to g3 in tia.sp, outside the core (tia_core).

  tia_dcc, drawn as a block of its own beside the core's input edge, shares in, out and ibias
  with it in tia.sp. It is a level over three leaves: tia_int (integrator, mode pin, hold bias),
  tia_sink (Mc) and tia_ref (outref).

   out -- 20 kohm ---+---(+)                        vc                       in
                     |       integrator              |                        |
                  (pair's    pfet_01v8_lvt pair -----+--------+     vc --| Mc nfet (sink,
                   gates)    80/4 um, ~2 uA tail     |        |           |  16 x 5 um)
                         +---(-)                   Ci 16 pF   |       Rc 100 ohm
                         |                           |        |           |
   outref (2 pF) --------+                          vss       |          vss
                                                              |
   dcc_en (weak pull-up) -> hold switch from vc to vhold -----+
  outref: a copy of Rd4 (11 units in series) on two 100 uA units, then a copy of the follower at
  1/10, all on RC-filtered gates. vhold: a 1/16 copy of Mc at S + 160 uA (mode 0).
```

## Ports

| Port | Direction | Function |
|---|---|---|
| in | input | Photodiode current (anode here, cathode at vdd), 25 uA to 1 mA average |
| out | output | Output voltage, DC coupled, into 100 fF |
| outref | output | Reference level: a replica of out's zero-signal level, into 100 fF |
| ibias | input | 100 uA reference current, sourced into the pin |
| dcc_en | input | 1.8 V CMOS, static: 1 (the default, by a weak pull-up inside) runs the loop; 0 holds Mc at S + 160 uA |
| vdd | supply | 1.7 to 1.9 V |
| vss | ground | Ground and substrate |

The loop holds out at outref, within the offset of its integrator, from 25 uA to 1 mA of average
photocurrent. Below its low cut-off (60 to 230 kHz over the corners and the range) the
transimpedance falls away, so keep long runs of equal bits short. Mc carries a standing share S
(0.22 to 0.46 mA over the corners) besides the average, so that it stays in regulation at 25 uA.

Files: one block a file in cells/ (tia_bias, tia_cg, tia_tf, tia_cs1, tia_cs2, tia_sf, tia_int,
tia_sink, tia_ref, and the levels tia_core, tia_dcc and tia); benches in benches/ (ac, margins,
noise, noiseparts, thd, power, prbs, loop, biasloop, ratio, core, dcc, dccloop, dccrange, dccmode,
with thd.py, eye.py, dccrange.py, dccmode.py and core_leaves.sp, which the benches on the leaf
schematics share); the model in model/ (its bench is model/bench.py); the layout scripts of the two
drawn blocks, their shared primitives (layout/devices.py), the LEF script (layout/lef.tcl) and the
plot in layout/; the long sweeps' decks in sweeps/; gm/ID tables in tables/ (`make tables`); the
PRBS stimulus generator, the writers of the crossings and sweeps records and the datasheet
generator in tools/; the planted faults in tests/faults/; the datasheet (doc/datasheet.md, made
from doc/datasheet.in.md), the review table (doc/design_review.rst), the crossings and sweeps
records (doc/crossings.md, doc/sweeps.md) and the design notes (doc/notes/) in doc/.

## Results

The table below is generated by tools/datasheet.py (`make datasheet`) from the run named under it:
`.ci/run` on a clean clone, which runs `make test` (the unit tests, the layout, then `signoff run`
on signoff/tia_core.toml, signoff/tia_dcc.toml and signoff/tia.toml). Worst is over the five locked
corners tt, ss_hot, ss_cold, ff_cold and ff_hot, and over 10 mismatch samples at tt where stated.
The configurations of tia_core and tia_dcc ended in SIGNOFF PASS, and the product's (tia.toml) in
SIGNOFF OPEN: every row is met but dcc_out_level, which signoff/pending lists as out of reach with
the drawn core. doc/datasheet.md gives the same run's figures at each corner.

The release run is `make release` on a clean clone of 21e7df4 (2026-12-23, signoff 1.6c, 319 s),
whose circuits, benches, model and configurations are those of the CI run above (the later commits
change only the README and doc/). It exited 0 with these verdicts under the release bars:

| Configuration | Verdict |
|---|---|
| signoff/tia_core.toml | SIGNOFF PASS |
| signoff/tia_dcc.toml | SIGNOFF PASS |
| signoff/tia.toml | SIGNOFF OPEN: 47 of 48 rows met, dcc_out_level unmet and recorded as out of reach (12.66 mV) |

The View column says what each figure simulates:
- extracted: tia_core and tia_dcc as Magic extracts them from layout/tia_core.py and
  layout/tia_dcc.py (capacitance only), with the lumped transformer tia_tf and the wire estimates
  of tia.sp. signoff marks these rows "on the schematic" because tia_tf is never drawn.
- schematic: stability_bias (the biasloop bench) opens the replica loop inside tia_core, so it
  builds the core from the leaf schematics, as do the margins and noiseparts benches, which read
  devices by name. These build tia_dcc from its leaf schematics too (dcc_leaves).
- model: the Python model of model/, fitted at each corner from block runs on the leaf schematics
  with the extracted core's capacitances. Its bench compares its bandwidth with a whole-circuit .ac
  on the extracted core at the same corner.

<!-- results begin: generated by tools/datasheet.py (make datasheet); edit the generator, never this table -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | View | Status |
|---|---|---|---|---|---|---|---|---|
| Low-frequency transimpedance (at 10 MHz) | at least 50 | 51.879 | dBohm | ff_hot | 51.879 | 55.843 | extracted | met |
| -3 dB bandwidth of the transimpedance | at least 1.2 | 1.2645 | GHz | ss_hot | 1.2645 | 1.9753 | extracted | met |
| In-band peaking above the 10 MHz transimpedance | at most 1.5 | 0.9689 | dB | ff_cold | 0.25319 | 0.9689 | extracted | met |
| Input-referred noise, rms over 10 MHz to 1.2 GHz, photodiode and pad in place | at most 2 | 1.1512 | uA | ff_hot | 0.99843 | 1.1512 | extracted | met |
| THD at 315 uA pp and 200 MHz on 160 uA average, on transistors | at most 3 | 0.88872 | % | ff_cold | 0.23369 | 0.88872 | extracted | met |
| Power from the 1.8 V supply, bias reference included | at most 30 | 12.8 | mW | tt | 12.8 | 12.8 | extracted | met |
| Model bandwidth against the transistors' at the same corner | at most 10 | 4.0692 | % | ss_hot | 1.7121 | 4.0692 | model | met |
| Phase margin of the shunt-feedback loop | at least 45 | 180 | deg | tt | 180 | 180 | extracted | met |
| Phase margin of the replica bias loop | at least 45 | 62.411 | deg | ss_cold | 62.411 | 71.092 | schematic | met |
| Phase margin of the DC photocurrent cancellation loop, worst over 25 uA to 1 mA | at least 45 | 86.345 | deg | ff_cold | 86.345 | 87.828 | extracted | met |
| Start-up from a supply ramp: largest settled difference from the working point | at most 5 | 0.04781 | % | ss_cold | 7.9733e-05 | 0.04781 | extracted | met |
| Vertical eye opening at 2.5 Gb/s, PRBS7 on transistors, typical corner | at least 50 | 164.38 | mV | tt | 164.38 | 164.38 | extracted | met |
| Vertical eye opening at 2.5 Gb/s, PRBS7 on transistors | at least 50 | 120.72 | mV | ff_hot | 120.72 | 188.51 | extracted | met |
| Transimpedance under mismatch, mean less 3 sigma | at least 50 | 53.703 | dBohm | tt, 3sigma of 10 samples | 53.703 | 55.075 | extracted | met |
| Bandwidth under mismatch, mean less 3 sigma | at least 1.2 | 1.6395 | GHz | tt, 3sigma of 10 samples | 1.6395 | 1.7179 | extracted | met |
| Peaking under mismatch, mean plus 3 sigma | at most 1.5 | 0.37653 | dB | tt, 3sigma of 10 samples | 0.3115 | 0.37653 | extracted | met |
| THD under mismatch, mean plus 3 sigma | at most 3 | 0.86053 | % | tt, 3sigma of 10 samples | 0.47691 | 0.86053 | extracted | met |
| Vertical eye opening of the model at 2.5 Gb/s, long PRBS | at least 70 | 91.256 | % | ss_hot | 91.256 | 95.866 | model | met (stretch) |
| Bandwidth over that of the same circuit with the inductors shorted | at least 1.4 | 1.5877 |  | ss_hot | 1.5877 | 1.8239 | extracted | met (stretch) |

The project's own rows for the cancellation loop, from signoff/tia.toml, are judged by the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | View | Status |
|---|---|---|---|---|---|---|---|---|
| Model low cut-off against the transistors' at the same corner, 25 uA average | at most 15 | 0.41039 | % | ss_cold | 0.080911 | 0.41039 | model | met |
| Model low cut-off against the transistors' at the same corner, 1 mA average | at most 15 | 0.41135 | % | ff_cold | 0.072984 | 0.41135 | model | met |
| Model flatness below 10 MHz against the transistors', worst of 25 uA, 160 uA and 1 mA | at most 0.2 | 0.012749 | dB | ff_cold | 0.0093456 | 0.012749 | model | met |
| Transimpedance at 10 MHz, 25 uA average | at least 50 | 51.886 | dBohm | ff_hot | 51.886 | 55.847 | extracted | met |
| -3 dB bandwidth, 25 uA average | at least 1.2 | 1.2645 | GHz | ss_hot | 1.2645 | 1.9762 | extracted | met |
| In-band peaking, 25 uA average | at most 1.5 | 0.97871 | dB | ff_cold | 0.23415 | 0.97871 | extracted | met |
| Input-referred noise over 10 MHz to 1.2 GHz, 25 uA average | at most 2 | 1.1364 | uA | ff_hot | 0.99455 | 1.1364 | extracted | met |
| THD at 50 uA pp and 200 MHz on 25 uA average | at most 3 | 0.14105 | % | ff_cold | 0.02411 | 0.14105 | extracted | met |
| Offset, mean of out - outref, 25 uA average | at least -10, at most 10 | 2.1079 | mV | ss_hot | 0.32294 | 2.1079 | extracted | met |
| Low cut-off of the transimpedance, 25 uA average | at least 20, at most 500 | 79.84 | kHz | ff_hot | 79.84 | 155.13 | extracted | met |
| Noise of outref, rms over 10 MHz to 1.2 GHz, 25 uA average | at most 0.2 | 0.12567 | mV | ff_cold | 0.1041 | 0.12567 | extracted | met |
| Transimpedance at 10 MHz, 1 mA average | at least 50 | 51.801 | dBohm | ff_hot | 51.801 | 55.771 | extracted | met |
| -3 dB bandwidth, 1 mA average | at least 1.2 | 1.2668 | GHz | ss_hot | 1.2668 | 1.9749 | extracted | met |
| In-band peaking, 1 mA average | at most 1.5 | 0.94861 | dB | ff_cold | 0.29909 | 0.94861 | extracted | met |
| Input-referred noise over 10 MHz to 1.2 GHz, 1 mA average | at most 2 | 1.1822 | uA | ff_hot | 1.0094 | 1.1822 | extracted | met |
| THD at 315 uA pp and 200 MHz on 1 mA average | at most 3 | 0.87682 | % | ff_cold | 0.23044 | 0.87682 | extracted | met |
| Offset, mean of out - outref, 1 mA average | at least -10, at most 10 | 2.9486 | mV | ss_hot | 0.63291 | 2.9486 | extracted | met |
| Low cut-off of the transimpedance, 1 mA average | at least 20, at most 500 | 111.6 | kHz | ss_hot | 111.6 | 233.38 | extracted | met |
| Noise of outref, rms over 10 MHz to 1.2 GHz, 1 mA average | at most 0.2 | 0.12566 | mV | ff_cold | 0.1041 | 0.12566 | extracted | met |
| Offset at 25 uA under mismatch, mean and 3 sigma | at least -10, at most 10 | 7.3982 | mV | tt, 3sigma of 10 samples | -3.4489 | 7.3982 | extracted | met |
| Largest Zt from the low cut-off to 10 MHz over its 10 MHz value, worst of 25 uA, 160 uA and 1 mA | at most 0.5 | 0.42532 | dB | tt | 0.29892 | 0.42532 | extracted | met |
| Sigma of out's level at 160 uA under mismatch | at most 5 | 12.658 | mV | tt, sigma of 10 samples | 12.658 | 12.658 | extracted | missed |
| Mc's VDS - Vdsat at 1 mA + S | at least 0.05 | 0.16089 | V | ss_cold | 0.16089 | 0.19722 | schematic | met |
| Settling to 1% after mode changes, rises and falls up to 0.25 mA | at most 50 | 10.64 | us | ss_hot | 4.28 | 10.64 | extracted | met |
| Least out after mode changes, rises and falls up to 0.25 mA | at least 0.2 | 0.20619 | V | ss_cold | 0.20619 | 0.6567 | extracted | met |
| Largest out after mode changes, rises and falls up to 0.25 mA | at most 1.2 | 1.1091 | V | ff_cold | 0.83603 | 1.1091 | extracted | met |
| Settling to 1% after a fall of 1 mA to 25 uA | at most 50 | 16.14 | us | ss_hot | 4.68 | 16.14 | extracted | met |
| Offset after a fall of 1 mA to 25 uA, no latching | at least -10, at most 10 | 2.1079 | mV | ss_hot | 0.32294 | 2.1079 | extracted | met |
| Transimpedance at 10 MHz with dcc_en low, 160 uA | at least 50 | 51.959 | dBohm | ff_hot | 51.959 | 55.554 | extracted | met |
| -3 dB bandwidth with dcc_en low, 160 uA | at least 1.2 | 1.2739 | GHz | ss_hot | 1.2739 | 1.981 | extracted | met |
| In-band peaking with dcc_en low, 160 uA | at most 1.5 | 1.038 | dB | ff_cold | 0.12891 | 1.038 | extracted | met |

Generated by tools/datasheet.py from the CI run of 1c5b867, 2026-12-23, signoff 1.6c.
<!-- results end -->

Typical corner (tt, 1.8 V, 27 C), same run: 54.5 dBohm, 1.67 GHz, 0.35 dB peaking (read from
100 kHz up, so the loop's residual rise below 10 MHz counts), 1.05 uA rms input noise, 0.69% THD,
12.8 mW, PRBS7 eye 164 mV (99% of the swing), bandwidth 1.79 times that with the inductors
shorted. The shunt-feedback loop gain is at most -40.8 dB (ff_cold), so |T| never reaches 1 and
pm_deg reads 180. The bias loop crosses over near 0.13 GHz with 65.9 deg of margin. The
cancellation loop crosses over at 153 kHz (25 uA) to 219 kHz (1 mA) with at least 86.4 deg of
margin, and Zt rises at most 0.43 dB above its 10 MHz value below 10 MHz (1 mA). out sits 0.7 to
1.1 mV above outref, Mc carries a standing share of 0.35 mA, and the group delay varies by 46 ps
over 100 MHz to 1.2 GHz at 160 uA. The model reads 1.63 GHz (2.7% below the transistors), 1.05 uA
and 0.70% THD, and with the loop closed a low cut-off of 144.5 kHz at 25 uA and 204.1 kHz at 1 mA
(144.2 and 203.9 kHz on transistors) and a flatness within 0.012 dB of the transistors' (model
figures, same run).

out's level under mismatch is the one unmet row: its sigma is 12.7 mV over 10 samples at tt
against 5 mV, most of it from the threshold of the core's reference diode, which every copy of
ibias shares (note 'out's level spreads by 13-16 mV of sigma under mismatch'). Four attempts are
recorded there. The best, a voltage-to-current converter in tia_ref, was drawn and read 6.18 mV,
but its drop does not follow the resistor corner, so Mc's headroom fell to 36 mV at the
ss_cold_rc_low crossing, and the design keeps the two reference units. Only a copy of the
reference diode follows the resistor corner as d4 does, so the row needs a larger reference diode
in the drawn core. It keeps its limit and carries its four attempts as out_of_reach in
signoff/tia.toml. Without the loop (dcc_en low) out's level spreads by 30.7 mV of sigma over the
same samples.

At the three crossings of transistors against passives (ss 0 C and ss 85 C at 1.7 V with low
resistors, ff 0 C 1.9 V with high resistors), with the cancellation loop on and both blocks
extracted, no locked row and no row of the loop is missed. The least transimpedance there is 51.9
dBohm, the largest peaking 0.98 dB and the largest flatness 0.45 dB. Under mismatch at ss_cold
(10 samples), Mc keeps at least 0.11 V of headroom, but dccmode's least out falls to 0.194 V in
one sample, under the 0.2 V of dcc_out_min, which signoff/pending lists (doc/crossings.md, `make
crossings` on 21e7df4, clean, 4 minutes).

The long sweeps on transistors are recorded in doc/sweeps.md and their curves are in the datasheet:
Zt at the five corners, the noise density, THD against amplitude, frequency and the average at the
five corners, Zt from 1 kHz to 5 GHz with the loop running at the five corners, and a PRBS15 eye.
With the loop running at tt, the low cut-off is 144, 162 and 204 kHz and the flatness 0.32, 0.35
and 0.43 dB at 25 uA, 160 uA and 1 mA (tt is also the least flat corner). THD at 315 uA pp falls
from 0.69% to 0.68% at tt and from 0.89% to 0.88% at ff_cold, the corner of the largest THD, as
the average rises from 160 uA to 1 mA. The PRBS15 eye opens 158 mV, 95.4% of its swing. The
sweeps ran as one `make sweeps` on a clean clone of 1c5b867 (2026-12-23, 69 minutes, 55 of them
the PRBS15 transient), whose circuits, benches and sweep decks are those of the CI run above, and
`tools/sweeps.py` then wrote the record from that run's data on 63cce71, which changes only the
record's template, a comment and the README; its Commit line names that tree.

## Use

Needs: ngspice (45), Magic, netgen and KLayout, the sky130A kit under `$PDK_ROOT`, python3 (3.11
or newer) with venv, make, and `signoff`, the project's sign-off command: it runs the benches at
each corner, checks the two drawn blocks, and judges every figure against the specification's
locked limits. The last line of a signoff run is its verdict, and only SIGNOFF PASS is signed off.
An item of signoff's listed in signoff/pending gives SIGNOFF OPEN. In this release the list holds
the row dcc_out_level (out's level under mismatch, unmet and out of reach with the drawn core, see
Results), which carries its four recorded attempts as out_of_reach, so that it may stand at a
release, and one item of the project's own, which signoff does not judge: the least out under
mismatch at ss_cold, found by `make crossings`, which has the same cause.

Both commands below set themselves up on a fresh clone. The first make target that needs Python
creates build/venv and installs numpy, scipy, gdstk, matplotlib and pytest into it from PyPI, and
the Makefile puts build/venv/bin first on PATH, for signoff's post scripts too. HOME is not used.

Simulate abbey-peak at typical and print its figures (draws the core first, then every bench at
tt):

    make sim

Draw the two blocks (build/layout/tia_core.gds and tia_dcc.gds), their LEF views (written by
Magic from the GDS, build/layout/*.lef) and their plot (doc/layout.png):

    make layout

Pass its tests (the unit tests of the measurement scripts, the model and the generators, the
layout, then `signoff run` whole on each configuration in signoff/):

    make test

`.ci/run` checks the machine's tools and runs `make test`. The core's own configuration
(signoff/tia_core.toml) and tia_dcc's (signoff/tia_dcc.toml), each with its locked corners and row,
run first; the product's (signoff/tia.toml) runs last, so its verdict is the last line. It holds
the model bench and three planted faults (a transformer winding entered from the wrong end, the g3
wire estimate of tia.sp ten times too large, and the gates of tia_dcc's integrator pair exchanged
in layout/tia_dcc.py). Each drawn block's configuration holds a planted layout fault, a via stack
left out, which lvs must catch.

Run each block's shortest bench once at the three crossings, outside CI, and write the record
doc/crossings.md:

    make crossings

Run the long sweeps on transistors (about 70 minutes, most of it the PRBS15 transient), outside CI,
and write the record doc/sweeps.md and the data under build/sweeps/:

    make sweeps

Write the datasheet (doc/datasheet.md, from doc/datasheet.in.md), its plots and the README's
results table from the run in build/signoff and build/sweeps, named by RUN:

    make datasheet RUN="CI run of abc1234, 2026-12-23, signoff 1.6c"

Cut the release: `signoff run --release` on each configuration, into build/release/, with every
verdict printed (the target fails if any configuration fails):

    make release

## Model

The model in model/ follows the signal chain. blocks.py describes the four stages (cg with the
transformer and the photodiode, cs1, cs2 and sf), each simulated with its next stage as load and
with the capacitors of the extracted core placed on its nets. response.py fits each stage's .ac with
poles and zeros (the lowest order within 1% rms) and multiplies the fits out. noise.py refers each
stage's own device noise to the input through the fitted gain before it and fits the density as
flicker, white and f^2 terms. compression.py fits a cubic to each stage's DC transfer and composes
them for THD. eye.py runs a PRBS15 pattern through the response, the compression and seeded noise of
the fitted density. bench.py runs all of this through signoff at each corner and compares the
bandwidth with the whole circuit's on transistors. The whole circuit runs first: its operating
point gives the settled vc of the cancellation loop, and the cg stage carries tia_dcc with Mc's
gate held there, so that M1 runs at its working current and Mc's capacitance and noise are on in.

loop.py adds the cancellation loop at 25 uA, 160 uA and 1 mA. A block run of tia_dcc, with in and
out held at the whole circuit's settled levels and vc held at its own through 1 GH (a servo whose
corner sits near 10 mHz, far below the low cut-off), gives the integrator's transfer H_int from out
to vc and Mc's Gm_c. H_int is fitted on 1 kHz to 20 MHz with the frequency scaled by 1 MHz, since
on the signal path's 1 GHz scale no order fits an integrator, and the signal path is fitted again on
the same band for Zt. The loop gain is T = H_int Gm_c Zt and the closed loop Zt / (1 + T), from
which the model reads its low cut-off and its flatness below 10 MHz against the whole circuit's
own at the same points (rows model_fl_lo, model_fl_hi and model_flatness). The eye also runs a
PRBS15 with a run of 31 ones and one of 31 zeros through the closed loop, and prints its opening.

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
the 10 MHz transimpedance with rl, d1, g3 and fb tied (benches/core.sp), at least 50 dBohm at the
five locked corners.

### tia_dcc

tia_dcc is drawn by layout/tia_dcc.py with the same primitives (layout/devices.py), as a block of
its own that sits 10 um to the left of the core, bottom edges level, with its ports on the edge
that faces the core. Ci (88 x 88 um) lies over the sink, the reference row, the mode, tail and hold
devices, the integrator pair and its mirrors, which are routed in li, met1 and met2 under it. The
other MIMs (the Rd4 copy's 5 pF, outref's 2 pF and the filter's cap) stand in a column over tia_ref
and the long resistors. Mc's 16 fingers are M2's 5 um by 0.3 um, gates vertical as M2's, with the
hold replica beside them as one more finger of the same size, and Rc and the hold replica's
resistor share one array of units. The integrator pair is common-centroid in two rows (ABBA over
BAAB) with a dummy at each end of each row, the diode and output units of each mirror stand side
by side, and outref's current copies are fingers of one row.

| Port | Edge | Metal |
|---|---|---|
| in, vcm, vc, dcc_en, out, outref | right, facing the core | met3 |
| vdd, vss, ibias | right, at the end of the bus channel | met4 |

vc and vcm are separate ports, joined outside in tia.sp, so that the dccloop bench can put its
probe between them. signoff/tia_dcc.toml checks the drawn block as tia_core.toml checks the core,
with its own locked corners and one row on the block alone: dcc_sink (benches/dcc.sp), the largest
sink current with in held at 0.45 V, out 20 mV above outref (the integrator at its rail, Mc in
triode) and ibias through a reference diode like tia_bias's, at least 1.5 mA.

The two wires between the blocks stay estimates in tia.sp, checked against the drawn distance
with Magic's sky130A coefficients for each metal (area and perimeter capacitance to substrate).
Mc's drain reaches the core's in over 14 um of met3, about 1.2 fF, and stays at the 10 fF
estimate for its via stacks. The sense wire from the core's out to tia_dcc's out crosses the core,
104 um on met5 (above the core's met4 buses), about 9 fF to substrate and more where it passes over
the buses, so its estimate went from 5 fF to 15 fF. outref leaves tia_dcc 2 um below out.

Both analog configurations give signoff a LEF view of their block (the lef key), written by Magic
from the GDS in `make layout` (layout/lef.tcl), and signoff checks each against its layout.

signoff/tia.toml takes both layouts, so every bench that instantiates tia_core or tia_dcc
simulates its extraction. The floorplan and the 15 nH windings were chosen
for the bandwidth at ss_hot on the extracted core (design note 'Bandwidth lost to the drawn core's
wiring'); the first floorplan gave 1.09 GHz there with 13.5 nH. The datasheet gives the
transimpedance, bandwidth and peaking at each corner.
