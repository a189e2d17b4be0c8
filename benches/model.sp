orpecgamp model: the channel's own search, then the runs that give the model its parameters
* One session on one netlist, so the search and the parameters see one mismatch draw.
* benches/model.py runs this deck in the bench's folder, where header.spice and cells.spice
* lie, and writes the project's root in place of $ROOT.
.include header.spice
.include cells.spice
.include circuits/channel.spice

.param tclk={1/32768} t_edge1={2*tclk} t_release={t_edge1-0.25*tclk}
.param t_search={t_edge1+20.5*tclk}
* sel = 1: the logic drives the controls; sel = 0: the parameters below do
.param sel=1
.param c4_par=0 c3_par=0 c2_par=0 c1_par=0 c0_par=0
* sweep = 1: the code counts up every 40 us in the settle state
.param sweep=0 code_step=40u
* probe = 1: the settle state at one code, and one strobe
.param probe=0
* open_loop = 1: out is held at vcm until t_hold ends, as in a bit's first cycle
.param open_loop=0 t_hold={tclk}
* normal = 1: normal mode at the code of the parameters, for op and ac
.param normal=0
.csparam tclk={tclk} t_search={t_search} t_hold={t_hold} code_step={code_step} supply={vdd}

vdd vdd 0 {vdd}
vcm vcm 0 0.38
iref vdd iref 0.5u
riref vdd iref 1g

* electrodes still, 10 kOhm each, with the ac analysis's differential source
vsig_p es_p sig_cm dc 0 ac 0.5
vsig_n es_n sig_cm dc 0 ac -0.5
vsig_cm sig_cm 0 0.38
rs_p es_p inp 10k
rs_n es_n inn 10k

* bench clock, 22 rising edges, and reset
vclk clk_src 0 pulse(0 {vdd*sel} {t_edge1} 5n 5n {tclk/2-5n} {tclk} 22)
rclk clk_src clk 1k
cclk clk 0 20f
vrstn rstn_src 0 pwl(0 0 {t_release} 0 {t_release+5n} {vdd*sel})
rrstn rstn_src rst_n 1k
crstn rst_n 0 20f

* search logic
* cmp reaches the logic only while it drives the controls, so that the latch's decisions in
* the later runs raise no events in d_cosim.
bcmp_logic cmp_logic 0 v={sel*v(cmp)}
abridge [clk rst_n cmp_logic] [d_clk d_rst_n d_cmp] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
atrim [d_cmp d_rst_n d_clk] [d_done d_c4 d_c3 d_c2 d_c1 d_c0 d_strobe d_rst_out d_settle d_run] trim
.model trim d_cosim simulation="$ROOT/build/orpec_trim_cosim.so"
aout [d_run d_settle d_rst_out d_strobe d_c0 d_c1 d_c2 d_c3 d_c4 d_done]
+ [run_dig settle_dig rst_dig strobe_dig c0_dig c1_dig c2_dig c3_dig c4_dig done]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* code counter of the sweep
vcount4 count4 0 pulse(0 {vdd} {16*code_step} 5n 5n {16*code_step-5n} {32*code_step})
vcount3 count3 0 pulse(0 {vdd} {8*code_step} 5n 5n {8*code_step-5n} {16*code_step})
vcount2 count2 0 pulse(0 {vdd} {4*code_step} 5n 5n {4*code_step-5n} {8*code_step})
vcount1 count1 0 pulse(0 {vdd} {2*code_step} 5n 5n {2*code_step-5n} {4*code_step})
vcount0 count0 0 pulse(0 {vdd} {code_step} 5n 5n {code_step-5n} {2*code_step})

* The sweep and the probes start from the search's reset state, whose operating point
* converges, and enter the settle state after 5 us. An operating point in the settle state
* failed at slow.
ventry entry 0 pwl(0 0 5u 0 5.05u {vdd})
vstrobe_probe strobe_probe 0 pwl(0 0 30u 0 30.05u {vdd})

* hold of the open-loop runs
vhold hold 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+5n} 0)

* controls
brun run_drv 0 v={sel*v(run_dig)+(1-sel)*((sweep+probe)*v(entry)+normal*vdd)}
bsettle settle_drv 0 v={sel*v(settle_dig)+(1-sel)*(sweep+probe)*v(entry)}
brst rst_drv 0 v={sel*v(rst_dig)+(1-sel)*((sweep+probe)*(vdd-v(entry))+open_loop*v(hold))}
bstrobe strobe_drv 0 v={sel*v(strobe_dig)+(1-sel)*probe*v(strobe_probe)}
bc4 c4_drv 0 v={sel*v(c4_dig)+(1-sel)*(sweep*v(count4)+(1-sweep)*c4_par*vdd)}
bc3 c3_drv 0 v={sel*v(c3_dig)+(1-sel)*(sweep*v(count3)+(1-sweep)*c3_par*vdd)}
bc2 c2_drv 0 v={sel*v(c2_dig)+(1-sel)*(sweep*v(count2)+(1-sweep)*c2_par*vdd)}
bc1 c1_drv 0 v={sel*v(c1_dig)+(1-sel)*(sweep*v(count1)+(1-sweep)*c1_par*vdd)}
bc0 c0_drv 0 v={sel*v(c0_dig)+(1-sel)*(sweep*v(count0)+(1-sweep)*c0_par*vdd)}

* logic output drive, about 1 kOhm
rrun run_drv run 1k
rsettle settle_drv settle 1k
rrst rst_drv rst_out 1k
rstrobe strobe_drv strobe 1k
rc4 c4_drv c4 1k
rc3 c3_drv c3 1k
rc2 c2_drv c2 1k
rc1 c1_drv c1 1k
rc0 c0_drv c0 1k

xdut vdd 0 inp inn vcm iref out run settle rst_out strobe c0 c1 c2 c3 c4 cmp channel
cload out 0 2p
ccmp cmp 0 10f

* Newton starts every op from the DC point that the switches hold in the search, the
* pseudo-resistors' inner nodes included. Without it, 2 of 30 normal-mode ops in six runs
* fell to ngspice's transient op, which returned out 0.23 V from vcm at typical seed 1 and
* stopped at slow seed 1. Points that converged either way moved by 30 to 50 uV.
.nodeset v(xdut.xp)=0.38 v(xdut.xm)=0.38 v(out)=0.38
.nodeset v(xdut.xfeedback.pr_m1)=0.38 v(xdut.xfeedback.pr_m2)=0.38 v(xdut.xfeedback.pr_m3)=0.38
.nodeset v(xdut.xfeedback.pr_p1)=0.38 v(xdut.xfeedback.pr_p2)=0.38 v(xdut.xfeedback.pr_p3)=0.38

.control
set num_threads=1
save out vcm cmp run_dig c0 c1 c2 c3 c4
let half = supply / 2

* the channel's own search
tran 0.2u $&t_search 0 20u
meas tran t_run when v(run_dig)=$&half rise=1
let search_end = t_run + 5u
meas tran b4 find v(c4) at=$&search_end
meas tran b3 find v(c3) at=$&search_end
meas tran b2 find v(c2) at=$&search_end
meas tran b1 find v(c1) at=$&search_end
meas tran b0 find v(c0) at=$&search_end
let channel_code = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
print channel_code

* normal mode at the channel's code, then at the two codes on either side of it
* The op leaves xp some tens of uV apart from one code or starting point to the next, about
* Newton's tolerance (reltol 1e-4 of 0.38 V), and that scatter shows in agreement_mv. With
* reltol at 1e-5 or 1e-6 the op fell to the transient op at typical.
set chosen = $&channel_code
set normal_codes = ( $chosen )
let k = channel_code - 2
while k le channel_code + 2
  if (k ge 0) & (k le 31) & (k ne channel_code)
    set normal_codes = ( $normal_codes $&k )
  end
  let k = k + 1
end
alterparam sel = 0
alterparam normal = 1
foreach code $normal_codes
  let bit4 = floor($code / 16)
  let bit3 = floor($code / 8) - 2 * floor($code / 16)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit0 = $code - 2 * floor($code / 2)
  set level4 = $&bit4
  set level3 = $&bit3
  set level2 = $&bit2
  set level1 = $&bit1
  set level0 = $&bit0
  alterparam c4_par = $level4
  alterparam c3_par = $level3
  alterparam c2_par = $level2
  alterparam c1_par = $level1
  alterparam c0_par = $level0
  reset
  op
  let normal_v = v(out) - v(vcm)
  let xp_v = v(xdut.xp) - v(vcm)
  echo "normal $code $&normal_v $&xp_v"
  if $code eq $chosen
    ac dec 20 1e-3 1e6
    let response = mag(v(out))
    meas ac gain_peak max response
    let edge = gain_peak / sqrt(2)
    meas ac f_low_hz when response=$&edge rise=1
    meas ac f_high_hz when response=$&edge fall=last
    echo "ac $&gain_peak $&f_low_hz $&f_high_hz"
  end
end
alterparam normal = 0

* sweep of the 32 codes in the settle state
* out - vcm is read 0.5 us before each code step ends.
alterparam sweep = 1
reset
tran 0.2u 1.28m 0 0.5u
let vos_all = vector(32)
let k = 0
while k < 32
  let read_at = (k + 1) * code_step - 0.5e-6
  meas tran out_at find v(out) at=$&read_at
  meas tran vcm_at find v(vcm) at=$&read_at
  let vos_v = out_at - vcm_at
  let vos_all[k] = vos_v
  echo "settle $&k $&vos_v"
  let k = k + 1
end

* open loop at both ends of the range and near the code where the offset changes sign
* out is held at vcm for one clock cycle, then integrates. Near the crossing it is read 2 us
* and 10 us after the hold ends, while it still ramps, and 2.5 cycles after it, where the
* search's strobe decides. At the ends of the range it is read 20 cycles after the hold,
* where it has saturated.
let crossing = 31
let k = 31
while k > 0
  if vos_all[k - 1] gt 0
    if vos_all[k] le 0
      let crossing = k
    end
  end
  let k = k - 1
end
let code_a = max(crossing - 2, 0)
let code_b = max(crossing - 1, 0)
let code_c = crossing
let code_d = min(crossing + 1, 31)
set codes = ( 0 31 $&code_a $&code_b $&code_c $&code_d )
alterparam sweep = 0
alterparam open_loop = 1
foreach code $codes
  let bit4 = floor($code / 16)
  let bit3 = floor($code / 8) - 2 * floor($code / 16)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit0 = $code - 2 * floor($code / 2)
  set level4 = $&bit4
  set level3 = $&bit3
  set level2 = $&bit2
  set level1 = $&bit1
  set level0 = $&bit0
  alterparam c4_par = $level4
  alterparam c3_par = $level3
  alterparam c2_par = $level2
  alterparam c1_par = $level1
  alterparam c0_par = $level0
  reset
  if ($code eq 0) | ($code eq 31)
    let t_stop = t_hold + 20 * tclk + 1u
  else
    let t_stop = t_hold + 2.5 * tclk + 1u
  end
  tran 0.2u $&t_stop 0 0.2u
  let t_early = t_hold + 2u
  let t_late = t_hold + 10u
  let t_read = t_hold + 2.5 * tclk
  let t_end = time[length(time) - 1] - 1u
  meas tran out_early find v(out) at=$&t_early
  meas tran out_late find v(out) at=$&t_late
  meas tran out_read find v(out) at=$&t_read
  meas tran out_end find v(out) at=$&t_end
  meas tran vcm_read find v(vcm) at=$&t_read
  let early_v = out_early - vcm_read
  let late_v = out_late - vcm_read
  let strobe_v = out_read - vcm_read
  echo "open_loop $code $&early_v $&late_v $&strobe_v $&out_end"
end

* latch offset: a bisection for the first code at which the latch decides 0
* One strobe a run, 25 us into the settle state, and the run ends 4 us after it. Strobes
* every 40 us through one long sweep stopped the transient at slow in some samples.
alterparam open_loop = 0
alterparam probe = 1
set low = 0
set high = 32
repeat 5
  let middle = floor(($low + $high) / 2)
  set code = $&middle
  let bit4 = floor($code / 16)
  let bit3 = floor($code / 8) - 2 * floor($code / 16)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit0 = $code - 2 * floor($code / 2)
  set level4 = $&bit4
  set level3 = $&bit3
  set level2 = $&bit2
  set level1 = $&bit1
  set level0 = $&bit0
  alterparam c4_par = $level4
  alterparam c3_par = $level3
  alterparam c2_par = $level2
  alterparam c1_par = $level1
  alterparam c0_par = $level0
  reset
  tran 0.2u 34u 0 0.2u
  meas tran cmp_probe find v(cmp) at=33u
  let decision = cmp_probe gt supply / 2
  echo "latch $code $&decision"
  if decision
    set low = $code
  else
    set high = $code
  end
end
.endc
.end
