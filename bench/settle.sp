* settle.sp  whole circuit stepping 0, +7, 0, -8, 0: settling, residues and edges
.include $ROOT/design/samos.spice
.include $ROOT/bench/samos_rig.spice
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/steps.vvp"]
.param clock_start=1u clock_pulses=0

* two rounds of the five-conversion pattern after two leading zeros
.param finish={clock_start + 13*500n}
.tran 10n {finish} 0 {max_step}

* ------------------------------------------------------------------------------
* Measurement windows
* ------------------------------------------------------------------------------
* The slope window opens 5 ns after an edge, once HELD has recovered from the
* step that it takes through CF at the edge itself, and stays open 100 ns or
* until the phase ends. The slope is taken over 2 ns spans, because the
* encoder's output edges put glitches of about 0.1 ns on HELD.
.param slope_skip=5n slope_window=100n slope_span=2n
.csparam threshold={vdd/2}
.csparam slope_skip={slope_skip}
.csparam slope_window={slope_window}
.csparam slope_span={slope_span}
.csparam periods=12

.control
save v(clk) v(xsamos.held) v(xsamos.drv0) v(xsamos.sum) v(xsamos.sel3) v(xsamos.ph_zero) v(vcm) v(vrefm) v(odd) v(applied0) v(applied1) v(applied2) v(applied3)
+ v(xsamos.xdac.bp_a0) v(xsamos.xdac.bp_a1) v(xsamos.xdac.bp_a2) v(xsamos.xdac.bp_a3) v(xsamos.xdac.bp_a4) v(xsamos.xdac.bp_a5) v(xsamos.xdac.bp_a6) v(xsamos.xdac.bp_a7)
+ v(xsamos.xdac.bp_a8) v(xsamos.xdac.bp_a9) v(xsamos.xdac.bp_a10) v(xsamos.xdac.bp_a11) v(xsamos.xdac.bp_a12) v(xsamos.xdac.bp_a13) v(xsamos.xdac.bp_a14) v(xsamos.xdac.bp_a15)
+ v(xsamos.xdac.bp_b0) v(xsamos.xdac.bp_b1) v(xsamos.xdac.bp_b2) v(xsamos.xdac.bp_b3) v(xsamos.xdac.bp_b4) v(xsamos.xdac.bp_b5) v(xsamos.xdac.bp_b6) v(xsamos.xdac.bp_b7)
+ v(xsamos.xdac.bp_b8) v(xsamos.xdac.bp_b9) v(xsamos.xdac.bp_b10) v(xsamos.xdac.bp_b11) v(xsamos.xdac.bp_b12) v(xsamos.xdac.bp_b13) v(xsamos.xdac.bp_b14) v(xsamos.xdac.bp_b15)
set xtrtol=7
* shell copies, since these vectors are gone once the analysis has its own plot
set threshold = $&threshold
set slope_skip = $&slope_skip
set slope_window = $&slope_window
set slope_span = $&slope_span
set periods = $&periods
run
let clk = v(clk)
let held = v(xsamos.held)
let vcm = v(vcm)
let drv = v(xsamos.drv0)
let vrefm = v(vrefm)
foreach unit a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
  let bp_$unit = v(xsamos.xdac.bp_$unit)
end
foreach unit b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
  let bp_$unit = v(xsamos.xdac.bp_$unit)
end
let odd = v(odd)
let applied0 = v(applied0)
let applied1 = v(applied1)
let applied2 = v(applied2)
let applied3 = v(applied3)
set wr_singlescale
set wr_vecnames
wrdata settle.txt clk held drv vcm vrefm odd applied0 applied1 applied2 applied3
+ bp_a0 bp_a1 bp_a2 bp_a3 bp_a4 bp_a5 bp_a6 bp_a7
+ bp_a8 bp_a9 bp_a10 bp_a11 bp_a12 bp_a13 bp_a14 bp_a15
+ bp_b0 bp_b1 bp_b2 bp_b3 bp_b4 bp_b5 bp_b6 bp_b7
+ bp_b8 bp_b9 bp_b10 bp_b11 bp_b12 bp_b13 bp_b14 bp_b15


let sum_error = abs(v(xsamos.sum) - v(vcm))

* per code, index 0 for +7 and 1 for -8
let found = vector(2)*0
let drive_peak = vector(2)*0
let return_peak = vector(2)*0
let slope_peak = vector(2)*0
let failures = 0
let zero_delay_worst = 0
let return_least = 1
let closed_least = 1

* ------------------------------------------------------------------------------
* One pass per whole period
* ------------------------------------------------------------------------------
* A failed meas keeps the value that it had, so every event starts at -1 and
* is checked after its meas.
let number = 1
while number le $periods
  let next = number + 1
  let clk_rise = -1
  let clk_fall = -1
  let clk_next = -1
  meas tran clk_rise when v(clk)=$threshold rise=$&number
  meas tran clk_next when v(clk)=$threshold rise=$&next
  if clk_rise lt 0 or clk_next lt 0
    echo "Error: period $&number has no rising CLK edge at either end"
    let failures = failures + 1
    break
  end
  meas tran clk_fall when v(clk)=$threshold fall=1 td=$&clk_rise
  let drive_edge = -1
  let return_edge = -1
  let zero_edge = -1
  meas tran drive_edge when v(xsamos.drv0)=$threshold rise=1 td=$&clk_rise
  meas tran return_edge when v(xsamos.sel3)=$threshold fall=1 td=$&clk_fall
  meas tran zero_edge when v(xsamos.ph_zero)=$threshold rise=1 td=$&clk_fall
  if clk_fall lt 0 or clk_fall gt clk_next
    echo "Error: period $&number has no falling CLK edge"
    let failures = failures + 1
    break
  end
  if drive_edge lt 0 or drive_edge gt clk_fall
    echo "Error: period $&number has no DRV0 edge in its drive phase"
    let failures = failures + 1
    break
  end
  if return_edge lt 0 or return_edge gt clk_next
    echo "Error: period $&number has no SEL3 edge in its return phase"
    let failures = failures + 1
    break
  end
  if zero_edge lt return_edge or zero_edge gt clk_next
    echo "Error: period $&number has no PH_ZERO edge between the return and the next CLK"
    let failures = failures + 1
    break
  end

  * phase timing, every period
  let zero_delay = zero_edge - clk_fall
  let return_time = zero_edge - return_edge
  let closed_time = clk_next - zero_edge
  if zero_delay gt zero_delay_worst
    let zero_delay_worst = zero_delay
  end
  if return_time lt return_least
    let return_least = return_time
  end
  if closed_time lt closed_least
    let closed_least = closed_time
  end

  * code of this period, read in the middle of its drive phase
  let middle = (clk_rise + clk_fall)/2
  let bit0 = -1
  let bit1 = -1
  let bit2 = -1
  let bit3 = -1
  meas tran bit0 find v(applied0) at=$&middle
  meas tran bit1 find v(applied1) at=$&middle
  meas tran bit2 find v(applied2) at=$&middle
  meas tran bit3 find v(applied3) at=$&middle
  if bit0 lt 0 or bit1 lt 0 or bit2 lt 0 or bit3 lt 0
    echo "Error: period $&number has no code"
    let failures = failures + 1
    break
  end
  let code = (bit0 gt $threshold) + 2*(bit1 gt $threshold) + 4*(bit2 gt $threshold) + 8*(bit3 gt $threshold)
  let index = -1
  if code eq 7
    let index = 0
  end
  if code eq 8
    let index = 1
  end

  if index ge 0
    let drive_sum = -1
    let return_sum = -1
    let drive_slope = -1
    let return_slope = -1
    meas tran drive_sum max sum_error from=$&drive_edge to=$&clk_fall
    meas tran return_sum max sum_error from=$&clk_fall to=$&zero_edge

    * HELD slope after the drive edge (pass 0) and the return edge (pass 1)
    let pass = 0
    while pass le 1
      if pass eq 0
        let probe = drive_edge + $slope_skip
        let stop = drive_edge + $slope_window
      else
        let probe = return_edge + $slope_skip
        let stop = return_edge + $slope_window
        if stop gt zero_edge
          let stop = zero_edge
        end
      end
      let held_before = -1
      meas tran held_before find v(xsamos.held) at=$&probe
      let steepest = -1
      if held_before ge 0
        let steepest = 0
      end
      while probe + $slope_span le stop and steepest ge 0
        let probe = probe + $slope_span
        let held_after = -1
        meas tran held_after find v(xsamos.held) at=$&probe
        if held_after lt 0
          let steepest = -1
          break
        end
        let span_slope = abs(held_after - held_before)/$slope_span
        if span_slope gt steepest
          let steepest = span_slope
        end
        let held_before = held_after
      end
      if pass eq 0
        let drive_slope = steepest
      else
        let return_slope = steepest
      end
      let pass = pass + 1
    end

    if drive_sum lt 0 or return_sum lt 0 or drive_slope lt 0 or return_slope lt 0
      echo "Error: a measure of period $&number found no value"
      let failures = failures + 1
      break
    end
    let found[index] = found[index] + 1
    if drive_sum gt drive_peak[index]
      let drive_peak[index] = drive_sum
    end
    if return_sum gt return_peak[index]
      let return_peak[index] = return_sum
    end
    if drive_slope gt slope_peak[index]
      let slope_peak[index] = drive_slope
    end
    if return_slope gt slope_peak[index]
      let slope_peak[index] = return_slope
    end
  end
  let number = number + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if failures eq 0 and (found[0] eq 0 or found[1] eq 0)
  echo "Error: the record holds no period of code +7 or of code -8"
  let failures = failures + 1
end
if failures eq 0
  let sum_drive_up_mv = 1e3*drive_peak[0]
  let sum_drive_down_mv = 1e3*drive_peak[1]
  let sum_return_up_mv = 1e3*return_peak[0]
  let sum_return_down_mv = 1e3*return_peak[1]
  let sum_drive_mv = 1e3*vecmax(drive_peak)
  let sum_return_mv = 1e3*vecmax(return_peak)
  let held_slope_v_per_us = 1e-6*vecmax(slope_peak)
  let zero_delay_ns = 1e9*zero_delay_worst
  let return_ns = 1e9*return_least
  let reset_closed_ns = 1e9*closed_least
  echo "sum_drive_up_mv = $&sum_drive_up_mv"
  echo "sum_drive_down_mv = $&sum_drive_down_mv"
  echo "sum_return_up_mv = $&sum_return_up_mv"
  echo "sum_return_down_mv = $&sum_return_down_mv"
  echo "sum_drive_mv = $&sum_drive_mv"
  echo "sum_return_mv = $&sum_return_mv"
  echo "held_slope_v_per_us = $&held_slope_v_per_us"
  echo "zero_delay_ns = $&zero_delay_ns"
  echo "return_ns = $&return_ns"
  echo "reset_closed_ns = $&reset_closed_ns"
end
.endc
