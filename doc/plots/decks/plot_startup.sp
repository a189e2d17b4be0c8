orpecgamp plot_startup: power-up search waveform, the startup bench's stimulus
.include circuits/channel.spice
.param tclk={1/32768} t_edge1={2*tclk} t_release={t_edge1-0.25*tclk}
.param t_end={t_edge1+26*tclk}
.csparam t_end={t_end} supply={vdd}

vdd vdd 0 {vdd}
vcm vcm 0 0.38
iref vdd iref 0.5u
riref vdd iref 1g

* electrodes, 10 kOhm each, no signal
vsig_cm sig_cm 0 0.38
rs_p sig_cm inp 10k
rs_n sig_cm inn 10k

* bench clock, 22 rising edges then held low, and reset
vclk clk_src 0 pulse(0 {vdd} {t_edge1} 5n 5n {tclk/2-5n} {tclk} 22)
rclk clk_src clk 1k
cclk clk 0 20f
vrstn rstn_src 0 pwl(0 0 {t_release} 0 {t_release+5n} {vdd})
rrstn rstn_src rst_n 1k
crstn rst_n 0 20f

* search logic
abridge [clk rst_n cmp] [d_clk d_rst_n d_cmp] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
atrim [d_cmp d_rst_n d_clk] [d_done d_c4 d_c3 d_c2 d_c1 d_c0 d_strobe d_rst_out d_settle d_run] trim
.model trim d_cosim simulation="$ROOT/build/orpec_trim_cosim.so"
aout [d_run d_settle d_rst_out d_strobe d_c0 d_c1 d_c2 d_c3 d_c4 d_done]
+ [run_drv settle_drv rst_drv strobe_drv c0_drv c1_drv c2_drv c3_drv c4_drv done]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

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

.control
set num_threads=1
save out vcm strobe run c0 c1 c2 c3 c4
tran 0.2u $&t_end 0 2u
let out_mv = (v(out) - v(vcm)) * 1000
let code = (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / supply
wrdata plot_startup.data out_mv code v(strobe) v(run)
.endc
.end
