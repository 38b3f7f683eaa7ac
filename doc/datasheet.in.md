# abbey-peak datasheet

abbey-peak is a transimpedance amplifier for the photodiode of a 2.5 Gb/s NRZ optical receiver, in
SKY130 at 1.8 V. It turns the photodiode's current into a voltage with at least 50 dBohm, flat to
1.2 GHz, over 1.7 to 1.9 V and 0 to 85 C. Its bandwidth comes from transformer peaking in the load
of the common-gate input stage. Two equal coupled windings lie outside the drawn core, one in series
with the load resistor and one in series with the path to the next gate. A DC photocurrent
cancellation block (tia_dcc) beside the core holds the working point from 25 uA to 1 mA of average
photocurrent and gives a reference output (outref) at the zero-signal level of out.

The signal passes four stages: a common-gate input stage (M1, with its current sink M2 and the load
RL), a common-source stage with shunt feedback (M3, Rf), a second common-source stage (M4) and a
source follower (M5, M6). Every stage is DC coupled. tia_bias takes a 100 uA reference and sets the
bias of every stage. Its replica loop holds the voltage across RL at what M3 needs, so that no gate
in the chain hangs on a fixed current times a kit resistor. tia_dcc sinks the average photocurrent
from in through its transistor Mc, so M1 carries its design current at every average.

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

  tia_dcc, beside the core in tia.sp, joined to it at in, out and ibias only:

   out -- 20 kohm ---+---(+)                        vc                       in
                     |       integrator              |                        |
                  (pair's    pfet_01v8_lvt pair -----+--------+     vc --| Mc nfet (sink)
                   gates)    on a ~2 uA tail         |        |           |
                         +---(-)                   Ci 16 pF   |       Rc 100 ohm
                         |                           |        |           |
   outref (2 pF) --------+                          vss       |          vss
                                                              |
   dcc_en (weak pull-up) -> hold switch from vc to vhold -----+
  outref: a copy of Rd4 (11 units) on two 100 uA units, and a copy of the follower at 1/10.
  vhold: a 1/16 copy of Mc at S + 160 uA, which sets vc while dcc_en is low.
```

The drawn core is tia_core (cells/tia_core.sp, drawn by layout/tia_core.py). The product level tia
(cells/tia.sp) adds what you connect around it: the transformer tia_tf, the tie from fb to g3,
tia_dcc and the capacitance of the wires between them. tia_dcc sits beside the core in tia.sp and
shares only in, out and ibias with it, besides the supplies. It is drawn as a block of its own
(layout/tia_dcc.py) beside the core's input edge.

## Ports

| Port | Type | Edge, metal | Function |
|---|---|---|---|
| in | input | left, met3 | Photodiode current, into the source of M1. The photodiode's anode and its pad connect here. |
| out | output | right, met4 | Output voltage from the source follower, DC coupled |
| outref | output | tia_dcc, right, met3 | Reference level, a 1/N replica of the zero-signal level of out. It is loaded with 100 fF like out. |
| dcc_en | input | tia_dcc, right, met3 | Mode, 1.8 V CMOS and static. 1 runs the loop and is the default through a weak pull-up inside. 0 holds Mc at S + 160 uA, the behaviour of the first release. |
| ibias | input | left, met4 | 100 uA reference current, into the reference diode of tia_bias |
| rl | transformer | bottom, met3 | Load resistor RL, to the dotted end of L1 |
| d1 | transformer | bottom, met3 | Drain of M1, to the other end of L1 and the dotted end of L2 |
| g3 | transformer | bottom, met3 | Gate of M3, to the other end of L2 |
| fb | feedback | bottom, met3 | Far end of Rf, to be tied to g3 |
| vdd | supply | left, met4 | 1.8 V supply, photodiode cathode |
| vss | ground | left, met4 | Ground and substrate, the core's only ground |

You must connect the following outside the core:

- The transformer tia_tf, with L1 from rl to d1 and L2 from d1 to g3. The dotted ends are at rl and
  d1, so the path from rl through d1 to g3 runs through both windings in one sense.
- A tie from fb to g3.
- The photodiode, with its anode at in and its cathode at vdd.
- The 100 uA reference, into ibias.
- The reference input of the next stage, to outref.
- A static 1.8 V CMOS level to dcc_en, or nothing if the loop is to run.

The results below were simulated with 20 fF from each of rl, d1 and g3 to vss for the wires to the
transformer, as cells/tia.sp states. Wires with more capacitance were not simulated.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply (vdd) | 1.7 to 1.9 V, 1.8 V typical |
| Temperature | 0 to 85 C |
| Photodiode | 250 fF from in to vdd |
| Pad | 100 fF from in to vss |
| Photocurrent | 25 uA to 1 mA average with the loop on (dcc_en high), 160 uA nominal. The swing is at most 315 uA pp and at most twice the average. |
| Photocurrent in mode 0 | 160 uA average with dcc_en low, 315 uA pp at most (2.5 to 317.5 uA) |
| Reference | 100 uA into ibias |
| Transformer | two 15 nH windings, k = 0.64, Q = 8 at 1.2 GHz as a series resistance of 14.1 ohm each (cells/tia_tf.sp) |
| Output load | 100 fF on out and 100 fF on outref |
| Output level (out) | {{out_range}} over the five corners and 25 uA to 1 mA average |

The design is verified at five locked corners, which pair the process with the supply, the
temperature and the kit's resistor and capacitor corners:

{{corners}}

The levels of the signal path at each corner at 160 uA average, out at the two ends of the range,
and the supply current and power are:

{{levels}}

## Results

Every figure in this section comes from the {{run}}. The View column says what each figure
simulates. Extracted means tia_core and tia_dcc as extracted by Magic (capacitance only) with the
lumped transformer and its wire estimates. Schematic means the core and tia_dcc built from their
leaf schematics, which the bias loop's bench needs because it opens a loop inside the core. Model
means the Python model. signoff marks every row that uses the transformer "on the schematic",
because tia_tf is never drawn, so the Status column leaves those words out.

{{results}}

{{single}} Stretch rows are printed and gate nothing. The model's rows are given under Model, and
the rows of the project's own for the cancellation loop under DC cancellation.

Under mismatch, each row is run on samples at tt with fixed seeds and judged on its mean less or
plus 3 sigma. Least and Greatest are the two bounds, and Where gives the number of samples.

{{mismatch}}

The core alone, with rl, d1, g3 and fb tied together and no transformer, is held to its own row in
the core's sign-off, next to its DRC and LVS:

{{core}}

These figures of the same run stand beside the rows:

{{beside}}

## Stability

The shunt-feedback loop through Rf, the replica bias loop and the cancellation loop are each opened
by a probe, and the phase margin is read where the loop gain falls through 1. Rf is far larger than
RL, so the Rf loop gain is small, and the largest loop gain is listed beside its margin.

{{loop}}

{{loop_text}}

The cancellation loop is opened at vc, between the integrator and the gate of Mc, at three averages.
Its row stability_dcc takes the least margin of the three at each corner. A loop whose gain never
falls through 1 does not hold the working point, so the bench reads its margin as 0 deg.

{{dcc_loop}}

## DC cancellation

tia_dcc holds the working point of the signal path while the average photocurrent moves. Mc sinks
the average from in, and the integrator sets the gate of Mc so that out, through its low-pass,
settles at outref. outref follows the process, the supply and the temperature as out does, because
it is built from copies of Rd4 and of the follower on mirrors of the reference. You can therefore
take out and outref as a pseudo-differential pair, whose difference has zero mean for balanced
data. Mc carries a standing share S of the bias of M1 beside the average, so that it stays in
regulation at the least average. S at each corner is printed at the end of this section.

The loop takes out the average, so the transimpedance falls off below the low cut-off in the first
table of this section, and a long run of equal bits droops. Use a line code or a scrambler that
keeps runs short.

With dcc_en low, a hold switch ties the integrator's output to a bias that makes Mc sink S + 160
uA, which is the behaviour of the first release at 160 uA average. The integrator's capacitor is
held at that bias, so enabling the loop again starts from the nominal state. Use mode 0 only at 160
uA average.

The rows of this section are the project's own, judged in the same run as the locked rows. At the
two ends of the range, 25 uA and 1 mA of average, they are as below. The flatness row takes the
largest transimpedance from the low cut-off to 10 MHz, less its value at 10 MHz, and the worst of
25 uA, 160 uA and 1 mA of average.

{{dcc_range}}

Under mismatch, the offset at 25 uA and the level of out at 160 uA are run on samples at tt with
fixed seeds. The offset is judged on its mean less and plus 3 sigma, and the level on its sigma:

{{dcc_mismatch}}

The mode bench switches dcc_en to 0 and back, then steps the average up and down between 25 uA and
1 mA. Its rows take the worst over the mode changes, the rises and the falls of up to 0.25 mA. The
fall of 1 mA to 25 uA is held to its recovery alone, because out swings by the fall times Zt until
the loop follows.

{{dcc_mode}}

Each event of the mode bench, in the order in which it runs, gives these figures:

{{dcc_events}}

With dcc_en low at 160 uA average, the signal path keeps the transimpedance, bandwidth and peaking
of the first release:

{{dcc_hold}}

The range and margins benches also print these figures, which are not rows. The supply ripple is
referred to in, in uA of photocurrent for each mV on vdd, for out alone and for the difference of
out and outref.

{{dcc_printed}}

## Typical curves

The curves come from the long sweeps on transistors, {{sweeps_run}}. They are outside CI, and their
settings and any failures are recorded in doc/sweeps.md.

![Transimpedance against frequency](zt.png)

Transimpedance against frequency at the five corners, on the extracted core with the lumped
transformer. The dashed line marks the bandwidth limit, and the dotted line lies 3 dB below the
transimpedance limit.

![Input-referred noise density](noise.png)

Input-referred noise current density at tt, from .noise with the photodiode and pad in place. The
shaded band is the 10 MHz to 1.2 GHz over which the noise row integrates it.

![THD against amplitude and frequency](thd.png)

THD, HD2 and HD3 at out against the photocurrent amplitude at 200 MHz, and against frequency at 315
uA pp, both on 160 uA average, at {{thd_corners}}.

![PRBS15 eye](eye.png)

The eye at out for PRBS15 at 2.5 Gb/s at tt (2.5 and 317.5 uA, 60 ps edges), folded on the best
sampling instant: {{eye}}.

![tia_core layout](layout.png)

The drawn core. The transformer ports rl, d1, g3 and fb lie on the bottom edge, in on the left edge
and out on the right edge.

## Model

The Python model (model/) is fitted at each corner from runs of the four stages of the signal path
(cg, cs1, cs2 and sf), each with its next stage as load and with the extracted core's capacitances
on its nets. Each stage's response is fitted with poles and zeros and the fits are multiplied out.
The model adds the input-referred noise density and a third-order compression polynomial from a DC
sweep of each stage, and runs a PRBS15 eye through the result. Its bench compares the model's
bandwidth with a run of the whole circuit on transistors at the same corner (row model_bw) and holds
the model's eye to the stretch row eye_model.

{{model}}

## Integration

Place the transformer beside the bottom edge of the core, where rl, d1, g3 and fb face it, and keep
the three wires to it short. Tie fb to g3 with a short wire. The results were simulated with the two
as one node, which only the loop bench opens to measure the Rf loop.

Bring the photodiode to in on the left edge. The input node already carries the photodiode's and the
pad's 350 fF, so a short wire there costs little bandwidth. The locked rows were simulated with the
loop on at an average photocurrent of 160 uA, and the range rows under DC cancellation at 25 uA
and 1 mA.

Feed ibias from a 100 uA reference that sources current into the pin. The core and tia_dcc draw
their bias from it and need no enable. The bias and the cancellation loop start by themselves from
a supply ramp, which the start-up row checks with vdd rising from 0 in 1 us.

The output is DC coupled, so the next stage must accept the output level given under Operating
conditions. Take the next stage's threshold from outref, which tracks the zero-signal level of out.
The results were simulated with 100 fF of load on out and on outref. Drive dcc_en from a static
1.8 V CMOS level, or leave it open to run the loop.

To simulate the IP in your own testbench, include cells/tia.sp with the cells it uses and
instantiate tia (ports in out outref ibias dcc_en vdd vss), as the ac, noise, THD, power, PRBS,
ratio, dccrange and dccmode benches do. It holds the core, the transformer, tia_dcc, the tie from fb
to g3 and the wire estimates.
