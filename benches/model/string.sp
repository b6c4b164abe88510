model string: the 64 tap voltages of each string
* Both strings as pl_core wires them (P from VREFP at code 0 toward VREFN, N the other way), the
* references through the bench's 25 ohm, the select lines decoded from a swept code as pl_strdec does:
* code 8m + j closes sm<m>, sm<m+1> and sl<j> (m even) or sl<8-j> (m odd).
.options method=gear reltol=1e-4
vdd vdd 0 {vdd}
vss vss 0 0
vrp vrp_src 0 {vref}
rrp vrp_src vrefp 25
vrn vrn_src 0 0
rrn vrn_src vrefn 25
xp vrefp vrefn sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 out_p vmid_p vdd vss pl_rstring
xn vrefn vrefp sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 out_n vmid_n vdd vss pl_rstring
vcode code 0 0
bm mm 0 v = floor((v(code) + 0.5)/8)
bj jj 0 v = v(code) - 8*v(mm)
bo oo 0 v = v(mm) - 2*floor(v(mm)/2 + 0.25)
bjs js 0 v = v(jj) + v(oo)*(8 - 2*v(jj))
bsm0 sm0 0 v = ((abs(v(mm) - 0) < 0.5) || (abs(v(mm) + 1 - 0) < 0.5)) ? v(vdd) : 0
bsm1 sm1 0 v = ((abs(v(mm) - 1) < 0.5) || (abs(v(mm) + 1 - 1) < 0.5)) ? v(vdd) : 0
bsm2 sm2 0 v = ((abs(v(mm) - 2) < 0.5) || (abs(v(mm) + 1 - 2) < 0.5)) ? v(vdd) : 0
bsm3 sm3 0 v = ((abs(v(mm) - 3) < 0.5) || (abs(v(mm) + 1 - 3) < 0.5)) ? v(vdd) : 0
bsm4 sm4 0 v = ((abs(v(mm) - 4) < 0.5) || (abs(v(mm) + 1 - 4) < 0.5)) ? v(vdd) : 0
bsm5 sm5 0 v = ((abs(v(mm) - 5) < 0.5) || (abs(v(mm) + 1 - 5) < 0.5)) ? v(vdd) : 0
bsm6 sm6 0 v = ((abs(v(mm) - 6) < 0.5) || (abs(v(mm) + 1 - 6) < 0.5)) ? v(vdd) : 0
bsm7 sm7 0 v = ((abs(v(mm) - 7) < 0.5) || (abs(v(mm) + 1 - 7) < 0.5)) ? v(vdd) : 0
bsm8 sm8 0 v = ((abs(v(mm) - 8) < 0.5) || (abs(v(mm) + 1 - 8) < 0.5)) ? v(vdd) : 0
bsl0 sl0 0 v = (abs(v(js) - 0) < 0.5) ? v(vdd) : 0
bsl1 sl1 0 v = (abs(v(js) - 1) < 0.5) ? v(vdd) : 0
bsl2 sl2 0 v = (abs(v(js) - 2) < 0.5) ? v(vdd) : 0
bsl3 sl3 0 v = (abs(v(js) - 3) < 0.5) ? v(vdd) : 0
bsl4 sl4 0 v = (abs(v(js) - 4) < 0.5) ? v(vdd) : 0
bsl5 sl5 0 v = (abs(v(js) - 5) < 0.5) ? v(vdd) : 0
bsl6 sl6 0 v = (abs(v(js) - 6) < 0.5) ? v(vdd) : 0
bsl7 sl7 0 v = (abs(v(js) - 7) < 0.5) ? v(vdd) : 0
bsl8 sl8 0 v = (abs(v(js) - 8) < 0.5) ? v(vdd) : 0
.control
save v(out_p) v(out_n)
dc vcode 0 63 1
let vp = v(out_p)
let vn = v(out_n)
let k = 0
while k < 64
  let a = vp[k]
  let b = vn[k]
  echo "tap_p_$&k = $&a"
  echo "tap_n_$&k = $&b"
  let k = k + 1
end
.endc
.end
