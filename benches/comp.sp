comp: comparator trip points, trim and decision time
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
* cases: codes, halves; 18, 20 and 24 complete the model's seven points (16 with each trim bit
* toggled: 0, 17, 18, 20, 24), against which codes 15 and 31 check the superposition
compose codes values 16 15 17 0 31 16 18 20 24
compose halves values 0 0 0 0 0 1 0 0 0
let trips = vector(9)
let ic = 0
while ic < 9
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
  let trips[ic] = (lo + hi)/2
  let ic = ic + 1
end
let vos_mv = 1e3*trips[0]
let k_mv = 1e3*(trips[2] - trips[1])/2
let kmsb_mv = 1e3*(trips[0] - trips[1])
let range_lo_mv = 1e3*(trips[3] - trips[0])
let range_hi_mv = 1e3*(trips[4] - trips[0])
let half_mv = 1e3*(trips[5] - trips[0])
* superposition (the model's trip table): code 15 differs from 16 in all five bits, 31 in bits 0..3
let kb0 = trips[2] - trips[0]
let kb1 = trips[6] - trips[0]
let kb2 = trips[7] - trips[0]
let kb3 = trips[8] - trips[0]
let kb4 = trips[3] - trips[0]
let pred15 = trips[0] + kb0 + kb1 + kb2 + kb3 + kb4
let pred31 = trips[0] + kb0 + kb1 + kb2 + kb3
let superpos_err_mv = 1e3*max(abs(pred15 - trips[1]), abs(pred31 - trips[4]))
* the smaller side of the trim range (15 steps down, 15 up)
let range_min_mv = -range_lo_mv
if range_hi_mv < range_min_mv
  let range_min_mv = range_hi_mv
end

* timing and current: code 16, half 0, input at the trip point +-1 mV, alternating each
* strobe (every decision flips the latch), 10 strobes
alter vc4 dc = 1
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vch dc = 0
alter vd dc = trips[0]
alter ven dc = 1
save v(outp) v(outn) v(rdy) v(clk) i(vdd)
tran 10p 358n
* strobes 2..9 (rises at 2 + 35.714 n), skip the first (from the initial latch state)
let tmax = 0
let leadmin = 1
let n = 2
while n < 10
  meas tran tr when v(clk)=0.5 rise=$&n
  meas tran trdy when v(rdy)=0.5 rise=$&n
  let td = trdy - tr
  if td > tmax
    let tmax = td
  end
  let n = n + 1
end
let tdec_ns = 1e9*tmax
* outp/outn edges (each strobe flips them) before rdy: strobe 2 outp rises, 3 outn rises...
meas tran tp2 when v(outp)=0.5 rise=1 td=36n
meas tran tr2 when v(rdy)=0.5 rise=2
meas tran tn3 when v(outn)=0.5 rise=1 td=72n
meas tran tr3 when v(rdy)=0.5 rise=3
let lead_ns = 1e9*min(tr2 - tp2, tr3 - tn3)
* rdy edges: count rising crossings of 0.5 V against the 10 strobes
let rr = v(rdy) gt 0.5
let nn = length(rr)
let dr = rr[1,nn-1] - rr[0,nn-2]
let nup = floor(mean(dr gt 0.5)*(nn-1) + 0.5)
let nrdy_err = nup - 10
meas tran iavg avg i(vdd) from=37.714n to=323.43n
let i_avg_ua = -1e6*iavg
print vos_mv
print nfail
print k_mv
print kmsb_mv
print range_lo_mv
print range_hi_mv
print half_mv
print range_min_mv
print superpos_err_mv
print tdec_ns
print lead_ns
print nrdy_err
print i_avg_ua
.endc
.end
