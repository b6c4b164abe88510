rstring12: every code of the 12-bit converter's two resistor strings
.options method=gear reltol=1e-4
VDD vdd 0 {vdd}
VSS vss 0 0
* references through the bench's 25 ohm source impedances, no decoupling; VIP carries both strings'
* current from VREFP
VRP vrp_src 0 {vref}
RRP vrp_src vrp_pin 25
VIP vrp_pin vrefp 0
VRN vrn_src 0 0
RRN vrn_src vrefn 25
XS vrefp vrefn
+ sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sm9 sm10 sm11 sm12 sm13 sm14 sm15 sm16 sm17 sm18 sm19 sm20
+ sm21 sm22 sm23 sm24 sm25 sm26 sm27 sm28 sm29 sm30 sm31 sm32
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 sl16 sl17 sl18 sl19 sl20
+ sl21 sl22 sl23 sl24 sl25 sl26 sl27 sl28 sl29 sl30 sl31 sl32
+ xp xn vmid vdd vss pl12_rstring
* select lines from the swept code v(code), 0..1023, decoded as the 12-bit controller's decoder does
.include $ROOT/benches/pl12/string12_select.inc
.control
* The static transfer of both strings, one .dc point a code. One string step is (VREFP - VREFN)/1024
* at the strings' own pins; the ideal line runs from VREFP at code 0 down by one step a code (P) and
* from VREFN up (N). Tap errors are against that line, in string steps and in LSB12 (4 steps). DNL
* takes the end-point step (x(1023) - x(0))/1023 of each string; the main boundaries are the steps
* 32k - 1 to 32k, k = 1..31. The tap table (code, xp, xn) is written to taps12.txt in the run folder.
save v(xp) v(xn) v(vrefp) v(vrefn) v(vmid) v(code) i(vip)
dc vcode 0 1023 1
let c = v(code)
let vp = v(xp)
let vn = v(xn)
let stp = (v(vrefp) - v(vrefn))/1024
let errp = (vp - (v(vrefp) - c*stp))/stp
let errn = (vn - (v(vrefn) + c*stp))/stp
let tap_err_p_steps = maximum(abs(errp))
let tap_err_n_steps = maximum(abs(errn))
let tap_err_steps = tap_err_p_steps
if tap_err_n_steps > tap_err_steps
  let tap_err_steps = tap_err_n_steps
end
let tap_err_lsb12 = tap_err_steps/4
* the middle tap (code 512, main node n16), where the main string's mismatch is largest
let tap512_err_lsb12 = errp[512]/4
let tap512_err_n_lsb12 = errn[512]/4
let lsbp = (vp[0] - vp[1023])/1023
let lsbn = (vn[1023] - vn[0])/1023
let dnlp = (vp[0,1022] - vp[1,1023])/lsbp - 1
let dnln = (vn[1,1023] - vn[0,1022])/lsbn - 1
let bndp = vector(31)
let bndn = vector(31)
let k = 0
while k < 31
  let bndp[k] = dnlp[32*k + 31]
  let bndn[k] = dnln[32*k + 31]
  let k = k + 1
end
let dnl_main_p_steps = maximum(abs(bndp))
let dnl_main_n_steps = maximum(abs(bndn))
let dnl_main_steps = dnl_main_p_steps
if dnl_main_n_steps > dnl_main_steps
  let dnl_main_steps = dnl_main_n_steps
end
let dnl_main_lsb12 = dnl_main_steps/4
let dnl_all_steps = maximum(abs(dnlp))
if maximum(abs(dnln)) > dnl_all_steps
  let dnl_all_steps = maximum(abs(dnln))
end
let i_strings_ua = 1e6*maximum(abs(i(vip)))
let i_strings_min_ua = 1e6*minimum(abs(i(vip)))
let vmid_v = mean(v(vmid))
let vmid_var_mv = 1000*(maximum(v(vmid)) - minimum(v(vmid)))
echo "tap_err_steps = $&tap_err_steps"
echo "tap_err_lsb12 = $&tap_err_lsb12"
echo "tap_err_p_steps = $&tap_err_p_steps"
echo "tap_err_n_steps = $&tap_err_n_steps"
echo "tap512_err_lsb12 = $&tap512_err_lsb12"
echo "tap512_err_n_lsb12 = $&tap512_err_n_lsb12"
echo "dnl_main_steps = $&dnl_main_steps"
echo "dnl_main_lsb12 = $&dnl_main_lsb12"
echo "dnl_main_p_steps = $&dnl_main_p_steps"
echo "dnl_main_n_steps = $&dnl_main_n_steps"
echo "dnl_all_steps = $&dnl_all_steps"
echo "i_strings_ua = $&i_strings_ua"
echo "i_strings_min_ua = $&i_strings_min_ua"
echo "vmid_v = $&vmid_v"
echo "vmid_var_mv = $&vmid_var_mv"
echo "--- main-boundary DNL in steps, boundary k (main node n<k>): P string, N string"
let k = 0
while k < 31
  let kb = k + 1
  let bp = bndp[k]
  let bn = bndn[k]
  echo "boundary $&kb: $&bp $&bn"
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
wrdata taps12.txt vp vn
.endc
.end
