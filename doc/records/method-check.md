Made by `make method-check`, 2026-12-20, at commit 0eb4b1c, on a machine shared with the clean-clone CI run for most of its time.

The benches' method (Gear, 10 ns) gives the reference's decisions and tone exactly at ss_cold. At tt the reference's comparator fired at the first clock edge, about 20 ns into the run, on an input 19 mV below vcm, where the bench's run stayed low, so the two runs part from the first decision and the tone differs by 0.048 dB against the 0.02 dB wanted. That is a start-up event of the clock generator and comparator at power-up, not yet traced. In test mode the swings agree within 0.62 points at tt and 0.27 points at ss_cold, inside 1 point, but 22 and 4 of 299 decisions differ, from clock 17 and clock 103, while the relay is still small. So the method is not yet shown to give the same decisions, and no faster method was judged.

```
tone at tt, bench method against the reference:
decisions = 449.0
decisions_differing = 98.0
first_differing_clock = 0.0
v1_largest_difference_mv = 383.84071435548594
v2_largest_difference_mv = 426.64043042610757
tone_difference_db = -0.04818724068127267
testmode at tt, bench method against the reference:
decisions = 299.0
decisions_differing = 22.0
first_differing_clock = 17.0
v1_largest_difference_mv = 43.47902786962443
v2_largest_difference_mv = 58.187498723629936
v1_swing_difference_points = 0.6219722875000002
v2_swing_difference_points = -0.2878560400000154
tone at ss_cold, bench method against the reference:
decisions = 449.0
decisions_differing = 0.0
v1_largest_difference_mv = 2.2382056258812844
v2_largest_difference_mv = 3.8114217128539796
tone_difference_db = 0.0
testmode at ss_cold, bench method against the reference:
decisions = 299.0
decisions_differing = 4.0
first_differing_clock = 103.0
v1_largest_difference_mv = 24.093819573749563
v2_largest_difference_mv = 32.87547866839624
v1_swing_difference_points = 0.26918562499999865
v2_swing_difference_points = 0.012207275000015727
```
