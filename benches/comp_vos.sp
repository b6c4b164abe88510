comp_vos: comparator untrimmed offset
.options method=gear reltol=1e-4
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 2n 0.1n 0.1n 17.757n 35.714n)
* differential input: vd (dc, set by the search) plus en x va (alternating +-1 mV, changed in
* the reset phase, for the timing and current run)
vd vd 0 dc 0
va va 0 dc 0 pulse(-1m 1m 28n 0.1n 0.1n 35.614n 71.428n)
ven en 0 dc 0
binp inp 0 v=0.5+0.5*(v(vd)+v(en)*v(va))
binn inn 0 v=0.5-0.5*(v(vd)+v(en)*v(va))
* trim code and half as 0/1 controls scaled to logic levels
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
* wire and controller-input load estimates
cop outp 0 5f
con outn 0 5f
crd rdy 0 5f
* the output latch starts in a defined state (outp = 0)
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set noaskquit
save v(outp)
setplot const
let nfail = 0
let lo = -0.08
let hi = 0.08
let it = 0
while it < 13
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
let vos_mv = 1e3*(lo + hi)/2
print vos_mv
print nfail
.endc
.end
