Made by `make method-check`, 2026-12-20.

```
tone at tt: reference run kept from 2026-12-20 16:19
testmode at tt: reference run kept from 2026-12-20 15:58
tone at ss_cold: reference run kept from 2026-12-20 16:24
testmode at ss_cold: reference run kept from 2026-12-20 16:00
tone at tt, bench method against the reference:
decisions = 449.0
decisions_differing = 18.0
first_differing_clock = 395.0
v1_largest_difference_mv = 429.3398919308111
v2_largest_difference_mv = 426.27727623323796
tone_difference_db = -6.568161164999253e-05
testmode at tt, bench method against the reference:
decisions = 299.0
decisions_differing = 6.0
first_differing_clock = 10.0
v1_largest_difference_mv = 23.33235370869946
v2_largest_difference_mv = 34.235364158614615
v1_swing_difference_points = 0.4958363499999976
v2_swing_difference_points = 0.4950668675000145
tone at ss_cold, bench method against the reference:
decisions = 449.0
decisions_differing = 61.0
first_differing_clock = 310.0
v1_largest_difference_mv = 346.24894383603424
v2_largest_difference_mv = 412.2538311457088
tone_difference_db = -0.006574021445551637
testmode at ss_cold, bench method against the reference:
decisions = 299.0
decisions_differing = 0.0
v1_largest_difference_mv = 1.0565274910795397
v2_largest_difference_mv = 1.4044205035805835
v1_swing_difference_points = -0.3078181500000241
v2_swing_difference_points = -0.087705550000031
```
