<!-- Template of doc/datasheet.md, filled by tools/datasheet.py, which leaves this comment out.
{{name}} is a value of the run. {{figures HEADER}} over lines 'label = bench.figure' is a table of
those printed figures at each corner. -->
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

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
{{corners}}

The levels of the signal path at each corner at 160 uA average, out at the two ends of the range,
and the supply current and power are:

{{figures Level
in (V) = ac.in_v
d1 (V) = ac.d1_v
d3 (V) = ac.d3_v
d4 (V) = ac.d4_v
out (V) = ac.out_v
out at 25 uA average (V) = dccrange.out_v_lo
out at 1 mA average (V) = dccrange.out_v_hi
vbn (V) = ac.vbn_v
Least VDS - Vdsat of the bias devices (V) = margins.sat_bias_min_v
Least VDS - Vdsat of the signal path, M1 to M6 (V) = margins.sat_min_v
Supply current (mA) = ac.idd_ma
Power (mW) = power.p_mw
}}

## Results

Every figure in this section comes from the {{run}}.
The View column says what each figure simulates. Extracted means tia_core and tia_dcc as extracted
by Magic (capacitance only) with the lumped transformer and its wire estimates. Schematic means the
core and tia_dcc built from their leaf schematics, which the bias loop's bench needs because it
opens a loop inside the core. Model means the Python model. signoff marks every row that uses the
transformer "on the schematic", because tia_tf is never drawn, so the Status column leaves those
words out.

{{results}}

{{verdict}}.
A dash marks a corner at which the lock does not bind a row. Stretch rows are printed and gate
nothing. The model's rows are given under Model, and the rows of the project's own for the
cancellation loop under DC cancellation.

Under mismatch, each row is run on samples at tt with fixed seeds and judged on its mean less or
plus 3 sigma. Least and Greatest are the two bounds, and Where gives the number of samples.

{{mismatch}}

The core alone, with rl, d1, g3 and fb tied together and no transformer, is held to its own row in
the core's sign-off, next to its DRC and LVS:

{{core}}

These figures of the same run stand beside the rows:

{{figures Figure
Transimpedance at d1, 10 MHz (ohm) = ac.zt1_ohm
Gain of CS1 at 10 MHz = ac.a_cs1
Gain of CS2 at 10 MHz = ac.a_cs2
Gain of the follower at 10 MHz = ac.a_sf
Group delay, least over 100 MHz to 1.2 GHz (ps) = ac.gd_min_ps
Group delay variation over 100 MHz to 1.2 GHz (ps) = ac.gd_var_ps
Output swing at 315 uA pp, 200 MHz (mV pp) = thd.fund_out_mvpp
HD2 at out (%) = thd.hd2_out_pct
PRBS7 swing (mV) = prbs.swing_mv
PRBS7 eye over swing (%) = prbs.eye_pct
Bandwidth with the inductors shorted (GHz) = ratio.bw_short_ghz
}}

## Stability

The shunt-feedback loop through Rf, the replica bias loop and the cancellation loop are each opened
by a probe, and the phase margin is read where the loop gain falls through 1. Rf is far larger than
RL, so the Rf loop gain is small, and the largest loop gain is listed beside its margin.

{{figures Figure
Rf loop margin (deg) = loop.pm_deg
Rf loop gain, largest (dB) = loop.loop_gain_max_db
Rf loop gain at 1 MHz (dB) = loop.loop_gain_dc_db
Rf loop crossover (GHz) = loop.loop_fc_ghz
Bias loop margin (deg) = biasloop.pm_deg
Bias loop crossover (MHz) = biasloop.loop_fc_mhz
}}

A crossover of none means that |T| stays below 1 at every frequency at that corner, so that loop
cannot ring, and its bench reports a margin of 180 deg.

The cancellation loop is opened at vc, between the integrator and the gate of Mc, at three averages.
Its row stability_dcc takes the least margin of the three at each corner. A loop whose gain never
falls through 1 does not hold the working point, so the bench reads its margin as 0 deg. The same
bench closes the loop again and reads the low cut-off of the transimpedance and its flatness, the
largest rise from the low cut-off to 10 MHz above the 10 MHz value. Row dcc_flatness takes the worst
of the three averages.

{{figures Figure
Loop gain at 1 Hz (dB) at 25 uA = dccloop.loop_gain_dc_db_25u
Crossover (kHz) at 25 uA = dccloop.fc_khz_25u
Margin (deg) at 25 uA = dccloop.pm_deg_25u
Low cut-off (kHz) at 25 uA = dccloop.fl_khz_25u
Flatness (dB) at 25 uA = dccloop.flatness_db_25u
Loop gain at 1 Hz (dB) at 160 uA = dccloop.loop_gain_dc_db_160u
Crossover (kHz) at 160 uA = dccloop.fc_khz_160u
Margin (deg) at 160 uA = dccloop.pm_deg_160u
Low cut-off (kHz) at 160 uA = dccloop.fl_khz_160u
Flatness (dB) at 160 uA = dccloop.flatness_db_160u
Loop gain at 1 Hz (dB) at 1 mA = dccloop.loop_gain_dc_db_1m
Crossover (kHz) at 1 mA = dccloop.fc_khz_1m
Margin (deg) at 1 mA = dccloop.pm_deg_1m
Low cut-off (kHz) at 1 mA = dccloop.fl_khz_1m
Flatness (dB) at 1 mA = dccloop.flatness_db_1m
}}

## DC cancellation

tia_dcc holds the working point of the signal path while the average photocurrent moves. Mc sinks
the average from in, and the integrator sets the gate of Mc so that out, through its low-pass,
settles at outref. outref follows the process, the supply and the temperature as out does, because
it is built from copies of Rd4 and of the follower on mirrors of the reference. You can therefore
take out and outref as a pseudo-differential pair, whose difference has zero mean for balanced
data. Mc carries a standing share S of the bias of M1 beside the average, so that it stays in
regulation at the least average.

The loop takes out the average, so the transimpedance falls off below the low cut-off (under
Stability and in the range table below), and a long run of equal bits droops. Use a line code or a
scrambler that keeps runs short.

With dcc_en low, a hold switch ties the integrator's output to a bias that makes Mc sink S + 160
uA, which is the behaviour of the first release at 160 uA average. The integrator's capacitor is
held at that bias, so enabling the loop again starts from the nominal state. Use mode 0 only at 160
uA average.

The rows of this section are the project's own, judged in the same run as the locked rows.

### Range of average photocurrent

The loop holds the signal path from 25 uA to 1 mA of average photocurrent. At the two ends of the
range the rows are as below. The low cut-off is read from the transimpedance at each end, and the
flatness and Mc's headroom cover the whole range.

{{dcc_range}}

The standing share S that Mc carries beside the average is:

{{figures Figure
Standing share S in Mc at 25 uA (mA) = margins.standing_share_ma
}}

### outref

outref gives the zero-signal level of out. The offset is the mean of out - outref after the loop
has settled, and outref's noise is its rms over 10 MHz to 1.2 GHz.

{{dcc_offset}}

Under mismatch, the offset at 25 uA and the level of out at 160 uA are run on samples at tt with
fixed seeds. The offset is judged on its mean less and plus 3 sigma, and the level on its sigma:

{{dcc_mismatch}}

The range bench also prints these figures, which are not rows. The supply ripple is referred to in,
in uA of photocurrent for each mV on vdd, for out alone and for the difference of out and outref.

{{figures Figure
Noise at out, rms over 10 MHz to 1.2 GHz, 25 uA (mV) = dccrange.out_noise_mv_lo
Supply ripple of out at 1 MHz, 25 uA (uA/mV) = dccrange.psr_out_1mhz_ua_per_mv_lo
Supply ripple of out at 10 MHz, 25 uA (uA/mV) = dccrange.psr_out_10mhz_ua_per_mv_lo
Supply ripple of out at 100 MHz, 25 uA (uA/mV) = dccrange.psr_out_100mhz_ua_per_mv_lo
Supply ripple of out - outref at 1 MHz, 25 uA (uA/mV) = dccrange.psr_diff_1mhz_ua_per_mv_lo
Supply ripple of out - outref at 10 MHz, 25 uA (uA/mV) = dccrange.psr_diff_10mhz_ua_per_mv_lo
Supply ripple of out - outref at 100 MHz, 25 uA (uA/mV) = dccrange.psr_diff_100mhz_ua_per_mv_lo
Noise at out, rms over 10 MHz to 1.2 GHz, 1 mA (mV) = dccrange.out_noise_mv_hi
Supply ripple of out at 1 MHz, 1 mA (uA/mV) = dccrange.psr_out_1mhz_ua_per_mv_hi
Supply ripple of out at 10 MHz, 1 mA (uA/mV) = dccrange.psr_out_10mhz_ua_per_mv_hi
Supply ripple of out at 100 MHz, 1 mA (uA/mV) = dccrange.psr_out_100mhz_ua_per_mv_hi
Supply ripple of out - outref at 1 MHz, 1 mA (uA/mV) = dccrange.psr_diff_1mhz_ua_per_mv_hi
Supply ripple of out - outref at 10 MHz, 1 mA (uA/mV) = dccrange.psr_diff_10mhz_ua_per_mv_hi
Supply ripple of out - outref at 100 MHz, 1 mA (uA/mV) = dccrange.psr_diff_100mhz_ua_per_mv_hi
}}

### Modes of dcc_en

With dcc_en high (the default) the loop runs. With dcc_en low at 160 uA average, Mc is held at S +
160 uA and the signal path keeps the transimpedance, bandwidth and peaking of the first release:

{{dcc_hold}}

The mode bench switches dcc_en to 0 and back, then steps the average up and down between 25 uA and
1 mA. Its rows take the worst over the mode changes, the rises and the falls of up to 0.25 mA. The
fall of 1 mA to 25 uA is held to its recovery alone, because out swings by the fall times Zt until
the loop follows.

{{dcc_mode}}

Each event of the mode bench, in the order in which it runs, gives these figures. The falls and
rises of the average are steps of at most 0.25 mA.

{{figures Event
dcc_en to 0, settling to 1% (us) = dccmode.settle_us_mode_off
dcc_en to 0, least out (V) = dccmode.out_min_v_mode_off
dcc_en to 0, largest out (V) = dccmode.out_max_v_mode_off
dcc_en to 0, final offset (mV) = dccmode.offset_mv_mode_off
dcc_en to 1, settling to 1% (us) = dccmode.settle_us_mode_on
dcc_en to 1, least out (V) = dccmode.out_min_v_mode_on
dcc_en to 1, largest out (V) = dccmode.out_max_v_mode_on
dcc_en to 1, final offset (mV) = dccmode.offset_mv_mode_on
First fall of the average, settling to 1% (us) = dccmode.settle_us_fall1
First fall of the average, least out (V) = dccmode.out_min_v_fall1
First fall of the average, largest out (V) = dccmode.out_max_v_fall1
First fall of the average, final offset (mV) = dccmode.offset_mv_fall1
First rise of the average, settling to 1% (us) = dccmode.settle_us_rise1
First rise of the average, least out (V) = dccmode.out_min_v_rise1
First rise of the average, largest out (V) = dccmode.out_max_v_rise1
First rise of the average, final offset (mV) = dccmode.offset_mv_rise1
Second fall of the average, settling to 1% (us) = dccmode.settle_us_fall2
Second fall of the average, least out (V) = dccmode.out_min_v_fall2
Second fall of the average, largest out (V) = dccmode.out_max_v_fall2
Second fall of the average, final offset (mV) = dccmode.offset_mv_fall2
Second rise of the average, settling to 1% (us) = dccmode.settle_us_rise2
Second rise of the average, least out (V) = dccmode.out_min_v_rise2
Second rise of the average, largest out (V) = dccmode.out_max_v_rise2
Second rise of the average, final offset (mV) = dccmode.offset_mv_rise2
Fall of 1 mA to 25 uA, settling to 1% (us) = dccmode.settle_us_large_fall1
Fall of 1 mA to 25 uA, least out (V) = dccmode.out_min_v_large_fall1
Fall of 1 mA to 25 uA, largest out (V) = dccmode.out_max_v_large_fall1
Fall of 1 mA to 25 uA, final offset (mV) = dccmode.offset_mv_large_fall1
}}

![Mode changes and steps of the average](dccmode.png)

out (solid) and outref (dotted) at each corner through the mode bench, above the average
photocurrent and dcc_en. dcc_en is low from 5 us to 65 us, and the fall of 1 mA to 25 uA comes at
365 us.

## Typical curves

The curves come from the long sweeps on transistors, {{sweeps_run}}.
They are outside CI, and their settings and any failures are recorded in doc/sweeps.md.

![Transimpedance against frequency](zt.png)

Transimpedance against frequency at the five corners, on the extracted core with the lumped
transformer. The dashed line marks the bandwidth limit, and the dotted line lies 3 dB below the
transimpedance limit.

![Transimpedance with the loop running](zt_dcc.png)

Transimpedance from 1 kHz to 5 GHz with the loop running at 25 uA (solid), 160 uA (dashed) and
1 mA (dotted) of average photocurrent, at {{flat_corners}}. The second corner is the one where the
cancellation loop's bench reads the largest flatness. The shaded band is 10 MHz to 1.2 GHz.

![Input-referred noise density](noise.png)

Input-referred noise current density at tt, from .noise with the photodiode and pad in place. The
shaded band is the 10 MHz to 1.2 GHz over which the noise row integrates it.

![THD against amplitude, frequency and average](thd.png)

THD, HD2 and HD3 at out against the photocurrent amplitude at 200 MHz and against frequency at 315
uA pp, both on 160 uA average, and against the average photocurrent at 315 uA pp and 200 MHz, at
{{thd_corners}}.

![PRBS15 eye](eye.png)

The eye at out for PRBS15 at 2.5 Gb/s at tt (2.5 and 317.5 uA, 60 ps edges), folded on the best
sampling instant: {{eye}}.

## Model

The Python model (model/) is fitted at each corner from runs of the four stages of the signal path
(cg, cs1, cs2 and sf), each with its next stage as load and with the extracted core's capacitances
on its nets. Each stage's response is fitted with poles and zeros and the fits are multiplied out.
The model adds the input-referred noise density and a third-order compression polynomial from a DC
sweep of each stage, and runs a PRBS15 eye through the result. Its bench compares the model's
bandwidth with a run of the whole circuit on transistors at the same corner (row model_bw) and holds
the model's eye to the stretch row eye_model. The model also closes the cancellation loop, with the
integrator and Mc fitted from a block run of tia_dcc, and compares the low cut-off and the flatness
of the closed loop with the whole circuit's at the same corner.

{{model}}

The model bench also prints these figures at each corner:

{{figures Figure
Poles fitted to cg = model.model_cg_poles
Fit error of cg, rms (%) = model.model_cg_fit_err_pct
Poles fitted to cs1 = model.model_cs1_poles
Fit error of cs1, rms (%) = model.model_cs1_fit_err_pct
Poles fitted to cs2 = model.model_cs2_poles
Fit error of cs2, rms (%) = model.model_cs2_fit_err_pct
Poles fitted to sf = model.model_sf_poles
Fit error of sf, rms (%) = model.model_sf_fit_err_pct
Transimpedance at 10 MHz (dBohm) = model.model_zt_dbohm
Bandwidth (GHz) = model.model_bw_ghz
Bandwidth of the whole circuit on transistors (GHz) = model.transistor_bw_ghz
Peaking (dB) = model.model_peak_db
Input noise, rms over 10 MHz to 1.2 GHz (uA) = model.model_irn_ua
Input noise density at 1 GHz (pA/rtHz) = model.model_noise_1ghz_pa_rthz
Noise fit error, rms (%) = model.model_noise_fit_err_pct
THD at 315 uA pp from the compression polynomial (%) = model.model_thd_pct
PRBS15 eye opening (mV) = model.model_eye_mv
PRBS15 swing (mV) = model.model_swing_mv
Low cut-off of the closed loop, 25 uA (kHz) = model.model_fl_khz_lo
Low cut-off on transistors, 25 uA (kHz) = model.transistor_fl_khz_lo
Low cut-off of the closed loop, 1 mA (kHz) = model.model_fl_khz_hi
Low cut-off on transistors, 1 mA (kHz) = model.transistor_fl_khz_hi
Flatness of the closed loop, 25 uA (dB) = model.model_flatness_db_25u
Flatness on transistors, 25 uA (dB) = model.transistor_flatness_db_25u
Flatness of the closed loop, 160 uA (dB) = model.model_flatness_db_160u
Flatness on transistors, 160 uA (dB) = model.transistor_flatness_db_160u
Flatness of the closed loop, 1 mA (dB) = model.model_flatness_db_1m
Flatness on transistors, 1 mA (dB) = model.transistor_flatness_db_1m
PRBS15 eye with 31-bit runs through the closed loop (mV) = model.model_runs_eye_mv
PRBS15 swing with 31-bit runs (mV) = model.model_runs_swing_mv
PRBS15 eye with 31-bit runs over its swing (%) = model.runs_eye_pct
}}

## Integration

The two drawn blocks are placed side by side, with the transformer outside both:

![tia_dcc beside tia_core](layout.png)

tia_core is {{core_size}} and tia_dcc {{dcc_size}}, as their LEF views give them.
tia_dcc is placed beside the core's input edge, so that the wire from Mc to in stays short. The
table lists each net of tia (cells/tia.sp) that a pin of the two LEF views lies on, with the edge
and the metal of each pin. A net with pins in both columns is joined between the blocks, and a
port of tia is brought out to your own wiring.

| Net of tia | tia_core pins | tia_dcc pins | Transformer | Port of tia |
|---|---|---|---|---|
{{pins}}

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
