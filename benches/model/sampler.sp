model sampler: the sampler's DC transfer, tracking error and droop
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.param cs = 1.4p
.param tclk={1/28e6} tfr=500n tc0=10n tf0={10n+4/28e6}
.param fin={7/16*2e6} amp=0.891
* sampling instant k (smp falls, 50 %): tf0 + k tfr + 3 tclk + 0.05 ns
.param tsw1={tf0+1*500n+5/28e6} tsw2={tf0+2*500n+5/28e6} tsw3={tf0+3*500n+5/28e6} tsw4={tf0+4*500n+5/28e6}

vsup vdd0 0 {vdd}
rsup vdd0 vdd 1
* differential input: DC levels, then the tone from two cycles after the fourth DC sample
vdc vdc 0 pwl(0 -0.9 {tsw1} -0.9 {tsw1+1n} 0.9 {tsw2} 0.9 {tsw2+1n} -0.45 {tsw3} -0.45 {tsw3+1n} 0.45)
bvd vd 0 v = time < {tsw4} ? v(vdc) : {amp}*sin(2*pi*{fin}*time)
bsp sp 0 v = 0.5 + 0.5*v(vd)
bsn sn 0 v = 0.5 - 0.5*v(vd)
rsp sp vinp 100
rsn sn vinn 100
vvm vm0 0 0.5
rvm vm0 vmid 6k
* controller signals as pl_ctrl gives them (see benches/sampler.sp)
vsmp smp 0 pulse(0 {vdd} {tf0} 0.1n 0.1n {3*tclk-0.1n} {tfr})
vbst bst bstc pulse(0 {vdd} {tf0+tclk} 0.1n 0.1n {2*tclk-0.1n+30p} {tfr})
vbstc bstc 0 pwl(0 0 {tc0+tclk} 0 {tc0+tclk+0.1n} {vdd} {tf0} {vdd} {tf0+0.1n} 0)
vcal cal 0 pwl(0 0 {tc0} 0 {tc0+0.1n} {vdd} {tf0} {vdd} {tf0+0.1n} 0)
xdut vinp vinn topp topn vmid smp bst cal vdd 0 pl_sampler
cloadp topp 0 {cs}
cloadn topn 0 {cs}

.save v(topp) v(topn) v(vd)
.control
let tf0 = 10n + 4/28e6
tran 0.1n 10.95u 0 0.5n
let dv = v(topp) - v(topn)
let k = 1
while k < 21
  let ts = tf0 + k*500n + 3/28e6 + 0.05n
  let tr = ts + 5n
  meas tran m1 find dv at=$&tr > /dev/null
  let tr = ts + 360n
  meas tran m2 find dv at=$&tr > /dev/null
  meas tran m3 find v(vd) at=$&ts > /dev/null
  echo "ts_$&k = $&ts"
  echo "vs5_$&k = $&m1"
  echo "vs360_$&k = $&m2"
  echo "vdsrc_$&k = $&m3"
  let k = k + 1
end
.endc
.end
