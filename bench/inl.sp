* inl.sp  whole circuit applying every code once
.include $ROOT/design/samos.spice
.include $ROOT/bench/samos_rig.spice
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/once.vvp"]
.param clock_start=0.3u clock_pulses=0

* two leading zeros, then 16 coded conversions; the record ends just after
* the last one, once the next CLK edge has risen
.param finish={clock_start + 18*500n + 50n}
.tran 10n {finish} 0 {max_step}

.include $ROOT/bench/levels_record.spice
