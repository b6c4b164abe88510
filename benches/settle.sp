settle: string output after its largest step
.include $ROOT/design/pl_core.spice
.param ts = 200n

vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vrefp vrefp_s 0 {vref}
rrefp vrefp_s vrefp 25
vrefn vrefn_s 0 0
rrefn vrefn_s vrefn 25
vinp vinp_s 0 0.5
rinp vinp_s vinp 100
vinn vinn_s 0 0.5
rinn vinn_s vinn 100

* sample (track 10..110 ns, boost from 46 ns), then hold in the sampling state, b = 1000
* cal holds the top plates on vmid for the first 5 ns, so the operating point has no floating plate
vcal cal 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vsmp smp 0 pwl(0 0 10n 0 10.1n {vdd} 110n {vdd} 110.1n 0)
vbst bst 0 pwl(0 0 46n 0 46.1n {vdd} 110n {vdd} 110.1n 0)
vb3 b3 0 {vdd}
* code 0 (sm0, sm1, sl0) to code 32 (sm4, sm5, sl0) at ts, 0.1 ns edges, all lines at one instant
vsm0 sm0 0 pwl(0 {vdd} {ts} {vdd} {ts+0.1n} 0)
vsm1 sm1 0 pwl(0 {vdd} {ts} {vdd} {ts+0.1n} 0)
vsm4 sm4 0 pwl(0 0 {ts} 0 {ts+0.1n} {vdd})
vsm5 sm5 0 pwl(0 0 {ts} 0 {ts+0.1n} {vdd})
vsl0 sl0 0 {vdd}
vt4 trim4 0 {vdd}
xcore vinp vinn vrefp vrefn smp bst cal 0 b3 0 0 0
+ sm0 sm1 0 0 sm4 sm5 0 0 0 sl0 0 0 0 0 0 0 0 0
+ trim4 0 0 0 0 0 cmp cmpn rdy vdd 0 pl_core

.options method=gear reltol=1e-4
.tran 0.1n {ts + 310n}
.save v(xcore.xp) v(xcore.xn)

.csparam tsv = {ts}
.control
run
let t_ = tsv + 0.05n + 30n
meas tran xp30 find v(xcore.xp) at=$&t_
meas tran xn30 find v(xcore.xn) at=$&t_
let t_ = tsv + 0.05n + 300n
meas tran xpfin find v(xcore.xp) at=$&t_
meas tran xnfin find v(xcore.xn) at=$&t_
let errp_mv = abs(xp30 - xpfin) * 1000
let errn_mv = abs(xn30 - xnfin) * 1000
let err30_mv = errp_mv
if errn_mv > errp_mv
  let err30_mv = errn_mv
end
let xp_final_v = xpfin
print errp_mv errn_mv err30_mv xp_final_v
.endc
.end
