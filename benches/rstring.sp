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
* select lines: ideal logic levels from the controller, decoded from a swept code (0..63) as the
* controller's decoder does: code 8m + j closes sm<m>, sm<m+1>, sl<j> (m even) or sl<8-j> (m odd)
VCODE code 0 0
BM mm 0 V = floor((v(code) + 0.5)/8)
BJ jj 0 V = v(code) - 8*v(mm)
BO oo 0 V = v(mm) - 2*floor(v(mm)/2 + 0.25)
BJS js 0 V = v(jj) + v(oo)*(8 - 2*v(jj))
BSM0 sm0 0 V = ((abs(v(mm) - 0) < 0.5) || (abs(v(mm) + 1 - 0) < 0.5)) ? v(vdd) : 0
BSM1 sm1 0 V = ((abs(v(mm) - 1) < 0.5) || (abs(v(mm) + 1 - 1) < 0.5)) ? v(vdd) : 0
BSM2 sm2 0 V = ((abs(v(mm) - 2) < 0.5) || (abs(v(mm) + 1 - 2) < 0.5)) ? v(vdd) : 0
BSM3 sm3 0 V = ((abs(v(mm) - 3) < 0.5) || (abs(v(mm) + 1 - 3) < 0.5)) ? v(vdd) : 0
BSM4 sm4 0 V = ((abs(v(mm) - 4) < 0.5) || (abs(v(mm) + 1 - 4) < 0.5)) ? v(vdd) : 0
BSM5 sm5 0 V = ((abs(v(mm) - 5) < 0.5) || (abs(v(mm) + 1 - 5) < 0.5)) ? v(vdd) : 0
BSM6 sm6 0 V = ((abs(v(mm) - 6) < 0.5) || (abs(v(mm) + 1 - 6) < 0.5)) ? v(vdd) : 0
BSM7 sm7 0 V = ((abs(v(mm) - 7) < 0.5) || (abs(v(mm) + 1 - 7) < 0.5)) ? v(vdd) : 0
BSM8 sm8 0 V = ((abs(v(mm) - 8) < 0.5) || (abs(v(mm) + 1 - 8) < 0.5)) ? v(vdd) : 0
BSL0 sl0 0 V = (abs(v(js) - 0) < 0.5) ? v(vdd) : 0
BSL1 sl1 0 V = (abs(v(js) - 1) < 0.5) ? v(vdd) : 0
BSL2 sl2 0 V = (abs(v(js) - 2) < 0.5) ? v(vdd) : 0
BSL3 sl3 0 V = (abs(v(js) - 3) < 0.5) ? v(vdd) : 0
BSL4 sl4 0 V = (abs(v(js) - 4) < 0.5) ? v(vdd) : 0
BSL5 sl5 0 V = (abs(v(js) - 5) < 0.5) ? v(vdd) : 0
BSL6 sl6 0 V = (abs(v(js) - 6) < 0.5) ? v(vdd) : 0
BSL7 sl7 0 V = (abs(v(js) - 7) < 0.5) ? v(vdd) : 0
BSL8 sl8 0 V = (abs(v(js) - 8) < 0.5) ? v(vdd) : 0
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
