latch decision testbench

.include circuits/latch.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* input levels
* One decision every 20 us. Each +-1 mV case follows a decision of the other sign,
* so cmp must cross in every one of them.
vcm inm 0 PWL(0 0.38  61u 0.38  62u 0.25  101u 0.25  102u 0.50  141u 0.50  142u 0.38)
vsource source 0 PWL(0 0.02  21u 0.02  22u 0.381  41u 0.381  42u 0.379
+ 61u 0.379  62u 0.251  81u 0.251  82u 0.249  101u 0.249  102u 0.501  121u 0.501  122u 0.499
+ 141u 0.499  142u {vdd-0.02}  161u {vdd-0.02}  162u 0.379  181u 0.379  182u 0.02
+ 201u 0.02  202u 0.381)

* OTA output
* The switch opens 1 us before each strobe and closes 1 us after it, so inp floats
* on its 2 pF through every decision as it does behind the open-loop OTA.
vfloat float 0 PULSE(1 0 13u 10n 10n 6u 20u)
sfloat source inp float 0 floatswitch
.model floatswitch sw vt=0.5 vh=0.1 ron=1k roff=1e15
cout inp 0 2p

* strobe from the logic
vstrobe strobe_source 0 PULSE(0 {vdd} 14u 3n 3n 4u 20u 11)
rstrobe strobe_source strobe 3k

xlatch vdd vss inp inm strobe cmp latch
cbridge cmp 0 10f

.control
* Keep the truncation error tight, because with default tolerances step errors
* alone flip a 1 mV decision.
option method=gear reltol=1e-5 trtol=1
tran 20n 300u

meas tran supply avg v(vdd) from=0 to=1u
let half = supply/2
let kick = v(inp) - v(source)
let kick_abs = abs(kick)

* one decision a slot
* Slots: rail low, +-1 mV at 0.38, 0.25 and 0.50 V, rail high, -1 mV, rail low, +1 mV.
compose expect values 0 1 0 1 0 1 0 1 0 0 1
compose fine values 0 1 1 1 1 1 1 0 1 0 1
let decision = 0*vector(11)
let delay = 0*vector(11)
let kick_decision = 0*vector(11)
let kick_peak = 0*vector(11)
let errors = 0
let k = 0
while k < 11
  let start = k*20u + 13u
  let sample = k*20u + 17.9u
  meas tran level find v(cmp) at=$&sample
  let decision[$&k] = level gt half
  if decision[$&k] ne expect[$&k]
    let errors = errors + 1
  end
  if fine[$&k] eq 1
    let t_cmp = 1
    meas tran t_strobe when v(strobe)=$&half rise=1 td=$&start
    meas tran t_cmp when v(cmp)=$&half cross=1 td=$&start
    meas tran kick_at find kick at=$&t_cmp
    meas tran kick_max max kick_abs from=$&start to=$&sample
    let delay[$&k] = t_cmp - t_strobe
    let kick_decision[$&k] = abs(kick_at)
    let kick_peak[$&k] = kick_max
  end
  let k = k + 1
end

* idle current long after the last strobe
meas tran idd avg i(vsupply) from=260u to=300u

let decide_pos = decision[1]
let decide_neg = decision[2]
let decide_rail_high = decision[7]
let decide_rail_low = decision[9]
let t_decide_pos_ns = delay[1]*1e9
let t_decide_neg_ns = delay[2]*1e9
let t_decide_ns = vecmax(delay)*1e9
let kickback_decision_mv = vecmax(kick_decision)*1e3
let kickback_peak_mv = vecmax(kick_peak)*1e3
let idd_static_na = -idd*1e9
echo "decide_pos = $&decide_pos"
echo "decide_neg = $&decide_neg"
echo "decide_rail_high = $&decide_rail_high"
echo "decide_rail_low = $&decide_rail_low"
echo "decision_errors = $&errors"
echo "t_decide_pos_ns = $&t_decide_pos_ns"
echo "t_decide_neg_ns = $&t_decide_neg_ns"
echo "t_decide_ns = $&t_decide_ns"
echo "kickback_decision_mv = $&kickback_decision_mv"
echo "kickback_peak_mv = $&kickback_peak_mv"
echo "idd_static_na = $&idd_static_na"
.endc

.end
