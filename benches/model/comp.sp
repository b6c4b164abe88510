model comp: the comparator's trip points (trim, previous decision, common mode) and its timing
.options method=gear reltol=1e-4
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 2n 0.1n 0.1n 17.757n 35.714n)
vd vd 0 dc 0
va va 0 dc 0 pulse(-1m 1m 28n 0.1n 0.1n 35.614n 71.428n)
ven en 0 dc 0
* the inputs' common mode (0.5 V but in the common-mode runs)
vcm vcm 0 dc 0.5
* the first strobe's input in the memory runs: vpv until 24 ns (the reset after strobe 1), then vd alone
vpv vpv 0 dc 0
vpre pre 0 pwl(0 1 24n 1 24.1n 0)
binp inp 0 v=v(vcm)+0.5*(v(vd)+v(en)*v(va)+v(pre)*v(vpv))
binn inn 0 v=v(vcm)-0.5*(v(vd)+v(en)*v(va)+v(pre)*v(vpv))
vc4 c4 0 dc 1
vc3 c3 0 dc 0
vc2 c2 0 dc 0
vc1 c1 0 dc 0
vc0 c0 0 dc 0
vch ch 0 dc 0
bt4 trim4 0 v=v(c4)*v(vdd)
bt3 trim3 0 v=v(c3)*v(vdd)
bt2 trim2 0 v=v(c2)*v(vdd)
bt1 trim1 0 v=v(c1)*v(vdd)
bt0 trim0 0 v=v(c0)*v(vdd)
bth half 0 v=v(ch)*v(vdd)
xdut inp inn clk trim4 trim3 trim2 trim1 trim0 half vss outp outn rdy vdd vss pl_comp
* wire and controller-input load estimates, as in the comparator's bench
cop outp 0 5f
con outn 0 5f
crd rdy 0 5f
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set noaskquit
save v(outp)
setplot const
let nfail = 0
compose codes values 16 0 17 18 20 24 16
compose halves values 0 0 0 0 0 0 1
let trips = vector(7)
let ic = 0
while ic < 7
  let code = codes[ic]
  alter vc4 dc = floor(code/16)
  alter vc3 dc = floor(code/8) - 2*floor(code/16)
  alter vc2 dc = floor(code/4) - 2*floor(code/8)
  alter vc1 dc = floor(code/2) - 2*floor(code/4)
  alter vc0 dc = code - 2*floor(code/2)
  alter vch dc = halves[ic]
  let lo = -0.08
  let hi = 0.08
  let it = 0
  * 12 halvings of 160 mV: 39 uV, 0.02 LSB
  while it < 12
    let mid = (lo + hi)/2
    alter vd dc = mid
    tran 0.05n 19.5n
    let vo = v(outp)[length(v(outp))-1]
    if time[length(time)-1] < 19e-9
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
  let trips[ic] = (lo + hi)/2
  let ic = ic + 1
end
let vt16 = trips[0]
let kt4 = trips[1] - trips[0]
let kt0 = trips[2] - trips[0]
let kt1 = trips[3] - trips[0]
let kt2 = trips[4] - trips[0]
let kt3 = trips[5] - trips[0]
let kh = trips[6] - trips[0]

* memory (code 16, half 0): strobe 1 decides +-20 mV (vpv), the input moves to vd in the reset that
* follows, strobe 2 (37.7 ns) decides vd: its trip point after a 1 and after a 0. 11 halvings of
* +-5 mV around vt16: 4.9 uV. The latch is the only state that outlives a reset on ideal sources;
* the trip after a 0 here is the single strobe's vt16 (the .ic holds the latch at 0) within 5 uV.
alter vc4 dc = 1
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vch dc = 0
compose pvs values 0.02 0
let pvs[1] = -0.02
let tmem = vector(2)
let ip = 0
while ip < 2
  alter vpv dc = pvs[ip]
  let lo = trips[0] - 0.005
  let hi = trips[0] + 0.005
  let it = 0
  while it < 11
    let mid = (lo + hi)/2
    alter vd dc = mid
    tran 0.05n 56n
    let vo = v(outp)[length(v(outp))-1]
    if time[length(time)-1] < 55e-9
      let nfail = nfail + 1
    end
    * strobe 1 must have decided the sign of vpv (outp read at 19 ns, before its reset)
    let i19 = 0
    while time[i19] < 19e-9
      let i19 = i19 + 1
    end
    let v1 = v(outp)[i19]
    if (v1 > 0.5) ne (pvs[ip] > 0)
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
  let tmem[ip] = (lo + hi)/2
  let ip = ip + 1
end
alter vpv dc = 0
let vt_after1 = tmem[0]
let vt_after0 = tmem[1]
let kd = tmem[0] - tmem[1]

* common mode: the single strobe's trip at code 16 with the inputs' common mode at 0.40 and 0.60 V,
* 11 halvings of +-5 mV around vt16. In a conversion the top plates sit at 0.498 to 0.509 V before the
* strobes (benches/dc.sp at tt and ff_hot, doc/failures/model-comparator-memory.md); the wider span here lifts the
* slope above the bisection's 4.9 uV
compose cmv values 0.40 0.60
let tcm = vector(2)
let ic = 0
while ic < 2
  alter vcm dc = cmv[ic]
  let lo = trips[0] - 0.005
  let hi = trips[0] + 0.005
  let it = 0
  while it < 11
    let mid = (lo + hi)/2
    alter vd dc = mid
    tran 0.05n 19.5n
    let vo = v(outp)[length(v(outp))-1]
    if time[length(time)-1] < 19e-9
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
  let tcm[ic] = (lo + hi)/2
  let ic = ic + 1
end
alter vcm dc = 0.5
let vt_cm40 = tcm[0]
let vt_cm60 = tcm[1]
let kcm = (tcm[1] - tcm[0]) / (cmv[1] - cmv[0])

* timing: code 16, half 0, the input 1 mV either side of the trip point, alternating each strobe
alter vc4 dc = 1
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vch dc = 0
alter vd dc = trips[0]
alter ven dc = 1
save v(rdy) v(clk) v(xdut.fp) v(xdut.fn)
tran 10p 144n
* strobes 2 and 3 (the first starts from the initial latch state)
meas tran tr2 when v(clk)=0.5 rise=2
meas tran trdy2 when v(rdy)=0.5 rise=2
meas tran tr3 when v(clk)=0.5 rise=3
meas tran trdy3 when v(rdy)=0.5 rise=3
let tdec = trdy2 - tr2
if trdy3 - tr3 > tdec
  let tdec = trdy3 - tr3
end
* integration time: strobe to the integrating node fp passing 0.3 V (the cross-coupled PMOS turn on)
meas tran tfp2 when v(xdut.fp)=0.3 rise=2
let tint = tfp2 - tr2
print nfail vt16 kt0 kt1 kt2 kt3 kt4 kh vt_after1 vt_after0 kd vt_cm40 vt_cm60 kcm tdec tint
.endc
.end
