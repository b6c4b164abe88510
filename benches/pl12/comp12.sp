comp12: the comparator's quiet setting against its normal one
.options method=gear reltol=1e-4
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 2n 0.1n 0.1n 17.757n 35.714n)
* differential input: vd (dc, set by the search) plus en x va (alternating +-1 V scaled by en, changed
* in the reset phase, for the timing and current runs) plus a differential step vs at 25 ns (the
* input-load run, in the reset after the first strobe)
vd vd 0 dc 0
va va 0 dc 0 pulse(-1 1 28n 0.1n 0.1n 35.614n 71.428n)
ven en 0 dc 0
vs vs 0 dc 0 pwl(0 0 25n 0 25.2n 1)
vsa sa 0 dc 0
binp inps 0 v=0.5+0.5*(v(vd)+v(en)*v(va)+v(sa)*v(vs))
binn inns 0 v=0.5-0.5*(v(vd)+v(en)*v(va)+v(sa)*v(vs))
* ammeters on the inputs (the input-load run)
vmp inps inp 0
vmn inns inn 0
* trim code, half and quiet as 0/1 controls scaled to logic levels
vc4 c4 0 dc 1
vc3 c3 0 dc 0
vc2 c2 0 dc 0
vc1 c1 0 dc 0
vc0 c0 0 dc 0
vch ch 0 dc 0
vcq cq 0 dc 0
bt4 trim4 0 v=v(c4)*v(vdd)
bt3 trim3 0 v=v(c3)*v(vdd)
bt2 trim2 0 v=v(c2)*v(vdd)
bt1 trim1 0 v=v(c1)*v(vdd)
bt0 trim0 0 v=v(c0)*v(vdd)
bth half 0 v=v(ch)*v(vdd)
btq quiet 0 v=v(cq)*v(vdd)
xdut inp inn clk trim4 trim3 trim2 trim1 trim0 half quiet outp outn rdy vdd vss pl_comp
* wire and controller-input load estimates, as in the 10-bit comparator's bench
cop outp 0 5f
con outn 0 5f
crd rdy 0 5f
* the output latch starts in a defined state (outp = 0)
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* ---- the noise copy: pl_comp's input stage as benches/model/noise.sp has it (bias, tail source, strobe
* switch on, the six fingers a side), fp and fn held at 0.15 V by sources, the differential drain
* current read as a voltage (1 V per A). The quiet setting adds nothing to this stage (its capacitors
* sit on fp and fn, which the sources hold), so one density serves both settings. This copy must
* follow design/pl_comp.spice by hand. It has its own supply, out of the comparator's current.
vnvdd nvdd 0 {vdd}
vncm ncm 0 0.5
vnip ninp ncm dc 0 ac 0.5
eninn ninn ncm ninp ncm -1
xnmbn nvb nvdd vss vss sg13_lv_nmos w=0.15u l=10u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xnmbd nvb nvb nvdd nvdd sg13_lv_pmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xncvb nvb nvdd cap_cmim w=8u l=8u
xnmcs ntcs nvb nvdd nvdd sg13_lv_pmos w=60u l=0.3u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
xnmt ntail vss ntcs nvdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xnm1a nfp ninp ntail ntail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xnm1b nfp ninp ntail ntail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xnm1c nfp ninp ntail ntail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xnm1d nfp ninp ntail ntail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xnm1e nfp ninp ntail ntail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xnm1f nfp ninp ntail ntail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xnm2a nfn ninn ntail ntail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xnm2b nfn ninn ntail ntail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xnm2c nfn ninn ntail ntail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xnm2d nfn ninn ntail ntail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xnm2e nfn ninn ntail ntail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xnm2f nfn ninn ntail ntail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
vnfp nfp nfps 0
vnfn nfn nfns 0
vnhp nfps 0 0.15
vnhn nfns 0 0.15
hnout nout 0 poly(2) vnfp vnfn 0 1 -1

.control
set noaskquit
* ---- the input pair's white density (1 to 100 MHz, above the flicker corner and below the poles)
op
noise v(nout) vnip dec 10 1k 10g
setplot noise1
let sin_v = 2 * inoise_spectrum
let f = frequency
let k = 0
let acc = 0
let n = 0
while k < length(f)
  if f[k] >= 1e6
    if f[k] <= 100e6
      let acc = acc + sin_v[k]^2
      let n = n + 1
    end
  end
  let k = k + 1
end
let dens_tmp = sqrt(acc / n)
set s_dens = "$&dens_tmp"
setplot const
let sn_density = $s_dens

save v(outp)
let nfail = 0
* ---- trip points by bisection (13 halvings of 80 mV: 9.8 uV), each case one strobe:
* the codes 16, 15, 17, 0, 31 and 16 with half, in the normal setting (0..5) and the quiet one (6..11)
compose codes values 16 15 17 0 31 16 16 15 17 0 31 16
compose halves values 0 0 0 0 0 1 0 0 0 0 0 1
compose quiets values 0 0 0 0 0 0 1 1 1 1 1 1
let trips = vector(12)
let ic = 0
while ic < 12
  let code = codes[ic]
  alter vc4 dc = floor(code/16)
  alter vc3 dc = floor(code/8) - 2*floor(code/16)
  alter vc2 dc = floor(code/4) - 2*floor(code/8)
  alter vc1 dc = floor(code/2) - 2*floor(code/4)
  alter vc0 dc = code - 2*floor(code/2)
  alter vch dc = halves[ic]
  alter vcq dc = quiets[ic]
  let lo = -0.04
  let hi = 0.04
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
let vos_normal_mv = 1e3*trips[0]
let vos_quiet_mv = 1e3*trips[6]
let dvos_mv = 1e3*(trips[6] - trips[0])
let kmsb_normal_mv = 1e3*(trips[0] - trips[1])
let kmsb_quiet_mv = 1e3*(trips[6] - trips[7])
let klsb_normal_mv = 1e3*(trips[2] - trips[0])
let klsb_quiet_mv = 1e3*(trips[8] - trips[6])
let kavg_normal_mv = 1e3*(trips[4] - trips[3])/31
let kavg_quiet_mv = 1e3*(trips[10] - trips[9])/31
let half_normal_mv = 1e3*(trips[5] - trips[0])
let half_quiet_mv = 1e3*(trips[11] - trips[6])
let range_lo_quiet_mv = 1e3*(trips[9] - trips[6])
let range_hi_quiet_mv = 1e3*(trips[10] - trips[6])
let trim_gain_ratio = kavg_quiet_mv / kavg_normal_mv
let trim_msb_ratio = kmsb_quiet_mv / kmsb_normal_mv
let trim_lsb_ratio = klsb_quiet_mv / klsb_normal_mv

* ---- timing and current, each setting: code 16, half 0, the input 0.1 mV either side of that
* setting's trip point, alternating each strobe (every decision flips the latch), 10 strobes; the
* first is skipped (it starts from the initial latch state)
alter vc4 dc = 1
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vch dc = 0
alter ven dc = 0.1m
let tdecs = vector(2)
let tints = vector(2)
let iavgs = vector(2)
let nrdys = vector(2)
let is = 0
while is < 2
  alter vcq dc = is
  alter vd dc = trips[6*is]
  save v(rdy) v(clk) v(xdut.fp) i(vdd)
  tran 10p 358n
  let tmax = 0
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
  * integration time (strobe 2 to fp passing 0.3 V), the noise bandwidth's 1 / (2 tint)
  meas tran tr2 when v(clk)=0.5 rise=2
  meas tran tfp2 when v(xdut.fp)=0.3 rise=2
  meas tran iavg avg i(vdd) from=37.714n to=323.43n
  let rr = v(rdy) gt 0.5
  let nn = length(rr)
  let dr = rr[1,nn-1] - rr[0,nn-2]
  let nup = floor(mean(dr gt 0.5)*(nn-1) + 0.5)
  let tint_tmp = tfp2 - tr2
  set s_tmax = "$&tmax"
  set s_tint = "$&tint_tmp"
  set s_iavg = "$&iavg"
  set s_nup = "$&nup"
  set tp = $curplot
  setplot const
  destroy $tp
  let tdecs[is] = $s_tmax
  let tints[is] = $s_tint
  let iavgs[is] = -$s_iavg
  let nrdys[is] = $s_nup - 10
  let is = is + 1
end
alter ven dc = 0
let tdec_normal_ns = 1e9*tdecs[0]
let tdec_quiet_ns = 1e9*tdecs[1]
let tint_normal_ns = 1e9*tints[0]
let tint_quiet_ns = 1e9*tints[1]
let nrdy_err_normal = nrdys[0]
let nrdy_err_quiet = nrdys[1]
let noise_normal_mv = 1e3*sn_density*sqrt(1/(2*tints[0]))
let noise_quiet_mv = 1e3*sn_density*sqrt(1/(2*tints[1]))
let sn_density_nv = 1e9*sn_density
* current with one decision a 28 MHz cycle, each setting; charge a decision above the static bias
let i_normal_ua = 1e6*iavgs[0]
let i_quiet_ua = 1e6*iavgs[1]

* ---- static current and input load in reset, each setting: one strobe (2 to 19.9 ns), then in the
* reset phase a differential step of +-10 mV a side at 25 ns; each side's charge over 24 to 35 ns,
* less that of the same run without the step (the floating tail drifts in reset and drags both inputs)
alter vd dc = 0
let qin = vector(8)
let istat = vector(2)
let is = 0
while is < 2
  alter vcq dc = is
  let ia = 0
  while ia < 2
    alter vsa dc = 0.02*ia
    save i(vmp) i(vmn) i(vdd)
    tran 10p 36n
    meas tran qp integ i(vmp) from=24n to=35n
    meas tran qn integ i(vmn) from=24n to=35n
    meas tran ist avg i(vdd) from=1n to=1.9n
    set s_qp = "$&qp"
    set s_qn = "$&qn"
    set s_ist = "$&ist"
    set tp = $curplot
    setplot const
    destroy $tp
    let qin[4*is+2*ia] = $s_qp
    let qin[4*is+2*ia+1] = $s_qn
    let istat[is] = -$s_ist
    let ia = ia + 1
  end
  let is = is + 1
end
alter vsa dc = 0
let cins = vector(4)
let cins[0] = abs(qin[2] - qin[0])/0.01
let cins[1] = abs(qin[3] - qin[1])/0.01
let cins[2] = abs(qin[6] - qin[4])/0.01
let cins[3] = abs(qin[7] - qin[5])/0.01
let cin_normal_ff = 1e15*max(cins[0], cins[1])
let cin_quiet_ff = 1e15*max(cins[2], cins[3])
let cin_ff = cin_normal_ff
if cin_quiet_ff > cin_ff
  let cin_ff = cin_quiet_ff
end
let i_static_ua = 1e6*istat[1]
let q_normal_fc = 1e15*(iavgs[0] - istat[0])*35.714e-9
let q_quiet_fc = 1e15*(iavgs[1] - istat[1])*35.714e-9
* the pl12 frame: 19 cycles of 28 MHz, 5 normal decisions and 10 quiet ones
let i_frame_ua = 1e6*(istat[1] + (5*(iavgs[0] - istat[0]) + 10*(iavgs[1] - istat[1]))/19)

print nfail sn_density_nv
print vos_normal_mv vos_quiet_mv dvos_mv
print kmsb_normal_mv kmsb_quiet_mv klsb_normal_mv klsb_quiet_mv kavg_normal_mv kavg_quiet_mv
print half_normal_mv half_quiet_mv range_lo_quiet_mv range_hi_quiet_mv
print trim_gain_ratio trim_msb_ratio trim_lsb_ratio
print tdec_normal_ns tdec_quiet_ns tint_normal_ns tint_quiet_ns nrdy_err_normal nrdy_err_quiet
print noise_normal_mv noise_quiet_mv
print cin_normal_ff cin_quiet_ff cin_ff
print i_static_ua i_normal_ua i_quiet_ua q_normal_fc q_quiet_fc i_frame_ua
.endc
.end
