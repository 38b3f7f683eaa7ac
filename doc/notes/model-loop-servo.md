# The loop's block run railed vc with a servo on out's drive

Run: `signoff sim signoff/tia.toml model --corner tt --samples 0`, with the first tia_dcc block run
of the model.

Seen: the block run settled with vc at 1.62 V at 25 uA, against the whole circuit's settled level,
so Mc's Gm was read at the rail.

Cause: the servo moved out's drive to hold vc, through the integrator's full DC gain. Any error of
a fraction of a millivolt on out was enough for the operating point to converge on the railed
solution.

Fix: out is driven at the whole circuit's settled level, and vc is held by 1 GH to a source at
its settled value. With the integrator's output resistance the servo's corner sits near 10 mHz,
far below f_L, and the current that it takes is 0.0002 to 0.04 nA at every point (printed as
model_servo_na_*).
