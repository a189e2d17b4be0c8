orpecgamp startup: power-up trim with the logic in d_cosim, then a 100 Hz tone
.include circuits/channel.spice
.param tclk={1/32768} t_edge1={2*tclk} t_release={t_edge1-0.25*tclk}
.param t_normal={t_edge1+21*tclk} t_tone={t_normal+12m} ftone=100
.param t_end={t_normal+100.5m}
.param sel=1 run_par=1 settle_par=0 rst_par=0 strobe_par=0
.param c4_par=0 c3_par=0 c2_par=0 c1_par=0 c0_par=0
* variants for recorded runs: code lines high at t = 0, and a supply ramp from 0 V
.param init_code_level=0 ramp=0
.csparam tclk={tclk} t_tone={t_tone} ftone={ftone} t_end={t_end} supply={vdd} ramp_cs={ramp}

vdd vdd 0 pwl(0 {vdd*(1-ramp)} 20u {vdd})
vcm vcm 0 0.38
iref vdd iref 0.5u
riref vdd iref 1g

* electrodes, 10 kOhm each, with five periods of 2 mV peak-to-peak
vtone_on es_p tone_off sin(0 {0.5m*sel} {ftone} {t_tone})
vtone_off tone_off sig_cm sin(0 {-0.5m*sel} {ftone} {t_tone+5/ftone})
vtone_on_n es_n tone_off_n sin(0 {-0.5m*sel} {ftone} {t_tone})
vtone_off_n tone_off_n sig_cm sin(0 {0.5m*sel} {ftone} {t_tone+5/ftone})
vsig_cm sig_cm 0 0.38
rs_p es_p inp 10k
rs_n es_n inn 10k

* bench clock, 22 rising edges then held low, and reset
vclk clk_src 0 pulse(0 {vdd*sel} {t_edge1} 5n 5n {tclk/2-5n} {tclk} 22)
rclk clk_src clk 1k
cclk clk 0 20f
vrstn rstn_src 0 pwl(0 0 {t_release} 0 {t_release+5n} {vdd*sel})
rrstn rstn_src rst_n 1k
crstn rst_n 0 20f

* search logic
abridge [clk rst_n cmp] [d_clk d_rst_n d_cmp] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
atrim [d_cmp d_rst_n d_clk] [d_done d_c4 d_c3 d_c2 d_c1 d_c0 d_strobe d_rst_out d_settle d_run] trim
.model trim d_cosim simulation="$ROOT/build/orpec_trim_cosim.so"
aout [d_run d_settle d_rst_out d_strobe d_c0 d_c1 d_c2 d_c3 d_c4 d_done]
+ [run_dig settle_dig rst_dig strobe_dig c0_dig c1_dig c2_dig c3_dig c4_dig done]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* The runs after the search take the controls from parameters (sel = 0), because
* d_cosim restarts in reset there. The clock, reset and tone are then held still.
brun run_drv 0 v={sel*v(run_dig)+(1-sel)*run_par*vdd}
bsettle settle_drv 0 v={sel*v(settle_dig)+(1-sel)*settle_par*vdd}
brst rst_drv 0 v={sel*v(rst_dig)+(1-sel)*rst_par*vdd}
bstrobe strobe_drv 0 v={sel*v(strobe_dig)+(1-sel)*strobe_par*vdd}
bc4 c4_drv 0 v={sel*(v(c4_dig)+init_code_level*vdd*u(1n-time))+(1-sel)*c4_par*vdd}
bc3 c3_drv 0 v={sel*(v(c3_dig)+init_code_level*vdd*u(1n-time))+(1-sel)*c3_par*vdd}
bc2 c2_drv 0 v={sel*(v(c2_dig)+init_code_level*vdd*u(1n-time))+(1-sel)*c2_par*vdd}
bc1 c1_drv 0 v={sel*(v(c1_dig)+init_code_level*vdd*u(1n-time))+(1-sel)*c1_par*vdd}
bc0 c0_drv 0 v={sel*(v(c0_dig)+init_code_level*vdd*u(1n-time))+(1-sel)*c0_par*vdd}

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
.include benches/op_release.inc
ccmp cmp 0 10f

.control
save out vcm clk run_dig done c0 c1 c2 c3 c4 strobe xdut.xp xdut.xm
* With the ramp every node starts at 0 V, xp and xm included.
if ramp_cs gt 0.5
  tran 0.2u $&t_end 0 20u uic
else
  tran 0.2u $&t_end 0 20u
end

* search
let half = supply / 2
meas tran t_first_edge when v(clk)=$&half rise=1
meas tran t_run when v(run_dig)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let trim_cycles = floor((t_run - t_first_edge) / tclk + 0.5)
meas tran b4 find v(c4) at=$&t_end
meas tran b3 find v(c3) at=$&t_end
meas tran b2 find v(c2) at=$&t_end
meas tran b1 find v(c1) at=$&t_end
meas tran b0 find v(c0) at=$&t_end
let code = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
print trim_cycles code

* release and tone, normal mode starts at t_done
let t1 = t_done + 1m
let t10 = t_done + 10m
let t100 = t_done + 100m
meas tran out_1ms find v(out) at=$&t1
meas tran out_10ms find v(out) at=$&t10
meas tran out_100ms find v(out) at=$&t100
meas tran vcm_dc find v(vcm) at=$&t1
let out_1ms_mv = (out_1ms - vcm_dc) * 1000
let out_10ms_mv = (out_10ms - vcm_dc) * 1000
let out_100ms_mv = (out_100ms - vcm_dc) * 1000
print out_1ms_mv out_10ms_mv out_100ms_mv
let after_1ms_mv = abs(out_1ms_mv)
let after_10ms_mv = abs(out_10ms_mv)
let after_100ms_mv = abs(out_100ms_mv)
print after_1ms_mv after_10ms_mv after_100ms_mv
let tone_from = t_tone + 1 / ftone
let tone_to = t_tone + 4 / ftone
meas tran out_pp pp v(out) from=$&tone_from to=$&tone_to
let gain_db = db(out_pp / 2m)
print gain_db

* offset before trim, at the first trial code in the settle state, where out - vcm is the
* input offset
let bit4 = b4 gt half
set chosen4 = $&bit4
let bit3 = b3 gt half
set chosen3 = $&bit3
let bit2 = b2 gt half
set chosen2 = $&bit2
let bit1 = b1 gt half
set chosen1 = $&bit1
let bit0 = b0 gt half
set chosen0 = $&bit0
alterparam sel = 0
alterparam ramp = 0
alterparam settle_par = 1
alterparam c4_par = 1
alterparam c3_par = 0
alterparam c2_par = 0
alterparam c1_par = 0
alterparam c0_par = 0
reset
op
let offset_before_mv = abs(v(out) - v(vcm)) * 1000
print offset_before_mv

* DC error at the chosen code, in normal mode as the next stage sees it
alterparam c4_par = $chosen4
alterparam c3_par = $chosen3
alterparam c2_par = $chosen2
alterparam c1_par = $chosen1
alterparam c0_par = $chosen0
alterparam settle_par = 0
reset
dc vrelease 6 30 0.5
let last = length(v(out)) - 1
let dc_error_mv = abs(v(out)[last] - v(vcm)[last]) * 1000
print dc_error_mv

* the search's residual, the same code in the settle state
alterparam settle_par = 1
reset
op
let residual_mv = abs(v(out) - v(vcm)) * 1000
print residual_mv
.endc
.end
