kick12: the comparator's trip point on the 12-bit array's floating top plates in a weight pair's two configurations
.include $ROOT/design/pl12_core.spice
* The 10-bit kick deck's method (benches/model/kick.sp) on pl12_core with the extracted pl12_cdac, for the
* reference of the weight row (the design review record, T8): the sampler in hold and cal low, a
* configuration on the cap bits, r and the strings, the plates held at 0.5 +- vt/2 by ideal switches
* until 3 ns, then floating; one strobe at 5 ns (a 28 MHz high phase) in the quiet setting (as every calibration decision),
* trim 16, half 0; vt by bisection. The configurations (cap word b3 b2 b1 b0 r as a number, string code)
* come from the bench script (benches/pl12/dc12.py), which sets the compose lines below.
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vrefp vrefp_s 0 {vref}
rrefp vrefp_s vrefp 25
vrefn vrefn_s 0 0
rrefn vrefn_s vrefn 25
vinp vinp 0 0.5
vinn vinn 0 0.5
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vr r 0 0
vsm0 sm0 0 0
vsm1 sm1 0 0
vsm2 sm2 0 0
vsm3 sm3 0 0
vsm4 sm4 0 0
vsm5 sm5 0 0
vsm6 sm6 0 0
vsm7 sm7 0 0
vsm8 sm8 0 0
vsm9 sm9 0 0
vsm10 sm10 0 0
vsm11 sm11 0 0
vsm12 sm12 0 0
vsm13 sm13 0 0
vsm14 sm14 0 0
vsm15 sm15 0 0
vsm16 sm16 0 0
vsm17 sm17 0 0
vsm18 sm18 0 0
vsm19 sm19 0 0
vsm20 sm20 0 0
vsm21 sm21 0 0
vsm22 sm22 0 0
vsm23 sm23 0 0
vsm24 sm24 0 0
vsm25 sm25 0 0
vsm26 sm26 0 0
vsm27 sm27 0 0
vsm28 sm28 0 0
vsm29 sm29 0 0
vsm30 sm30 0 0
vsm31 sm31 0 0
vsm32 sm32 0 0
vsl0 sl0 0 0
vsl1 sl1 0 0
vsl2 sl2 0 0
vsl3 sl3 0 0
vsl4 sl4 0 0
vsl5 sl5 0 0
vsl6 sl6 0 0
vsl7 sl7 0 0
vsl8 sl8 0 0
vsl9 sl9 0 0
vsl10 sl10 0 0
vsl11 sl11 0 0
vsl12 sl12 0 0
vsl13 sl13 0 0
vsl14 sl14 0 0
vsl15 sl15 0 0
vsl16 sl16 0 0
vsl17 sl17 0 0
vsl18 sl18 0 0
vsl19 sl19 0 0
vsl20 sl20 0 0
vsl21 sl21 0 0
vsl22 sl22 0 0
vsl23 sl23 0 0
vsl24 sl24 0 0
vsl25 sl25 0 0
vsl26 sl26 0 0
vsl27 sl27 0 0
vsl28 sl28 0 0
vsl29 sl29 0 0
vsl30 sl30 0 0
vsl31 sl31 0 0
vsl32 sl32 0 0
vt4 trim4 0 {vdd}
vq quiet 0 {vdd}
vstr strobe 0 pulse(0 {vdd} 5n 0.1n 0.1n 17.757n 35.714n)
xcore vinp vinn vrefp vrefn 0 0 0 strobe quiet b3 b2 b1 b0 r
+ sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sm9 sm10 sm11 sm12 sm13 sm14 sm15 sm16 sm17 sm18 sm19 sm20 sm21 sm22 sm23 sm24 sm25 sm26 sm27 sm28 sm29 sm30 sm31 sm32
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 sl16 sl17 sl18 sl19 sl20 sl21 sl22 sl23 sl24 sl25 sl26 sl27 sl28 sl29 sl30 sl31 sl32
+ trim4 0 0 0 0 0 cmp cmpn rdy vdd 0 pl12_core
cop cmp 0 5f
con cmpn 0 5f
crd rdy 0 5f
vt vt 0 dc 0
bcp cp 0 v=0.5+0.5*v(vt)
bcn cn 0 v=0.5-0.5*v(vt)
vhold hold 0 pwl(0 1 3n 1 3.1n 0)
.model swh sw vt=0.5 vh=0.1 ron=1 roff=1e15
sp cp xcore.topp hold 0 swh
sn cn xcore.topn hold 0 swh
.ic v(xcore.xcomp.q)=0 v(xcore.xcomp.qb)={vdd}
.options method=gear reltol=1e-4
.csparam vddv = {vdd}

.control
set noaskquit
save v(cmp)
setplot const
let nfail = 0
compose cwords values 16
compose scodes values 256
let ncfg = length(cwords)
let ic = 0
while ic < ncfg
  let w = cwords[ic]
  alter vb3 dc = floor(w/16)*vddv
  alter vb2 dc = (floor(w/8) - 2*floor(w/16))*vddv
  alter vb1 dc = (floor(w/4) - 2*floor(w/8))*vddv
  alter vb0 dc = (floor(w/2) - 2*floor(w/4))*vddv
  alter vr dc = (w - 2*floor(w/2))*vddv
  * the string's code c = 32 m + j closes sm[m], sm[m+1] and sl[j] (m even) or sl[32-j] (m odd), as
  * rtl/pl12_strdec.sv
  let c = scodes[ic]
  let m = floor(c/32)
  let l = c - 32*m
  if m - 2*floor(m/2) > 0.5
    let l = 32 - l
  end
  let k = 0
  while k < 33
    let on = 0
    if k = m
      let on = vddv
    end
    if k = m + 1
      let on = vddv
    end
    alter @vsm{$&k}[dc] = on
    let on = 0
    if k = l
      let on = vddv
    end
    alter @vsl{$&k}[dc] = on
    let k = k + 1
  end
  * 7 halvings of +-2 mV: 31 uV (0.06 LSB12); a trip at either end of the range is reported as a failure
  let lo = -0.002
  let hi = 0.002
  let it = 0
  while it < 7
    let mid = (lo + hi)/2
    alter vt dc = mid
    tran 0.05n 23n
    let vo = v(cmp)[length(v(cmp))-1]
    if time[length(time)-1] < 22.9e-9
      let nfail = nfail + 1
    end
    set vos = "$&vo"
    set tp = $curplot
    setplot const
    destroy $tp
    if $vos > 0.5
      let hi = mid
    else
      let lo = mid
    end
    let it = it + 1
  end
  let tv = (lo + hi)/2
  if lo < -0.00199 
    let nfail = nfail + 1
  end
  if hi > 0.00199
    let nfail = nfail + 1
  end
  echo "trip$&ic = $&tv"
  let ic = ic + 1
end
print nfail
.endc
.end
