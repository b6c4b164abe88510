model kick: the comparator's trip point on the array's floating top plates against the word on the DAC
.include $ROOT/design/pl_core.spice
* In the converter the comparator decides on floating top plates. At the strobe its input pair kicks
* both plates up (about 10 mV at tt, the tail charging the gates' channel); that charge flows through the
* array into the bottom-plate drivers and the references, and what comes back differs between the sides
* with the word on the DAC. Here: pl_core with the sampler in hold and cal low, the word on the bits and
* the strings, the plates held at 0.5 +- vt/2 by ideal switches until 35 ns, then floating; one strobe at
* 40 ns (trim 16, half 0); vt by bisection at three words. References and supply as benches/dc.sp.
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vrefp vrefp_s 0 {vref}
rrefp vrefp_s vrefp 25
vrefn vrefn_s 0 0
rrefn vrefn_s vrefn 25
* the sampler's inputs at the common mode (its switches are off)
vinp vinp 0 0.5
vinn vinn 0 0.5
* the word: array bits 9..6 and the strings' switches, set by the control section
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vsm0 sm0 0 0
vsm1 sm1 0 0
vsm2 sm2 0 0
vsm3 sm3 0 0
vsm4 sm4 0 0
vsm5 sm5 0 0
vsm6 sm6 0 0
vsm7 sm7 0 0
vsm8 sm8 0 0
vsl0 sl0 0 0
vsl1 sl1 0 0
vsl2 sl2 0 0
vsl3 sl3 0 0
vsl4 sl4 0 0
vsl5 sl5 0 0
vsl6 sl6 0 0
vsl7 sl7 0 0
vsl8 sl8 0 0
vt4 trim4 0 {vdd}
* the strobe as the controller gives it (a 28 MHz clock's high phase), 40 ns after the start
vstr strobe 0 pulse(0 {vdd} 40n 0.1n 0.1n 17.757n 35.714n)
xcore vinp vinn vrefp vrefn 0 0 0 strobe b3 b2 b1 b0
+ sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8
+ trim4 0 0 0 0 0 cmp cmpn rdy vdd 0 pl_core
* wire and controller-input load estimates, as in the comparator's bench
cop cmp 0 5f
con cmpn 0 5f
crd rdy 0 5f
* the plates: held at 0.5 +- vt/2 (ideal switches, 1 ohm on, 1e15 ohm off) until 35 ns, then floating
vt vt 0 dc 0
bcp cp 0 v=0.5+0.5*v(vt)
bcn cn 0 v=0.5-0.5*v(vt)
vhold hold 0 pwl(0 1 35n 1 35.1n 0)
.model swh sw vt=0.5 vh=0.1 ron=1 roff=1e15
sp cp xcore.topp hold 0 swh
sn cn xcore.topn hold 0 swh
* the latch starts at 0, as in benches/model/comp.sp (vt16 is taken so)
.ic v(xcore.xcomp.q)=0 v(xcore.xcomp.qb)={vdd}
.options method=gear reltol=1e-4
.csparam vddv = {vdd}

.control
set noaskquit
save v(cmp)
setplot const
let nfail = 0
* words 32, 512, 992: u = (W - 512) / 512 = -0.9375, 0, +0.9375; 32 and 992 share the string's code 32
compose words values 32 512 992
let trips = vector(3)
let iw = 0
while iw < 3
  let w = words[iw]
  * bits 9..6 on b3..b0; the string's code c = 8 m + j closes sm[m], sm[m+1] and sl[j] (m even) or
  * sl[8-j] (m odd), as rtl/pl_strdec.sv
  let bb = floor(w/64)
  alter vb3 dc = floor(bb/8)*vddv
  alter vb2 dc = (floor(bb/4) - 2*floor(bb/8))*vddv
  alter vb1 dc = (floor(bb/2) - 2*floor(bb/4))*vddv
  alter vb0 dc = (bb - 2*floor(bb/2))*vddv
  let c = w - 64*bb
  let m = floor(c/8)
  let l = c - 8*m
  if m - 2*floor(m/2) > 0.5
    let l = 8 - l
  end
  let k = 0
  while k < 9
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
  * 10 halvings of +-4 mV: 7.8 uV
  let lo = -0.004
  let hi = 0.004
  let it = 0
  while it < 10
    let mid = (lo + hi)/2
    alter vt dc = mid
    tran 0.05n 50n
    let vo = v(cmp)[length(v(cmp))-1]
    if time[length(time)-1] < 49e-9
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
  let trips[iw] = (lo + hi)/2
  let iw = iw + 1
end
let vk32 = trips[0]
let vk512 = trips[1]
let vk992 = trips[2]
print nfail vk32 vk512 vk992
.endc
.end
