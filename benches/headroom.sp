orpecgamp headroom: saturation margins of the OTA at out = vcm +- 0.1 V
* The core runs in a bench loop that holds its inputs at vcm and its output at vcm + swing,
* as the closed channel does at the peaks of a 200 mV peak-to-peak output.
.param code=16 swing=0

vdd vdd 0 {vdd}
vcm vcm 0 0.38
iref vdd iref 0.5u
riref vdd iref 1g
Xbias vdd 0 iref ib_tail ib_casc ib_dac ib_fb ib_pr bias
Xcore vdd 0 vcm xm out ib_tail ib_casc ib_dac vdd c0 c1 c2 c3 c4 core
cload out 0 2p

* bench loop, xm = out - swing, so out = vcm + swing + offset
exm xm 0 out swing_ref 1
vswing swing_ref 0 {swing}

vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}

.control
foreach c 0 16 31
  foreach s -0.1 0 0.1
    alterparam code = $c
    alterparam swing = $s
    reset
    op
    let tail = @n.xcore.xota.xt11a.nsg13_lv_pmos[vds] - @n.xcore.xota.xt11a.nsg13_lv_pmos[vdss]
    let pair = @n.xcore.xota.xt3a.nsg13_hv_pmos[vds] - @n.xcore.xota.xt3a.nsg13_hv_pmos[vdss]
    let t7 = @n.xcore.xota.xt7.nsg13_hv_pmos[vds] - @n.xcore.xota.xt7.nsg13_hv_pmos[vdss]
    let t8 = @n.xcore.xota.xt8.nsg13_hv_nmos[vds] - @n.xcore.xota.xt8.nsg13_hv_nmos[vdss]
    let t9 = @n.xcore.xota.xt9.nsg13_lv_pmos[vds] - @n.xcore.xota.xt9.nsg13_lv_pmos[vdss]
    let t10 = @n.xcore.xota.xt10.nsg13_hv_nmos[vds] - @n.xcore.xota.xt10.nsg13_hv_nmos[vdss]
    let tail = tail * 1000
    let pair = pair * 1000
    let t7 = t7 * 1000
    let t8 = t8 * 1000
    let t9 = t9 * 1000
    let t10 = t10 * 1000
    echo "code $c, out - vcm $s V, vds - vdsat in mV: tail $&tail pair $&pair T7 $&t7 T8 $&t8 T9 $&t9 T10 $&t10"
  end
end
.endc
.end
