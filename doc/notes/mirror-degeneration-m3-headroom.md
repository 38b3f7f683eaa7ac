# Heavier mirror degeneration leaves M3 no headroom at ss_hot

Run: `signoff sim crossings/tia.toml ac thd margins noise --corner C --samples 0 -j 2` at the
five corners and three crossings, with M3 at 0.8 mA and the source resistors of Md and M4 (kept
equal) raised from 124 ohm to 174, 223 and 248 ohm, 2026-12-22.

Seen: the noise fell to 1.07-1.09 uA at tt, but THD at ss_hot rose to 0.97% (174 ohm),
1.67% (223 ohm) and 1.16% (248 ohm, 8 um fingers), and the last gave 1.20 GHz at ss_hot.

Cause: d3 is Md's VGS plus its resistor's drop, and it rose from 1.04 V to 1.09-1.13 V at tt.
M3's VSD - Vdsat at ss_hot fell to 0.14-0.19 V, so its current was cut at the peaks of the
swing and its HD2 changed sign. With 8 um fingers the slower d3 pole also narrowed the band.

Fix: Md and M4 keep 124 ohm each; the noise is won back with RL and Rf instead.
