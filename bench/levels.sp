* levels.sp  whole circuit applying every code on both parities
.include $ROOT/design/samos.spice
.include $ROOT/bench/samos_rig.spice
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/levels.vvp"]
.param clock_start=1u clock_pulses=0

* two leading zeros, 32 coded conversions, two trailing zeros
.param finish={clock_start + 38*500n}
.tran 10n {finish} 0 {max_step}

.include $ROOT/bench/levels_record.spice
