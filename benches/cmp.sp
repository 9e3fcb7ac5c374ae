SAMREF trim comparator: residual offset from a staircase on VREF, supply current and kick
.include ../spice/samref_cmp.spice
.include cmp_drive.spice

vsup vdd 0 {vdd}
xdut vdd 0 vref vtrim on az ref latch out samref_cmp

* The sequencer's synchroniser flop on OUT
cout out 0 2f
.csparam supply={vdd}

.control
set num_threads=1
save i(vsup) v(out) v(vref) v(stair) v(az) v(xdut.az2n)
tran 1n $&t_stop 0 2n
let half_supply = 0.5*supply

* DECISIONS
* Each counted period's decision is read two clocks after the latch opens, and
* VREF against its source at the latch edge
let steps = stair_steps
let decision = vector(steps)
let level = vector(steps)
let kick = vector(steps)
let n = 0
while n lt steps
  let period_start = t_start + (warm_periods + n)*t_period
  let t_read = period_start + 15.5*t_clock
  let t_latch = period_start + 13*t_clock
  meas tran out_read find v(out) at=$&t_read
  meas tran vref_latch find v(vref) at=$&t_latch
  meas tran stair_latch find v(stair) at=$&t_latch
  let decision[n] = out_read gt 0.5*supply
  let level[n] = vtrim_level + stair_from + n*stair_step
  let kick[n] = vref_latch - stair_latch
  let n = n + 1
end

* TRIP POINT
* Between the last 0 and the first 1; the bench fails unless both are seen
let last_zero = -1
let first_one = -1
let flips = 0
let n = 0
while n lt steps
  if decision[n] eq 0
    let last_zero = n
  end
  if decision[n] eq 1
    if first_one lt 0
      let first_one = n
    end
  end
  if n gt 0
    if decision[n] ne decision[n - 1]
      let flips = flips + 1
    end
  end
  let n = n + 1
end
if last_zero lt 0
  echo cmp bench: no decision 0 on the staircase
  quit 1
end
if first_one lt 0
  echo cmp bench: no decision 1 on the staircase
  quit 1
end
let offset_mv = 1e3*((level[last_zero] + level[first_one])/2 - vtrim_level)
let kick_uv = 1e6*kick[first_one]
let kick_max_uv = 1e6*vecmax(abs(kick))
print offset_mv flips kick_uv kick_max_uv

* PREAMP 2 RELEASE
* AZ2N at mid-supply after AZ falls, in the first counted period; REF falls
* three clocks after AZ
let t_az_from = t_start + warm_periods*t_period + 3*t_clock
meas tran az_fall when v(az)=$&half_supply fall=1 from=$&t_az_from
meas tran az2n_rise when v(xdut.az2n)=$&half_supply rise=1 from=$&t_az_from
let release_ns = 1e9*(az2n_rise - az_fall)
print release_ns

* SUPPLY CURRENT
let t_off_from = t_start - 10u
let t_off_to = t_start - 1u
let t_on_from = t_start + warm_periods*t_period
let t_on_to = t_stop - t_clock
meas tran i_off avg i(vsup) from=$&t_off_from to=$&t_off_to
meas tran i_on avg i(vsup) from=$&t_on_from to=$&t_on_to
let supply_on_ua = -1e6*i_on
let supply_off_na = -1e9*i_off
print supply_on_ua supply_off_na
.endc
.end
