* VREF trim shared by the sink4 benches: alters the source vref until the
* mean of the currents sunk through vo1 to vo4 is 2.000 mA within 0.01 %,
* in at most eight operating points. A first step scales VREF in proportion,
* later ones follow the secant, or scale again where the secant does not
* rise. Leaves trim_vref, and trim_plot holding the last operating point.
* Quits with status 1 when it does not converge or would take VREF outside
* 0.6 V to 2.4 V.
.control
set trim_vref = 1.2
set trim_steps = 0
set trim_done = 0
set trim_failed = 0
.include $ROOT/bench/sink4/first_op.inc
repeat 8
  if $trim_done = 0
    if $trim_steps > 0
      alter vref dc = $trim_vref
      op
      set rails_step = "trim"
      .include $ROOT/bench/sink4/rails.inc
    end
    let trim_count = $trim_steps + 1
    set trim_steps = "$&trim_count"
    let trim_mean = -(i(vo1) + i(vo2) + i(vo3) + i(vo4)) / 4
    set trim_current = "$&trim_mean"
    let trim_error = abs(trim_mean / 2e-3 - 1)
    if trim_error <= 1e-4
      set trim_done = 1
    else
      if $trim_steps = 1
        let trim_next = $trim_vref * 2e-3 / trim_mean
      else
        * Two points close to 2 mA can differ by less than the solution's
        * own error and give the secant any sign; the proportional step then
        * serves, and a sink that never reaches 2 mA still runs out of steps.
        let trim_slope = (trim_mean - $trim_last_current) / ($trim_vref - $trim_last_vref)
        if trim_slope > 0
          let trim_next = $trim_vref + (2e-3 - trim_mean) / trim_slope
        else
          echo "trim: the secant from $trim_last_vref V to $trim_vref V does not rise; a proportional step follows"
          let trim_next = $trim_vref * 2e-3 / trim_mean
        end
      end
      if trim_next < 0.6 | trim_next > 2.4
        echo "trim: 2 mA would need VREF outside 0.6 V to 2.4 V, after $trim_steps steps"
        set trim_failed = 1
        set trim_done = 1
      end
      set trim_last_vref = $trim_vref
      set trim_last_current = $trim_current
      set trim_vref = "$&trim_next"
    end
  end
end
if $trim_done = 0
  echo "trim: no convergence in $trim_steps steps, last VREF $trim_last_vref V, mean $trim_last_current A"
  set trim_failed = 1
end
if $trim_failed = 1
  quit 1
end
set trim_plot = $curplot
echo "vref_trim_v = $trim_vref"
echo "trim_steps = $trim_steps"
let trim_ma = trim_mean * 1e3
echo "trim_current_ma = $&trim_ma"
.endc
