cdac: bottom plates against their references
.options method=gear reltol=1e-4
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vrefp vrefp_s 0 {vref}
rrefp vrefp_s vrefp 25
vrefn vrefn_s 0 0
rrefn vrefn_s vrefn 25
vtp topp 0 0.5
vtn topn 0 0.5
vxp xp 0 {vref}
vxn xn 0 0
* b3 (MSB) 1 -> 0 -> 1 -> 1 -> 0; b2..b0 0 -> 1 -> 0 -> 1 -> 1
vb3 b3 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 80n 0 80.1n {vdd} 200n {vdd} 200.1n 0)
vb2 b2 0 pwl(0 0 20n 0 20.1n {vdd} 80n {vdd} 80.1n 0 140n 0 140.1n {vdd})
vb1 b1 0 pwl(0 0 20n 0 20.1n {vdd} 80n {vdd} 80.1n 0 140n 0 140.1n {vdd})
vb0 b0 0 pwl(0 0 20n 0 20.1n {vdd} 80n {vdd} 80.1n 0 140n 0 140.1n {vdd})
xdut topp topn b3 b2 b1 b0 xp xn vrefp vrefn vdd 0 pl_cdac
.tran 0.05n 240n
.save v(vrefp) v(vrefn) v(xdut.bp3) v(xdut.bp2) v(xdut.bp1) v(xdut.bp0) v(xdut.bn3) v(xdut.bn2) v(xdut.bn1) v(xdut.bn0)
.control
run
let lsb = 2 * 1.0 / 1024
* each edge: time + 25 ns, and whether b3 and b2..b0 are high after it
compose tedge values 20.05e-9 80.05e-9 140.05e-9 200.05e-9
compose hi3 values 0 1 1 0
compose hi2 values 1 0 1 1
let worst = 0
let ie = 0
while ie < 4
  let t_ = tedge[ie] + 25e-9
  meas tran rp find v(vrefp) at=$&t_
  meas tran rn find v(vrefn) at=$&t_
  meas tran p3 find v(xdut.bp3) at=$&t_
  meas tran p2 find v(xdut.bp2) at=$&t_
  meas tran p1 find v(xdut.bp1) at=$&t_
  meas tran p0 find v(xdut.bp0) at=$&t_
  meas tran n3 find v(xdut.bn3) at=$&t_
  meas tran n2 find v(xdut.bn2) at=$&t_
  meas tran n1 find v(xdut.bn1) at=$&t_
  meas tran n0 find v(xdut.bn0) at=$&t_
* a 1 puts the P plate at VREFN and the N plate at VREFP
  let tp3 = rp + hi3[ie] * (rn - rp)
  let tn3 = rn + hi3[ie] * (rp - rn)
  let tp2 = rp + hi2[ie] * (rn - rp)
  let tn2 = rn + hi2[ie] * (rp - rn)
  compose errs values abs(p3-tp3) abs(p2-tp2) abs(p1-tp2) abs(p0-tp2) abs(n3-tn3) abs(n2-tn2) abs(n1-tn2) abs(n0-tn2)
  let e_ = vecmax(errs)
  if e_ > worst
    let worst = e_
  end
  let ie = ie + 1
end
let cdac_err_lsb = worst / lsb
print cdac_err_lsb
.endc
.end
