rstring: static codes of the resistor string
.options method=gear reltol=1e-4
VDD vdd 0 {vdd}
VSS vss 0 0
* references through the bench's 25 ohm source impedances, no decoupling
VRP vrp_src 0 {vref}
RRP vrp_src vrefp 25
VRN vrn_src 0 0
RRN vrn_src vrefn 25
VIP vrefp lo_p 0
XP lo_p vrefn sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 out_p vmid_p vdd vss pl_rstring
XN vrefn vrefp sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 out_n vmid_n vdd vss pl_rstring
* select lines from the swept code (v(code), 0..63), decoded as the controller's pl_strdec does
.include $ROOT/benches/string_select.inc
.control
save v(out_p) v(out_n) v(lo_p) v(vrefn) v(vrefp) v(vmid_p) v(vdd) i(vip)
dc vcode 0 63 1
let vo = v(out_p)
let von = v(out_n)
let vlo = v(lo_p)
let vhi = v(vrefn)
let vmd = v(vmid_p)
let stp = mean(vlo - vhi)/64
let span_err_lsb = (vo[0] - vo[63])/stp - 63
let span_err_ext_lsb = (vo[0] - vo[63])/(1.0/64) - 63
let steps = (vo[0,62] - vo[1,63])/stp - 1
let step_err_max_lsb = maximum(abs(steps))
let bnd = vector(7)
let k = 0
while k < 7
  let bnd[k] = steps[8*k + 7]
  let k = k + 1
end
let bnd_err_max_lsb = maximum(abs(bnd))
let zero_err_lsb = (vlo[0] - vo[0])/stp
let vmid_v = vmd[0]
let vmid_var_mv = 1000*(maximum(vmd) - minimum(vmd))
let i_string_ua = 1e6*mean(i(vip))
let vlo_drop_mv = 1000*(1.0 - vlo[0])
let stpn = stp
let span_err_n_lsb = (von[63] - von[0])/stpn - 63
echo "span_err_lsb = $&span_err_lsb"
echo "span_err_ext_lsb = $&span_err_ext_lsb"
echo "span_err_n_lsb = $&span_err_n_lsb"
echo "step_err_max_lsb = $&step_err_max_lsb"
echo "bnd_err_max_lsb = $&bnd_err_max_lsb"
echo "zero_err_lsb = $&zero_err_lsb"
echo "vmid_v = $&vmid_v"
echo "vmid_var_mv = $&vmid_var_mv"
echo "i_string_ua = $&i_string_ua"
echo "vlo_drop_mv = $&vlo_drop_mv"
echo "--- step errors (LSB), code k to k+1, k = 0..62"
print steps
.endc
.end
