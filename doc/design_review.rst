abbey-peak design review
========================

Every failing case that the design reviews raised against abbey-peak, with its severity, what
answers it and the test or run that covers it. R1-R9 come from the review of the plan, F1-F5
from the review of the first cut, S1 from a second reading of the plan's sign-off structure, G1
and G2 from the review of the first release, D1-D4 from the review of the cancellation loop's
plan, D5 and D6 from the review of the cancellation release, and E1-E5 from the review of the
drawing plan.
Severity: high (a binding row fails or the chain dies), medium (a check or budget would not hold,
or a row would be judged wrongly), low (a statement to make, no row at risk).

"CI run" means ``.ci/run`` on a clean clone of the commit named in the README's results; "crossings
run" means ``make crossings`` as recorded in doc/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - Levels that are a fixed current times a kit resistor: M4 off at ff_cold, the chain dead at
       ss_hot and at ss 1.7 V with res low, M6 out of saturation at ff 1.9 V res high
     - high
     - The replica loop in tia_bias sets vbn so that I(RL)*RL is what M3 needs; Md, a diode
       replica of M4, loads M3, so M4 mirrors M3; Rs3 and Rs4 are one resistor type
     - margins bench (sat_min_v, sat_bias_min_v) at every corner; rows zt, bw, thd, function at
       every corner; crossings run
   * - R2
     - M1 in triode under a pfet_01v8 M3 at ss, 0 C, 1.7 V with 2.5 uA of photocurrent
     - high
     - M3 is pfet_01v8_lvt; the input stack is checked at both photocurrent extremes
     - margins bench, sat_m1_iph_lo_v and sat_m1_iph_hi_v at every corner
   * - R3
     - The bias mirror's noise reaches the input unfiltered (1.7-5 uA rms against 2 uA)
     - high
     - 200 kohm and 2 pF on vbn, 100 kohm and 1 pF on vbs
     - row noise at every corner; the noiseparts bench prints M2's and the filter resistor's
       parts
   * - R4
     - Stage HD2s add in phase to ~4% at tt
     - high
     - Rs4, and Rs3 with the diode load; HD2 budgeted as a plain sum. M3's square law is the
       largest term, so M3 runs at 0.8 mA with Rs3 at 155 ohm (note 'THD doubled by the longer
       Md-M4 mirror')
     - rows thd and thd_mismatch; the thd bench prints HD2 at d3 and d4
   * - R5
     - Peaking of 2.2-2.8 dB at ff_cold with L chosen at tt
     - high
     - L chosen at ff_cold and ss_cold_rc_low for at most 1.2 dB on the extracted core (15 nH
       with RL at 362 ohm, notes 'Transformer inductance above the plan', 'Typical peaking lost
       again with RL at 354 ohm' and 'Bandwidth lost to the drawn core's wiring'); bw at ss_hot
       kept at least 1.3 GHz
     - row peaking at every corner; crossings run
   * - R6
     - The Rf loop never reaches 0 dB, so a phase-margin measure fails and voids the run
     - medium
     - The loop bench finds the last 0 dB crossing by computation and prints pm_deg = 180 with
       loop_gain_max_db where there is none
     - row stability at every corner; crossings run
   * - R7
     - The stability bench would not see the drawn core or the transformer
     - medium
     - fb is a port of tia_core, tied to g3 in tia.sp; the loop bench instantiates tia_core
       (extracted once drawn), tia_tf and the wire estimates
     - loop bench on the extracted core at every corner
   * - R8
     - Two planned faults could never be caught (a block slip moves model and transistors
       together; kind models has no lvs)
     - medium
     - The model fault goes in the wiring of a level above; the layout fault goes in
       signoff/tia_core.toml (kind analog)
     - signoff's faults check: g3_wire_200f (the g3 wire estimate in tia.sp ten times too
       large) fails model_bw at every corner; tf_winding_reversed (tia_tf's second winding
       reversed) fails bw; m5_gate_via (a via stack left out of the script) fails lvs in
       signoff/tia_core.toml
   * - R9
     - Typical Zt of 52 dBohm becomes ~48.5 at ff_cold with plain resistor loads
     - high
     - RL 362 ohm; CS1 and CS2 set by ratios (diode load, degenerated stages)
     - rows zt and zt_mismatch
   * - F1
     - zt 49.55 dBohm at ff_hot (ff, 1.7 V, 85 C, res/cap low)
     - high
     - Cause found stage by stage (note 'Transimpedance under 50 dBohm at ff_hot'): RL and Rd4
       follow the resistor corner, while the short-channel Md-M4 mirror lost gain to output
       conductance at the fast process and low supply. Md and M4 are now L = 0.25; the later
       THD repair of CS1 kept the gain (51.8 dBohm at ff_hot on the extracted core)
     - row zt at ff_hot; the ac bench prints the stage gains; crossings run
   * - F2
     - The replica bias loop, a feedback amplifier, had no stability run
     - high
     - Bench biasloop opens the loop at a port of tia_bias that tia_core joins
     - row stability_bias at every corner; crossings run
   * - F3
     - The ac bench's @m margin lines void the run on the extracted core
     - high
     - The ac bench reads node voltages only. The margins and the noise contributors, which
       name devices inside the core, are printed by the margins and noiseparts benches, which
       build the core from its leaf schematics; the noise bench prints the total only
     - ac and noise benches on the extracted core at every corner
   * - F4
     - M6 has 45 mV of VDS - Vdsat at ss_hot, under the plan's 50 mV budget
     - medium
     - The F1 repair raised out at ss_hot (the longer mirror copies less extra current into Rd4),
       and M6 at 11 fingers lifts it to 0.36 V (138 mV of margin)
     - margins bench sat_m6_v at every corner; crossings run
   * - F5
     - The shunt-feedback loop gain is about -28 dB, so pm_deg = 180 by construction
     - low
     - Not a fault against a row; the loop gain is stated beside the margin. With Rf at 39 kohm
       it is now about -40 dB
     - loop bench prints loop_gain_dc_db and loop_gain_max_db
   * - S1
     - The supply-ramp check passes when the bias never starts (a dead state draws a few mW)
     - high
     - The power bench compares the settled vbn, d1, out and supply current after the ramp with
       the operating point; row startup (locked)
     - row startup at every corner; a scratch copy with Cc at 2 nF read 131% (note 'Supply-ramp
       check read 5% before the bias had settled')
   * - G1
     - On a fresh clone ``make sim`` fails: no layout, and the Python packages came only from
       ``.ci/run``
     - medium
     - The Makefile makes build/venv with numpy, scipy, gdstk, matplotlib and pytest, puts it
       first on PATH for every recipe (signoff's post scripts too), and ``make sim`` draws the
       layout first. ``.ci/run`` only checks the machine's tools and calls ``make test``
     - a fresh clone with an empty HOME, ``make sim`` and then ``make test`` (the README names
       the run)
   * - G2
     - The drawn core's corners and row were the project's own (three corners)
     - low
     - signoff/tia_core.toml includes the locked tia_core.limits.toml (the five corners and
       zt_core) and keeps only its cell, bench and fault
     - signoff's lock check on signoff/tia_core.toml; row zt_core at the five corners
   * - D1
     - At 25 uA a plain Mc would have to sink a negative current, so the loop would lose the
       working point at the low end of the range
     - high
     - M2 gives 7 of its 25 fingers to Mc, which carries a standing share S (0.22-0.46 mA over
       the corners, sigma 57 uA under mismatch at tt) plus the average; mode 0 holds Mc at
       ~0.5 mA (note 'Standing share down to 75 uA at ff_hot, and Mc's headroom at a crossing')
     - dccrange at 25 uA at every corner (rows dcc_*_lo, the offset within 10 mV) and
       dcc_offset_mismatch (10 samples, 3 sigma); the margins bench prints S
       (standing_share_ma)
   * - D2
     - Mc's noise, headroom and capacitance budgets cannot all hold with in at 0.35-0.38 V
     - high
     - in raised ~0.12 V by the vcg replica's resistor (5.7 kohm); Mc is 16 of M2's fingers over
       Rc = 100 ohm; M2 and Mc are counted together in the noise rows
     - row dcc_mc_headroom (margins bench, Mc at 1 mA + S, at least 50 mV, every corner); rows
       noise and dcc_noise_hi; the noiseparts bench prints M2 and Mc together (irn_sinks_ua at
       160 uA, irn_sinks_1ma_ua at 1 mA)
   * - D3
     - outref would be noisier than out (0.9 mV rms)
     - medium
     - 5 pF from the Rd4 copy's node to vdd, the copy's current source and the follower copy's
       sink on an RC-filtered gate, 2 pF on outref (note 'outref noise of 0.203 mV at ff_hot')
     - rows dcc_outref_noise_lo and dcc_outref_noise_hi (dccrange), every corner
   * - D4
     - A fall of the average faster than the loop drives out to the rail, and dccmode only
       stepped upward
     - high
     - dccmode steps down as well as up. The loop holds out ~50 mV higher (the Rd4 copy drops 22
       units at Iref, note 'A fall of 0.25 mA took out below 0.2 V at ss') so that falls up to
       0.25 mA keep out inside 0.2-1.2 V; the large fall recovers without latching
     - rows dcc_settle, dcc_out_min, dcc_out_max, dcc_recovery and dcc_recovery_offset
       (dccmode), every corner; stability_dcc reads 0 degrees for a latched loop (note 'A
       latched cancellation loop read 180 degrees of margin')
   * - D6
     - The repair of D4 cost linearity: THD at 315 uA pp rose from 0.47% to 0.68% at tt and from
       0.53% to 0.88% at ff_cold
     - low
     - None in this release: no row is at risk against 3%. A later answer to D4 may win it back
     - rows thd and thd_mismatch at every corner
   * - E1
     - Drawing tia_dcc would void the margins and noiseparts benches, which read Mc by device
       name, and would leave the circuit fault in a schematic that no bench simulates
     - high
     - tia_dcc is a level over three leaf cells (tia_int, tia_sink, tia_ref); margins and
       noiseparts build it from them through dcc_leaves in benches/core_leaves.sp, as they build
       the core. The pair's swapped gates are planted in layout/tia_dcc.py
       (dcc_pair_gates_swapped), rebuilt by the fault's build step
     - row dcc_mc_headroom on the drawn block at every corner; signoff's faults check
       (dcc_pair_gates_swapped fails stability_dcc)
   * - D5, E2
     - The loop lifts Zt by 1.1 dB near 1 MHz at 160 uA (1.4 dB at 1 mA), which no row saw: out's
       low-pass and the integrator's long mirrors put ~125 ns of delay in the loop, against ~40 ns
       for 0.5 dB at a 275 kHz crossover
     - high
     - Mirrors of 0.42 um by 7 um (nfet) and 6 um (pfet), the nfet diodes two units against one
       at the outputs with the pair at 1 uA a side, out's low-pass 20 kohm into the pair's gate
       alone; crossover and Ci unchanged (note 'Zt 1.1 dB above its 10 MHz value near 1 MHz with
       the loop running'). ac and dccrange read peaking from 100 kHz up
     - row dcc_flatness (dccloop, the worst of 25 uA, 160 uA and 1 mA, every corner); rows
       peaking, dcc_peaking_lo and dcc_peaking_hi from 100 kHz; dcc_offset_mismatch for the
       shorter mirrors
   * - E3
     - dcc_sink reads a triode current, since out 20 mV above outref rails the integrator
     - low
     - None needed: dcc_sink is the largest sink current with the integrator at its rail and Mc
       in triode, and says so. Mc's headroom in the loop is row dcc_mc_headroom's
     - row dcc_sink (benches/dcc.sp, tia_dcc alone, signoff/tia_dcc.toml) and dcc_mc_headroom,
       every corner
   * - E4
     - The model's fitter cannot fit the integrator, and an open block run of it rails
     - medium
     - H_int is fitted on 1 kHz to 20 MHz with the frequency scale a parameter of the fitter (1
       MHz), and a known integrator (DC gain 4000, poles at 32 Hz, 2.4 MHz and 5 MHz) fits to
       rounding error there and fails on 1 GHz, as a test. The tia_dcc block run holds vc through
       1 GH to its settled level, a servo whose corner sits near 10 mHz
     - rows model_fl_lo, model_fl_hi (the model's f_L within 15% of the transistors' at 25 uA
       and 1 mA) and model_flatness (within 0.2 dB), every corner; tests/test_model.py
   * - E5
     - out's level under mismatch follows outref's copies and the core's reference diode: sigma
       15.7 mV over 10 samples at tt, while dcc_out_min has 5.5 mV of margin at ss_cold
     - medium
     - Out of reach with the drawn core. The Rd4 copy runs on two units of the reference's own
       size (12.66 mV in CI). The core's reference diode gives 11.8 mV of it, and only a copy of
       that diode follows the resistor corner as d4 does. Of four recorded attempts, a
       voltage-to-current converter in tia_ref read 6.18 mV drawn but lost Mc's headroom at a
       crossing and was taken out. The first release's own level (mode 0) spreads by 30.7 mV.
       The row keeps its limit, is listed in signoff/pending and carries out_of_reach (note
       'out's level spreads by 13-16 mV of sigma under mismatch')
     - row dcc_out_level (ac, 10 samples at tt, sigma at most 5 mV); crossings run (dccmode's
       least out and Mc's headroom with 10 samples at ss_cold: Mc keeps 0.11 V, the least out
       falls to 0.194 V in one sample, listed in signoff/pending)
