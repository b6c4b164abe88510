model string: the 64 tap voltages of each string
.options method=gear reltol=1e-4
vdd vdd 0 {vdd}
vss vss 0 0
vrp vrp_src 0 {vref}
rrp vrp_src vrefp 25
vrn vrn_src 0 0
rrn vrn_src vrefn 25
xp vrefp vrefn sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 out_p vmid_p vdd vss pl_rstring
xn vrefn vrefp sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 out_n vmid_n vdd vss pl_rstring
* select lines from the swept code (v(code), 0..63), decoded as the controller's pl_strdec does
.include $ROOT/benches/string_select.inc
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
