* levels.sp  whole circuit applying every code on both parities
.include $ROOT/design/samos.spice
.include $ROOT/bench/samos_rig.spice
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/levels.vvp"]
.param clock_start=0.3u clock_pulses=0

* two leading zeros, then 32 coded conversions; the record ends just after
* the last one, once the next CLK edge has risen
.param finish={clock_start + 34*500n + 50n}
.tran 10n {finish} 0 {max_step}

.include $ROOT/bench/levels_record.spice
