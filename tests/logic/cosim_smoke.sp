orpec_trim in d_cosim, smoke test with a constant cmp

.param vdd=1.2 tclk={1/32768}

vclk clk 0 pulse(0 {vdd} {tclk/2} 3n 3n {tclk/2-3n} {tclk})
vrst rst_n 0 pwl(0 0 {1.25*tclk} 0 {1.25*tclk+3n} {vdd})
vcmp cmp 0 {vdd}

* Logic
abridge [clk rst_n cmp] [d_clk d_rst_n d_cmp] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}

atrim [d_cmp d_rst_n d_clk] [d_done d_c4 d_c3 d_c2 d_c1 d_c0 d_strobe d_rst_out d_settle d_run] trim
.model trim d_cosim simulation="build/orpec_trim_cosim.so"

aout [d_run d_settle d_rst_out d_strobe d_c0 d_c1 d_c2 d_c3 d_c4 d_done]
+ [run settle rst_out strobe c0 c1 c2 c3 c4 done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=3n t_fall=3n

.tran 100n {25*tclk}

.control
set num_threads=1
save run settle rst_out strobe c0 c1 c2 c3 c4 done
run

* Failed measurements keep these values
let t_settle_rise = 0
let t_settle_fall = 0
let t_done = 0
let t_strobe = 0
let trial = -1
let final = -1

let code = (v(c4) gt 0.6) * 16 + (v(c3) gt 0.6) * 8 + (v(c2) gt 0.6) * 4 + (v(c1) gt 0.6) * 2 + (v(c0) gt 0.6)
meas tran trial find code at=61u
meas tran final find code at=760u
meas tran t_strobe when v(strobe)=0.6 rise=5
meas tran t_settle_rise when v(settle)=0.6 rise=1
meas tran t_settle_fall when v(settle)=0.6 fall=1
meas tran t_done when v(done)=0.6 rise=1

* Clock edges are at (n + 0.5) cycles, n counted from reset release
let strobe_at = t_strobe * 32768
let settle_cycles = (t_settle_fall - t_settle_rise) * 32768
let done_edge = t_done * 32768 - 0.5
echo "trial code $&trial, final code $&final"
echo "last strobe at cycle $&strobe_at, settle $&settle_cycles cycles, done at edge $&done_edge"

if trial = 16 & final = 31 & abs(strobe_at - 21) < 0.01 & abs(settle_cycles - 1) < 0.01 & abs(done_edge - 22) < 0.01
  echo "cosim smoke passed"
else
  echo "cosim smoke failed"
  quit 1
end
.endc

.end
