* channel in normal mode at a fixed code, for the small-signal benches
* the bench sets .param code and settle_level and drives the electrodes es_p and es_n

vdd vdd 0 {vdd}
vcm vcm 0 0.38
iref vdd iref 0.5u
riref vdd iref 1g


* electrodes, 10 kOhm each
rs_p es_p inp 10k
rs_n es_n inn 10k

* controls held by the logic's drivers, about 2 kOhm
vrun run_drv 0 {vdd}
* A transient bench sets settle_until, so the channel starts in the settle state, whose
* operating point converges, and enters normal mode as after the search.
.param settle_until=0
vsettle settle_drv 0 pwl(0 {vdd*max(settle_level, settle_until > 0)} {settle_until+1n} {vdd*max(settle_level, settle_until > 0)} {settle_until+11n} {vdd*settle_level})
vrst rst_drv 0 0
* One strobe early in a transient, as after the search, so the latch holds a decision
* and not the metastable point that an operating point can leave it in.
vstrobe strobe_drv 0 pulse(0 {vdd} 10u 5n 5n 5u 1 1)
* Each code line starts at its bit of code and, after 2^N code_step, toggles every 2^N
* code_step, so a transient counts up from code. The default code_step holds it still, and
* a bench that counts sets code_step after this file.
.param code_step=1e3
vc4 c4_drv 0 pulse({vdd*(floor(code/16)-2*floor(code/32))} {vdd*(1-floor(code/16)+2*floor(code/32))} {16*code_step} 5n 5n {16*code_step-5n} {32*code_step})
vc3 c3_drv 0 pulse({vdd*(floor(code/8)-2*floor(code/16))} {vdd*(1-floor(code/8)+2*floor(code/16))} {8*code_step} 5n 5n {8*code_step-5n} {16*code_step})
vc2 c2_drv 0 pulse({vdd*(floor(code/4)-2*floor(code/8))} {vdd*(1-floor(code/4)+2*floor(code/8))} {4*code_step} 5n 5n {4*code_step-5n} {8*code_step})
vc1 c1_drv 0 pulse({vdd*(floor(code/2)-2*floor(code/4))} {vdd*(1-floor(code/2)+2*floor(code/4))} {2*code_step} 5n 5n {2*code_step-5n} {4*code_step})
vc0 c0_drv 0 pulse({vdd*(code-2*floor(code/2))} {vdd*(1-code+2*floor(code/2))} {code_step} 5n 5n {code_step-5n} {2*code_step})
rrun run_drv run 2k
rsettle settle_drv settle 2k
rrst rst_drv rst_out 2k
rstrobe strobe_drv strobe 2k
rc4 c4_drv c4 2k
rc3 c3_drv c3 2k
rc2 c2_drv c2 2k
rc1 c1_drv c1 2k
rc0 c0_drv c0 2k

xdut vdd 0 inp inn vcm iref out run settle rst_out strobe c0 c1 c2 c3 c4 cmp channel

.nodeset v(xdut.xlatch.hold)=0
cload out 0 2p
ccmp cmp 0 10f

