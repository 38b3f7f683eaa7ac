# A planted slip inside a drawn block voids the benches

Run: `signoff sim signoff/tia.toml ac --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`, with one of
RL's three units in cells/tia_cg.sp typed l = 54.5 instead of 5.45, 2026-12-23.

Seen: every ac run voided ("v(xdut.xcore.d3) invalid"), so zt, bw and peaking read not measured
rather than missed.

Cause: tia_cg is inside the drawn core, so the benches simulate the extracted layout, which the
slip does not change. The extraction takes its net names from the schematic through LVS, and with
the schematic changed the names are lost (net_38_905_0), so the probes of inner nets fail.

Fix: the slip inside a block is planted in tia_tf, the transformer, which stays a schematic cell:
its second winding entered from the wrong end (tf_winding_reversed). The bandwidth falls to
0.91-1.44 GHz and the bw row is missed at three corners. A slip in a drawn block's schematic is
the LVS check's to catch, in signoff/tia_core.toml.
