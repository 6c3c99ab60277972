* stopped.sp  whole circuit with CLK stopped low after code -8
.include $ROOT/design/samos.spice
.include $ROOT/bench/samos_rig.spice
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/steps.vvp"]

* Five clock periods: the fifth conversion applies code -8, then CLK stays low
.param clock_start=1u clock_pulses=5
.param stopped={clock_start + 5*500n - 250n}
.param finish={stopped + 50u}
.csparam clock_start={clock_start}
.csparam stopped={stopped}
.csparam finish={finish}
.tran 10n {finish} 0 {max_step}

.control
save v(out) v(applied0) v(applied1) v(applied2) v(applied3)
set xtrtol=7
run

* code of the last conversion, read in its drive phase
let lsb = 0.5/16
let last_drive = stopped - 100n
meas tran bit0 find v(applied0) at=$&last_drive
meas tran bit1 find v(applied1) at=$&last_drive
meas tran bit2 find v(applied2) at=$&last_drive
meas tran bit3 find v(applied3) at=$&last_drive
let last_code = (bit0 gt 0.6) + 2*(bit1 gt 0.6) + 4*(bit2 gt 0.6) - 8*(bit3 gt 0.6)

* rest level before the clock starts, and OUT over the last 10 us
let rest_end = clock_start - 10n
let tail_start = finish - 10u
meas tran out_rest find v(out) at=$&rest_end
meas tran out_high max v(out) from=$&tail_start to=$&finish
meas tran out_low  min v(out) from=$&tail_start to=$&finish
let stopped_error_lsb = max(abs(out_high - out_rest), abs(out_low - out_rest))/lsb
if last_code eq -8
  echo "stopped_error_lsb = $&stopped_error_lsb"
else
  echo "Error: the last conversion applied code $&last_code, not -8"
end
echo "out_rest_v = $&out_rest"
.endc
