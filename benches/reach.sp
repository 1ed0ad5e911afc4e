* alembic-filter trim reach of both banks
* ==============================================================================
* reach.sp    Corner over code2 and Q over code1
* ==============================================================================

.include benches/include/channel.sp

.control
set num_threads=1

* Q is fitted from the magnitude alone, |H| at f3db and at f3db/2 against a
* second-order low-pass, because the TIA pole bends the phase near 400 kHz.

* ------------------------------------------------------------------------------
* Both banks at their ends
* ------------------------------------------------------------------------------

let f3db_ends = vector(2)
let end = 0
while end < 2
  alterparam code1 = $&end*31
  alterparam code2 = $&end*31
  reset
  ac dec 40 20k 2meg
  meas ac flat_db find vdb(vout) at=20k
  let level = flat_db - 3
  meas ac f3db when vdb(vout)=level fall=1
  let const.f3db_ends[const.end] = f3db
  destroy all
  let const.end = const.end + 1
end

* ------------------------------------------------------------------------------
* Bank 2 with code1 at the nominal 13
* ------------------------------------------------------------------------------

let f3db_code2 = vector(32)
let code = 0
while code < 32
  alterparam code1 = 13
  alterparam code2 = $&code
  reset
  ac dec 40 20k 2meg
  meas ac flat_db find vdb(vout) at=20k
  let level = flat_db - 3
  meas ac f3db when vdb(vout)=level fall=1
  let const.f3db_code2[const.code] = f3db
  destroy all
  let const.code = const.code + 1
end

setplot const
let miss = abs(f3db_code2 - 400e3)
let code2_trim = 0
let code = 0
while code < 32
  if miss[code] < miss[code2_trim]
    let code2_trim = code
  end
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Bank 1 with code2 at the corner
* ------------------------------------------------------------------------------

let q_code1 = vector(32)
let f3db_code1 = vector(32)
let code = 0
while code < 32
  alterparam code1 = $&code
  alterparam code2 = $&code2_trim
  reset
  ac dec 40 20k 2meg
  meas ac flat_db find vdb(vout) at=20k
  let level = flat_db - 3
  meas ac f3db when vdb(vout)=level fall=1
  let half = f3db/2
  meas ac half_db find vdb(vout) at=$&half
  let excess = 10^((flat_db - half_db)/10) - 1
  let u3db = sqrt((4 - 16*excess)/3)
  let damping = (1 - u3db^2)/u3db
  let const.q_code1[const.code] = 1/sqrt(damping + 2)
  let const.f3db_code1[const.code] = f3db
  destroy all
  let const.code = const.code + 1
end

setplot const
let qmiss = abs(q_code1 - 0.7071)
let code1_trim = 0
let code = 0
while code < 32
  if qmiss[code] < qmiss[code1_trim]
    let code1_trim = code
  end
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let f3db_both0_khz  = f3db_ends[0]/1e3
let f3db_both31_khz = f3db_ends[1]/1e3
let f3db_code2_0_khz  = f3db_code2[0]/1e3
let f3db_code2_31_khz = f3db_code2[31]/1e3
let f3db_trim_khz = f3db_code1[code1_trim]/1e3
let q_code1_0  = q_code1[0]
let q_code1_31 = q_code1[31]
let q_trim     = q_code1[code1_trim]
print f3db_both0_khz f3db_both31_khz f3db_code2_0_khz f3db_code2_31_khz
print code2_trim code1_trim f3db_trim_khz q_code1_0 q_code1_31 q_trim
.endc
.end
