* inl.sp  whole circuit applying every code once
.include $ROOT/design/samos.spice
.include $ROOT/bench/samos_rig.spice
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/once.vvp"]
.param clock_start=1u clock_pulses=0

* two leading zeros, 16 coded conversions, two trailing zeros
.param finish={clock_start + 22*500n}
.tran 10n {finish} 0 {max_step}

.include $ROOT/bench/levels_record.spice
