* alembic-filter supply current against the code
* ==============================================================================
* supply.sp    Idle supply current over all 32 codes
* ==============================================================================

.include benches/include/channel.sp

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Both banks stepped together
* ------------------------------------------------------------------------------

let idd = vector(32)
let step = 0
while step < 32
  alterparam code = $&step
  reset
  tran 100n 20u
  meas tran supply_current avg i(vsupply) from=10u to=20u
  let const.idd[const.step] = -supply_current
  destroy all
  let const.step = const.step + 1
end

setplot const
let idd_mean_ua = mean(idd)*1e6
let idd_spread_pct = (vecmax(idd) - vecmin(idd))/mean(idd)*100
print idd_mean_ua idd_spread_pct
.endc
.end
